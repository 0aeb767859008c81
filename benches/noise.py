"""Phase-noise budget of the integer-mode loop: an estimate from .noise and the oscillator's impulse sensitivity."""

import numbers
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop_equations  # noqa: E402
import measure  # noqa: E402
import vco  # noqa: E402
from measure import defined_cells, header_vdd  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COIL = os.path.join(ROOT, "circuits", "coil.spice")

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# integration band of the jitter row
BAND = (100e3, 50e6)
GRID_POINTS = 301

# assumed white floors, single sideband at the detector input
REFERENCE_FLOOR_DBC = -150.0
# kT/C edge jitter of the dozen kit-cell edges in the divider's output and the detector (about 20 fs an
# edge at 10 fF and 36 V/ns) gives near -169 dBc/Hz; we carry 9 dB more
DETECTOR_DIVIDER_FLOOR_DBC = -160.0

# Both pump branches are on for the detector's reset overlap every cycle; 460 ps at tt in the
# detector's own bench. The model bench passes its own figure as loop["overlap"].
OVERLAP_S = 460e-12
PUMP_UNIT_A = 33e-6
ALIAS_HARMONICS = 100

# impulse sensitivity: charge kicks into one copy of the oscillator, a kick-free copy beside it
KICK_NODES = ("outp", "outn", "tail")
KICKS_PER_NODE = 10
KICK_CHARGE = 20e-15
KICK_WIDTH = 16e-12
# The phase that a kick leaves is steady to within 10 fs (of 200 to 650 fs) from 0.6 ns after it at
# tt, so each is read from 1.2 ns on, over about six crossings before the next kick.
KICK_SPACING_CYCLES = 6
KICK_SETTLE = 1.2e-9
# Each kick lands 0.794 of a cycle after the last, so each node's kicks step round the cycle by the
# golden share (3 x 0.794 = 2.382) and stay spread when the oscillator runs a little off 3 GHz.
KICK_STEP_CYCLES = 0.794
START = 8e-9
OSC_STEP = 8e-12
BIAS_POINTS = 16

# Slow tail noise reaches the phase through the mean of the tail's ISF, which is small and carries the
# kicks' settling error, so a pushing run (2 % more tail current in one copy) checks it, and the larger
# of the two is taken.
PUSH_A = 2e-6
PUSH_STOP = 20e-9
HARMONICS = 3

# Accumulation varactors swing their capacitance over about 0.3 V either side of zero bias, so the
# groups whose ladder tap lies within that of the tune voltage carry the gain, in equal shares.
VARACTOR_REACH_V = 0.3

# The noise decks keep the sparse solver, because ngspice 45 refuses a noise analysis under KLU.
NOISE_SWEEP = "dec 10 1e3 2e10"


# loop transfer functions

LOOP_KEYS = ("fref", "modulus", "icp", "kvco", "r1", "c1", "c2", "r3", "c3")


def check_loop(loop):
    missing = [key for key in LOOP_KEYS if key not in loop]
    if missing:
        raise ValueError(f"loop: missing {', '.join(missing)}")
    for key in LOOP_KEYS:
        value = loop[key]
        if not isinstance(value, numbers.Real) or isinstance(value, bool) or not np.isfinite(value) or value <= 0:
            raise ValueError(f"loop: {key} must be a positive number, not {value!r}")
    if not 1 <= loop["modulus"] <= 1000:
        raise ValueError(f"loop: modulus {loop['modulus']} is not a divider ratio")


def loop_arguments(loop):
    """Arguments of loop_equations for a loop dict, with half a reference period of sampling delay."""
    return (loop["icp"], loop["kvco"], loop["modulus"], loop["r1"], loop["c1"], loop["c2"], loop["r3"], loop["c3"],
            0.5 / loop["fref"])


def transfers(loop, f):
    """Power transfers to the output phase: from detector-input phase, from the free oscillator's phase,
    from pump current (rad/A) and from tune voltage (rad/V)."""
    f = np.asarray(f, dtype=float)
    gain = loop_equations.open_loop(f, *loop_arguments(loop))
    low = loop["modulus"] * gain / (1 + gain)
    high = 1 / (1 + gain)
    return {"detector": np.abs(low) ** 2,
            "oscillator": np.abs(high) ** 2,
            "pump": np.abs(2 * np.pi / loop["icp"] * low) ** 2,
            "tune": np.abs(loop["kvco"] / f * high) ** 2}


def bandwidth(loop):
    """Unity-gain frequency (Hz) and phase margin (degrees) of the open loop."""
    check_loop(loop)
    return loop_equations.loop_figures(*loop_arguments(loop))


# integration

def offset_grid(points=GRID_POINTS, band=BAND):
    return np.logspace(np.log10(band[0]), np.log10(band[1]), points)


