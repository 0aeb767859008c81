#!/usr/bin/env python3
"""Detector and pump bench: static phase error and reference spur in lock."""

import math
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import behavioural  # noqa: E402
import measure  # noqa: E402
from measure import defined_cells, header_vdd  # noqa: E402

FREF = 100e6
MODULUS = 30
R1 = 7e3
UNIT = 33e-6
TARGET_FC = 2.1e6
CODES = range(8, 32)
NOMINAL_CODE = 18

# oscillator gain: the band nearest the target at the trim logic's two counting points
GAIN_TARGET = 3.0e9
GAIN_POINTS = (0.33, 0.67)
FIRST_BAND = 8
BAND_STEP = 30e6
GAIN_RANGE = (30e6, 300e6)
BANDS = range(16)

# loop runs, counted in reference cycles
PROBE_CYCLES = 8
PROBE_SKIP = 2
SETTLE_SKIP = 10
WINDOW = 6
WINDOWS = 2
SETTLE_PS = 1.0
NEAR_PS = 1.5
ATTEMPTS = 2
SPUR_CYCLES = 12
LOOP_STEP = 500e-12
TUNE_PORT_F = 0.5e-12

EDGE = 50e-12
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def kit_include(header):
    """The logic cells, unless the header already brings them."""
    with open(header) as handle:
        if "sky130_fd_sc_hd.spice" in handle.read():
            return ""
    return f".include {os.path.expandvars(KIT_CELLS)}\n"


def trim_code(kvco_hz_per_v):
    """The code whose current times the gain gives the target bandwidth, as the trim logic picks it."""
    if not kvco_hz_per_v > 0:
        raise ValueError(f"oscillator gain must be positive, not {kvco_hz_per_v}")
    wanted = 2 * math.pi * MODULUS * TARGET_FC / (R1 * kvco_hz_per_v)
    return min(CODES, key=lambda code: abs(code * UNIT - wanted))


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def settled_error(offsets, charges, icp, window=WINDOW, windows=WINDOWS, tolerance=SETTLE_PS * 1e-12,
                  near=NEAR_PS * 1e-12):
    """Offset at which the loop's pump charge balances over the last window, once it is settled, else None.

    Settled means that the balance offsets of the last windows agree within the tolerance and that the
    loop sits within near of the last one. The balance offset, unlike the mean offset, does not wait for
    the slow tail of the C1 zero, which moves the phase by a few ps over tens of cycles."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.shape != charges.shape:
        raise ValueError("settled_error: needs one charge for each offset")
    if offsets.size < window * windows:
        raise ValueError(f"only {offsets.size} edge offsets, need {window * windows} to judge settling")
    first = offsets.size - window * windows
    spans = [slice(first + index * window, first + (index + 1) * window) for index in range(windows)]
    balances = np.array([balance_offset(offsets[span], charges[span], icp) for span in spans])
    if np.ptp(balances) >= tolerance or abs(np.mean(offsets[spans[-1]]) - balances[-1]) >= near:
        return None
    return float(balances[-1])


def balance_offset(offsets, charges, icp):
    """Offset at which the pump's net charge per cycle would be zero, from cycles near it.

    The net charge grows by Icp for each second that div comes later, so a few cycles at a known
    offset and charge give the balance point without waiting for the loop's slow tail."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.size == 0 or offsets.shape != charges.shape:
        raise ValueError("balance_offset: needs one charge for each offset")
    if not icp > 0:
        raise ValueError(f"balance_offset: pump current must be positive, not {icp}")
    return float(np.mean(offsets) - np.mean(charges) / icp)


