#!/usr/bin/env python3
"""Detector and pump bench: static phase error and reference spur in lock, residue DAC gain."""

import concurrent.futures
import math
import os
import re
import resource
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import behavioural  # noqa: E402
import measure  # noqa: E402

FREF = 100e6
MODULUS = 30
R1 = 7e3
UNIT = 33e-6
TARGET_FC = 2.1e6
TVCO = 1 / 3.0e9
CODES = range(8, 32)
NOMINAL_CODE = 18

# oscillator gain: one band at the trim logic's two counting points
GAIN_BAND = 8
GAIN_POINTS = (0.33, 0.67)
PLACEHOLDER_KVCO = 90e6

# loop runs, counted in reference cycles
FIRST_CYCLES = 50
LONGEST_CYCLES = 150
SETTLE_CYCLES = 10
SETTLE_PS = 1.0
SPUR_CYCLES = 20
LOOP_STEP = 500e-12
TUNE_PORT_F = 0.5e-12

# residue DAC runs
DAC_CODES = (1, 8, 15)
DAC_CYCLES = 8
DAC_SKIP = 3
DAC_LEAD = 2e-9
DAC_STEP = 10e-12

EDGE = 50e-12
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def header_vdd(header):
    with open(header) as handle:
        found = re.findall(r"(?im)^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)", handle.read())
    if not found:
        raise ValueError(f"{header}: sets no vdd parameter")
    return float(found[-1])


def defined_cells(netlist):
    with open(netlist) as handle:
        return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", handle.read())}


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


