#!/usr/bin/env python3
"""Divider bench: highest input frequency at which the mmd counts 16 and an alternating 29, 30 right."""

import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from measure import child_cpu_seconds, header_vdd  # noqa: E402

# search grid in GHz
LOWEST = 3.0
HIGHEST = 5.0
RESOLUTION = 0.05
POWER_GHZ = 3.0

# oscillator stand-in: 0.8 V peak differential, the low end of the tank's swing
AMPLITUDE = 0.4
SOURCE_OHMS = 200

# run lengths: two output periods to settle, then the checked periods and a spare one and a half
SETTLE_PERIODS = 2
SETTLE_EXTRA_CYCLES = 8
CHECKED_PERIODS = 4
SPARE_PERIODS = 1.5

# largest time step: 50 a cycle at 3 GHz
STEP = 1 / (50 * 3e9)

# the toggle flip-flop alternates p between 1101 (29) and 1110 (30)
CASES = {
    "n16": {"moduli": (16,), "bits": "fixed0000"},
    "n29_30": {"moduli": (29, 30), "bits": "toggle"},
}

LOGIC = "sky130_fd_sc_hd"


def settle_time(moduli, fin):
    return (SETTLE_PERIODS * max(moduli) + SETTLE_EXTRA_CYCLES) / fin


def run_length(moduli, fin):
    return settle_time(moduli, fin) + (CHECKED_PERIODS + SPARE_PERIODS) * max(moduli) / fin