def cycle_charges(t, current, edges):
    """Charge that the current carries between consecutive edges."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise ValueError("cycle_charges: fewer than two edges")
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise ValueError("cycle_charges: an edge lies outside the waveform")
    accumulated = np.concatenate(([0.0], np.cumsum(np.diff(t) * (current[1:] + current[:-1]) / 2)))
    return np.diff(np.interp(edges, t, accumulated))


def nearest_band(curves, target=GAIN_TARGET):
    """The measured band whose middle (mean of its two points) lies nearest the target."""
    if not curves:
        raise ValueError("nearest_band: no band measured")
    return min(curves, key=lambda band: abs(np.mean(curves[band]) - target))


def next_band(curves, target=GAIN_TARGET, step=BAND_STEP):
    """The band to measure next in the search for the target, or None once the nearest one is known.

    Higher bands are slower. The search jumps by the frequency step per band, taken from the
    measured bands once there are two, and stops when the nearest band lies within a third of a
    step of the target or its neighbour on the target's side is measured or does not exist."""
    nearest = nearest_band(curves, target)
    middle = np.mean(curves[nearest])
    if len(curves) >= 2:
        bands = sorted(curves)
        slope = (np.mean(curves[bands[0]]) - np.mean(curves[bands[-1]])) / (bands[-1] - bands[0])
        if slope > 0:
            step = slope
    if abs(middle - target) < step / 3:
        return None
    toward = nearest + (1 if middle > target else -1)
    if toward not in BANDS or toward in curves:
        return None
    jump = nearest + int(round((middle - target) / step))
    if jump in BANDS and jump not in curves and (jump - nearest) * (toward - nearest) > 0:
        return jump
    return toward


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise ValueError("worst: no values")
    return max(values, key=abs)


# deck pieces

def _driven(name, node, level):
    """A static logic level through a kit buffer."""
    return (f"v{name} {name}_src 0 {level}\n"
            f"x{name} {name}_src vss vss vdd vdd {node} sky130_fd_sc_hd__buf_2\n")


def _head(title, header, netlist):
    return (f"* {title}\n.include {header}\n{kit_include(header)}.include {netlist}\n\n"
            "vdd vdd 0 {vdd}\nvss vss 0 0\n\n")


def _reference(delay):
    return (f"vref ref_src 0 pulse(0 {{vdd}} {delay:.6e} {EDGE:.3e} {EDGE:.3e} "
            f"{0.5 / FREF - EDGE:.6e} {1 / FREF:.6e})\n"
            "xrefbuf ref_src vss vss vdd vdd ref sky130_fd_sc_hd__buf_2\n")


def _controls(vdd, code, residue):
    """Static controls from one kit buffer for each level; the detector's enable rises before the first edge."""
    text = _driven("tiehigh", "tie_high", "{vdd}") + _driven("tielow", "tie_low", 0)
    text += "ren en tie_high 1\n"
    for index, bit in enumerate(bits(code, 5)):
        text += f"rt{index} t{index} {'tie_high' if bit else 'tie_low'} 1\n"
    for index, bit in enumerate(bits(residue, 4)):
        text += f"rr{index} r{index} {'tie_high' if bit else 'tie_low'} 1\n"
    # the detector's flops power up in either state
    text += ("venpfd enpfd_src 0 pwl(0 0 2n 0 2.05n {vdd})\n"
             "xenpfd enpfd_src vss vss vdd vdd enpfd sky130_fd_sc_hd__buf_2\n")
    return text


def _bias(cells, vdd):
    """The bias cell with stand-in loads, or a kit resistor into the pump's diode."""
    if "bias" in cells:
        text = "rvsel0 vsel0 tie_low 1\nrvsel1 vsel1 tie_low 1\n"
        text += "xbias en ivco idiv ibuf icp vsel0 vsel1 vset vwlo vwhi vdd vss bias\n"
        for net, width in (("ivco", 4), ("idiv", 2), ("ibuf", 2)):
            text += (f"xload_{net} {net} {net} vss vss sky130_fd_pr__nfet_01v8 w={width} l=1 "
                     f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} "
                     f"ps={2 * (width + 0.29):.4g}\n")
        return text
    # about 0.7 V on the diode; res_high_po is near 2 kohm a square at 0.35 um
    length = (vdd - 0.7) / UNIT / 2000 * 0.35
    return ("vset vset 0 {vdd/2}\n"
            f"xrref vdd icp vss sky130_fd_pr__res_high_po w=0.35 l={length:.2f}\n")


def _filter(cells):
    if "filter" in cells:
        return ("rhold hold tie_low 1\n"
                "xfilter cp tune hold vset vwlo vwhi flag_low flag_high vdd vss filter\n"
                "xlowload flag_low vss vss vdd vdd flag_low_x sky130_fd_sc_hd__buf_1\n"
                "xhighload flag_high vss vss vdd vdd flag_high_x sky130_fd_sc_hd__buf_1\n")
    return ("* kit stand-in of the loop filter, C1 48 pF + R1 7 kohm, C2 1.5 pF, R3 4 kohm\n"
            "xc1 cz vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 m=32\n"
            "xr1 cp cz vss sky130_fd_pr__res_high_po w=1.41 l=29.19\n"
            "xc2 cp vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 m=1\n"
            "xr3 cp tune vss sky130_fd_pr__res_high_po w=1.41 l=16.16\n")


