#!/usr/bin/env python3
"""Oscillator decks and measurements for the loop bench, and the five-point tuning curves (make tuning-curves).

The sign-off bench itself is benches/vco.sp with benches/vco_post.py."""

import os
import re
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from measure import cell_library_include, cumulative_charge, defined_cells, header_vdd  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COIL = os.path.join(ROOT, "circuits", "coil.spice")
BANDS = range(16)

# Each tune level is its own transient from the operating point, so the varactor gates and the
# bias ladder start settled; a step in one run would need tens of ns to settle (see the design notes).
KICK = 0.3e-9
WINDOW = (7e-9, 10e-9)
# Trap runs a 3 GHz tank (2 pi f h)^2 / 12 slow, 0.19 % at this step. The loop's transistor runs use it too.
STEP = 8e-12

# tune-port capacitance: a small step after the frequency window, charge counted until it settles
CAP_STEP_V = 0.05
CAP_STEP_AT = 10e-9
CAP_RAMP = 1e-9
CAP_STOP = 25e-9
CAP_TAIL = (18e-9, 25e-9)

# divider runs
DIVIDER_MODULI = {16: "0000", 30: "1110"}
DIVIDER_SETTLE = 2
DIVIDER_CYCLES = 8

# stand-in loads while a neighbouring cell is not there yet
MMD_INPUT_F = 25e-15
OUTBUF_INPUT_F = 20e-15

LEAST_SWING = 0.1


def standard_tunes(vdd):
    """The five tune points of every band, low to high."""
    return [0.4, 0.33 * vdd, 0.5 * vdd, 0.67 * vdd, vdd - 0.4]


def _buffered(name, node, level):
    """A static logic level reaching node through a kit buffer."""
    return [f"v{name} {name}_in 0 {level}", f"xbuf_{name} {name}_in 0 0 vdd vdd {node} sky130_fd_sc_hd__buf_2"]


def _resistor_length(ohms, width=1.41):
    """Length of a res_high_po of this width for about this resistance (325 ohm/sq body, one head)."""
    return max((ohms - 345.8 / (width + 0.156)) * width / 325.0 - 0.247, 1.0)