def integrated_phase(f, s_phi, band=BAND):
    """rms phase (rad) of a single-sided phase PSD (rad^2/Hz) over the band, trapezoids in f."""
    f = np.asarray(f, dtype=float)
    s_phi = np.asarray(s_phi, dtype=float)
    if f.shape != s_phi.shape or f.size < 2:
        raise ValueError("integrated_phase: frequency and PSD must be equal arrays of two or more points")
    if not np.all(np.isfinite(s_phi)) or np.any(s_phi < 0):
        raise ValueError("integrated_phase: the PSD holds a negative or non-finite value")
    if np.any(np.diff(f) <= 0):
        raise ValueError("integrated_phase: frequencies must rise")
    if f[0] > band[0] * (1 + 1e-9) or f[-1] < band[1] * (1 - 1e-9):
        raise ValueError(f"integrated_phase: the grid {f[0]:.3g} to {f[-1]:.3g} Hz does not span the band")
    inside = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
    fi, si = f[inside], s_phi[inside]
    return float(np.sqrt(np.sum(0.5 * (si[1:] + si[:-1]) * np.diff(fi))))


def jitter_seconds(f, s_phi, carrier, band=BAND):
    return integrated_phase(f, s_phi, band) / (2 * np.pi * carrier)


def dbc(s_phi):
    """Single-sideband L(f) in dBc/Hz from a single-sided phase PSD."""
    return 10 * np.log10(np.maximum(np.asarray(s_phi, dtype=float), 1e-300) / 2)


def from_dbc(level):
    return 2 * 10 ** (np.asarray(level, dtype=float) / 10)


# impulse sensitivity

