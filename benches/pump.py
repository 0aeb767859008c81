#!/usr/bin/env python3
"""Post script of the pump bench (benches/pump.sp): trim check, charge balance, spur, reset overlap and the
detector's device stress."""

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import vco_post  # noqa: E402  (device stress, as the oscillator bench measures it)

FREF = 100e6
MODULUS = 30
R1 = 7e3
UNIT = 33e-6
TARGET_FC = 2.1e6
CODES = range(8, 32)

# A mismatch sample runs the charge balance at the code the loop picks at tt; a corner searches and trims.
SAMPLE_CODE = 14
KINDS = ("corner", "sample")

# oscillator gain, as the deck measures it
GAIN_TARGET = 3.0e9
GAIN_SHARES = (0.33, 0.67)
BAND_STEP = 30e6
GAIN_RANGE = (30e6, 300e6)
BANDS = range(16)
SEARCH_LIMIT = 4

# charge runs: tune points in the deck's order, cycles counted from the first ref edge
TUNES = ("lo", "mid", "hi")
SKIP_CYCLES = 2
CYCLES = 2
BEFORE_EDGE = 2e-9
# Near balance the charge does not grow by just the pump current per second of offset, because the reset
# comes earlier or later as div leads or lags (0.6 to 1.7 of code x 33 uA measured). Outside this range
# the runs or the pump are wrong.
SLOPE_RANGE = (0.2, 2.5)
# The deck's offset at the third edge and its charge against ours from its tables. The bench's offset is
# the mean over the measured cycles, which moves away from the third edge's when a pump far out of
# balance drags the detector's inputs from cycle to cycle.
AGREE_PS = 0.5
AGREE_FC = 0.2

# device stress: the detector instance of the charge-run circuit, whose every MOS terminal the runs save
PFD_INSTANCE = "xpfd"
PFD_CELL = "pfd"
CHARGE_CIRCUIT = "charge.cir"


def trim_code(kvco_hz_per_v):
    """The code whose current times the gain gives the target bandwidth, as the trim logic picks it."""
    if not kvco_hz_per_v > 0:
        raise ValueError(f"oscillator gain must be positive, not {kvco_hz_per_v}")
    wanted = 2 * math.pi * MODULUS * TARGET_FC / (R1 * kvco_hz_per_v)
    return min(CODES, key=lambda code: abs(code * UNIT - wanted))


def nearest_band(curves, target=GAIN_TARGET):
    """The measured band whose middle (mean of its two points) lies nearest the target."""
    if not curves:
        raise ValueError("nearest_band: no band measured")
    return min(curves, key=lambda band: abs(np.mean(curves[band]) - target))


def next_band(curves, target=GAIN_TARGET, step=BAND_STEP):
    """The band to measure next in the search for the target, or None once the nearest one is known.

    Higher bands are slower. The search jumps by the frequency step per band, taken from the
    measured bands once there are two, and stops when the nearest band lies within half a step of
    the target or its neighbour on the target's side is measured or does not exist."""
    nearest = nearest_band(curves, target)
    middle = np.mean(curves[nearest])
    if len(curves) >= 2:
        bands = sorted(curves)
        slope = (np.mean(curves[bands[0]]) - np.mean(curves[bands[-1]])) / (bands[-1] - bands[0])
        if slope > 0:
            step = slope
    if abs(middle - target) < step / 2:
        return None
    toward = nearest + (1 if middle > target else -1)
    if toward not in BANDS or toward in curves:
        return None
    jump = nearest + int(math.floor((middle - target) / step + 0.5))
    if jump in BANDS and jump not in curves and (jump - nearest) * (toward - nearest) > 0:
        return jump
    return toward


def plausible_gain(gain, band):
    """The gain, unless it lies outside what a band of this oscillator can have."""
    if not GAIN_RANGE[0] <= gain <= GAIN_RANGE[1]:
        raise ValueError(f"band {band} tunes by {gain / 1e6:.2f} MHz/V between {GAIN_SHARES[0]} and "
                         f"{GAIN_SHARES[1]} vdd, outside {GAIN_RANGE[0] / 1e6:.0f} to {GAIN_RANGE[1] / 1e6:.0f} MHz/V")
    return gain


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise ValueError("worst: no values")
    return max(values, key=abs)


# reading the deck's files

def read_search(path):
    """[(band, low Hz, high Hz)] in the order the deck measured them."""
    rows = []
    table = measure.read_table(path)
    for band, low, high in zip(table["band"], table["low_hz"], table["high_hz"]):
        if band != int(band) or int(band) not in BANDS:
            raise ValueError(f"{path}: {band} is no band")
        if not (low > 0 and high > 0):
            raise ValueError(f"{path}: band {int(band)} has no frequency")
        rows.append((int(band), float(low), float(high)))
    return rows