def deck(header, netlist, case, fin, vdd, table):
    with open(header) as handle:
        has_logic = f"{LOGIC}.spice" in handle.read()
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    logic = "" if has_logic else f'.include "{pdk}/sky130A/libs.ref/{LOGIC}/spice/{LOGIC}.spice"'
    stop = run_length(CASES[case]["moduli"], fin)

    lines = [f"* divider bench, {case} at {fin / 1e9:.3f} GHz",
             f'.include "{header}"', logic, f'.include "{netlist}"',
             ".option method=trap", "",
             "* divider supply, measured; logic and sources have their own",
             "vdd vdd 0 {vdd}",
             "vlogic vl 0 {vdd}",
             "",
             "* oscillator: sine around vdd through the tank's resistance",
             f"vsp sp 0 sin({vdd} {AMPLITUDE} {fin} 0 0 0)",
             f"vsn sn 0 sin({vdd} {AMPLITUDE} {fin} 0 0 180)",
             f"rsp sp inp {SOURCE_OHMS}",
             f"rsn sn inn {SOURCE_OHMS}",
             "",
             "* tail reference, as from the bias cell",
             "vbias vb 0 {vdd}",
             "ibias vb ibias 50u",
             "",
             "xdut inp inn p0 p1 p2 p3 ibias div vdd 0 mmd",
             "",
             "* loads: the pfd's div input and the modulator's clock, with wiring",
             f"xpfd div vl 0 0 vl vl pfd_q {LOGIC}__dfxtp_1",
             f"xmodclk div 0 0 vl vl divb {LOGIC}__clkinv_1",
             "cdiv div 0 20f",
             ""]

    # p bits from kit flip-flops and buffers
    if CASES[case]["bits"] == "toggle":
        lines += ["* modulator stand-in: toggles on the falling edge of div, p0 = q, p1 = not q, p2 = p3 = 1",
                  f"xtoggle divb qn 0 0 vl vl q qn {LOGIC}__dfxbp_1",
                  f"xbp0 q 0 0 vl vl p0 {LOGIC}__buf_2",
                  f"xbp1 qn 0 0 vl vl p1 {LOGIC}__buf_2",
                  f"xbp2 vl 0 0 vl vl p2 {LOGIC}__buf_2",
                  f"xbp3 vl 0 0 vl vl p3 {LOGIC}__buf_2"]
    else:
        lines += ["* p = 0000 through kit buffers"]
        lines += [f"xbp{bit} 0 0 0 vl vl p{bit} {LOGIC}__buf_2" for bit in range(4)]
    lines += [f"cp{bit} p{bit} 0 15f" for bit in range(4)]
    lines += ["",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=7",
              "save v(inp) v(inn) v(div) v(p0) i(vdd)",
              f"tran {STEP:.6g} {stop:.6g} 0 {STEP:.6g}",
              f"wrdata {table} v(inp) v(inn) v(div) v(p0) i(vdd)",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def rising_edges(t, div, vdd, t_start):
    """Rising edges of div after t_start; div must swing rail to rail there."""
    t = np.asarray(t, dtype=float)
    div = np.asarray(div, dtype=float)
    window = t >= t_start
    if np.count_nonzero(window) < 2:
        raise ValueError("no samples after the settling time")
    low, high = div[window].min(), div[window].max()
    if low > 0.1 * vdd or high < 0.9 * vdd:
        raise ValueError(f"div swings {low:.2f} to {high:.2f} V, not rail to rail")
    try:
        rises = measure.crossings(t, div, vdd / 2, "rise")
    except ValueError:
        raise ValueError("div has no rising edge") from None
    rises = rises[rises >= t_start]
    if rises.size < 2:
        raise ValueError("fewer than two rising edges of div after the settling time")
    return rises


def output_periods(t, div, vdd, t_start):
    """Periods of div between rising edges after t_start."""
    return np.diff(rising_edges(t, div, vdd, t_start))


def count_errors(periods, fin, moduli, least):
    """Output periods that are not a right count of input cycles, plus those missing below least.

    For two moduli the counts must alternate between them.
    """
    periods = np.asarray(periods, dtype=float)
    missing = max(0, least - periods.size)
    if periods.size == 0:
        return missing
    cycles = periods * fin
    counts = np.rint(cycles)
    right = (np.abs(cycles - counts) < 0.25) & np.isin(counts, moduli)
    if len(moduli) == 2:
        right[1:] &= counts[1:] != counts[:-1]
    return missing + int(np.count_nonzero(~right))


def judge(data, case, fin, vdd):
    """Errors, periods in input cycles and mean divider power over whole output periods, from one run's table."""
    for name in ("time", "v(div)", "i(vdd)"):
        if name not in data:
            raise ValueError(f"the table has no {name}")
    t = data["time"]
    moduli = CASES[case]["moduli"]
    try:
        rises = rising_edges(t, data["v(div)"], vdd, settle_time(moduli, fin))
    except ValueError as error:
        return CHECKED_PERIODS, np.array([]), None, str(error)
    periods = np.diff(rises)
    errors = count_errors(periods, fin, moduli, CHECKED_PERIODS)
    keep = (t >= rises[0]) & (t <= rises[-1])
    power = -vdd * np.trapezoid(data["i(vdd)"][keep], t[keep]) / (t[keep][-1] - t[keep][0])
    return errors, periods * fin, power, ""


def run_point(header, netlist, case, ghz, vdd, workdir):
    """One transient; returns (errors, divider power in W or None, simulated seconds)."""
    fin = ghz * 1e9
    name = f"{case}_{ghz * 1000:.0f}mhz"
    table = f"{name}.txt"
    measure.run_ngspice(deck(header, netlist, case, fin, vdd, table), workdir, name, outputs=(table,))
    data = measure.read_table(os.path.join(workdir, table))
    errors, cycles, power, problem = judge(data, case, fin, vdd)
    counts = " ".join(f"{count:.2f}" for count in cycles)
    print(f"{case} {ghz:.2f} GHz: {errors} errors, periods in input cycles: {counts} {problem}".rstrip(), flush=True)
    os.remove(os.path.join(workdir, table))
    return errors, power, data["time"][-1]


def grid():
    return np.round(np.arange(LOWEST, HIGHEST + RESOLUTION / 2, RESOLUTION), 3)


def bisect(passes, points):
    """Highest point that passes, with points in rising order and passes monotonic.

    The bottom point is tried first and the top second; None when the bottom fails.
    """
    if not passes(points[0]):
        return None
    if passes(points[-1]):
        return points[-1]
    low, high = 0, len(points) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if passes(points[middle]):
            low = middle
        else:
            high = middle
    return points[low]


def search(header, netlist, case, vdd, workdir):
    """Returns (fmax in GHz or None, runs); the first run is at the bottom of the grid."""
    runs = []

    def passes(ghz):
        errors, power, simulated = run_point(header, netlist, case, ghz, vdd, workdir)
        runs.append((ghz, errors, power, simulated))
        return errors == 0

    return bisect(passes, grid()), runs


def figures(fmax_by_case, bottom_run):
    """Printed figures: the lower fmax of the cases, and the power when the bottom run counted right."""
    lines = []
    if all(fmax is not None for fmax in fmax_by_case.values()):
        lines.append(f"fmax_ghz = {min(fmax_by_case.values()):.3f}")
    ghz, errors, power = bottom_run[:3]
    if ghz == POWER_GHZ and errors == 0:
        lines.append(f"divider_power_mw = {power * 1e3:.3f}")
    return lines


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    root = os.environ["SIGNOFF_DIR"]
    vdd = header_vdd(header)
    started = time.time()

    results = {case: search(header, netlist, case, vdd, os.path.join(root, case)) for case in CASES}

    failed = False
    for case, (fmax, runs) in results.items():
        if fmax is None:
            print(f"{case}: the divider miscounts at {LOWEST:.2f} GHz, the bottom of the search")
            failed = True
        else:
            print(f"{case}_fmax_ghz = {fmax:.3f}")
    for line in figures({case: fmax for case, (fmax, _) in results.items()}, results["n29_30"][1][0]):
        print(line)

    cpu = child_cpu_seconds()
    simulated = sum(run[3] for _, runs in results.values() for run in runs)
    count = sum(len(runs) for _, runs in results.values())
    print(f"{count} runs, {cpu:.0f} s of ngspice CPU for {simulated * 1e9:.0f} simulated ns "
          f"({cpu / (simulated * 1e9):.2f} s a ns), {time.time() - started:.0f} s wall")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