def kick_phases(t, kicked, free, kicks, period, settle=KICK_SETTLE):
    """Phase (rad) that each kick leaves in the kicked copy against the free one, and the phase of the
    free copy's cycle (rad from its rising zero crossing) at the centre of each kick.

    kicks are the kick centres in time order. The phase is taken from both zero crossings of the
    differential output, averaged from settle after a kick until the next one."""
    t = np.asarray(t, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size < 1 or np.any(np.diff(kicks) <= settle):
        raise ValueError("kick_phases: kicks must be in time order and further apart than the settling time")
    edges = {}
    for name, wave in (("kicked", kicked), ("free", free)):
        edges[name] = np.sort(np.concatenate([measure.crossings(t, wave, 0.0, "rise"),
                                              measure.crossings(t, wave, 0.0, "fall")]))
    if edges["kicked"].size != edges["free"].size:
        raise ValueError("kick_phases: the two copies do not cross zero equally often")
    lag = edges["kicked"] - edges["free"]
    if np.max(np.abs(lag)) > 0.25 * period:
        raise ValueError("kick_phases: the copies drift more than a quarter period apart; kicks too large")

    # phase left before the first kick and after each one
    ends = np.concatenate((kicks[1:], [t[-1]]))
    starts = np.concatenate(([START], kicks))
    stops = np.concatenate(([kicks[0]], ends))
    starts = np.where(np.arange(starts.size) == 0, starts, starts + settle)
    levels = []
    for start, stop in zip(starts, stops):
        inside = (edges["free"] > start) & (edges["free"] < stop - 0.1 * period)
        if np.count_nonzero(inside) < 4:
            raise ValueError(f"kick_phases: fewer than four crossings between {start:.4g} and {stop:.4g} s")
        levels.append(-2 * np.pi * np.mean(lag[inside]) / period)
    shifts = np.diff(np.array(levels))

    rises = measure.crossings(t, free, 0.0, "rise")
    where = np.searchsorted(rises, kicks) - 1
    if np.any(where < 0):
        raise ValueError("kick_phases: a kick comes before the free copy's first rising crossing")
    phases = 2 * np.pi * ((kicks - rises[where]) / period % 1.0)
    return shifts, phases


def fit_isf(phases, values, harmonics=HARMONICS):
    """Fourier coefficients (a0, a1, b1, ...) of h(x) = a0 + sum an cos nx + bn sin nx, least squares."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.size < 2 * harmonics + 1:
        raise ValueError(f"fit_isf: needs {2 * harmonics + 1} or more points for {harmonics} harmonics")
    if not np.all(np.isfinite(values)):
        raise ValueError("fit_isf: a sensitivity is not finite")
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return coefficients


def isf_value(coefficients, x):
    x = np.asarray(x, dtype=float)
    value = np.full(x.shape, coefficients[0])
    for n in range(1, (len(coefficients) - 1) // 2 + 1):
        value = value + coefficients[2 * n - 1] * np.cos(n * x) + coefficients[2 * n] * np.sin(n * x)
    return value


def oscillator_psd(sensitivity, low, high, offsets):
    """Free oscillator phase PSD (rad^2/Hz, single-sided) from one noise current.

    sensitivity is h (rad/C) at equally spaced points over the cycle, low the current's single-sided PSD
    (A^2/Hz) at those points and at each offset (points x offsets), high its PSD near the carrier and
    its harmonics (one per point). Noise near DC reaches the phase through the mean of h times the
    noise's own modulation, noise near the carrier's harmonics through the rest of h."""
    h = np.asarray(sensitivity, dtype=float)
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if low.ndim == 1:
        low = np.repeat(low[:, None], offsets.size, axis=1)
    if low.shape != (h.size, offsets.size) or high.shape != h.shape:
        raise ValueError("oscillator_psd: sensitivity, PSDs and offsets do not match")
    if np.any(low < 0) or np.any(high < 0):
        raise ValueError("oscillator_psd: a noise PSD is negative")
    near_dc = np.mean(h[:, None] * np.sqrt(low), axis=0) ** 2
    near_carrier = np.mean(h ** 2 * high) - np.mean(h * np.sqrt(high)) ** 2
    return (near_dc + near_carrier) / (2 * np.pi * offsets) ** 2


def gated_psd(on_psd, frequencies, duty, fref, offsets, harmonics=ALIAS_HARMONICS):
    """Mean PSD of a noise current let through for duty of every reference period (a rectangular gate):
    the gate's Fourier series folds the noise at each harmonic of fref onto the offset."""
    if not 0 < duty <= 1:
        raise ValueError(f"gated_psd: duty {duty} is not in (0, 1]")
    frequencies = np.asarray(frequencies, dtype=float)
    on_psd = np.asarray(on_psd, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if frequencies[-1] < harmonics * fref + offsets[-1] or frequencies[0] > offsets[0]:
        raise ValueError("gated_psd: the noise sweep does not reach the folded frequencies")

    def at(f):
        return np.exp(np.interp(np.log(f), np.log(frequencies), np.log(on_psd)))

    total = duty ** 2 * at(offsets)
    for k in range(1, harmonics + 1):
        weight = (duty * np.sinc(k * duty)) ** 2
        total = total + weight * (at(k * fref + offsets) + at(k * fref - offsets))
    return total


# deck pieces

def instance(netlist_text, cell, name, nets):
    """An instance of cell with its ports connected by name; every port must be given."""
    ports, _ = measure.subcircuit(netlist_text, cell)
    missing = [port for port in ports if port not in nets]
    if missing:
        raise ValueError(f"{cell}: no net given for port {', '.join(missing)}")
    return f"x{name} {' '.join(nets[port] for port in ports)} {cell}"


def device_line(netlist_text, cell, device):
    """Model and parameters of one device of a cell, as the netlist gives them."""
    _, body = measure.subcircuit(netlist_text, cell)
    for line in body:
        if line.split()[0] == device:
            return line.split()[5:]
    raise ValueError(f"{cell} holds no device {device}")


def with_tail_port(netlist_text):
    """The vco cell again as vco_tail, with its tail node brought out as a last port for the kicks."""
    text = measure.subcircuit_text(netlist_text, "vco")
    lines = text.split("\n")
    lines[0] = re.sub(r"(?i)^\s*\.subckt\s+vco\s", ".subckt vco_tail ", lines[0]) + " tail"
    if not re.search(r"(?im)^\s*xtail\s+tail\s", text):
        raise ValueError("the vco cell has no tail node on its xtail device")
    return "\n".join(lines)


def head(title, header, netlist):
    return [f"* {title}", f'.include "{header}"', measure.cell_library_include(header), f'.include "{netlist}"',
            "vsup vdd 0 {vdd}"]


def ties(suffix):
    """A kit buffer for each logic level of one group of blocks."""
    return [f"vtiesrc{suffix} tiesrc{suffix} 0 {{vdd}}",
            f"xtiehigh{suffix} tiesrc{suffix} 0 0 vdd vdd tiehigh{suffix} sky130_fd_sc_hd__buf_2",
            f"xtielow{suffix} 0 0 0 vdd vdd tielow{suffix} sky130_fd_sc_hd__buf_2"]


def static_levels(levels, suffix=""):
    """Static logic levels from the group's kit buffers, each through its own 1 ohm."""
    return [f"rl_{node}{suffix} {node}{suffix} {'tiehigh' if high else 'tielow'}{suffix} 1"
            for node, high in levels.items()]


def bias_block(netlist_text, suffix="", keep=()):
    """The bias cell with diode loads on the currents that no block of the deck takes."""
    nets = {port: f"{port}{suffix}" for port in measure.subcircuit(netlist_text, "bias")[0]}
    nets.update(vdd="vdd", vss="0")
    lines = ties(suffix) + static_levels({"en": True, "vsel0": False, "vsel1": False}, suffix)
    lines.append(instance(netlist_text, "bias", f"bias{suffix}", nets))
    for net, width in (("ivco", 4), ("idiv", 2), ("ibuf", 2), ("icp", 2)):
        if net not in keep:
            area = width * 0.29
            lines.append(f"xload_{net}{suffix} {net}{suffix} {net}{suffix} 0 0 sky130_fd_pr__nfet_01v8 w={width} l=1 "
                         f"ad={area:.4g} as={area:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}")
    return lines


def band_levels(band):
    if not 0 <= band <= 15:
        raise ValueError(f"band {band} is not one of the 16")
    return {f"b{bit}": bool((band >> bit) & 1) for bit in range(4)}


def read_psd(path):
    if not os.path.isfile(path):
        raise RuntimeError(f"{path}: the noise sweep wrote nothing")
    try:
        rows = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RuntimeError(f"{path}: unreadable ({error})") from None
    if rows.shape[0] < 10 or rows.shape[1] < 2:
        raise RuntimeError(f"{path}: too few points")
    if not np.all(np.isfinite(rows)) or np.any(rows[:, 1] < 0):
        raise RuntimeError(f"{path}: a value is not a finite PSD")
    return rows[:, 0], rows[:, 1]


def suffixed_wire_loads(nets, suffix):
    lines = []
    for line in measure.wire_loads(set(nets)).strip().split("\n"):
        name, node, ground, value = line.split()
        lines.append(f"{name}{suffix} {node}{suffix} {ground} {value}")
    return lines


def filter_block(netlist_text, suffix, tune_volts, loads=True, cell="filter"):
    """The filter with hold low and cp held at the locked voltage through a noiseless 10 Mohm, so it
    starts settled and the loop's pump, an open current source, is not replaced by a low impedance.
    Not higher, because the operating-point help's gmin of 1e-10 would then pull cp down."""
    nets = {port: f"{port}{suffix}" for port in measure.subcircuit(netlist_text, cell)[0]}
    nets.update(vdd="vdd", vss="0")
    lines = static_levels({"hold": False}, suffix)
    lines += [f"vcp{suffix} cpsrc{suffix} 0 {tune_volts:.6g}",
              f"rcp{suffix} cpsrc{suffix} cp{suffix} 1e7 noisy=0",
              instance(netlist_text, cell, f"filter{suffix}", nets)]
    for flag in ("low", "high"):
        if flag in nets:
            lines.append(f"x{flag}load{suffix} {flag}{suffix} 0 0 vdd vdd {flag}x{suffix} sky130_fd_sc_hd__buf_1")
    if loads:
        lines += suffixed_wire_loads(("cp", "tune"), suffix)
    return lines


def oscillator_copy(netlist_text, suffix, loop, mmd_load, cells, filter_cell="filter", tap="vdd", hold_start=True):
    """Bias, filter, oscillator with its tail brought out, coil and the loop's loads on the outputs.
    With hold_start, cp, tune and the varactor gates are held at their levels for the operating point."""
    lines = [f"* oscillator copy {suffix}"]
    lines += bias_block(netlist_text, suffix, keep=("ivco", "ibuf"))
    lines += static_levels({f"b{bit}": level for bit, level in enumerate(band_levels(loop["band"]).values())},
                           suffix)
    lines += filter_block(netlist_text, suffix, loop["tune"], cell=filter_cell)
    nets = {port: f"{port}{suffix}" for port in measure.subcircuit(netlist_text, "vco")[0] + ["tail"]}
    nets.update(vdd="vdd", vss="0", ibias=f"ivco{suffix}")
    lines.append(instance(netlist_text + "\n" + with_tail_port(netlist_text), "vco_tail", f"osc{suffix}", nets))
    lines.append(f"xcoil{suffix} outp{suffix} outn{suffix} {tap} coil")
    lines += suffixed_wire_loads(("outp", "outn"), suffix)
    if not mmd_load:
        raise ValueError("no input load of the mmd cell, the oscillator's load")
    farads, siemens = mmd_load
    lines += [f"cmmdp{suffix} outp{suffix} 0 {farads:.4g}", f"cmmdn{suffix} outn{suffix} 0 {farads:.4g}"]
    if siemens > 0:
        lines += [f"rmmdp{suffix} outp{suffix} 0 {1 / siemens:.4g}", f"rmmdn{suffix} outn{suffix} 0 {1 / siemens:.4g}"]
    if "outbuf" in cells:
        nets = {"inp": f"outp{suffix}", "inn": f"outn{suffix}", "en": f"en{suffix}", "ibuf": f"ibuf{suffix}",
                "out": f"clk{suffix}", "vdd": "vdd", "vss": "0"}
        lines += [instance(netlist_text, "outbuf", f"outbuf{suffix}", nets), f"cclk{suffix} clk{suffix} 0 100f"]
    else:
        raise ValueError("the netlist holds no outbuf cell, the oscillator's load")
    # the same start-up push in both copies, so they run in step
    push = "pwl(0 0 0.3n 0 0.35n 2m 0.6n 2m 0.65n 0)"
    lines += [f"ipushp{suffix} 0 outp{suffix} {push}", f"ipushn{suffix} outn{suffix} 0 {push}",
              f".nodeset v(outp{suffix})={{vdd}} v(outn{suffix})={{vdd}}"]
    # Newton's first steps otherwise throw the varactor gates far enough for the kit model's cosh to
    # overflow: cp and tune hang on 10 Mohm and the gates on their taps' 8 kohm. They are held at the
    # levels they settle to anyway, so the transient starts where it would have.
    if hold_start:
        gates = " ".join(f"v(xosc{suffix}.g{side}{group})={{{share}*vdd}}"
                         for group, share in enumerate(measure.varactor_taps(netlist_text)) for side in "pn")
        lines += [f".ic v(cp{suffix})={loop['tune']:.6g} v(tune{suffix})={loop['tune']:.6g}", f".ic {gates}"]
    return lines


def kick_times(count, period, first):
    """Kick centres, one about every KICK_SPACING_CYCLES periods."""
    spacing = (KICK_SPACING_CYCLES + KICK_STEP_CYCLES) * period
    return first + spacing * np.arange(count)


def kicks_end(kicks, period):
    """End of the kick run: the last kick is read over as long a stretch as the others."""
    return kicks[-1] + (KICK_SPACING_CYCLES + KICK_STEP_CYCLES) * period


def oscillator_deck(header, netlist, netlist_text, loop, mmd_load, kicks, stop, op_options=None, klu=True):
    cells = defined_cells(netlist)
    lines = head("noise budget: impulse sensitivity of the oscillator", header, netlist)
    lines += [with_tail_port(netlist_text), f'.include "{COIL}"', ".option method=trap" + (" klu" if klu else ""),
              op_options, ""]
    for suffix in ("a", "b"):
        lines += oscillator_copy(netlist_text, suffix, loop, mmd_load, cells) + [""]

    # kicks into copy a, one node after the other
    lines.append("* charge kicks, copy a only")
    height = 2 * KICK_CHARGE / KICK_WIDTH
    for index, node in enumerate(KICK_NODES):
        points = ["0 0"]
        for centre in kicks[index::len(KICK_NODES)]:
            points += [f"{centre - KICK_WIDTH / 2:.6e} 0", f"{centre:.6e} {height:.6e}",
                       f"{centre + KICK_WIDTH / 2:.6e} 0"]
        lines.append(f"ikick_{node} 0 {node}a pwl({' '.join(points)})")

    vectors = "v(outpa) v(outna) v(outpb) v(outnb) v(tailb) v(tuneb) v(cpb)"
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", f"save {vectors}",
              f"tran {OSC_STEP:.4g} {stop:.6e} 0 {OSC_STEP:.4g}", f"wrdata oscillator.txt {vectors}",
              ".endc", ".end", ""]
    return "\n".join(line for line in lines if line is not None)


def pushing_deck(header, netlist, netlist_text, loop, mmd_load, stop, op_options=None, klu=True):
    """Two copies of the oscillator, copy a with PUSH_A more into its bias diode, coil taps metered."""
    cells = defined_cells(netlist)
    lines = head("noise budget: frequency pushing by the tail current", header, netlist)
    lines += [with_tail_port(netlist_text), f'.include "{COIL}"', ".option method=trap" + (" klu" if klu else ""),
              op_options, ""]
    for suffix in ("a", "b"):
        lines += oscillator_copy(netlist_text, suffix, loop, mmd_load, cells, tap=f"tap{suffix}")
        lines += [f"vtap{suffix} vdd tap{suffix} 0", ""]
    lines.append(f"ipush vdd ivcoa {PUSH_A:.4g}")
    vectors = "v(outpa) v(outna) v(outpb) v(outnb) i(vtapa) i(vtapb)"
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", f"save {vectors}",
              f"tran {OSC_STEP:.4g} {stop:.6e} 0 {OSC_STEP:.4g}", f"wrdata pushing.txt {vectors}",
              ".endc", ".end", ""]
    return "\n".join(line for line in lines if line is not None)