def run_kind(seed):
    """'sample' for a mismatch sample (signoff gives its seed), 'corner' for a run without mismatch."""
    if seed is None:
        raise ValueError("SIGNOFF_SEED is not set, so the run is neither a corner nor a sample")
    if seed.strip() == "":
        return "corner"
    if re.fullmatch(r"\s*\d+\s*", seed):
        return "sample"
    raise ValueError(f"SIGNOFF_SEED {seed!r} is no seed")


def read_trim(path):
    """{'kind': 'corner', 'band': n, 'code': n} or {'kind': 'sample', 'code': n} as the deck chose them."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    found = {}
    with open(path) as handle:
        for line in handle:
            match = (re.fullmatch(r"\s*(band|code)\s+(-?\d+(?:\.0*)?)\s*", line)
                     or re.fullmatch(r"\s*(kind)\s+(\S+)\s*", line))
            if not match:
                raise ValueError(f"{path}: unreadable line {line.strip()!r}")
            if match[1] in found:
                raise ValueError(f"{path}: {match[1]} given twice")
            found[match[1]] = match[2] if match[1] == "kind" else int(float(match[2]))
    if found.get("kind") not in KINDS:
        raise ValueError(f"{path}: kind must be one of {', '.join(KINDS)}, not {found.get('kind')}")
    wanted = {"kind", "band", "code"} if found["kind"] == "corner" else {"kind", "code"}
    if set(found) != wanted:
        raise ValueError(f"{path}: a {found['kind']} run needs {', '.join(sorted(wanted))}, "
                         f"not {', '.join(sorted(found))}")
    return found


def checked_sample(chosen, folder):
    """The code of a mismatch sample once the deck ran it as one: at SAMPLE_CODE and without a band search."""
    if chosen["code"] != SAMPLE_CODE:
        raise ValueError(f"the deck ran the sample at code {chosen['code']}, not at {SAMPLE_CODE}")
    if os.path.exists(os.path.join(folder, "gain.txt")):
        raise ValueError("the deck searched the bands in a mismatch sample")
    return chosen["code"]


def checked_trim(search, chosen, vdd):
    """(band, gain in Hz/V, code) once the deck's band search and code agree with the trim logic's.

    Each band the deck went on to must be the one next_band gives, and the search must end where it
    does, so the control-language search cannot drift from the tested one."""
    if not search:
        raise ValueError("the deck measured no band")
    curves = {}
    for index, (band, low, high) in enumerate(search):
        if band in curves:
            raise ValueError(f"the deck measured band {band} twice")
        curves[band] = (low, high)
        wanted = next_band(curves)
        following = search[index + 1][0] if index + 1 < len(search) else None
        if index + 1 == SEARCH_LIMIT and following is None:
            break
        if wanted != following:
            raise ValueError(f"after band {band} the deck went on to {following}, the search to {wanted}")
    band = nearest_band(curves)
    if band != chosen["band"]:
        raise ValueError(f"the deck chose band {chosen['band']}, the nearest measured is {band}")
    low, high = curves[band]
    gain = plausible_gain((high - low) / ((GAIN_SHARES[1] - GAIN_SHARES[0]) * vdd), band)
    code = trim_code(gain)
    if code != chosen["code"]:
        raise ValueError(f"the deck trimmed to code {chosen['code']}, the trim logic picks {code} for "
                         f"{gain / 1e6:.2f} MHz/V")
    return band, gain, code


# charge balance

def cycle_charges(t, current, edges):
    """Charge that the current carries between consecutive edges."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise ValueError("cycle_charges: fewer than two edges")
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise ValueError("cycle_charges: an edge lies outside the waveform")
    accumulated = measure.cumulative_charge(t, current)
    return np.diff(np.interp(edges, t, accumulated))


