"""The loop's model at one corner: block measurements, the model's parameter file, its runs and figures."""

import json
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import divider  # noqa: E402
import loop_equations  # noqa: E402
import measure  # noqa: E402
import noise  # noqa: E402
import vco  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

FREF = 100e6
PERIOD = 1 / FREF
MODULUS = 30
BANDS = 16
TARGET_HZ = 3.0e9
SPREAD_CENTRE_HZ = 2992.6e6
TRIANGLE_CYCLES = 32 * 104
RBW = 100e3
# The spreading figures take two whole triangle periods from 2 us after lock. A run ends 1 us
# after its record, and at 40 us plus its count after lock if the flag rises late.
SETTLE_AFTER_LOCK = 2e-6
SPREAD_RECORD = 2 * TRIANGLE_CYCLES
# The integer run gives the unspread carrier's peak, which fills one resolution bandwidth in any
# record of 1/RBW or longer, so it keeps 10 us of record. Its phase error has settled long
# before (within 2 us of the flag at tt), and the settled test needs only its last microsecond.
INTEGER_RECORD = round(FREF / RBW)
# After the lock flag no offset may exceed the detector's nominal wide window.
MAX_OFFSET = 1e-9

# The bias cell's ladder as drawn: vset at 1/2, 1/3 and 2/3 of vdd, the window taps at 0.35 and
# 2/3. The bench measures all of them, and these only stand in where a parameter file is written
# without a measurement (the model's own tests).
DESIGN_VSET = (0.5, 1 / 3, 2 / 3)
DESIGN_WINDOW = (0.35, 2 / 3)
# The divider must count above this at every corner (its own row), so the model flags an
# oscillator above it.
DIVIDER_MAX = 3.5e9
# Bias and oscillator start, from the lock-time budget. The sequencer waits 1 us anyway.
START_DELAY = 0.5e-6
MAX_STEP = 2e-9
# The residue DAC's window as drawn: one period of the divider's cell-3 clock (four oscillator
# periods) from about three periods after div rises. The bench measures it, as above.
DESIGN_DWIN = (3.0, 4.0)

# Detector and pump runs: cp held, pump code 18, div late or early by PUMP_LAG, whole cycles after
# PUMP_SKIP. The up and down currents are the mean current while one branch is on alone, from
# PUMP_SETTLE after its edge to PUMP_GUARD before the other branch joins. A charge per cycle would
# count the lone pulse's switching charge (about 300 fC at tt, and not the same at 1 and 2 ns) as
# current.
PUMP_CODE = 18
PUMP_LAG = 2e-9
PUMP_SETTLE = 0.6e-9
PUMP_GUARD = 0.2e-9
PUMP_SKIP = 3
# Residue, div lag and cycles of each run, which stops when two lone pulses (late, early) or two
# whole reference cycles (k0, k15) have passed after the skip. There the lone up current moves by
# under 0.1 % a cycle and the k = 15 charge by up to 0.6 % (ss), and the early run's lone down
# current drifts by about 0.1 % a cycle through the eighth, so the unit current and the DAC's gain
# come within 0.2 % of those from eight cycles at tt, ss and ff.
PUMP_CASES = {"late": (0, PUMP_LAG, 3), "early": (0, -PUMP_LAG, 4), "k0": (0, 0.0, 5), "k15": (15, 0.0, 5)}
# The step grows to PUMP_MAX_STEP where nothing switches, and a tight truncation-error limit keeps
# it short at the detector's edges. At ff this reads the overlap within 0.1 ps and the wide window
# within 3 ps of a fixed 5 ps step, where a fixed 10 ps step read them 0.5 and 5 ps long and a
# fixed 20 ps step 4 and 19 ps long.
PUMP_STEP = 20e-12
PUMP_MAX_STEP = 100e-12
PUMP_TRTOL = 0.5
TVCO = 1 / 3.0e9
EDGE = 50e-12

# Static deck. The trim bits are taken one at a time at DC with one switch pair held on, which has
# no switching charge to leave out, and the codes the loop locks at are taken whole to show that the
# bits add up. Tune is swept through the window comparators, and cp toward each rail at FADE_CODE,
# near the top of the codes the loop locks at (14 to 17).
CHECK_CODES = (14, 15, 16, 18)  # holds FADE_CODE and PUMP_CODE
FADE_CODE = 16
FADE_SHARES = (0.9, 0.5)
FADE_SPAN = 0.5
FADE_STEP = 10e-3
# Tune is swept over the whole range for the window comparators, wherever they switch.
WINDOW_STEP = 10e-3

# The oscillator's table holds a point EDGE_SPAN either side of each comparator's level as well as
# the five standard points, so the slope of the piece that holds a level is the local gain there.
# A point within EDGE_MERGE of another is left out.
EDGE_SPAN = 25e-3
EDGE_MERGE = 10e-3

# Divider deck for the DAC window: p = 14 (N = 30, the integer lock) at 3 GHz, 50 steps an input
# cycle as in the divider bench, 40 input cycles to settle and three whole divider cycles after.
DWIN_FIN = 3.0e9
DWIN_P = 14
DWIN_STEP = 1 / (50 * DWIN_FIN)
DWIN_SETTLE = 40 / DWIN_FIN
DWIN_CYCLES = 3

# In integer mode the phase error has settled when its offsets over the run's last microsecond
# lie within this of each other. The static offset itself is the pump's mismatch times the overlap.
SETTLED_PS = 5

FILTER_PARTS = {"r1": "xr1", "c1": "xc1", "r2": None, "c2": "xc2", "r3": "xr3"}

# The analog cells' model, one file a cell under the top pll_analog
MODEL_SOURCES = ["model/pll_analog.sv", "model/pll_bias.sv", "model/pll_pfd.sv", "model/pll_pump.sv",
                 "model/pll_filter.sv", "model/pll_vco.sv", "model/pll_mmd.sv"]
SOURCES = ["model/model_tb.sv", "model/pll_model.sv"] + MODEL_SOURCES


class ModelError(RuntimeError):
    pass


# Filter values at the corner

def filter_devices(netlist_text):
    """{name: (model, parameter text)} of the filter's R1, C1, C2 and R3, by instance name."""
    _, body = measure.subcircuit(netlist_text, "filter")
    found = {}
    for name, nodes, parameters in measure.devices(body):
        for part, instance in (("r1", "xr1"), ("c1", "xc1"), ("c2", "xc2"), ("r3", "xr3")):
            if name == instance:
                if not re.fullmatch(r"sky130_fd_pr__(res_high_po|cap_mim_m3_1)", nodes[-1]):
                    raise ValueError(f"filter_devices: {instance} is not a kit resistor or MIM capacitor")
                found[part] = (nodes[-1], " ".join(f"{key}={value}" for key, value in parameters.items()))
    missing = {"r1", "c1", "c2", "r3"} - set(found)
    if missing:
        raise ValueError(f"filter_devices: the filter has no {', '.join(sorted(missing))}")
    return found