def deck(header, netlist, band, runs, step, modulus_bits="0000", saves=(), mmd_load=None, op_options=None):
    """One ngspice deck; runs is a list of (table, tune volts, step volts, stop time), each a transient from
    the operating point at that tune voltage, the step (if any) applied at CAP_STEP_AT. With mmd_load, a
    (farads, siemens) pair, the divider is replaced by that input load on each output."""
    cells = defined_cells(netlist)
    logic = cell_library_include(header)

    lines = [f"* vco bench, band {band}",
             f'.include "{header}"', logic, f'.include "{netlist}"', f'.include "{COIL}"',
             ".option method=trap",
             op_options, ".nodeset v(outp)={vdd} v(outn)={vdd}", "",
             "vsup vdd 0 {vdd}", ""]

    # controls through kit buffers
    lines.append("* band code and enable")
    for bit in range(4):
        lines += _buffered(f"b{bit}", f"b{bit}", f"{{{(band >> bit) & 1}*vdd}}")
    lines += _buffered("en", "en", "{vdd}")
    lines.append("")

    # bias currents
    lines.append("* bias")
    if "bias" in cells:
        lines += _buffered("vsel0", "vsel0", 0)
        lines += _buffered("vsel1", "vsel1", 0)
        lines.append("xbias en ivco idiv ibuf icp vsel0 vsel1 vset vwlo vwhi vdd 0 bias")
        lines.append("xpumpdiode icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pump reference diode")
    else:
        lines.append("* no bias cell yet: kit-resistor references into each diode")
        for node, ohms in (("ivco", 10.5e3), ("idiv", 20e3), ("ibuf", 20e3)):
            lines.append(f"xref_{node} vdd {node} 0 sky130_fd_pr__res_high_po w=1.41 l={_resistor_length(ohms):.3g}")
    lines.append("")

    # oscillator and coil
    lines.append("* oscillator")
    lines.append(f".param tunev={runs[0][1]:.6g} stepv=0")
    lines.append(f"vtune tune_src 0 pwl(0 {{tunev}} {CAP_STEP_AT:.6g} {{tunev}} {CAP_STEP_AT + CAP_RAMP:.6g} {{tunev+stepv}})")
    lines.append("rtune tune_src tune 100")
    lines.append("xdut tune b0 b1 b2 b3 en ivco outp outn vdd 0 vco")
    lines.append("xcoil outp outn vdd coil")
    # about 0.3 V of differential kick, so the slow bands start near their final swing
    kick = f"pwl(0 0 {KICK:.4g} 0 {KICK + 0.05e-9:.4g} 2m {KICK + 0.3e-9:.4g} 2m {KICK + 0.35e-9:.4g} 0)"
    lines += [f"ikickp 0 outp {kick}", f"ikickn outn 0 {kick}"]
    lines.append("")

    # loads as in the loop
    lines.append("* loads")
    lines.append(measure.wire_loads({"outp", "outn"}).rstrip())
    if "mmd" in cells and mmd_load:
        farads, siemens = mmd_load
        lines.append("* mmd input, its equivalent at this corner from an AC run of the mmd cell")
        lines += [f"cmmdp outp 0 {farads:.4g}", f"cmmdn outn 0 {farads:.4g}"]
        if siemens > 0:
            lines += [f"rmmdp outp 0 {1 / siemens:.4g}", f"rmmdn outn 0 {1 / siemens:.4g}"]
        lines.append("xidiv idiv idiv 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58")
    elif "mmd" in cells:
        for bit, level in enumerate(reversed(modulus_bits)):
            lines += _buffered(f"p{bit}", f"p{bit}", f"{{{level}*vdd}}")
        lines.append("xmmd outp outn p0 p1 p2 p3 idiv div dwin vdd 0 mmd")
        lines.append("xdivload div 0 0 vdd vdd div_load sky130_fd_sc_hd__buf_2")
        lines.append("xdwinload dwin 0 0 vdd vdd dwin_load sky130_fd_sc_hd__inv_2")
    else:
        lines.append("* divider input, equivalent capacitance: the mmd cell is not there yet")
        lines.append(f"cmmdp outp 0 {MMD_INPUT_F:.3g}")
        lines.append(f"cmmdn outn 0 {MMD_INPUT_F:.3g}")
        lines.append("xidiv idiv idiv 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58")
    if "outbuf" in cells:
        lines.append("xoutbuf outp outn en ibuf clk vdd 0 outbuf")
        lines.append("cclk clk 0 100f")
    else:
        lines.append("* output buffer input, equivalent capacitance: the outbuf cell is not there yet")
        lines.append(f"cobp outp 0 {OUTBUF_INPUT_F:.3g}")
        lines.append(f"cobn outn 0 {OUTBUF_INPUT_F:.3g}")
        lines.append("xibuf ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58")
    lines.append("")

    vectors = " ".join(["v(outp)", "v(outn)", *saves])
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {vectors}"]
    for index, (table, tune, step_volts, stop) in enumerate(runs):
        if index:
            lines += [f"alterparam tunev={tune:.6g}", f"alterparam stepv={step_volts:.6g}", "reset"]
        elif step_volts:
            lines += [f"alterparam stepv={step_volts:.6g}", "reset"]
        lines += [f"tran {step:.4g} {stop:.6g} 0 {step:.4g}", f"wrdata {table} {vectors}"]
    lines += [".endc", ".end", ""]
    return "\n".join(line for line in lines if line is not None)


# Operating-point help, tried in turn. The divider's latches can defeat gmin and source stepping, and
# ngspice's pseudo-transient fallback then throws the tank far enough for the varactor model's cosh to
# overflow. No rshunt here: it loads the internal node of the varactor's charge source.
OP_HELP = [None, ".option gmin=1e-10 gminsteps=100 srcsteps=100", ".option gminsteps=200 srcsteps=200"]
OP_TROUBLE = re.compile(r"out of range for cosh|timestep too small|operating point could not", re.IGNORECASE)


