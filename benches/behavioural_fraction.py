"""Behavioural oscillator and multi-modulus divider for the fractional settling run."""

import os

from behavioural import _array

# The divider output stays high for this many oscillator cycles after each wrap.
HIGH_CYCLES = 15

# dwin, the residue DAC's window: high from this many oscillator cycles after div rises, for
# WINDOW_CYCLES cycles, as the transistor divider's window clock makes it.
WINDOW_START = 4
WINDOW_CYCLES = 4


def window_level(state):
    return "1s" if WINDOW_START <= state < WINDOW_START + WINDOW_CYCLES else "0s"


def divider_states(high_cycles=HIGH_CYCLES):
    """State table of a /16 to /31 counter whose modulus 16 + p is read on every oscillator edge."""
    lines = ["* count  div dwin  p3 p2 p1 p0 -> next"]
    for state in range(31):
        level = "1s" if state < high_cycles else "0s"
        for code in range(16):
            bits = " ".join(str(code >> bit & 1) for bit in (3, 2, 1, 0))
            following = state + 1 if state + 1 < 16 + code else 0
            head = f"{state} {level} {window_level(state)}" if code == 0 else " " * (len(str(state)) + 6)
            lines.append(f"{head} {bits} -> {following}")
    return "\n".join(lines) + "\n"


def vcodiv_fraction_model(name, tune_volts, freqs_hz, workdir):
    """Oscillator at its own frequency into a counter of 16 + p cycles; div and dwin have real edges."""
    if len(tune_volts) != len(freqs_hz) or len(tune_volts) < 2:
        raise ValueError("vcodiv_fraction_model: need two or more tune points, one frequency each")
    if any(b <= a for a, b in zip(tune_volts, tune_volts[1:])):
        raise ValueError("vcodiv_fraction_model: tune points must rise")
    if any(f <= 0 for f in freqs_hz):
        raise ValueError("vcodiv_fraction_model: frequencies must be positive")
    table = os.path.join(os.path.abspath(workdir), f"{name}_states.txt")
    os.makedirs(workdir, exist_ok=True)
    with open(table, "w") as handle:
        handle.write(divider_states())
    return f"""\
.subckt {name} tune p0 p1 p2 p3 div dwin vdd vss
aosc tune osc {name}_osc
.model {name}_osc d_osc(cntl_array={_array(tune_volts)} freq_array={_array(freqs_hz)}
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
aread [p3 p2 p1 p0 vss] [p3_d p2_d p1_d p0_d clear] {name}_read
.model {name}_read adc_bridge(in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay=1e-12 fall_delay=1e-12)
* The transistor divider sets each count from the p it took in the count before, so p is
* latched on the output's rise, starting at N = 30.
alatch3 p3_d raw null null p3_q null {name}_one
alatch2 p2_d raw null null p2_q null {name}_one
alatch1 p1_d raw null null p1_q null {name}_one
alatch0 p0_d raw null null p0_q null {name}_zero
.model {name}_one d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=1)
.model {name}_zero d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
acount [p3_q p2_q p1_q p0_q] osc clear [raw window] {name}_count
.model {name}_count d_state(clk_delay=1e-12 reset_delay=1e-12 state_file="{table}" reset_state=0)
abridge [raw window] [soft window_soft] {name}_bridge
.model {name}_bridge dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}}
+ input_load=1e-15 t_rise=50e-12 t_fall=50e-12)
xbuf soft vss vss vdd vdd div sky130_fd_sc_hd__buf_2
xwindow window_soft vss vss vdd vdd dwin sky130_fd_sc_hd__buf_2
.ends {name}
"""