def settled_error(offsets, cycles=SETTLE_CYCLES, tolerance=SETTLE_PS * 1e-12):
    """Mean offset over the last cycles once its trend over them stays under the tolerance, else None."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < cycles:
        raise ValueError(f"only {offsets.size} edge offsets, need {cycles} to judge settling")
    tail = offsets[-cycles:]
    slope = np.polyfit(np.arange(cycles), tail, 1)[0]
    if abs(slope * (cycles - 1)) >= tolerance:
        return None
    return float(np.mean(tail))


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


def loop_deck(header, netlist, cells, vdd, kvco, code, tune, cycles):
    """pfd, pump and filter on transistors, oscillator and divider behavioural, locked at tune."""
    fosc = MODULUS * FREF
    tunes = [0.0, vdd]
    freqs = [fosc + kvco * (v - tune) for v in tunes]
    if min(freqs) <= 0:
        raise ValueError(f"gain {kvco:.3g} Hz/V leaves no positive frequency over 0 to {vdd} V")
    stop = (cycles + 0.5) / FREF
    text = _head(f"pump loop, tune {tune:.3f} V", header, netlist)
    text += behavioural.vcodiv_model("vcodiv", tunes, freqs, MODULUS)
    # d_osc starts low, so its first rising edge comes half a period in. The reference follows it by
    # 1 ps because an XSPICE event on a source's breakpoint stops the run (timestep too small).
    text += "\n" + _reference(0.5 / FREF + 1e-12) + _controls(vdd, code, 0) + _bias(cells, vdd) + _filter(cells)
    text += ("xpfd ref div enpfd up upb dn dnb wide vdd vss pfd\n"
             "xpump up upb dn dnb en t0 t1 t2 t3 t4 r0 r1 r2 r3 icp cp vdd vss pump\n"
             "xwideload wide vss vss vdd vdd wide_x sky130_fd_sc_hd__buf_1\n"
             f"ctune tune vss {TUNE_PORT_F:.3e}   ; oscillator tune port\n"
             "xosc tune div vdd vss vcodiv\n"
             f".ic v(cp)={tune:.4f} v(tune)={tune:.4f}\n"
             ".options method=trap klu xmu=0.49\n"
             ".control\nset wr_singlescale\nset wr_vecnames\n"
             f"tran {LOOP_STEP:.3e} {stop:.6e}\n"
             "wrdata loop.txt v(ref) v(div) v(tune) v(cp)\n.endc\n.end\n")
    return text


def dac_deck(header, netlist, cells, vdd, code, residue, lead, cp_volts=None):
    """Detector and pump with cp held (at vdd/2 unless given); div late by lead, the DAC at residue."""
    stop = (DAC_CYCLES + 1.5) / FREF
    text = _head(f"residue DAC, k = {residue}", header, netlist)
    text += _reference(1 / FREF)
    text += (f"vdiv div_src 0 pulse(0 {{vdd}} {1 / FREF + lead:.6e} {EDGE:.3e} {EDGE:.3e} "
             f"{0.5 / FREF - EDGE:.6e} {1 / FREF:.6e})\n"
             "xdivbuf div_src vss vss vdd vdd div sky130_fd_sc_hd__buf_2\n")
    text += _controls(vdd, code, residue) + _bias(cells, vdd)
    text += (f"vcp cp 0 {vdd / 2 if cp_volts is None else cp_volts:.4f}\n"
             "xpfd ref div enpfd up upb dn dnb wide vdd vss pfd\n"
             "xpump up upb dn dnb en t0 t1 t2 t3 t4 r0 r1 r2 r3 icp cp vdd vss pump\n"
             "xwideload wide vss vss vdd vdd wide_x sky130_fd_sc_hd__buf_1\n"
             ".options method=trap klu xmu=0.49\n"
             ".control\nset wr_singlescale\nset wr_vecnames\n"
             f"tran {DAC_STEP:.3e} {stop:.6e}\n"
             "wrdata dac.txt i(vcp) v(ref)\n.endc\n.end\n")
    return text


# runs

def charge_per_cycle(t, current, ref, vdd):
    """Mean charge that leaves the pump into cp per reference cycle, over whole cycles after the skip."""
    edges = measure.crossings(t, ref, vdd / 2, "rise")
    edges = edges[DAC_SKIP:]
    if edges.size < 3:
        raise ValueError(f"only {edges.size} reference edges after the first {DAC_SKIP}")
    # i(vcp) is the current into the source from cp, i.e. what the pump pushes into cp
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    accumulated = np.concatenate(([0.0], np.cumsum(np.diff(t) * (current[1:] + current[:-1]) / 2)))
    ends = np.interp(edges[[0, -1]], t, accumulated)
    return (ends[1] - ends[0]) / (edges.size - 1)


def run_dac(header, netlist, cells, vdd, code, workdir, workers):
    """(Icp, {k: delivered charge over k/16 Icp Tvco}), Icp measured through a 2 ns longer up pulse."""
    cases = [("lead", 0, DAC_LEAD), ("k0", 0, 0.0)] + [(f"k{k}", k, 0.0) for k in DAC_CODES]

    def charge(case):
        name, residue, lead = case
        folder = os.path.join(workdir, f"dac_{name}")
        measure.run_ngspice(dac_deck(header, netlist, cells, vdd, code, residue, lead), folder, "dac",
                            outputs=("dac.txt",))
        data = measure.read_table(os.path.join(folder, "dac.txt"))
        return name, charge_per_cycle(data["time"], data["i(vcp)"], data["v(ref)"], vdd)

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        charges = dict(pool.map(charge, cases))
    return dac_figures(charges)


def dac_figures(charges, lead=DAC_LEAD):
    """Icp and each DAC code's sunk charge over k/16 Icp Tvco, from charges per cycle into cp."""
    missing = {"lead", "k0"} - set(charges)
    if missing:
        raise ValueError(f"dac_figures: no charge for {', '.join(sorted(missing))}")
    # div late by lead, so up stays on that much longer each cycle
    icp = (charges["lead"] - charges["k0"]) / lead
    if icp <= 0:
        raise ValueError(f"measured pump current {icp:.3g} A is not positive")
    gains = {}
    for name in sorted(set(charges) - {"lead", "k0"}):
        k = int(name[1:])
        sunk = charges["k0"] - charges[name]
        gains[k] = sunk / (k / 16 * icp * TVCO)
    return icp, gains