def pushing(t, pushed, free, tap_pushed, tap_free, start, stop):
    """Frequency change over tail current change (Hz/A) between two copies, over a window."""
    inside = (np.asarray(t) >= start) & (np.asarray(t) <= stop)
    if np.count_nonzero(inside) < 10:
        raise ValueError("pushing: too few samples in the window")
    change = vco.mean_over(t, np.asarray(tap_pushed) - np.asarray(tap_free), start, stop)
    if abs(change) < 1e-7:
        raise ValueError(f"pushing: the tail current moved by only {change:.3g} A")
    step = measure.frequency(t, pushed, 0.0, start, stop) - measure.frequency(t, free, 0.0, start, stop)
    return step / change


def run_transient(build, workdir, name, outputs):
    """build(op_options, klu) through the oscillator bench's operating-point help, with KLU first. Where
    every step of that help fails under KLU, the deck runs again with the sparse solver as name_sparse."""
    try:
        return vco.run_deck(lambda options: build(options, True), workdir, name, outputs)
    except RuntimeError:
        for output in outputs:
            if os.path.exists(os.path.join(workdir, output)):
                os.remove(os.path.join(workdir, output))
        return vco.run_deck(lambda options: build(options, False), workdir, f"{name}_sparse", outputs)


def noise_run(name, output, lines):
    """Control lines of one noise sweep of v(output), its PSD (V^2/Hz) written to name.txt."""
    lines += [f"noise v({output}) vnin {NOISE_SWEEP}", "setplot noise1",
              "let psd = onoise_spectrum * onoise_spectrum", f"wrdata {name}.txt psd", "destroy all"]