def loop_deck(header, netlist, cells, vdd, kvco, code, tune, cycles, offset=0.0):
    """pfd, pump and filter on transistors, oscillator and divider behavioural, locked at tune, div
    starting offset after ref. Every filter node starts at tune, as in lock."""
    fosc = MODULUS * FREF
    tunes = [0.0, vdd]
    freqs = [fosc + kvco * (v - tune) for v in tunes]
    if min(freqs) <= 0:
        raise ValueError(f"gain {kvco:.3g} Hz/V leaves no positive frequency over 0 to {vdd} V")
    stop = (cycles + 0.5) / FREF
    # d_osc starts low, so its first rising edge comes half a period in. The reference never shares
    # that instant, because an XSPICE event on a source's breakpoint stops the run (timestep too small).
    if abs(offset) < 1e-12:
        offset = -1e-12
    c1_node = "xfilter.cz" if "filter" in cells else "cz"
    text = _head(f"pump loop, tune {tune:.3f} V", header, netlist)
    text += behavioural.vcodiv_model("vcodiv", tunes, freqs, MODULUS)
    text += "\n" + _reference(0.5 / FREF - offset) + _controls(vdd, code, 0) + _bias(cells, vdd) + _filter(cells)
    text += ("xpfd ref div enpfd up upb dn dnb wide vdd vss pfd\n"
             "xpump up upb dn dnb en t0 t1 t2 t3 t4 r0 r1 r2 r3 dwin icp cp_pump vdd vss pump\n"
             "vmeter cp_pump cp 0\n"
             "xwideload wide vss vss vdd vdd wide_x sky130_fd_sc_hd__buf_1\n"
             f"ctune tune vss {TUNE_PORT_F:.3e}   ; oscillator tune port\n"
             "xosc tune div dwin vdd vss vcodiv\n"
             f".ic v(cp)={tune:.4f} v(tune)={tune:.4f} v({c1_node})={tune:.4f}\n"
             # No xtrtol here: with the tolerance back at 7 the settled offset moved by 6 to 7 ps and
             # jumped between cycles (see the run-time note).
             ".options method=trap klu xmu=0.49\n"
             ".control\nset wr_singlescale\nset wr_vecnames\n"
             "save v(ref) v(div) v(tune) i(vmeter)\n"
             f"tran {LOOP_STEP:.3e} {stop:.6e}\n"
             "wrdata loop.txt v(ref) v(div) v(tune) i(vmeter)\n.endc\n.end\n")
    return text


# runs

def cycle_record(path, vdd):
    """Reference edges after the start, div's offset from each, and the charge that the pump gave
    in each cycle from that edge on."""
    data = measure.read_table(path)
    t = data["time"]
    ref = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    div = measure.crossings(t, data["v(div)"], vdd / 2, "rise")
    ref = ref[ref > 1.5 / FREF]
    if ref.size < 2:
        raise ValueError(f"{path}: only {ref.size} reference edges after the start")
    offsets = measure.edge_offsets(ref, div)
    charges = cycle_charges(t, data["i(vmeter)"], ref)
    return data, ref, offsets[:-1], charges