def measured_cycles(ref_edges, skip=SKIP_CYCLES, cycles=CYCLES, before=BEFORE_EDGE):
    """Window bounds of the measured cycles: each opens before a ref edge and closes before the next."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < skip + cycles:
        raise ValueError(f"only {ref_edges.size} reference edges, need {skip + cycles}")
    opening = ref_edges[skip:skip + cycles] - before
    period = np.mean(np.diff(ref_edges))
    return np.append(opening, opening[-1] + period)


def balance_run(t, ref, div, current, vdd):
    """(mean div-minus-ref offset, mean net charge into cp per cycle, cycle bounds) of one run."""
    ref_edges = measure.crossings(t, ref, vdd / 2, "rise")
    div_edges = measure.crossings(t, div, vdd / 2, "rise")
    bounds = measured_cycles(ref_edges)
    inside = ref_edges[(ref_edges > bounds[0]) & (ref_edges < bounds[-1])]
    offsets = measure.edge_offsets(inside, div_edges)
    charges = cycle_charges(t, current, bounds)
    return float(np.mean(offsets)), float(np.mean(charges)), bounds


def third_edge_offset(t, ref, div, vdd):
    """div's third rising edge less ref's, the one offset the deck measures of each run to steer its search."""
    ref_edges = measure.crossings(t, ref, vdd / 2, "rise")
    div_edges = measure.crossings(t, div, vdd / 2, "rise")
    if ref_edges.size < 3 or div_edges.size < 3:
        raise ValueError("third_edge_offset: fewer than three rising edges")
    return float(div_edges[2] - ref_edges[2])


def nearest_pair(offsets, charges):
    """Indices of the two runs that the balance is taken between: the closest pair on either side of
    zero charge, else the two whose charge lies nearest zero."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    pairs = [(first, second) for first in range(offsets.size) for second in range(first + 1, offsets.size)
             if charges[first] * charges[second] <= 0 and offsets[first] != offsets[second]
             and (charges[second] - charges[first]) * (offsets[second] - offsets[first]) > 0]
    if pairs:
        return list(min(pairs, key=lambda pair: abs(offsets[pair[1]] - offsets[pair[0]])))
    order = np.argsort(np.abs(charges), kind="stable")
    return sorted(order[:2].tolist())


def balance_offset(offsets, charges, icp):
    """(offset at which the net charge per cycle is zero, slope) along the line through the two runs
    that nearest_pair picks.

    The charge grows with the offset by about the pump current, so a slope of the wrong sign or far
    from icp means the runs or the pump are wrong."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.shape != charges.shape or offsets.ndim != 1:
        raise ValueError("balance_offset: needs one charge for each offset")
    if offsets.size < 2:
        raise ValueError("balance_offset: needs two or more runs")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise ValueError("balance_offset: an offset or charge is not finite")
    if not icp > 0:
        raise ValueError(f"balance_offset: pump current must be positive, not {icp}")
    first, second = nearest_pair(offsets, charges)
    if offsets[first] == offsets[second]:
        raise ValueError("balance_offset: the two runs nearest balance have the same offset")
    slope = (charges[second] - charges[first]) / (offsets[second] - offsets[first])
    if not SLOPE_RANGE[0] * icp <= slope <= SLOPE_RANGE[1] * icp:
        raise ValueError(f"balance_offset: charge grows by {slope * 1e6:.1f} uA against offset, "
                         f"not near the pump's {icp * 1e6:.1f} uA")
    return float(offsets[first] - charges[first] / slope), float(slope)


def read_balance(path):
    """{point: [(offset s, charge C)]} as the deck listed its runs, in run order."""
    table = measure.read_table(path)
    missing = {"point", "run", "offset_ps", "charge_fc"} - set(table)
    if missing:
        raise ValueError(f"{path}: no column {', '.join(sorted(missing))}")
    runs = {}
    for point, run, offset, charge in zip(table["point"], table["run"], table["offset_ps"], table["charge_fc"]):
        if point != int(point) or run != int(run) or int(run) != len(runs.setdefault(int(point), [])):
            raise ValueError(f"{path}: runs out of order at point {point}, run {run}")
        runs[int(point)].append((offset * 1e-12, charge * 1e-15))
    if sorted(runs) != list(range(len(TUNES))) or any(len(found) < 2 for found in runs.values()):
        raise ValueError(f"{path}: needs two or more runs at each of {len(TUNES)} tune points")
    return runs


def ripple_phasor(t, v, bounds, fref=FREF):
    """Complex amplitude of the component at fref over the whole cycles between the bounds.

    A steady drift of the held tune voltage is no ripple: its slope is taken from the means of the
    first and last cycle, which a periodic ripple leaves alone, and removed first."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    bounds = np.asarray(bounds, dtype=float)
    if bounds.size < 3:
        raise ValueError("ripple_phasor: needs two or more cycles")
    if bounds[0] < t[0] or bounds[-1] > t[-1]:
        raise ValueError("ripple_phasor: a cycle lies outside the waveform")
    cycles = bounds.size - 1
    points = 256
    grid = bounds[0] + np.arange(points * cycles) / (points * fref)
    samples = np.interp(grid, t, v)
    means = samples.reshape(cycles, points).mean(axis=1)
    drift = (means[-1] - means[0]) / ((cycles - 1) / fref)
    samples = samples - drift * (grid - grid[0])
    return 2 * np.mean(samples * np.exp(-2j * np.pi * fref * (grid - grid[0])))