def filter_deck(header, devices):
    """Each filter device alone at the corner: resistors by DC current, capacitors by AC current at 1 MHz."""
    lines = ["* filter parts at the corner", f".include {header}"]
    probes = []
    for part, (model, parameters) in sorted(devices.items()):
        if model.endswith("res_high_po"):
            lines += [f"v{part} {part}_a 0 dc 0.1 ac 0", f"x{part} {part}_a {part}_b 0 {model} {parameters}",
                      f"v{part}_meter {part}_b 0 dc 0"]
        else:
            lines += [f"v{part} {part}_a 0 dc 0.9 ac 1", f"x{part} {part}_a 0 {model} {parameters}"]
        probes.append(part)
    lines += [".control", "op"]
    for part, (model, _) in sorted(devices.items()):
        if model.endswith("res_high_po"):
            lines += [f"let value_{part} = 0.1/i(v{part}_meter)", f"print value_{part}"]
    lines.append("ac lin 1 1meg 1meg")
    for part, (model, _) in sorted(devices.items()):
        if not model.endswith("res_high_po"):
            lines += [f"let value_{part} = -imag(i(v{part}))/(2*3.141592653589793*1e6)", f"print value_{part}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def filter_values(text):
    """{part: value} from the printed lines of the filter deck."""
    found = {}
    for part, value in re.findall(r"(?m)^value_(\w+)\s*=\s*(\S+)\s*$", text):
        try:
            found[part] = float(value)
        except ValueError:
            raise ValueError(f"filter_values: unreadable value {value} for {part}") from None
    for part in ("r1", "c1", "c2", "r3"):
        if part not in found:
            raise ValueError(f"filter_values: no value for {part}")
        if not found[part] > 0 or not math.isfinite(found[part]):
            raise ValueError(f"filter_values: {part} = {found[part]} is not a positive value")
    return found


def measure_filter(header, netlist, workdir):
    with open(netlist) as handle:
        devices = filter_devices(handle.read())
    text = measure.run_ngspice(filter_deck(header, devices), workdir, "filter")
    return filter_values(text)


# Detector and pump at the corner

def pulse_width(t, v, level):
    """Mean width of the pulses of v above level (or below it, where v sits high)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    high = np.mean(v > level) > 0.5
    rises = measure.crossings(t, v, level, "fall" if high else "rise")
    falls = measure.crossings(t, v, level, "rise" if high else "fall")
    widths = []
    for start in rises:
        after = falls[falls > start]
        if after.size:
            widths.append(after[0] - start)
    if not widths:
        raise ValueError("pulse_width: no whole pulse")
    return float(np.median(widths))


def lone_current(t, current, pulse, level, lag=PUMP_LAG, skip=PUMP_SKIP):
    """Mean current while a lone pump pulse is on: from PUMP_SETTLE after each rise of pulse to
    PUMP_GUARD before lag has passed, over the rises after the first skip reference periods."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    rises = measure.crossings(t, pulse, level, "rise")
    rises = rises[(rises > skip / FREF) & (rises + lag - PUMP_GUARD <= t[-1])]
    if rises.size < 2:
        raise ValueError(f"lone_current: only {rises.size} pulses after the first {skip} periods")
    if lag - PUMP_SETTLE - PUMP_GUARD <= 0:
        raise ValueError(f"lone_current: a lag of {lag * 1e12:.0f} ps leaves no steady part")
    means = []
    for rise in rises:
        keep = (t >= rise + PUMP_SETTLE) & (t <= rise + lag - PUMP_GUARD)
        if np.count_nonzero(keep) < 3:
            raise ValueError("lone_current: too few samples in a pulse")
        means.append(np.trapezoid(current[keep], t[keep]) / (t[keep][-1] - t[keep][0]))
    return float(np.mean(means))


def pump_figures(up_current, down_current, charges, overlap):
    """Up and down unit currents (the lone-pulse currents at PUMP_CODE, down as drawn from cp, so
    negative), the DAC gain from charges per cycle 'k0' and 'k15' (aligned, residue 0 and 15), and
    the overlap. A sourcing DAC has a positive gain."""
    missing = {"k0", "k15"} - set(charges)
    if missing:
        raise ValueError(f"pump_figures: no charge for {', '.join(sorted(missing))}")
    up = up_current / PUMP_CODE
    down = -down_current / PUMP_CODE
    if not 5e-6 < up < 100e-6 or not 5e-6 < down < 100e-6:
        raise ValueError(f"pump_figures: unit currents {up * 1e6:.2f} and {down * 1e6:.2f} uA are implausible")
    icp = 0.5 * (up + down) * PUMP_CODE
    dac_gain = (charges["k15"] - charges["k0"]) / (15 / 16 * icp * TVCO)
    if not 0 <= overlap < 1e-9:
        raise ValueError(f"pump_figures: overlap {overlap * 1e12:.0f} ps is implausible")
    return {"up_unit": up, "down_unit": down, "dac_gain": dac_gain, "overlap": overlap}


def _driven(name, node, level):
    return (f"v{name} {name}_src 0 {level}\n"
            f"x{name} {name}_src vss vss vdd vdd {node} sky130_fd_sc_hd__buf_2\n")


def _clock(name, delay, width):
    """A 100 MHz pulse through a kit buffer."""
    return (f"v{name} {name}_src 0 pulse(0 {{vdd}} {delay:.6e} {EDGE:.3e} {EDGE:.3e} {width - EDGE:.6e} "
            f"{1 / FREF:.6e})\nx{name}buf {name}_src vss vss vdd vdd {name} sky130_fd_sc_hd__buf_2\n")


def pump_deck(header, netlist, vdd, residue, lag, cycles, dwin, op_options=None):
    """Bias, detector and pump with cp held at vdd/2; div late by lag, the DAC at residue, its
    window dwin = (delay, width) in oscillator periods after div."""
    stop = (cycles + 1.5) / FREF
    div_at = 1 / FREF + lag
    library = measure.cell_library_include(header)
    text = (f"* model bench: detector and pump, k = {residue}, div {lag * 1e12:.0f} ps late\n"
            f'.include "{header}"\n' + (f"{library}\n" if library else "") +
            f'.include "{netlist}"\n\nvdd vdd 0 {{vdd}}\nvss vss 0 0\n')
    text += _clock("ref", 1 / FREF, 0.5 / FREF) + _clock("div", div_at, 0.5 / FREF)
    text += _clock("dwin", div_at + dwin[0] * TVCO, dwin[1] * TVCO)
    text += _driven("tiehigh", "tie_high", "{vdd}") + _driven("tielow", "tie_low", 0)
    text += "ren en tie_high 1\nrvsel0 vsel0 tie_low 1\nrvsel1 vsel1 tie_low 1\n"
    for index in range(5):
        text += f"rt{index} t{index} {'tie_high' if PUMP_CODE >> index & 1 else 'tie_low'} 1\n"
    for index in range(4):
        text += f"rr{index} r{index} {'tie_high' if residue >> index & 1 else 'tie_low'} 1\n"
    # the detector's flops power up in either state
    text += ("venpfd enpfd_src 0 pwl(0 0 2n 0 2.05n {vdd})\n"
             "xenpfd enpfd_src vss vss vdd vdd enpfd sky130_fd_sc_hd__buf_2\n")
    text += "xbias en ivco idiv ibuf icp vsel0 vsel1 vset vwlo vwhi vdd vss bias\n"
    for net, width in (("ivco", 4), ("idiv", 2), ("ibuf", 2)):
        area = f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"
        text += f"xload_{net} {net} {net} vss vss sky130_fd_pr__nfet_01v8 w={width} l=1 {area}\n"
    text += (f"vcp cp 0 {vdd / 2:.4f}\n"
             "xpfd ref div enpfd up upb dn dnb wide vdd vss pfd\n"
             "xpump up upb dn dnb en t0 t1 t2 t3 t4 r0 r1 r2 r3 dwin icp cp vdd vss pump\n"
             "xwideload wide vss vss vdd vdd wide_x sky130_fd_sc_hd__buf_1\n"
             f".options method=trap klu xmu=0.49 trtol={PUMP_TRTOL}\n"
             + (f"{op_options}\n" if op_options else "") +
             ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
             f"tran {PUMP_STEP:.3e} {stop:.6e} 0 {PUMP_MAX_STEP:.3e}\n"
             "wrdata dac.txt i(vcp) v(ref)\n.endc\n.end\n")
    return text


def charge_per_cycle(t, current, ref, vdd, skip=PUMP_SKIP):
    """Mean charge that the pump pushes into cp per reference cycle, over whole cycles after the skip.
    i(vcp) is the current into the holding source from cp."""
    edges = measure.crossings(t, ref, vdd / 2, "rise")[skip:]
    if edges.size < 3:
        raise ValueError(f"only {edges.size} reference edges after the first {skip}")
    ends = np.interp(edges[[0, -1]], np.asarray(t, dtype=float), measure.cumulative_charge(t, current))
    return (ends[1] - ends[0]) / (edges.size - 1)


def measure_pump(header, netlist, workdir, vdd, dwin):
    """Detector and pump with cp held at vdd/2: lone-pulse currents at PUMP_CODE, overlap, DAC gain
    with the window dwin and the wide window."""
    saves = {"late": "v(up) v(xpfd.sb)", "early": "v(dn)", "k0": "v(up) v(dn)", "k15": ""}
    charges, lone = {}, {}
    overlap = window = None
    for name, (residue, lag, cycles) in PUMP_CASES.items():
        folder = os.path.join(workdir, name)
        written = f"wrdata dac.txt i(vcp) v(ref) {saves[name]}".rstrip()

        def build(options, residue=residue, lag=lag, cycles=cycles, written=written):
            deck = pump_deck(header, netlist, vdd, residue, lag, cycles, dwin, options)
            return deck.replace("wrdata dac.txt i(vcp) v(ref)", written)

        # At ss and -40 C the bias cell's operating point can need the oscillator bench's help options.
        vco.run_deck(build, folder, "dac", ("dac.txt",))
        data = measure.read_table(os.path.join(folder, "dac.txt"))
        if name in ("k0", "k15"):
            charges[name] = charge_per_cycle(data["time"], data["i(vcp)"], data["v(ref)"], vdd)
        keep = data["time"] > PUMP_SKIP / FREF
        if name == "k0":
            overlap = min(pulse_width(data["time"][keep], data["v(up)"][keep], vdd / 2),
                          pulse_width(data["time"][keep], data["v(dn)"][keep], vdd / 2))
        if name == "late":
            lone["up"] = lone_current(data["time"], data["i(vcp)"], data["v(up)"], vdd / 2)
            window = wide_delay(data["time"][keep], data["v(up)"][keep], data["v(xpfd.sb)"][keep], vdd / 2)
        if name == "early":
            lone["down"] = lone_current(data["time"], data["i(vcp)"], data["v(dn)"], vdd / 2)
    figures = pump_figures(lone["up"], lone["down"], charges, overlap)
    figures["wide_window"] = window
    return figures


def wide_delay(t, up, set_bar, level):
    """The detector's wide window: from up rising to the latch's set input falling, median over the
    pulses that outlast it."""
    rises = measure.crossings(t, up, level, "rise")
    sets = measure.crossings(t, set_bar, level, "fall")
    delays = []
    for start in rises:
        following = rises[rises > start]
        after = sets[(sets > start) & (sets < (following[0] if following.size else np.inf))]
        if after.size:
            delays.append(after[0] - start)
    if not delays:
        raise ValueError("wide_delay: the set input never fell during an up pulse")
    delay = float(np.median(delays))
    if not 0.3e-9 < delay < 3e-9:
        raise ValueError(f"wide_delay: {delay * 1e12:.0f} ps is implausible")
    return delay


# Static levels: trim bits, vset, window comparators and the pump's rails
# A DC sweep point costs about as much as an operating point here (each one goes through gmin
# stepping), so the sweeps are kept to the few tens of millivolts around what they look for.

def _deck_head(title, header, netlist, vdd, op_options):
    library = measure.cell_library_include(header)
    lines = [title, f'.include "{header}"'] + ([library] if library else [])
    lines += [f'.include "{netlist}"', "", "vdd vdd 0 {vdd}", "vss vss 0 0", "ven en 0 {vdd}",
              "vsel0 vsel0 0 0", "vsel1 vsel1 0 0",
              "xbias en ivco idiv ibuf icp vsel0 vsel1 vset vwlo vwhi vdd vss bias"]
    for net, width in (("ivco", 4), ("idiv", 2), ("ibuf", 2)):
        lines.append(f"xload_{net} {net} {net} vss vss sky130_fd_pr__nfet_01v8 w={width} l=1")
    return lines + ([op_options] if op_options else [])


def _result(name, expression):
    return [f"let value = {expression}", f"echo result {name} $&value"]


def levels_deck(header, netlist, vdd, op_options=None):
    """Bias cell and filter at DC: vset at vsel 00, 01 and 10, the ladder's window taps, and tune
    swept from ground to vdd through both comparators."""
    lines = _deck_head("* model bench: vset and the window comparators at DC", header, netlist, vdd, op_options)
    lines += ["xload_icp icp icp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1", "vhold hold 0 0",
              f"vtune tune 0 {vdd / 2:.4f}", "xfilter cp tune hold vset vwlo vwhi low high vdd vss filter",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for name, (sel0, sel1) in (("vset_mid", (0, 0)), ("vset_low", (1, 0)), ("vset_high", (0, 1))):
        lines += [f"alter vsel0 dc = {sel0 * vdd}", f"alter vsel1 dc = {sel1 * vdd}", "op"]
        lines += _result(name, "v(vset)")
    lines += _result("tap_low", "v(vwlo)") + _result("tap_high", "v(vwhi)")
    lines += [f"dc vtune 0 {vdd:.4f} {WINDOW_STEP:.4g}", "wrdata window.txt v(low) v(high)"]
    lines += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def _code_levels(code, vdd):
    return [f"alter vt{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(5)]


def _branch_levels(branch, vdd):
    """Switch gates for the up branch alone or the down branch alone."""
    up, down = branch == "up", branch == "down"
    return [f"alter vup dc = {vdd if up else 0}", f"alter vupb dc = {0 if up else vdd}",
            f"alter vdn dc = {vdd if down else 0}", f"alter vdnb dc = {0 if down else vdd}"]


def pump_static_deck(header, netlist, vdd, op_options=None):
    """Bias cell and pump at DC with cp held at vdd/2 and one switch pair held on: each trim bit
    alone and the CHECK_CODES whole, then cp swept over the last FADE_SPAN to each branch's rail at
    FADE_CODE."""
    lines = _deck_head("* model bench: pump currents by trim bit and at the rails, at DC", header, netlist, vdd,
                       op_options)
    lines += [f"vcp cp 0 {vdd / 2:.4f}", "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}",
              "vdwin dwin 0 0"]
    lines += [f"vt{bit} t{bit} 0 0" for bit in range(5)] + [f"vr{bit} r{bit} 0 0" for bit in range(4)]
    lines += ["xpump up upb dn dnb en t0 t1 t2 t3 t4 r0 r1 r2 r3 dwin icp cp vdd vss pump",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for code in [1 << bit for bit in range(5)] + [code for code in CHECK_CODES if code & (code - 1)]:
        lines += _code_levels(code, vdd)
        for branch in ("up", "down"):
            lines += _branch_levels(branch, vdd) + ["op"] + _result(f"{branch}_{code}", "i(vcp)")
    lines += _code_levels(FADE_CODE, vdd)
    for branch, (low, high) in (("up", (vdd - FADE_SPAN, vdd)), ("down", (0.0, FADE_SPAN))):
        lines += _branch_levels(branch, vdd) + [f"dc vcp {low:.4f} {high:.4f} {FADE_STEP:.4g}",
                                                f"wrdata fade_{branch}.txt i(vcp)"]
    lines += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def static_results(text, names):
    """{name: value} from a deck's 'result NAME VALUE' lines, every one of names exactly once."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("result"):
            continue
        words = line.split()
        if len(words) != 3:
            raise ValueError(f"static_results: garbled line '{line}'")
        try:
            value = float(words[2])
        except ValueError:
            raise ValueError(f"static_results: unreadable value in '{line}'") from None
        if words[1] in found or not math.isfinite(value):
            raise ValueError(f"static_results: '{line}' repeats a name or is not finite")
        found[words[1]] = value
    missing = set(names) - set(found)
    if missing:
        raise ValueError(f"static_results: no {', '.join(sorted(missing))}")
    return found


def trim_bits(results):
    """Up and down current of each trim bit alone (A, magnitudes). The up branch pushes current
    into cp and the down branch draws it, so a swapped or dead branch fails here."""
    up = [results[f"up_{1 << bit}"] for bit in range(5)]
    down = [-results[f"down_{1 << bit}"] for bit in range(5)]
    for name, bits in (("up", up), ("down", down)):
        for bit, value in enumerate(bits):
            if not 2e-6 * (1 << bit) < value < 200e-6 * (1 << bit):
                raise ValueError(f"trim_bits: {name} current of bit {bit} is {value * 1e6:.2f} uA")
    return up, down


def code_current(bits, code):
    """The model's current at a trim code: the sum of its bits."""
    if not 0 <= code < 1 << len(bits):
        raise ValueError(f"code_current: code {code} is out of range")
    return float(sum(value for bit, value in enumerate(bits) if code >> bit & 1))


def switch_level(sweep, output, vdd, edge):
    """The swept voltage at which output crosses vdd/2 on the given edge ('rise' or 'fall'), which
    must happen exactly once and with no crossing the other way."""
    sweep = np.asarray(sweep, dtype=float)
    output = np.asarray(output, dtype=float)
    if sweep.size < 3 or sweep.shape != output.shape or np.any(np.diff(sweep) <= 0):
        raise ValueError("switch_level: needs a rising sweep and an output of the same length")
    found = measure.crossings(sweep, output, vdd / 2, edge, none_ok=True)
    other = measure.crossings(sweep, output, vdd / 2, "fall" if edge == "rise" else "rise", none_ok=True)
    if found.size != 1 or other.size:
        raise ValueError(f"switch_level: the output makes {found.size} {edge} and {other.size} other "
                         "crossings of vdd/2, not one")
    return float(found[0])


def fade_headroom(cp, current, middle, vdd, branch, share):
    """Distance from the branch's own rail (vdd for up, ground for down) at which its current has
    fallen to share of middle, its current at vdd/2, searched from the far end of the sweep toward
    the rail."""
    cp = np.asarray(cp, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if cp.size < 3 or cp.shape != current.shape or np.any(np.diff(cp) <= 0):
        raise ValueError("fade_headroom: needs a rising sweep of cp and a current of the same length")
    if branch not in ("up", "down"):
        raise ValueError(f"fade_headroom: no branch {branch!r}")
    if not middle > 0:
        raise ValueError("fade_headroom: no current at vdd/2")
    headroom = vdd - cp if branch == "up" else cp
    order = np.argsort(headroom)[::-1]
    headroom, ratio = headroom[order], current[order] / middle
    if ratio[0] < share:
        raise ValueError(f"fade_headroom: the {branch} current is below {share:.0%} already "
                         f"{headroom[0]:.3f} V from its rail")
    below = np.nonzero(ratio < share)[0]
    if below.size == 0:
        raise ValueError(f"fade_headroom: the {branch} current stays above {share:.0%} up to its rail")
    first = below[0]
    return float(np.interp(share, ratio[[first, first - 1]], headroom[[first, first - 1]]))


def measure_levels(header, netlist, workdir, vdd):
    """vset and the comparator thresholds, as shares of vdd, and the ladder's taps."""
    text = vco.run_deck(lambda options: levels_deck(header, netlist, vdd, options), workdir, "levels",
                        ("window.txt",))
    results = static_results(text, ("vset_mid", "vset_low", "vset_high", "tap_low", "tap_high"))
    table = measure.read_table(os.path.join(workdir, "window.txt"))
    if "v-sweep" not in table or "v(low)" not in table or "v(high)" not in table:
        raise ValueError("measure_levels: window.txt lacks the sweep or an output")
    thresholds = [switch_level(table["v-sweep"], table[f"v({name})"], vdd, edge) / vdd
                  for name, edge in (("low", "fall"), ("high", "rise"))]
    levels = {"vset": tuple(results[name] / vdd for name in ("vset_mid", "vset_low", "vset_high")),
              "window": tuple(thresholds), "taps": (results["tap_low"] / vdd, results["tap_high"] / vdd)}
    if not 0.2 < levels["vset"][1] < levels["vset"][0] < levels["vset"][2] < 0.8:
        raise ValueError("measure_levels: vset " + " ".join(f"{v:.3f}" for v in levels["vset"])
                         + " of vdd is not in the ladder's order")
    if not 0.2 < levels["window"][0] < levels["vset"][0] < levels["window"][1] < 0.8:
        raise ValueError("measure_levels: the comparators switch at " + " and ".join(
            f"{v:.3f}" for v in levels["window"]) + " of vdd, not either side of the middle")
    return levels


def measure_pump_static(header, netlist, workdir, vdd):
    """Each trim bit's up and down current, the CHECK_CODES whole, and the headroom to each rail at
    which FADE_CODE's branch current falls to each of FADE_SHARES."""
    text = vco.run_deck(lambda options: pump_static_deck(header, netlist, vdd, options), workdir, "static",
                        ("fade_up.txt", "fade_down.txt"))
    codes = [1 << bit for bit in range(5)] + list(CHECK_CODES)
    results = static_results(text, [f"{branch}_{code}" for code in codes for branch in ("up", "down")])
    up, down = trim_bits(results)
    static = {"up_bits": up, "down_bits": down,
              "whole": {code: (results[f"up_{code}"], -results[f"down_{code}"]) for code in CHECK_CODES}}
    fades = {}
    for branch, index in (("up", 0), ("down", 1)):
        table = measure.read_table(os.path.join(workdir, f"fade_{branch}.txt"))
        if "v-sweep" not in table or "i(vcp)" not in table:
            raise ValueError(f"measure_pump_static: fade_{branch}.txt lacks the sweep or the current")
        middle = static["whole"][FADE_CODE][index]
        fades[branch] = tuple(fade_headroom(table["v-sweep"], table["i(vcp)"], middle, vdd, branch, share)
                              for share in FADE_SHARES)
    static["fade"] = fades
    return static


# The divider's DAC window

def dwin_deck(header, netlist, stop):
    """Bias cell and divider at N = 30 from a 3 GHz stand-in of the oscillator, as in the divider
    bench, with div through the kit buffer that takes it to the detector in the loop."""
    library = measure.cell_library_include(header)
    lines = ["* model bench: the divider's DAC window at N = 30", f'.include "{header}"']
    lines += [library] if library else []
    lines += [f'.include "{netlist}"', ".option method=trap klu", "", "vdd vdd 0 {vdd}",
              f"vsp sp 0 sin({{vdd}} 0.4 {DWIN_FIN:.6g} 0 0 0)", f"vsn sn 0 sin({{vdd}} 0.4 {DWIN_FIN:.6g} 0 0 180)",
              "rsp sp inp 200", "rsn sn inn 200",
              "vhigh high_src 0 {vdd}", "xhigh high_src 0 0 vdd vdd hi sky130_fd_sc_hd__buf_2",
              "xlow 0 0 0 vdd vdd lo sky130_fd_sc_hd__buf_2",
              "xbias hi ivco idiv ibuf icp lo lo vset vwlo vwhi vdd 0 bias",
              "xivco ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
              "xibuf ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
              "xicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
              "xmmd inp inn p0 p1 p2 p3 idiv divm dwin vdd 0 mmd"]
    # p = 14, the modulus of the integer lock
    for bit in range(4):
        lines.append(f"xp{bit} {'hi' if DWIN_P >> bit & 1 else 'lo'} 0 0 vdd vdd p{bit} sky130_fd_sc_hd__buf_2")
        lines.append(f"cw_p{bit} p{bit} 0 5f")
    lines += ["xdivbuf divm 0 0 vdd vdd div sky130_fd_sc_hd__buf_2",
              "xpfd lo div lo up upb dn dnb wide vdd 0 pfd",
              "xdwload1 dwin 0 0 vdd vdd dwx1 sky130_fd_sc_hd__inv_2",
              "xdwload2 dwin 0 0 vdd vdd dwx2 sky130_fd_sc_hd__inv_2",
              "cw_divm divm 0 2f", "cw_div div 0 15f", "cw_dwin dwin 0 15f", "cw_idiv idiv 0 20f",
              "cw_ivco ivco 0 20f", "cw_ibuf ibuf 0 20f", "cw_icp icp 0 20f",
              "* the divider's state nodes start held, as in the loop's transistor decks",
              *measure.divider_start_lines("xmmd"),
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              "save v(div) v(dwin)", f"tran {DWIN_STEP:.4e} {stop:.6e} 0 {DWIN_STEP:.4e}",
              "wrdata dwin.txt v(div) v(dwin)", "rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def dwin_timing(t, div, dwin, vdd, fin=DWIN_FIN, settle=DWIN_SETTLE):
    """(delay, width) of the DAC window in input periods: from div rising to dwin rising, and dwin's
    width, the mean over the divider cycles after settle, each of which must count 16 + DWIN_P."""
    t = np.asarray(t, dtype=float)
    div = np.asarray(div, dtype=float)
    rises = divider.rising_edges(t, div, vdd, settle)
    if rises.size < 3:
        raise ValueError(f"dwin_timing: {rises.size} divider edges after {settle * 1e9:.1f} ns, not three or more")
    counts = np.diff(rises) * fin
    if np.any(np.abs(counts - (16 + DWIN_P)) > 0.25):
        raise ValueError("dwin_timing: the divider counted " + " ".join(f"{c:.2f}" for c in counts)
                         + f", not {16 + DWIN_P}")
    widths, starts = divider.window_widths(t, div, dwin, vdd, rises, fin)
    if np.ptp(widths) > 0.05 or np.ptp(starts) > 0.05:
        raise ValueError("dwin_timing: the window moves from cycle to cycle")
    return float(np.mean(starts)), float(np.mean(widths))


def measure_dwin(header, netlist, workdir, vdd):
    stop = DWIN_SETTLE + (DWIN_CYCLES + 1) * (16 + DWIN_P) / DWIN_FIN
    measure.run_ngspice(dwin_deck(header, netlist, stop), workdir, "dwin", ("dwin.txt",))
    data = measure.read_table(os.path.join(workdir, "dwin.txt"))
    if "v(div)" not in data or "v(dwin)" not in data:
        raise ValueError("measure_dwin: dwin.txt lacks div or dwin")
    return dwin_timing(data["time"], data["v(div)"], data["v(dwin)"], vdd)


# All blocks but the oscillator

def model_icp(pumped, code):
    """The model's Icp at a trim code: the mean of its up and down bit sums."""
    return 0.5 * (code_current(pumped["up_bits"], code) + code_current(pumped["down_bits"], code))


def bits_sum_errors(pumped):
    """{(branch, code): (sum of the bits - current of the code whole) / whole} over CHECK_CODES."""
    errors = {}
    for code, whole in pumped["whole"].items():
        for index, branch in enumerate(("up", "down")):
            errors[branch, code] = code_current(pumped[f"{branch}_bits"], code) / whole[index] - 1
    return errors


def measure_blocks(header, netlist, workdir, vdd, log):
    """Filter, bias levels, the divider's window and the pump at the corner, each logged."""
    parts = measure_filter(header, netlist, os.path.join(workdir, "filter"))
    log("filter: R1 {:.0f} ohm, C1 {:.2f} pF, C2 {:.3f} pF, R3 {:.0f} ohm (kit devices at the corner)".format(
        parts["r1"], parts["c1"] * 1e12, parts["c2"] * 1e12, parts["r3"]))

    levels = measure_levels(header, netlist, os.path.join(workdir, "levels"), vdd)
    log("vset at vsel 00, 01, 10: " + ", ".join(f"{v:.4f}" for v in levels["vset"]) + " of vdd; window "
        f"comparators switch at {levels['window'][0]:.4f} and {levels['window'][1]:.4f} of vdd, their ladder "
        f"taps at {levels['taps'][0]:.4f} and {levels['taps'][1]:.4f}")

    dwin = measure_dwin(header, netlist, os.path.join(workdir, "dwin"), vdd)
    log(f"dwin: opens {dwin[0]:.3f} and lasts {dwin[1]:.3f} oscillator periods after div at the detector "
        f"(divider at N = {16 + DWIN_P}, {DWIN_FIN / 1e9:.1f} GHz)")

    pumped = measure_pump(header, netlist, os.path.join(workdir, "pump"), vdd, dwin)
    pumped.update(measure_pump_static(header, netlist, os.path.join(workdir, "pump_static"), vdd))
    for branch in ("up", "down"):
        log(f"pump {branch} by trim bit (DC, one bit alone): "
            + " ".join(f"{v * 1e6:.2f}" for v in pumped[f"{branch}_bits"]) + " uA")
    errors = bits_sum_errors(pumped)
    for code, whole in pumped["whole"].items():
        log(f"pump code {code}: up {code_current(pumped['up_bits'], code) * 1e6:.1f} uA as the sum of its bits, "
            f"{whole[0] * 1e6:.1f} uA whole ({100 * errors['up', code]:+.2f} %); down "
            f"{code_current(pumped['down_bits'], code) * 1e6:.1f} and {whole[1] * 1e6:.1f} uA "
            f"({100 * errors['down', code]:+.2f} %)")
    whole = pumped["whole"][PUMP_CODE]
    log(f"pump code {PUMP_CODE} in lone pulses: up {pumped['up_unit'] * PUMP_CODE * 1e6:.1f} uA and down "
        f"{pumped['down_unit'] * PUMP_CODE * 1e6:.1f} uA, against {whole[0] * 1e6:.1f} and {whole[1] * 1e6:.1f} uA at DC")
    log(f"pump overlap {pumped['overlap'] * 1e12:.0f} ps, wide window {pumped['wide_window'] * 1e12:.0f} ps, "
        f"DAC {pumped['dac_gain']:+.3f} of 15/16 Icp Tvco at k = 15 in the measured window")
    log(f"pump rails at code {FADE_CODE}: " + "; ".join(
        f"{branch} falls to " + " and ".join(f"{share:.0%} at {volts:.3f} V" for share, volts in
                                            zip(FADE_SHARES, pumped["fade"][branch])) + " from its rail"
        for branch in ("up", "down")) + " (the model's linear fade over 0.3 V: 0.270 and 0.150 V)")
    return parts, pumped, levels, dwin


# Oscillator table

def fill_bands(measured, tunes, bands=BANDS):
    """Every band's curve from the measured ones. The bank is binary, so 1/f^2 is close to linear
    in the band code at each tune point, and missing bands are interpolated that way between the
    measured bands on either side."""
    if 0 not in measured or bands - 1 not in measured:
        raise ValueError("fill_bands: both end bands must be measured")
    table = {}
    known = sorted(measured)
    for band in range(bands):
        if band in measured:
            table[band] = [float(f) for f in measured[band]]
            continue
        below = max(b for b in known if b < band)
        above = min(b for b in known if b > band)
        share = (band - below) / (above - below)
        table[band] = [float((1 - share) * lo ** -2 + share * hi ** -2) ** -0.5
                       for lo, hi in zip(measured[below], measured[above])]
    for band, freqs in table.items():
        if len(freqs) != len(tunes) or np.any(np.diff(freqs) <= 0):
            raise ValueError(f"fill_bands: band {band} does not rise with tune over {len(tunes)} points")
    return table


def table_tunes(vdd, window_volts, span=EDGE_SPAN, merge=EDGE_MERGE):
    """The five standard tune points and a point span either side of each comparator level, rising,
    with any point within merge of one already taken left out."""
    tunes = list(vco.standard_tunes(vdd))
    lowest, highest = tunes[0], tunes[-1]
    for level in window_volts:
        if not lowest < level < highest:
            raise ValueError(f"table_tunes: a comparator level of {level:.3f} V lies outside the tune points")
        for point in (level - span, level + span):
            if min(abs(point - tune) for tune in tunes) >= merge:
                tunes.append(point)
    return sorted(tunes)


def measure_oscillator(header, netlist, workdir, vdd, log, window_volts):
    """Band curves at the table's tune points for the end bands and the band nearest each target,
    and the tune-port capacitance of the band that holds 3.0 GHz. At tt, bands 4 to 7 interpolated
    from the end bands alone came within 2 MHz of their own runs."""
    tunes = table_tunes(vdd, window_volts)
    middle = 0.5 * vdd
    ends = vco.measure_curves(header, netlist, os.path.join(workdir, "ends"), [0, BANDS - 1], tunes)
    measured = {band: [ends[band, tune] for tune in tunes] for band in (0, BANDS - 1)}
    fastest, slowest = np.interp(middle, tunes, measured[0]), np.interp(middle, tunes, measured[BANDS - 1])
    wanted = set()
    for target in (TARGET_HZ, SPREAD_CENTRE_HZ):
        guess = (BANDS - 1) * (fastest ** -2 - target ** -2) / (fastest ** -2 - slowest ** -2)
        wanted.add(int(round(min(BANDS - 1, max(0, guess)))))
    wanted -= set(measured)
    if wanted:
        found = vco.measure_curves(header, netlist, os.path.join(workdir, "near"), sorted(wanted), tunes)
        measured.update({band: [found[band, tune] for tune in tunes] for band in wanted})
    for band in sorted(measured):
        log(f"band {band}: " + " ".join(f"{f / 1e6:.1f}" for f in measured[band]) + " MHz at "
            + " ".join(f"{t:.3f}" for t in tunes) + " V (transistors)")
    table = fill_bands(measured, tunes)
    locked = min(table, key=lambda band: abs(np.interp(middle, tunes, table[band]) - TARGET_HZ))
    port = vco.tune_capacitance(header, netlist, os.path.join(workdir, "port"), [locked])[locked]
    log(f"tune port {port * 1e15:.0f} fF in band {locked}, taken for every band")
    return tunes, table, {band: port for band in table}, sorted(measured)


# Parameter file

def parameter_text(vdd, filter_parts, pump_parts, tunes, table, ports, start=None, dac_gain=None, levels=None,
                   dwin=None):
    """The model's parameter file. pump_parts holds each trim bit's currents (up_bits, down_bits) or
    one unit for every code step (up_unit, down_unit). levels (vset and window shares of vdd) and
    dwin (delay and width in oscillator periods) are the measured ones where given, else the
    design's."""
    vset = levels["vset"] if levels else DESIGN_VSET
    window = levels["window"] if levels else DESIGN_WINDOW
    delay, width = dwin if dwin else DESIGN_DWIN
    if "up_bits" in pump_parts:
        pump = "pump_bits " + " ".join(f"{v:.6e}" for v in list(pump_parts["up_bits"]) + list(pump_parts["down_bits"]))
    else:
        pump = f"pump_units {pump_parts['up_unit']:.6e} {pump_parts['down_unit']:.6e}"
    lines = ["# pll_analog parameters, written by benches/model.py from the blocks measured at this corner",
             f"vdd {vdd:.6g}",
             f"filter {filter_parts['r1']:.6e} {filter_parts['c1']:.6e} {filter_parts['c2']:.6e} {filter_parts['r3']:.6e}",
             pump,
             f"overlap {pump_parts['overlap']:.6e}",
             f"dac_gain {pump_parts['dac_gain'] if dac_gain is None else dac_gain:.6f}",
             f"dwin {delay:.4f} {width:.4f}",
             f"wide_window {pump_parts['wide_window']:.4e}",
             "vset " + " ".join(f"{v:.5f}" for v in vset),
             "window " + " ".join(f"{v:.5f}" for v in window),
             f"divider_max {DIVIDER_MAX:.4e}",
             f"start_delay {START_DELAY:.3e}",
             f"max_step {MAX_STEP:.3e}",
             f"points {len(tunes)}"]
    if "fade" in pump_parts:
        lines.append(f"# rail fade at code {FADE_CODE}, not read by the model (it fades linearly over 0.3 V): "
                     + ", ".join(f"{branch} branch " + " and ".join(
                         f"{share:.0%} at {volts:.3f} V" for share, volts in zip(FADE_SHARES, pump_parts["fade"][branch]))
                         for branch in ("up", "down")) + " from its rail")
    for band in range(BANDS):
        lines.append(f"band {band} " + " ".join(f"{t:.6f}" for t in tunes) + " "
                     + " ".join(f"{f:.9e}" for f in table[band]) + f" {ports[band]:.6e}")
    if start is not None:
        lines.append("start " + " ".join(f"{v:.9e}" for v in start))
    return "\n".join(lines) + "\n"


# Loop equations (benches/loop_equations.py, shared with the noise budget)

def loop_figures(icp, kvco, modulus, r1, c1, c2, r3, c3, delay=0.5 * PERIOD):
    """(unity-gain frequency in Hz, phase margin in degrees), with the detector's sampling delay of
    half a reference period unless another is given."""
    return loop_equations.loop_figures(icp, kvco, modulus, r1, c1, c2, r3, c3, delay)


def worst_bandwidth(values, low=1.5e6, high=3.0e6):
    """The bandwidth nearest to (or furthest beyond) either end of the range."""
    values = list(values)
    if not values:
        raise ValueError("worst_bandwidth: no values")
    return min(values, key=lambda v: min(v - low, high - v))


# Runs of the model

def compile_model(workdir):
    rtl = sorted(os.path.join(ROOT, "rtl", name) for name in os.listdir(os.path.join(ROOT, "rtl"))
                 if name.endswith(".sv") and name not in ("modulator_cosim.sv",))
    binary = os.path.join(workdir, "model.vvp")
    os.makedirs(workdir, exist_ok=True)
    command = ["iverilog", "-g2012", "-s", "model_tb", "-o", binary] + [os.path.join(ROOT, s) for s in SOURCES] + rtl
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(binary):
        raise ModelError("iverilog could not compile the model:\n" + result.stdout + result.stderr)
    return binary


def run_model(binary, workdir, name, parameters, mode, stop_us, log, after_lock=0, plusargs=()):
    """One run of model_tb until stop_us, or after_lock reference edges past the first lock flag, with any
    further plusargs (the drift cases' own)."""
    folder = os.path.join(workdir, name)
    os.makedirs(folder, exist_ok=True)
    params = os.path.join(folder, "params.txt")
    with open(params, "w") as handle:
        handle.write(parameters)
    trace, events = os.path.join(folder, "trace.txt"), os.path.join(folder, "events.txt")
    result = subprocess.run(["vvp", "-N", binary, f"+params={params}", f"+trace={trace}", f"+events={events}",
                             f"+mode={mode}", f"+stop_us={stop_us}", f"+after_lock={after_lock}", *plusargs],
                            capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, "vvp.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    failures = [line for line in (result.stdout + result.stderr).splitlines()
                if re.match(r"\s*(ERROR|FATAL|Error|Fatal)", line)]
    summary = re.findall(r"pll_analog: (\d+) range failures", result.stdout)
    if result.returncode != 0 or failures or summary != ["0"]:
        raise ModelError(f"model run {name} failed (exit {result.returncode}): " + "; ".join(failures[:5] or summary))
    run = read_run(trace, events)
    limit = f"{after_lock} reference edges after lock or " if after_lock else ""
    log(f"model run {name}: {mode}, {limit}{stop_us} us, ended at {run['end'] * 1e6:.2f} us")
    return run


def read_run(trace_path, events_path):
    """Reference edges with the oscillator's cycle count and tune, divider edges, flag changes,
    the release time and the registers read at the end."""
    ref, div, flags, registers, release, end = [], [], [], {}, None, None
    for path in (trace_path, events_path):
        if not os.path.isfile(path):
            raise ValueError(f"read_run: no file {path}")
    with open(trace_path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            try:
                if words[0] == "R" and len(words) == 4:
                    ref.append([float(w) for w in words[1:]])
                elif words[0] == "D" and len(words) == 2:
                    div.append(float(words[1]))
                else:
                    raise ValueError
            except (ValueError, IndexError):
                raise ValueError(f"read_run: {trace_path} line {number} is garbled") from None
    with open(events_path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            try:
                if words[0] == "F" and len(words) == 5:
                    flags.append((float(words[1]), int(words[2]), int(words[3]), int(words[4])))
                elif words[0] == "X" and len(words) == 2:
                    release = float(words[1])
                elif words[0] == "G" and len(words) == 3:
                    registers[int(words[1])] = int(words[2])
                elif words[0] == "E" and len(words) == 2:
                    end = float(words[1])
                else:
                    raise ValueError
            except (ValueError, IndexError):
                raise ValueError(f"read_run: {events_path} line {number} is garbled") from None
    if release is None or end is None or not ref or not div or len(registers) != 7:
        raise ValueError(f"read_run: {events_path} lacks the release, the end or the registers, or the trace is empty")
    ref = np.array(ref)
    return {"ref": ref[:, 0], "cycles": ref[:, 1], "tune": ref[:, 2], "div": np.array(div), "flags": flags,
            "registers": registers, "release": release, "end": end}


# Figures from a run

def lock_rises(flags):
    """Times at which the lock flag rose and fell."""
    rises, falls, previous = [], [], 0
    for time, lock, _, _ in flags:
        if lock and not previous:
            rises.append(time)
        if previous and not lock:
            falls.append(time)
        previous = lock
    return rises, falls


def lock_time(run, settled_ps=SETTLED_PS):
    """Release to the first lock flag, confirmed by the phase error after it: no cycle slip, every
    offset inside the detector's nominal wide window, and with settled_ps (integer mode, where the
    offsets carry no pattern) the offsets of the last microsecond within settled_ps of each other."""
    rises, falls = lock_rises(run["flags"])
    if not rises:
        raise ValueError("lock_time: the lock flag never rose")
    first = rises[0]
    if any(fall > first for fall in falls):
        raise ValueError(f"lock_time: the lock flag fell after it rose at {first * 1e6:.2f} us")
    after = run["ref"] > first
    offsets = measure.edge_offsets(run["ref"][after], run["div"])
    if offsets.size == 0 or np.max(np.abs(offsets)) > MAX_OFFSET:
        raise ValueError("lock_time: the phase error leaves the detector's window after the lock flag")
    if slips(run["ref"][after], run["div"]):
        raise ValueError("lock_time: the divider slips a cycle after the lock flag")
    if settled_ps is not None:
        last = offsets[run["ref"][after] > run["ref"][-1] - 1e-6]
        if np.ptp(last) > settled_ps * 1e-12:
            raise ValueError(f"lock_time: the phase error still moves {np.ptp(last) * 1e12:.1f} ps over the last us")
    return first - run["release"]


def divider_phase(ref, div):
    """Divider cycles completed at each reference edge, interpolated between divider edges."""
    ref = np.asarray(ref, dtype=float)
    div = np.asarray(div, dtype=float)
    if div.size < 2 or np.any(np.diff(div) <= 0):
        raise ValueError("divider_phase: needs two or more rising divider edges in order")
    if ref[0] < div[0] or ref[-1] > div[-1]:
        raise ValueError("divider_phase: reference edges outside the divider's edges")
    return np.interp(ref, div, np.arange(div.size, dtype=float))


def slips(ref, div):
    """Whole cycles that the divider gains or loses against the reference, counted each time the
    phase error crosses a half cycle from where it started."""
    ref = np.asarray(ref, dtype=float)
    div = np.asarray(div, dtype=float)
    if div.size < 2:
        raise ValueError("slips: needs two or more divider edges")
    ref = ref[(ref >= div[0]) & (ref <= div[-1])]
    if ref.size < 2:
        raise ValueError("slips: fewer than two reference edges among the divider's edges")
    error = divider_phase(ref, div) - np.arange(len(ref))
    levels = np.round(error - error[0])
    return int(np.sum(np.abs(np.diff(levels))))


def drops(flags, start, stop):
    _, falls = lock_rises(flags)
    return sum(1 for fall in falls if start <= fall <= stop)


def rbw_peak(samples, rate, rbw=RBW):
    """Largest share of the power of complex samples in any band of width rbw (rectangular)."""
    samples = np.asarray(samples, dtype=complex)
    if samples.size < 16 or not np.all(np.isfinite(samples)):
        raise ValueError("rbw_peak: needs 16 or more finite samples")
    spectrum = np.abs(np.fft.fftshift(np.fft.fft(samples))) ** 2
    total = np.sum(spectrum)
    if not total > 0:
        raise ValueError("rbw_peak: no power")
    step = rate / samples.size
    width = max(1, int(round(rbw / step)))
    if width > samples.size // 4:
        raise ValueError("rbw_peak: the record is too short for the resolution bandwidth")
    wrapped = np.concatenate((spectrum, spectrum[:width - 1]))
    sums = np.convolve(wrapped, np.ones(width), mode="valid")
    return float(np.max(sums) / total)


def carrier_peak(times, cycles, rbw=RBW):
    """rbw_peak of the oscillator from its cycle count at evenly spaced times."""
    times = np.asarray(times, dtype=float)
    cycles = np.asarray(cycles, dtype=float)
    steps = np.diff(times)
    if times.size < 16 or np.ptp(steps) > 1e-3 * np.mean(steps):
        raise ValueError("carrier_peak: the samples are not evenly spaced")
    mean = (cycles[-1] - cycles[0]) / (times[-1] - times[0])
    return rbw_peak(np.exp(2j * np.pi * (cycles - cycles[0] - mean * (times - times[0]))), 1 / np.mean(steps), rbw)


def window_after(run, start, edges):
    """Slice of the run's reference edges: the given number of them from start on."""
    first = int(np.searchsorted(run["ref"], start))
    last = first + edges
    if last > run["ref"].size:
        raise ValueError(f"window_after: the run holds {run['ref'].size - first} reference edges after "
                         f"{start * 1e6:.2f} us, not {edges}")
    return slice(first, last)


def edges_after_lock(record):
    """Reference edges from the lock flag to the end of a run that records record edges."""
    return round((SETTLE_AFTER_LOCK + 1e-6) * FREF) + record


def locked_state(run, span=20):
    """Band, pump code and mean tune over the last span reference edges."""
    return run["registers"][3] & 15, run["registers"][4] & 31, float(np.mean(run["tune"][-span:]))


def offsets_rms(run, window):
    offsets = measure.edge_offsets(run["ref"][window], run["div"])
    return float(np.std(offsets))


# Bench

def local_gain(tunes, freqs, volts):
    """Slope of a band's curve (Hz/V) at volts, from the straight piece that holds it."""
    tunes = np.asarray(tunes, dtype=float)
    piece = int(np.clip(np.searchsorted(tunes, volts) - 1, 0, tunes.size - 2))
    return float((freqs[piece + 1] - freqs[piece]) / (tunes[piece + 1] - tunes[piece]))


def bench(log, dac_off=False):
    """The model bench at the corner of the signoff environment. With dac_off, a third run spreads
    with the DAC's gain set to 0 and ssc_reduction_dac_off_db is printed (make model-dac-off)."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    rundir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    log(measure.netlist_origin(netlist, ["pfd", "pump", "filter", "vco", "mmd", "bias", "outbuf"]))

    # blocks at this corner
    parts, pumped, levels, dwin = measure_blocks(header, netlist, rundir, vdd, log)
    window_volts = [share * vdd for share in levels["window"]]
    tunes, table, ports, measured = measure_oscillator(header, netlist, os.path.join(rundir, "vco"), vdd, log,
                                                       window_volts)
    log(f"bands measured: {measured}; the others interpolated in 1/f^2")
    print(f"dac_gain = {pumped['dac_gain']:.3f}")
    print(f"overlap_ps = {pumped['overlap'] * 1e12:.1f}")
    print(f"wide_window_ps = {pumped['wide_window'] * 1e12:.1f}")
    for name, value in zip(("vset_mid", "vset_low", "vset_high"), levels["vset"]):
        print(f"{name} = {value:.4f}")
    print(f"window_low = {levels['window'][0]:.4f}")
    print(f"window_high = {levels['window'][1]:.4f}")
    print(f"dwin_delay_periods = {dwin[0]:.3f}")
    print(f"dwin_periods = {dwin[1]:.3f}")
    worst = max(bits_sum_errors(pumped).values(), key=abs)
    print(f"pump_bits_sum_error_pct = {100 * worst:.2f}")
    for branch in ("up", "down"):
        for share, volts in zip(FADE_SHARES, pumped["fade"][branch]):
            print(f"fade_{branch}_{round(100 * share)}_v = {volts:.3f}")

    parameters = parameter_text(vdd, parts, pumped, tunes, table, ports, levels=levels, dwin=dwin)
    with open(os.path.join(rundir, "model_params.txt"), "w") as handle:
        handle.write(parameters)

    # runs: calibration and lock, then the record
    binary = compile_model(os.path.join(rundir, "model"))
    plan = {"integer": ("integer", parameters, INTEGER_RECORD), "spread": ("spread", parameters, SPREAD_RECORD)}
    if dac_off:
        plan["spread_dac_off"] = ("spread", parameter_text(vdd, parts, pumped, tunes, table, ports, dac_gain=0.0,
                                                           levels=levels, dwin=dwin), SPREAD_RECORD)
    runs = {}
    for name, (mode, text, record) in plan.items():
        count = edges_after_lock(record)
        runs[name] = run_model(binary, rundir, name, text, mode, round(40 + count * PERIOD * 1e6, 3), log, count)
    for name, run in runs.items():
        if run["registers"][5] & 4:
            raise ModelError(f"calibration failed in the {name} run (STATUS {run['registers'][5]:#x})")

    # lock time
    times = {"integer": lock_time(runs["integer"]), "spread": lock_time(runs["spread"], None)}
    for name, value in times.items():
        log(f"lock time, {name}: {value * 1e6:.2f} us")

    # bandwidth and margin at the locked state of each mode, and at each comparator's level in the
    # same band and code, where the logic still holds lock
    bandwidths, margins = [], []
    edges = {"low": ([], []), "high": ([], [])}
    for name in ("integer", "spread"):
        band, code, tune = locked_state(runs[name])
        icp = model_icp(pumped, code)
        for where, volts in [("locked", tune)] + list(zip(("low", "high"), window_volts)):
            kvco = local_gain(tunes, table[band], volts)
            crossing, margin = loop_figures(icp, kvco, MODULUS, parts["r1"], parts["c1"], parts["c2"], parts["r3"],
                                            ports[band])
            log(f"{name}, {where}: band {band}, pump code {code} ({icp * 1e6:.0f} uA), tune {volts:.3f} V, "
                f"Kvco {kvco / 1e6:.1f} MHz/V, bandwidth {crossing / 1e6:.3f} MHz, margin {margin:.1f} deg")
            if where == "locked":
                bandwidths.append(crossing)
                margins.append(margin)
                print(f"{name}_kvco_mhz_v = {kvco / 1e6:.2f}")
            else:
                edges[where][0].append(crossing)
                edges[where][1].append(margin)
        print(f"{name}_band = {band}")
        print(f"{name}_trim = {code}")

    # integrated jitter at the typical corner, an estimate from the schematic's noise
    if os.environ.get("SIGNOFF_CORNER") == "tt":
        band, code, tune = locked_state(runs["integer"])
        loop = {"fref": 1 / PERIOD, "modulus": MODULUS, "icp": model_icp(pumped, code),
                "kvco": local_gain(tunes, table[band], tune), "r1": parts["r1"], "c1": parts["c1"],
                "c2": parts["c2"], "r3": parts["r3"], "c3": ports[band], "band": band, "tune": tune,
                "overlap": pumped["overlap"], "trim_code": code}
        os.makedirs(os.path.join(rundir, "noise"), exist_ok=True)
        with open(os.path.join(rundir, "noise", "loop.json"), "w") as handle:
            json.dump(loop, handle, indent=1, default=lambda value: value.item())
        budget = noise.budget(header, netlist, os.path.join(rundir, "noise"), loop, log)
        for source, value in budget["jitter_by_source_ps"].items():
            log(f"noise estimate, {source}: {value:.3f} ps rms")
        print(f"jitter_ps = {budget['jitter_ps']:.4f}")

    # spreading: two whole triangle periods after lock, against the integer run's carrier
    peaks, unlocks, jitter = {}, None, None
    for name, run in runs.items():
        rises, _ = lock_rises(run["flags"])
        if not rises:
            raise ModelError(f"the {name} run never locked")
        window = window_after(run, rises[0] + SETTLE_AFTER_LOCK, plan[name][2])
        peaks[name] = carrier_peak(run["ref"][window], run["cycles"][window])
        length = (run["ref"][window][-1] - run["ref"][window][0]) * 1e6
        log(f"{name}: peak {10 * math.log10(peaks[name]):.2f} dB in {RBW / 1e3:.0f} kHz over {length:.1f} us")
        if name == "spread":
            start, stop = run["ref"][window][0], run["ref"][window][-1]
            slipped = slips(run["ref"][window], run["div"])
            dropped = drops(run["flags"], start, stop)
            log(f"spread: {slipped} cycle slips and {dropped} lock drops over two triangle periods")
            unlocks = slipped + dropped
            jitter = offsets_rms(run, window)

    print(f"bandwidth_mhz = {worst_bandwidth(bandwidths) / 1e6:.3f}")
    print(f"phase_margin_deg = {min(margins):.2f}")
    for where, (crossings, edge_margins) in edges.items():
        print(f"bandwidth_window_{where}_mhz = {worst_bandwidth(crossings) / 1e6:.3f}")
        print(f"margin_window_{where}_deg = {min(edge_margins):.2f}")
    print(f"lock_time_us = {max(times.values()) * 1e6:.3f}")
    last = runs["integer"]["ref"] > runs["integer"]["ref"][-1] - 1e-6
    print(f"static_error_ps = {np.mean(measure.edge_offsets(runs['integer']['ref'][last], runs['integer']['div'])) * 1e12:.2f}")
    print(f"ssc_reduction_db = {10 * math.log10(peaks['integer'] / peaks['spread']):.2f}")
    if dac_off:
        print(f"ssc_reduction_dac_off_db = {10 * math.log10(peaks['integer'] / peaks['spread_dac_off']):.2f}")
    print(f"ssc_unlocks = {unlocks}")
    print(f"pattern_jitter_ps = {jitter * 1e12:.2f}")

    # the oscillator drifting after lock, with re-band on
    import drift
    drift.bench(binary, rundir, parameters, log)
    print(f"cpu_minutes = {measure.child_cpu_seconds() / 60:.2f}")


# Step response against the transistors

def step_offsets(parameters, band, code, offset, step, cycles, workdir, log, first_edge=5e-9):
    """Edge offsets (div minus ref) of the analog model alone in integer mode, started in lock with
    its first divider edge at first_edge and the reference step later than the settled offset."""
    os.makedirs(workdir, exist_ok=True)
    binary = os.path.join(workdir, "step.vvp")
    sources = [os.path.join(ROOT, name) for name in ["model/step_tb.sv"] + MODEL_SOURCES]
    result = subprocess.run(["iverilog", "-g2012", "-s", "step_tb", "-o", binary] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError("iverilog could not compile the step bench:\n" + result.stdout + result.stderr)
    params, trace = os.path.join(workdir, "params.txt"), os.path.join(workdir, "trace.txt")
    with open(params, "w") as handle:
        handle.write(parameters)
    reference = first_edge - offset + step
    stop = reference + (cycles + 0.5) * PERIOD
    result = subprocess.run(["vvp", "-N", binary, f"+params={params}", f"+trace={trace}", f"+band={band}",
                             f"+trim={code}", f"+ref_ns={reference * 1e9:.6f}", f"+stop_ns={stop * 1e9:.6f}"],
                            capture_output=True, text=True, cwd=workdir)
    output = result.stdout + result.stderr
    with open(os.path.join(workdir, "vvp.log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0 or re.search(r"(?m)^\s*(ERROR|FATAL)", output) \
            or re.findall(r"pll_analog: (\d+) range failures", output) != ["0"]:
        raise ModelError(f"the model's step run failed; see {os.path.join(workdir, 'vvp.log')}")
    ref, div = [], []
    with open(trace) as handle:
        for line in handle:
            words = line.split()
            (ref if words[0] == "R" else div).append(float(words[1]))
    offsets = measure.edge_offsets(np.array(ref), np.array(div))
    if offsets.size < cycles:
        raise ModelError(f"the model's step run holds {offsets.size} reference edges, not {cycles}")
    log("model step run offsets (ps): " + " ".join(f"{v * 1e12:.1f}" for v in offsets[:cycles]))
    return offsets[:cycles]


def step_response(parameters, band, code, settled, step, cycles, workdir, log, settle_cycles=300):
    """The model's response to the step, as offsets from its own settled offset. The model first
    settles from the transistors' settled state, because its static offset (pump mismatch times the
    overlap) need not be theirs, and then takes the same step from its own settled offset."""
    still = step_offsets(parameters, band, code, settled, 0.0, settle_cycles, os.path.join(workdir, "settle"),
                         lambda text: None)
    own = float(np.mean(still[-20:]))
    if np.ptp(still[-20:]) > 1e-12:
        raise ModelError(f"the model has not settled within {settle_cycles} cycles "
                         f"(last 20 offsets span {np.ptp(still[-20:]) * 1e12:.2f} ps)")
    log(f"model settled offset {own * 1e12:.2f} ps, transistors' {settled * 1e12:.2f} ps")
    return step_offsets(parameters, band, code, own, step, cycles, os.path.join(workdir, "step"), log) - own


def agreement(model_offsets, transistor_offsets, step):
    """Largest difference of the two responses, edge by edge, as a share of the step."""
    model_offsets = np.asarray(model_offsets, dtype=float)
    transistor_offsets = np.asarray(transistor_offsets, dtype=float)
    if model_offsets.size == 0 or model_offsets.shape != transistor_offsets.shape:
        raise ValueError("agreement: needs two responses of the same length")
    if not np.all(np.isfinite(model_offsets)) or not np.all(np.isfinite(transistor_offsets)):
        raise ValueError("agreement: a response holds a value that is not finite")
    if not step > 0:
        raise ValueError("agreement: the step must be positive")
    return float(np.max(np.abs(model_offsets - transistor_offsets)) / step)


def step_parameters(header, netlist, workdir, vdd, tunes, freqs, tune_farads, start, log):
    """Parameter file for the step run: filter, bias levels, divider window and pump measured here,
    and the loop bench's own curve of the locked band in every band row, because that run never
    leaves its band."""
    parts, pumped, levels, dwin = measure_blocks(header, netlist, workdir, vdd, lambda text: log(f"model: {text}"))
    table = {band: list(freqs) for band in range(BANDS)}
    ports = {band: tune_farads for band in range(BANDS)}
    return parameter_text(vdd, parts, pumped, tunes, table, ports, start=start, levels=levels, dwin=dwin)


def main():
    """The model bench with the DAC-off spreading run as well (make model-dac-off)."""
    if sys.argv[1:] != ["dac-off"]:
        sys.exit("usage: model.py dac-off")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if name not in os.environ:
            sys.exit(f"model.py: {name} is not set")
    started = time.time()
    with open(os.path.join(os.environ["SIGNOFF_DIR"], "model_dac_off.log"), "w") as handle:
        def log(text):
            handle.write(text + "\n")
            handle.flush()
            print(f"# {text}", flush=True)
        try:
            bench(log, dac_off=True)
        except (RuntimeError, ValueError) as error:
            log(f"failed: {error}")
            sys.exit(1)
        log(f"wall time {time.time() - started:.0f} s, CPU of ngspice and the model "
            f"{measure.child_cpu_seconds() / 60:.1f} minutes")


if __name__ == "__main__":
    main()