def pair_deck(header, netlist, netlist_text, points):
    """Drain current noise of one pair device at each of the cycle's bias points."""
    lines = head("noise budget: pair device over the cycle", header, netlist)
    lines += ["vnin nin 0 dc 0 ac 1", "rnin nin 0 1k noisy=0", ""]
    pair = device_line(netlist_text, "vco", "xm1")
    lines += ["vpd pd 0 dc 1", "vpg pg 0 dc 1", "vps ps 0 dc 0.3",
              f"xpair pd pg ps 0 {' '.join(pair)}", "hpair pairout 0 vpd 1", ""]
    control = [".control"]
    for index, (drain, gate, source) in enumerate(points):
        control += [f"alter vpd dc = {drain:.6f}", f"alter vpg dc = {gate:.6f}", f"alter vps dc = {source:.6f}"]
        noise_run(f"pair{index:02d}", "pairout", control)
    control += [".endc", ".end", ""]
    return "\n".join(line for line in lines + control if line is not None)


def device_deck(header, netlist, netlist_text, loop, vdd):
    """The tail current and the varactor gates with the tank held, the pump with both branches on, and
    the filter into the tune port."""
    lines = head("noise budget: device noise", header, netlist)
    lines += ["vnin nin 0 dc 0 ac 1", "rnin nin 0 1k noisy=0", ""]

    # tail current and varactor gates, tank held at vdd
    lines.append("* oscillator with its tank held")
    lines += bias_block(netlist_text, "t", keep=("ivco",))
    lines += static_levels({f"b{bit}": level for bit, level in enumerate(band_levels(loop["band"]).values())}, "t")
    nets = {port: f"{port}t" for port in measure.subcircuit(netlist_text, "vco")[0]}
    nets.update(vdd="vdd", vss="0", ibias="ivcot", outp="tank", outn="tank", tune="tunet")
    lines += [f"vtunet tunet 0 dc {loop['tune']:.6g}", "vtank tank 0 dc {vdd}",
              instance(netlist_text, "vco", "osct", nets), "htail tailout 0 vtank 1"]
    taps = [index for index, share in enumerate(measure.varactor_taps(netlist_text))
            if abs(share * vdd - loop["tune"]) <= VARACTOR_REACH_V]
    if not taps:
        raise ValueError(f"no varactor group is biased within {VARACTOR_REACH_V} V of tune {loop['tune']:.3f} V")
    gates = " + ".join(f"v(xosct.g{side}{index})" for index in taps for side in "pn")
    lines += [f"bgates gatesum 0 v=({gates}) / {2 * len(taps)}", ""]

    # pump, both branches on
    lines.append("* pump, up and down on")
    lines += bias_block(netlist_text, "p", keep=("icp",))
    code = int(loop.get("trim_code", round(loop["icp"] / PUMP_UNIT_A)))
    if not 8 <= code <= 31:
        raise ValueError(f"pump code {code} for {loop['icp'] * 1e6:.0f} uA is outside 8 to 31")
    ports, _ = measure.subcircuit(netlist_text, "pump")
    levels = {"up": True, "upb": False, "dn": True, "dnb": False}
    levels.update({f"t{bit}": bool((code >> bit) & 1) for bit in range(5)})
    levels.update({port: False for port in ports if re.fullmatch(r"r\d|dwin", port)})
    lines += static_levels(levels, "p")
    nets = {port: f"{port}p" for port in ports}
    nets.update(vdd="vdd", vss="0", iref="icpp", cp="cpp")
    lines += [f"vcpp cpp 0 dc {loop['tune']:.6g}", instance(netlist_text, "pump", "pumpp", nets),
              "hpump pumpout 0 vcpp 1", ""]

    # filter, tune port as the loop's C3
    lines.append("* loop filter into the tune port")
    lines += bias_block(netlist_text, "f")
    lines += filter_block(netlist_text, "f", loop["tune"], loads=False)
    lines += [f"c3f tunef 0 {loop['c3']:.4e}", ""]

    control = [".control"]
    noise_run("tail", "tailout", control)
    noise_run("gates", "gatesum", control)
    noise_run("pump", "pumpout", control)
    noise_run("filter", "tunef", control)
    control += [".endc", ".end", ""]
    return "\n".join(line for line in lines + control if line is not None)