def spur_dbc(phasor, kvco_hz_per_v, fref=FREF):
    """Reference spur of a tune ripple of this amplitude (narrow-band FM)."""
    amplitude = abs(phasor)
    if amplitude == 0:
        return float("-inf")
    return float(20 * np.log10(kvco_hz_per_v * amplitude / (2 * fref)))


def at_offset(offsets, phasors, offset):
    """The ripple phasor interpolated (or extended) along a straight line in offset."""
    offsets = np.asarray(offsets, dtype=float)
    phasors = np.asarray(phasors, dtype=complex)
    if offsets.size < 2 or offsets.shape != phasors.shape:
        raise ValueError("at_offset: needs a phasor for each of two or more offsets")
    real = np.polyval(np.polyfit(offsets, phasors.real, 1), offset)
    imaginary = np.polyval(np.polyfit(offsets, phasors.imag, 1), offset)
    return complex(real, imaginary)


def overlap(t, upb, dn, bounds, vdd):
    """(mean time both pump switches are on, highest low of upb, lowest high of dn) over the cycles.

    The up switch is on while upb is below vdd/2 and the down switch while dn is above it."""
    t = np.asarray(t, dtype=float)
    upb = np.asarray(upb, dtype=float)
    dn = np.asarray(dn, dtype=float)
    up_on = measure.crossings(t, upb, vdd / 2, "fall")
    up_off = measure.crossings(t, upb, vdd / 2, "rise")
    dn_on = measure.crossings(t, dn, vdd / 2, "rise")
    dn_off = measure.crossings(t, dn, vdd / 2, "fall")
    widths, lows, highs = [], [], []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        edges = [edges[(edges >= start) & (edges < stop)] for edges in (up_on, up_off, dn_on, dn_off)]
        if any(found.size != 1 for found in edges):
            raise ValueError(f"overlap: the switch gates do not pulse once between {start:.4g} and {stop:.4g} s")
        up_start, up_stop, dn_start, dn_stop = (float(found[0]) for found in edges)
        if up_stop <= up_start or dn_stop <= dn_start:
            raise ValueError(f"overlap: a switch pulse between {start:.4g} and {stop:.4g} s ends before it starts")
        widths.append(min(up_stop, dn_stop) - max(up_start, dn_start))
        inside = (t >= start) & (t < stop)
        lows.append(upb[inside].min())
        highs.append(dn[inside].max())
    return float(np.mean(widths)), float(max(lows)), float(min(highs))


# device stress in the detector

def pfd_stress_nodes(netlist_text, circuit_text):
    """Every MOS device of the detector cell with the vector names of its drain, gate and source in the
    charge runs: a port by the net it meets at PFD_INSTANCE, an inner node under the instance's name."""
    return vco_post.stress_nodes(netlist_text, circuit_text, PFD_CELL, PFD_INSTANCE)


def add_stress_saves(circuit_path, netlist_path):
    """Write into the charge-run circuit, before its .end, a .save of every terminal of the detector's MOS
    devices. The circuit is only replaced whole."""
    with open(circuit_path) as handle:
        text = handle.read()
    with open(netlist_path) as handle:
        netlist = handle.read()
    lines = text.rstrip("\n").split("\n")
    if not lines or lines[-1].strip().lower() != ".end":
        raise ValueError(f"{circuit_path}: does not end in .end")
    lines.insert(len(lines) - 1, vco_post.save_line(pfd_stress_nodes(netlist, text)))
    with open(circuit_path + ".part", "w") as handle:
        handle.write("\n".join(lines) + "\n")
    os.replace(circuit_path + ".part", circuit_path)


def run_seconds(log):
    """ngspice's elapsed time from the rusage report at the end of its log. The run has one thread and
    never waits, so this is its CPU time."""
    if not os.path.isfile(log):
        raise ValueError(f"{log}: no such log")
    with open(log, errors="replace") as handle:
        found = re.findall(r"(?m)^\s*Total elapsed time \(seconds\) = ([0-9.]+(?:[eE][-+]?\d+)?)\s*$", handle.read())
    if not found:
        raise ValueError(f"{log}: no elapsed time")
    return float(found[-1])