def run_deck(build, folder, name, outputs):
    """Run build(op_options) through ngspice, trying the next OP_HELP entry while the operating point fails."""
    for index, options in enumerate(OP_HELP):
        try:
            return measure.run_ngspice(build(options), folder, name, outputs=outputs)
        except RuntimeError:
            with open(os.path.join(folder, f"{name}.log")) as handle:
                trouble = OP_TROUBLE.search(handle.read())
            if not trouble or index == len(OP_HELP) - 1:
                raise
            os.replace(os.path.join(folder, f"{name}.log"), os.path.join(folder, f"{name}.op{index}.log"))


def mmd_input(header, netlist, workdir, frequency=3e9):
    """Input load of the mmd cell on each oscillator output, as (farads, siemens) at this corner.

    The divider alone costs most of the CPU time of a band run, and its input (coupling caps into CML
    gates) is close to linear, so the band runs carry this equivalent and the divider runs the cell."""
    logic = cell_library_include(header)
    lines = ["* mmd input admittance", f'.include "{header}"', logic, f'.include "{netlist}"',
             "vsup vdd 0 {vdd}", "iidiv vdd idiv 50u"]
    for bit in range(4):
        lines += _buffered(f"p{bit}", f"p{bit}", 0)
    lines += ["vinp inp 0 dc {vdd} ac 0.5", "vinn inn 0 dc {vdd} ac 0.5 180",
              "xmmd inp inn p0 p1 p2 p3 idiv div dwin vdd 0 mmd", "xdivload div 0 0 vdd vdd div_load sky130_fd_sc_hd__buf_2",
              "xdwinload dwin 0 0 vdd vdd dwin_load sky130_fd_sc_hd__inv_2",
              ".control", f"ac lin 1 {frequency:.4g} {frequency:.4g}", "let y = -i(vinp) / 0.5",
              f"let mmd_farads = imag(y) / (2 * pi * {frequency:.4g})", "let mmd_siemens = real(y)",
              "print mmd_farads mmd_siemens", ".endc", ".end", ""]
    log = measure.run_ngspice("\n".join(line for line in lines if line is not None), os.path.join(workdir, "mmd_input"),
                              "mmd_input")
    found = dict(re.findall(r"(?m)^(mmd_farads|mmd_siemens)\s*=\s*(\S+)", log))
    if len(found) != 2:
        raise RuntimeError("mmd_input: the AC run printed no input admittance")
    farads, siemens = float(found["mmd_farads"]), float(found["mmd_siemens"])
    if not 0 < farads < 1e-12:
        raise RuntimeError(f"mmd_input: an input capacitance of {farads:.3g} F is not plausible")
    return farads, siemens


def whole_cycles(t, vd, t_start, t_stop):
    """First and last rising zero crossing of the differential output inside the window."""
    edges = measure.crossings(t, vd, 0.0, "rise")
    edges = edges[(edges >= t_start) & (edges <= t_stop)]
    if edges.size < 3:
        raise ValueError(f"the oscillator shows fewer than three cycles between {t_start:.3g} and {t_stop:.3g} s")
    return edges[0], edges[-1]


def mean_over(t, y, t_start, t_stop):
    grid = np.linspace(t_start, t_stop, 4001)
    values = np.interp(grid, t, y)
    return float(np.sum(0.5 * (values[1:] + values[:-1])) * (grid[1] - grid[0]) / (t_stop - t_start))


def oscillation(t, outp, outn, window=WINDOW):
    """Frequency and differential amplitude over the window."""
    t = np.asarray(t)
    vd = np.asarray(outp) - np.asarray(outn)
    inside = (t >= window[0]) & (t <= window[1])
    swing = 0.5 * (vd[inside].max() - vd[inside].min()) if inside.any() else 0.0
    if swing < LEAST_SWING:
        raise ValueError(f"the oscillator swings only {swing:.3g} V between {window[0]:.3g} and {window[1]:.3g} s")
    return measure.frequency(t, vd, 0.0, *window), swing