# the budget

def header_temperature(header):
    with open(header) as handle:
        found = re.findall(r"(?im)^\s*\.temp\s+([-+0-9.eE]+)", handle.read())
    return float(found[-1]) if found else 27.0


def coil_series(path=COIL):
    """Series resistance and inductance of one half of the coil."""
    with open(path) as handle:
        _, body = measure.subcircuit(handle.read(), "coil")
    values = {name: nodes[2] for name, nodes, _ in measure.devices(body) if len(nodes) == 3}
    inductance = re.fullmatch(r"([0-9.]+)n", values.get("lp", ""))
    resistance = re.fullmatch(r"([0-9.]+)", values.get("rp", ""))
    if not inductance or not resistance:
        raise ValueError(f"{path}: no lp and rp halves found")
    return float(resistance.group(1)), float(inductance.group(1)) * 1e-9


def bias_points(t, outp, outn, tail, before, count=BIAS_POINTS):
    """Pair and tail voltages at count equal steps over the free copy's last whole cycle before a time,
    starting at the rising zero crossing of the differential output."""
    vd = np.asarray(outp) - np.asarray(outn)
    rises = measure.crossings(t, vd, 0.0, "rise")
    rises = rises[rises < before]
    if rises.size < 2:
        raise ValueError("bias_points: no whole cycle before the first kick")
    start, stop = rises[-2], rises[-1]
    times = start + (stop - start) * np.arange(count) / count
    return [tuple(float(np.interp(moment, t, wave)) for wave in (outp, outn, tail)) for moment in times], stop - start


