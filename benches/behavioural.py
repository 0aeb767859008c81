"""Behavioural stand-ins that only benches use."""


def _array(values):
    return "[" + " ".join(f"{value:.6g}" for value in values) + "]"


def vcodiv_model(name, tune_volts, freqs_hz, modulus, window_start=4, window_cycles=4):
    """Oscillator and divider together: div runs at the oscillator's frequency over the modulus, and
    dwin rises window_start oscillator periods after div and stays high for window_cycles."""
    if len(tune_volts) != len(freqs_hz) or len(tune_volts) < 2:
        raise ValueError("vcodiv_model: need two or more tune points, one frequency each")
    if any(b <= a for a, b in zip(tune_volts, tune_volts[1:])):
        raise ValueError("vcodiv_model: tune points must rise")
    if modulus <= 0 or any(f <= 0 for f in freqs_hz):
        raise ValueError("vcodiv_model: frequencies and modulus must be positive")
    if not (0 < window_cycles and window_start + window_cycles <= modulus // 2):
        raise ValueError("vcodiv_model: the window must end while div is high")
    divided = [f / modulus for f in freqs_hz]
    # Both oscillators integrate the same tune, so their phases stay equal. div is high over the
    # second half of the phase cycle, the window over the part that starts window_start/modulus
    # after it.
    window_phase = 360 * (0.5 - (window_start + window_cycles) / modulus)
    return f"""\
.subckt {name} tune div dwin vdd vss
aosc tune raw {name}_osc
.model {name}_osc d_osc(cntl_array={_array(tune_volts)} freq_array={_array(divided)}
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
awindow tune window {name}_window
.model {name}_window d_osc(cntl_array={_array(tune_volts)} freq_array={_array(divided)}
+ duty_cycle={window_cycles / modulus:.8f} init_phase={window_phase:.6f} rise_delay=1e-12 fall_delay=1e-12)
abridge [raw window] [soft window_soft] {name}_bridge
.model {name}_bridge dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}}
+ input_load=1e-15 t_rise=50e-12 t_fall=50e-12)
xbuf soft vss vss vdd vdd div sky130_fd_sc_hd__buf_2
xwindow window_soft vss vss vdd vdd dwin sky130_fd_sc_hd__buf_2
.ends {name}
"""