def step_capacitance(t, outp, outn, current, step_volts, before=WINDOW, tail=CAP_TAIL):
    """Tune-port capacitance from the charge that a small tune step draws, oscillator running.

    The charge is averaged over whole oscillator cycles, so the ripple at twice the oscillator frequency
    drops out. What the varactor bias network has not yet settled at the end is added as an exponential
    tail fitted to the cycle-averaged current over the tail window."""
    t = np.asarray(t)
    vd = np.asarray(outp) - np.asarray(outn)
    if abs(step_volts) < 1e-3:
        raise ValueError("step_capacitance: the tune step is too small")

    # charge delivered by the tune source (its current is counted into its + terminal)
    current = np.asarray(current)
    charge = -cumulative_charge(t, current)

    first, last = whole_cycles(t, vd, *before)
    start = mean_over(t, charge, first, last)
    edges = measure.crossings(t, vd, 0.0, "rise")
    edges = edges[(edges >= tail[0]) & (edges <= tail[1])]
    if edges.size < 15:
        raise ValueError("step_capacitance: too few oscillator cycles in the tail window")
    chunks = np.array_split(edges, 5)
    middles = np.array([0.5 * (chunk[0] + chunk[-1]) for chunk in chunks])
    means = np.array([mean_over(t, charge, chunk[0], chunk[-1]) for chunk in chunks])
    times = 0.5 * (middles[1:] + middles[:-1])
    flows = np.diff(means) / np.diff(middles)
    end = mean_over(t, charge, edges[0], edges[-1])

    # exponential tail, only while the flow still runs the way of the step and decays
    rest = 0.0
    if np.all(flows * step_volts > 0) and np.all(np.diff(np.abs(flows)) < 0):
        slope, _ = np.polyfit(times, np.log(np.abs(flows)), 1)
        tau = -1.0 / slope
        if not 0 < tau < 200e-9:
            raise ValueError(f"step_capacitance: the settling tail does not decay ({tau:.3g} s)")
        rest = flows[-1] * tau * np.exp(-(0.5 * (edges[0] + edges[-1]) - times[-1]) / tau)
    elif abs(flows[-1]) * (tail[1] - tail[0]) > 0.05 * abs(end - start):
        raise ValueError("step_capacitance: the tune current has not settled and shows no decaying tail")
    if abs(rest) > 0.25 * abs(end - start):
        raise ValueError("step_capacitance: the tune port has not settled; the tail would be over a quarter of the charge")
    return (end - start + rest) / step_volts


def count_slips(osc_edges, div_edges, modulus, skip=DIVIDER_SETTLE):
    """Divider cycles (rising edge to rising edge) that do not hold exactly modulus oscillator cycles."""
    div_edges = np.asarray(div_edges)[skip:]
    if div_edges.size < 2:
        raise ValueError(f"the divider gave {div_edges.size} rising edges after settling, too few to count")
    counts = np.diff(np.searchsorted(np.asarray(osc_edges), div_edges))
    return int(np.count_nonzero(counts != modulus)), int(counts.size)


def coverage(curves):
    """Lowest and highest frequency and the smallest overlap of adjacent bands.

    curves maps each band to its frequencies at rising tune voltages; band b + 1 is the slower
    neighbour of band b, and they overlap from band b's lowest to band b + 1's highest frequency."""
    bands = sorted(curves)
    if len(bands) < 2 or bands != list(range(bands[0], bands[0] + len(bands))):
        raise ValueError("coverage: needs two or more consecutive bands")
    if any(len(curves[band]) < 2 for band in bands):
        raise ValueError("coverage: every band needs two or more tune points")
    overlaps = [max(curves[band + 1]) - min(curves[band]) for band in bands[:-1]]
    low = min(min(curve) for curve in curves.values())
    high = max(max(curve) for curve in curves.values())
    return low, high, min(overlaps)


def _band_runs(header, netlist, workdir, band, tunes, cap_tune=None, mmd_load=None):
    """Frequency and swing at each tune voltage, and the capacitance around cap_tune if given."""
    runs = []
    for index, tune in enumerate(tunes):
        capture = cap_tune is not None and abs(tune - cap_tune) < 1e-9
        runs.append((f"level{index}.txt", tune, CAP_STEP_V if capture else 0.0, CAP_STOP if capture else WINDOW[1]))
    if cap_tune is not None and not any(step for _, _, step, _ in runs):
        runs.append(("level_cap.txt", cap_tune, CAP_STEP_V, CAP_STOP))
    folder = os.path.join(workdir, f"band{band:02d}")
    run_deck(lambda options: deck(header, netlist, band, runs, STEP, saves=("i(vtune)",), mmd_load=mmd_load,
                                  op_options=options),
             folder, "band", [table for table, *_ in runs])

    result = {"freq": {}, "swing": {}, "cap": None, "simulated": sum(stop for *_, stop in runs)}
    for table, tune, step_volts, _ in runs:
        data = measure.read_table(os.path.join(folder, table))
        freq, swing = oscillation(data["time"], data["v(outp)"], data["v(outn)"])
        if table != "level_cap.txt":
            result["freq"][tune] = freq
            result["swing"][tune] = swing
        if step_volts:
            result["cap"] = step_capacitance(data["time"], data["v(outp)"], data["v(outn)"], data["i(vtune)"],
                                             step_volts)
    return band, result