def run_loop(header, netlist, cells, vdd, kvco, code, tune, workdir):
    """(phase error in s, spur in dBc, wall seconds a simulated ns) in lock at tune."""
    simulated, started = 0.0, time.time()
    for cycles in (FIRST_CYCLES, LONGEST_CYCLES):
        measure.run_ngspice(loop_deck(header, netlist, cells, vdd, kvco, code, tune, cycles), workdir, "loop",
                            outputs=("loop.txt",))
        simulated += (cycles + 0.5) / FREF
        data = measure.read_table(os.path.join(workdir, "loop.txt"))
        t = data["time"]
        ref = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
        div = measure.crossings(t, data["v(div)"], vdd / 2, "rise")
        ref = ref[ref > 1.5 / FREF]
        offsets = measure.edge_offsets(ref, div)
        if np.any(np.abs(offsets) > 0.25 / FREF):
            raise ValueError(f"tune {tune:.3f} V: the loop slipped, largest offset {np.max(np.abs(offsets)):.3g} s")
        error = settled_error(offsets)
        if error is not None:
            start = ref[-SPUR_CYCLES - 1]
            spur = measure.spur_dbc(t, data["v(tune)"], FREF, kvco, start, start + SPUR_CYCLES / FREF)
            return error, spur, (time.time() - started) / (simulated * 1e9)
    raise ValueError(f"tune {tune:.3f} V: the phase error did not settle within {LONGEST_CYCLES} cycles "
                     f"(last offsets {np.round(offsets[-SETTLE_CYCLES:] * 1e12, 2).tolist()} ps)")


def measured_gain(header, netlist, cells, vdd, workdir):
    """Oscillator gain in Hz/V from the transistor oscillator, or None without it."""
    if "vco" not in cells:
        return None
    try:
        import vco
    except ImportError:
        return None
    points = [round(share * vdd, 4) for share in GAIN_POINTS]
    curves = vco.measure_curves(header, netlist, os.path.join(workdir, "vco"), [GAIN_BAND], points)
    low, high = curves[GAIN_BAND, points[0]], curves[GAIN_BAND, points[1]]
    return (high - low) / (points[1] - points[0])


def _cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main_dac():
    """Residue DAC gain at k = 1, 8 and 15, code 18, cp held at vdd/2."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "pumpdac"))
    cells = defined_cells(netlist)
    missing = {"pfd", "pump"} - cells
    if missing:
        raise SystemExit(f"pump bench: the netlist lacks {', '.join(sorted(missing))}")
    vdd = header_vdd(header)
    started = time.time()
    icp, gains = run_dac(header, netlist, cells, vdd, NOMINAL_CODE, workdir, 3)
    print(f"icp_ua_code{NOMINAL_CODE} = {icp * 1e6:.1f}")
    for k, gain in gains.items():
        print(f"dac_gain_k{k} = {gain:.3f}")
    print(f"bench_wall_s = {time.time() - started:.1f}")


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "pump"))
    cells = defined_cells(netlist)
    missing = {"pfd", "pump"} - cells
    if missing:
        raise SystemExit(f"pump bench: the netlist lacks {', '.join(sorted(missing))}")
    vdd = header_vdd(header)
    started, cpu_before = time.time(), _cpu_seconds()

    # the oscillator first, then the three loops side by side
    kvco = measured_gain(header, netlist, cells, vdd, workdir)
    placeholder = kvco is None
    if placeholder:
        kvco = PLACEHOLDER_KVCO
    code = trim_code(kvco)
    tunes = {"lo": 0.4, "mid": vdd / 2, "hi": vdd - 0.4}
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        jobs = {name: pool.submit(run_loop, header, netlist, cells, vdd, kvco, code, tune,
                                  os.path.join(workdir, f"loop_{name}"))
                for name, tune in tunes.items()}
        results = {name: job.result() for name, job in jobs.items()}

    # figures that rest on the gain are printed only when it was measured
    suffix = "_placeholder_kvco" if placeholder else ""
    if placeholder:
        print("note: no transistor oscillator in this run, gain is the 90 MHz/V placeholder")
    else:
        print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"trim_code{suffix} = {code}")
    for name in tunes:
        error, spur, _ = results[name]
        print(f"phase_error_ps_{name}{suffix} = {error * 1e12:.3f}")
        print(f"spur_dbc_{name}{suffix} = {spur:.2f}")
    print(f"phase_error_ps{suffix} = {worst(r[0] for r in results.values()) * 1e12:.3f}")
    print(f"spur_dbc{suffix} = {max(r[1] for r in results.values()):.2f}")

    # one thread a run, so a loop run's wall time is its CPU time
    print(f"loop_s_per_ns = {max(r[2] for r in results.values()):.3f}")
    print(f"bench_cpu_s = {_cpu_seconds() - cpu_before:.1f}")
    print(f"bench_wall_s = {time.time() - started:.1f}")


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["dac"]:
            main_dac()
        else:
            main()
    except (ValueError, RuntimeError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