def tail_diode(netlist_text):
    """The oscillator's tail diode (xdiode of the vco cell) as a device of the charge run, on ivco."""
    _, body = measure.subcircuit(netlist_text, "vco")
    for name, nodes, parameters in measure.devices(body):
        if name == "xdiode":
            values = [f"{key}={value}" for key, value in parameters.items()]
            return " ".join(["xivco", "ivco", "ivco", "vss", "vss", *nodes[4:], *values])
    raise ValueError("no xdiode in the vco cell")


def main():
    if sys.argv[1:2] == ["--tail-diode"]:
        # the charge run's diode line, for pump_charge.sh in the run folder
        with open(sys.argv[2]) as handle:
            print(tail_diode(handle.read()))
        return

    if sys.argv[1:2] == ["--saves"]:
        # called by the deck in its run folder once the charge-run circuit is written
        if len(sys.argv) != 3:
            raise ValueError("usage: pump.py --saves CIRCUIT")
        add_stress_saves(sys.argv[2], measure.bench_netlist(os.getcwd()))
        return

    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    kind = run_kind(os.environ.get("SIGNOFF_SEED"))
    chosen = read_trim(os.path.join(folder, "trim.txt"))
    if chosen["kind"] != kind:
        raise ValueError(f"the deck ran a {chosen['kind']} where signoff ran a {kind}")
    if kind == "corner":
        band, kvco, code = checked_trim(read_search(os.path.join(folder, "gain.txt")), chosen, vdd)
    else:
        code = checked_sample(chosen, folder)
    icp = code * UNIT
    listed = read_balance(os.path.join(folder, "balance.txt"))
    with open(measure.bench_netlist(folder)) as netlist, open(os.path.join(folder, CHARGE_CIRCUIT)) as circuit:
        devices = pfd_stress_nodes(netlist.read(), circuit.read())

    errors, spurs, overlaps, lows, highs, stresses = {}, {}, [], [], [], []
    for point, name in enumerate(TUNES):
        offsets, charges, phasors = [], [], []
        for run, (listed_offset, listed_charge) in enumerate(listed[point]):
            data = measure.read_table(os.path.join(folder, f"balance{point}{run}.txt"))
            t = data["time"]
            offset, charge, bounds = balance_run(t, data["v(ref)"], data["v(div)"], data["i(vmeter)"], vdd)
            steering = third_edge_offset(t, data["v(ref)"], data["v(div)"], vdd)
            if abs(steering - listed_offset) > AGREE_PS * 1e-12 or abs(charge - listed_charge) > AGREE_FC * 1e-15:
                raise ValueError(f"{name} run {run}: the deck's {listed_offset * 1e12:.2f} ps and "
                                 f"{listed_charge * 1e15:.3f} fC against {steering * 1e12:.2f} ps and "
                                 f"{charge * 1e15:.3f} fC from its table")
            offsets.append(offset)
            charges.append(charge)
            if kind == "corner":
                phasors.append(ripple_phasor(t, data["v(tune)"], bounds))
            width, low, high = overlap(t, data["v(upb)"], data["v(dn)"], bounds, vdd)
            overlaps.append(width)
            lows.append(low)
            highs.append(high)
            stressed = measure.read_table(os.path.join(folder, f"stress{point}{run}.txt"))
            stresses.append((*vco_post.stress(stressed, devices), f"tune {name}, run {run}"))
        errors[name], slope = balance_offset(offsets, charges, icp)
        if kind == "corner":
            pair = nearest_pair(offsets, charges)
            spurs[name] = spur_dbc(at_offset(np.take(offsets, pair), np.take(phasors, pair), errors[name]), kvco)
        print(f"balance_slope_ua_{name} = {slope * 1e6:.1f}")

    if kind == "corner":
        print(f"kvco_band = {band}")
        print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"trim_code = {code}")
    for name in TUNES:
        print(f"phase_error_ps_{name} = {errors[name] * 1e12:.3f}")
        if kind == "corner":
            print(f"spur_dbc_{name} = {spurs[name]:.2f}")
    print(f"phase_error_ps = {worst(errors.values()) * 1e12:.3f}")
    if kind == "corner":
        print(f"spur_dbc = {max(spurs.values()):.2f}")
    print(f"overlap_ps = {np.mean(overlaps) * 1e12:.1f}")
    print(f"upb_low_v = {max(lows):.3f}")
    print(f"dn_high_v = {min(highs):.3f}")
    stress = vco_post.worst_stress(stresses)
    print(f"pfd_stress_v = {stress[0]:.3f}")
    print(f"# pfd_stress_v set by {stress[1]} {stress[2]}, {stress[3]}")
    print(f"bench_cpu_min = {run_seconds(os.path.join(folder, 'run.log')) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