def run_loop(header, netlist, cells, vdd, kvco, code, tune, workdir):
    """(phase error in s, spur in dBc, simulated seconds) in lock at tune.

    A short probe from aligned edges gives the balance offset, and the loop then starts there, so the
    slow tail of the C1 zero is hardly excited and a few windows show the settled offset."""
    def loop(name, cycles, offset):
        folder = os.path.join(workdir, name)
        measure.run_ngspice(loop_deck(header, netlist, cells, vdd, kvco, code, tune, cycles, offset), folder,
                            "loop", outputs=("loop.txt",))
        record = cycle_record(os.path.join(folder, "loop.txt"), vdd)
        largest = np.max(np.abs(record[2]))
        if largest > 0.25 / FREF:
            raise ValueError(f"tune {tune:.3f} V: the loop slipped, largest offset {largest:.3g} s")
        return record

    _, _, offsets, charges = loop("probe", PROBE_CYCLES, 0.0)
    estimate = balance_offset(offsets[PROBE_SKIP:], charges[PROBE_SKIP:], code * UNIT)
    simulated = (PROBE_CYCLES + 0.5) / FREF
    for attempt in range(ATTEMPTS):
        cycles = SETTLE_SKIP + WINDOW * WINDOWS + 2
        data, ref, offsets, charges = loop(f"settle{attempt}", cycles, estimate)
        simulated += (cycles + 0.5) / FREF
        error = settled_error(offsets, charges, code * UNIT)
        if error is not None:
            start = ref[-SPUR_CYCLES - 1]
            spur = measure.spur_dbc(data["time"], data["v(tune)"], FREF, kvco, start, start + SPUR_CYCLES / FREF)
            return error, spur, simulated
        estimate = balance_offset(offsets[-WINDOW:], charges[-WINDOW:], code * UNIT)
    means = offsets[-WINDOW * WINDOWS:].reshape(WINDOWS, WINDOW).mean(axis=1)
    balances = [balance_offset(offsets[-WINDOW * (index + 1):len(offsets) - WINDOW * index],
                               charges[-WINDOW * (index + 1):len(charges) - WINDOW * index], code * UNIT)
                for index in reversed(range(WINDOWS))]
    raise ValueError(f"tune {tune:.3f} V: the phase error did not settle in {ATTEMPTS} runs "
                     f"(window means {np.round(means * 1e12, 2).tolist()} ps, "
                     f"balance offsets {np.round(np.array(balances) * 1e12, 2).tolist()} ps)")


def measured_gain(header, netlist, cells, vdd, workdir):
    """(band, secant gain in Hz/V) of the transistor oscillator's band nearest the target."""
    if "vco" not in cells:
        raise ValueError("the netlist holds no vco cell, and the loop needs the oscillator's measured gain")
    import vco

    points = [round(share * vdd, 4) for share in GAIN_POINTS]
    curves = {}
    band = FIRST_BAND
    while band is not None:
        found = vco.measure_curves(header, netlist, os.path.join(workdir, "vco"), [band], points)
        curves[band] = (found[band, points[0]], found[band, points[1]])
        band = next_band(curves)
    band = nearest_band(curves)
    low, high = curves[band]
    gain = (high - low) / (points[1] - points[0])
    return band, plausible_gain(gain, band), len(curves)


def plausible_gain(gain, band):
    """The gain, unless it lies outside what a band of this oscillator can have."""
    if not GAIN_RANGE[0] <= gain <= GAIN_RANGE[1]:
        raise ValueError(f"band {band} tunes by {gain / 1e6:.2f} MHz/V between {GAIN_POINTS[0]} and "
                         f"{GAIN_POINTS[1]} vdd, outside {GAIN_RANGE[0] / 1e6:.0f} to {GAIN_RANGE[1] / 1e6:.0f} MHz/V")
    return gain


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "pump"))
    cells = defined_cells(netlist)
    missing = {"pfd", "pump"} - cells
    if missing:
        raise SystemExit(f"pump bench: the netlist lacks {', '.join(sorted(missing))}")
    vdd = header_vdd(header)
    started, cpu_before = time.time(), measure.child_cpu_seconds()

    # the oscillator first, then the three loops
    band, kvco, searched = measured_gain(header, netlist, cells, vdd, workdir)
    gain_cpu = measure.child_cpu_seconds() - cpu_before
    code = trim_code(kvco)
    tunes = {"lo": 0.4, "mid": vdd / 2, "hi": vdd - 0.4}
    results = {name: run_loop(header, netlist, cells, vdd, kvco, code, tune, os.path.join(workdir, f"loop_{name}"))
               for name, tune in tunes.items()}

    print(f"kvco_band = {band}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"trim_code = {code}")
    for name in tunes:
        error, spur, _ = results[name]
        print(f"phase_error_ps_{name} = {error * 1e12:.3f}")
        print(f"spur_dbc_{name} = {spur:.2f}")
    print(f"phase_error_ps = {worst(r[0] for r in results.values()) * 1e12:.3f}")
    print(f"spur_dbc = {max(r[1] for r in results.values()):.2f}")

    cpu = measure.child_cpu_seconds() - cpu_before
    print(f"gain_bands_run = {searched}")
    print(f"gain_cpu_s = {gain_cpu:.1f}")
    print(f"loop_cpu_s_per_ns = {(cpu - gain_cpu) / (sum(r[2] for r in results.values()) * 1e9):.3f}")
    print(f"bench_cpu_s = {cpu:.1f}")
    print(f"bench_wall_s = {time.time() - started:.1f}")

if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