def _each_band(header, netlist, workdir, bands, tunes, cap_tune):
    load = mmd_input(header, netlist, workdir) if "mmd" in defined_cells(netlist) else None
    return dict(_band_runs(header, netlist, workdir, band, tunes, cap_tune, load) for band in bands)


def measure_curves(header, netlist, workdir, bands, tunes):
    """{(band, tune volts): frequency in Hz}."""
    results = _each_band(header, netlist, workdir, bands, list(tunes), None)
    return {(band, tune): results[band]["freq"][tune] for band in bands for tune in tunes}


def tune_capacitance(header, netlist, workdir, bands):
    """{band: farads} at the tune port around 0.5 vdd, oscillator running."""
    middle = 0.5 * header_vdd(header)
    results = _each_band(header, netlist, workdir, bands, [middle], middle)
    return {band: results[band]["cap"] for band in bands}


def main():
    """Five tune points of every band and the tune-port capacitance at 0.5 vdd, for make tuning-curves."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "vco"))
    vdd = header_vdd(header)
    tunes = standard_tunes(vdd)
    started, cpu_before = time.time(), measure.child_cpu_seconds()

    load = mmd_input(header, netlist, workdir) if "mmd" in defined_cells(netlist) else None
    if load:
        print(f"mmd_input_ff = {load[0] * 1e15:.2f}")
    results = dict(_band_runs(header, netlist, workdir, band, tunes, tunes[2], load) for band in BANDS)
    simulated = sum(result["simulated"] for result in results.values())

    # tuning curves
    freq = {(band, index): results[band]["freq"][tune] for band in BANDS for index, tune in enumerate(tunes)}
    for band in BANDS:
        for index in range(len(tunes)):
            print(f"f_b{band:02d}_t{index + 1} = {freq[band, index] / 1e9:.5f}")
    for band in BANDS:
        secant = (freq[band, 3] - freq[band, 1]) / (tunes[3] - tunes[1])
        local = [(freq[band, i + 1] - freq[band, i]) / (tunes[i + 1] - tunes[i]) for i in (1, 2)]
        print(f"kvco_mhz_v_b{band:02d} = {secant / 1e6:.2f}")
        print(f"kvco_spread_pct_b{band:02d} = {100 * max(abs(g / secant - 1) for g in local):.2f}")
        print(f"ctune_ff_b{band:02d} = {results[band]['cap'] * 1e15:.1f}")
        print(f"swing_v_b{band:02d} = {min(results[band]['swing'].values()):.3f}")

    low, high, overlap = coverage({band: [freq[band, index] for index in range(len(tunes))] for band in BANDS})
    print(f"f_low_ghz = {low / 1e9:.4f}")
    print(f"f_high_ghz = {high / 1e9:.4f}")
    print(f"overlap_mhz = {overlap / 1e6:.2f}")

    # tuning table for the plot
    with open(os.path.join(workdir, "tuning.csv"), "w") as handle:
        handle.write("band,tune_v,freq_hz\n")
        for band in BANDS:
            for index, tune in enumerate(tunes):
                handle.write(f"{band},{tune:.5f},{freq[band, index]:.6e}\n")

    cpu = measure.child_cpu_seconds() - cpu_before
    print(f"ngspice cpu {cpu:.0f} s for {simulated * 1e9:.0f} ns simulated, "
          f"{cpu / (simulated * 1e9):.3f} s per ns; wall {time.time() - started:.0f} s")
    print(f"cpu_min = {cpu / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