def ripple(t, v, frequency, start, stop):
    """Amplitude of the component of v at frequency over whole periods of it in the window."""
    periods = int(np.floor((stop - start) * frequency))
    if periods < 1:
        raise ValueError("ripple: the window holds no whole period")
    grid = start + np.arange(64 * periods) / (64 * frequency)
    samples = np.interp(grid, t, v)
    return float(2 * abs(np.mean(samples * np.exp(-2j * np.pi * frequency * (grid - start)))))


def at_frequencies(frequencies, psd, wanted):
    return np.exp(np.interp(np.log(wanted), np.log(frequencies), np.log(np.maximum(psd, 1e-300))))


def budget(header, netlist, workdir, loop, log=print):
    """Phase noise by source and the integrated jitter at the corner of header, an estimate.

    loop holds fref, modulus, icp, kvco (Hz/V), r1, c1, c2, r3, c3 (tune port) in SI units, and the
    locked band and tune voltage (V); overlap (s) and trim_code are optional."""
    check_loop(loop)
    header, netlist, workdir = (os.path.abspath(path) for path in (header, netlist, workdir))
    for key in ("band", "tune"):
        if key not in loop:
            raise ValueError(f"loop: missing {key}, the locked oscillator setting")
    if not isinstance(loop["band"], numbers.Integral) or not 0 <= loop["band"] <= 15:
        raise ValueError(f"loop: band {loop['band']!r} is not one of the 16")
    os.makedirs(workdir, exist_ok=True)
    cpu_before = measure.child_cpu_seconds()
    with open(netlist) as handle:
        netlist_text = handle.read()
    cells = defined_cells(netlist)
    vdd = header_vdd(header)
    if not isinstance(loop["tune"], numbers.Real) or not 0 < loop["tune"] < vdd:
        raise ValueError(f"loop: tune {loop['tune']!r} V is not inside the supply")
    kelvin = header_temperature(header) + KELVIN
    carrier = loop["modulus"] * loop["fref"]
    period = 1 / carrier
    offsets = offset_grid()

    # impulse sensitivity, one transient
    mmd_load = None
    if "mmd" in cells:
        mmd_load = vco.mmd_input(header, netlist, workdir)
    kicks = kick_times(KICKS_PER_NODE * len(KICK_NODES), period, START + 2e-9)
    stop = kicks_end(kicks, period)
    # the oscillator bench's operating-point help under KLU, then the sparse solver
    run_transient(lambda options, klu: oscillator_deck(header, netlist, netlist_text, loop, mmd_load, kicks, stop,
                                                       options, klu),
                  workdir, "oscillator", ("oscillator.txt",))
    wave = measure.read_table(os.path.join(workdir, "oscillator.txt"))
    t = wave["time"]
    free = wave["v(outpb)"] - wave["v(outnb)"]
    kicked = wave["v(outpa)"] - wave["v(outna)"]
    measured_period = 1 / measure.frequency(t, free, 0.0, START, kicks[0])
    swing = 0.5 * np.ptp(free[(t > START) & (t < kicks[0])])
    shifts, phases = kick_phases(t, kicked, free, kicks, measured_period)
    isf = {}
    for index, node in enumerate(KICK_NODES):
        spread = np.sort(phases[index::len(KICK_NODES)])
        gap = np.max(np.diff(np.concatenate((spread, spread[:1] + 2 * np.pi))))
        if gap > 0.35 * 2 * np.pi:
            raise RuntimeError(f"the kicks at {node} leave {gap / (2 * np.pi):.2f} of the cycle unsampled")
        isf[node] = fit_isf(phases[index::len(KICK_NODES)], shifts[index::len(KICK_NODES)] / KICK_CHARGE)
    run_transient(lambda options, klu: pushing_deck(header, netlist, netlist_text, loop, mmd_load, PUSH_STOP, options,
                                                    klu),
                  workdir, "pushing", ("pushing.txt",))
    push = measure.read_table(os.path.join(workdir, "pushing.txt"))
    # vtap carries the tail's current from vdd into the coil's tap
    pushed = pushing(push["time"], push["v(outpa)"] - push["v(outna)"], push["v(outpb)"] - push["v(outnb)"],
                     push["i(vtapa)"], push["i(vtapb)"], START, PUSH_STOP)
    kick_mean = isf["tail"][0]
    push_mean = -2 * np.pi * pushed
    log(f"# tail ISF mean {kick_mean * 1e-12:+.4f} rad/pC from the kicks, {push_mean * 1e-12:+.4f} rad/pC "
        f"from pushing ({pushed * 1e-9:+.3f} MHz/mA)")
    if abs(push_mean) > abs(kick_mean):
        isf["tail"] = isf["tail"].copy()
        isf["tail"][0] = push_mean
    points, _ = bias_points(t, wave["v(outpb)"], wave["v(outnb)"], wave["v(tailb)"], kicks[0])
    x = 2 * np.pi * np.arange(len(points)) / len(points)
    h = {node: isf_value(isf[node], x) for node in KICK_NODES}
    tune_ripple = ripple(t, wave["v(tuneb)"], 2 / measured_period, START, kicks[0])
    log(f"# oscillator {1e-9 / measured_period:.4f} GHz, differential swing {swing:.3f} V, "
        f"tune ripple at twice the carrier {tune_ripple * 1e3:.2f} mV")
    for node in KICK_NODES:
        log(f"# sensitivity to charge at {node} (rad/pC): mean {isf[node][0] * 1e-12:+.4f}, "
            f"rms {np.sqrt(np.mean(h[node] ** 2)) * 1e-12:.4f}")

    # device noise
    pair_points = [(outp, outn, tail) for outp, outn, tail in points] + \
                  [(outn, outp, tail) for outp, outn, tail in points]
    measure.run_ngspice(pair_deck(header, netlist, netlist_text, pair_points), workdir, "pair",
                        outputs=tuple(f"pair{index:02d}.txt" for index in range(len(pair_points))))
    measure.run_ngspice(device_deck(header, netlist, netlist_text, loop, vdd), workdir, "devices",
                        outputs=("tail.txt", "gates.txt", "pump.txt", "filter.txt"))
    psd = {name: read_psd(os.path.join(workdir, f"{name}.txt")) for name in ("tail", "gates", "pump", "filter")}
    pair = [read_psd(os.path.join(workdir, f"pair{index:02d}.txt")) for index in range(len(pair_points))]
    count = len(points)

    # free oscillator by source
    free_psd = {}
    pair_low = np.array([at_frequencies(*pair[index], offsets) for index in range(2 * count)])
    pair_high = np.array([at_frequencies(*pair[index], np.array([carrier]))[0] for index in range(2 * count)])
    free_psd["pair"] = oscillator_psd(h["tail"] - h["outp"], pair_low[:count], pair_high[:count], offsets) + \
        oscillator_psd(h["tail"] - h["outn"], pair_low[count:], pair_high[count:], offsets)
    tail_low = at_frequencies(*psd["tail"], offsets)
    tail_high = at_frequencies(*psd["tail"], np.array([2 * carrier]))[0]
    free_psd["tail"] = oscillator_psd(h["tail"], np.repeat(tail_low[None, :], count, axis=0),
                                      np.full(count, tail_high), offsets)
    # The coil's series noise voltage reaches its node as a current through the coil's reactance
    # near the carrier; near DC the coil is a short, so only the carrier's side counts.
    series, inductance = coil_series()
    coil_current = 4 * BOLTZMANN * kelvin * series / (2 * np.pi * carrier * inductance) ** 2
    free_psd["tank"] = sum(oscillator_psd(h[node], np.zeros(count), np.full(count, coil_current), offsets)
                           for node in ("outp", "outn"))
    free_psd["varactor bias"] = loop["kvco"] ** 2 * at_frequencies(*psd["gates"], offsets) / offsets ** 2
    free_total = sum(free_psd.values())
    at_1mhz = float(np.interp(6.0, np.log10(offsets), dbc(free_total)))
    log(f"# free oscillator {at_1mhz:.1f} dBc/Hz at 1 MHz: " +
        ", ".join(f"{name} {np.interp(6.0, np.log10(offsets), dbc(value)):.1f}" for name, value in free_psd.items()))

    # loop shaping
    shape = transfers(loop, offsets)
    overlap = loop.get("overlap", OVERLAP_S)
    duty = overlap * loop["fref"]
    pump_current = gated_psd(psd["pump"][1], psd["pump"][0], duty, loop["fref"], offsets)
    phase = {
        "oscillator": free_total * shape["oscillator"],
        "pump and bias": pump_current * shape["pump"],
        "filter": at_frequencies(*psd["filter"], offsets) * shape["tune"],
        "detector and divider": from_dbc(DETECTOR_DIVIDER_FLOOR_DBC) * shape["detector"],
        "reference": from_dbc(REFERENCE_FLOOR_DBC) * shape["detector"],
    }
    total = sum(phase.values())
    jitter = {name: jitter_seconds(offsets, value, carrier) * 1e12 for name, value in phase.items()}
    jitter_total = jitter_seconds(offsets, total, carrier) * 1e12
    unity, margin = bandwidth(loop)
    cpu = (measure.child_cpu_seconds() - cpu_before) / 60
    log(f"# loop {unity / 1e6:.2f} MHz, {margin:.1f} deg; pump on {overlap * 1e12:.0f} ps a cycle, "
        f"{np.sqrt(psd['pump'][1][np.searchsorted(psd['pump'][0], 1e6)]) * 1e12:.2f} pA/rtHz at 1 MHz while on")
    for name, value in jitter.items():
        log(f"# jitter from {name}: {value:.4f} ps rms")
    log(f"# noise budget: ngspice CPU {cpu:.2f} minutes")
    return {"jitter_ps": jitter_total, "jitter_by_source_ps": jitter, "offset_hz": offsets,
            "phase_noise_dbc": {name: dbc(value) for name, value in phase.items()},
            "total_dbc": dbc(total), "free_oscillator_dbc": {name: dbc(value) for name, value in free_psd.items()},
            "free_oscillator_1mhz_dbc": at_1mhz, "tune_ripple_2f0_v": tune_ripple,
            "isf_per_coulomb": isf, "tail_pushing_hz_per_a": pushed, "cpu_minutes": cpu}
