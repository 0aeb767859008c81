#!/usr/bin/env python3
"""Post script of benches/divider.sp: counts, highest right input frequency and, in the sweep, the width of dwin."""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

# the deck's runs, in its own spelling of the file names: the sign-off's, and make divider-sweep's
SIGNOFF_FREQUENCIES = ("3.5e9",)
SWEEP_FREQUENCIES = ("3.0e9", "3.5e9", "4.0e9", "5.0e9")
POWER_GHZ = 3.0
WINDOW_GHZ = 3.0

# Both dividers count right from their first output period; 40 input cycles let the bias
# settle and skip the first period of either case. Then come the checked periods.
SETTLE_CYCLES = 40
CHECKED_PERIODS = 4

# case a counts 16, case b alternates 29 and 30
CASES = {
    "n16": {"moduli": (16,), "div": "v(div_a)", "dwin": "v(dwin_a)"},
    "n29_30": {"moduli": (29, 30), "div": "v(div_b)", "dwin": "v(dwin_b)"},
}
SUPPLY = "i(vdiv_b)"


def settle_time(fin):
    return SETTLE_CYCLES / fin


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


def window_widths(t, div, dwin, vdd, rises, fin):
    """For each divider cycle that starts at one of rises and ends at the next: the width of the one
    dwin pulse that rises in it, and its start after div rose, both in input cycles."""
    t = np.asarray(t, dtype=float)
    dwin = np.asarray(dwin, dtype=float)
    rises = np.asarray(rises, dtype=float)
    inside = (t >= rises[0]) & (t <= rises[-1])
    if dwin[inside].min() > 0.1 * vdd or dwin[inside].max() < 0.9 * vdd:
        raise ValueError("dwin does not swing rail to rail")
    try:
        ups = measure.crossings(t, dwin, vdd / 2, "rise")
        downs = measure.crossings(t, dwin, vdd / 2, "fall")
    except ValueError:
        raise ValueError("dwin makes no whole pulse") from None
    widths, starts = [], []
    for begin, end in zip(rises[:-1], rises[1:]):
        up = ups[(ups >= begin) & (ups < end)]
        if up.size != 1:
            raise ValueError(f"{up.size} dwin pulses in the divider cycle from {begin * 1e9:.3f} ns")
        down = downs[downs > up[0]]
        if down.size == 0 or down[0] > end:
            raise ValueError(f"the dwin pulse from {up[0] * 1e9:.3f} ns does not end in its divider cycle")
        widths.append((down[0] - up[0]) * fin)
        starts.append((up[0] - begin) * fin)
    return np.array(widths), np.array(starts)


def judge(data, case, fin, vdd):
    """(errors, periods in input cycles, dwin widths and starts in input cycles, problem) of one case."""
    columns = CASES[case]
    for name in ("time", columns["div"], columns["dwin"]):
        if name not in data:
            raise ValueError(f"the table has no {name}")
    t = data["time"]
    moduli = columns["moduli"]
    try:
        rises = rising_edges(t, data[columns["div"]], vdd, settle_time(fin))
    except ValueError as error:
        return CHECKED_PERIODS, np.array([]), None, None, str(error)
    periods = np.diff(rises)
    errors = count_errors(periods, fin, moduli, CHECKED_PERIODS)
    try:
        widths, starts = window_widths(t, data[columns["div"]], data[columns["dwin"]], vdd, rises, fin)
    except ValueError as error:
        return errors, periods * fin, None, None, str(error)
    return errors, periods * fin, widths, starts, ""


def mean_power(data, vdd, t_start, t_stop):
    """Mean supply power between two times, from the current through the supply source."""
    if SUPPLY not in data:
        raise ValueError(f"the table has no {SUPPLY}")
    t = data["time"]
    keep = (t >= t_start) & (t <= t_stop)
    if np.count_nonzero(keep) < 2:
        raise ValueError("no samples for the power")
    return -vdd * np.trapezoid(data[SUPPLY][keep], t[keep]) / (t[keep][-1] - t[keep][0])


def highest_right(passed):
    """Highest frequency below which every frequency of the sweep counted right, or None."""
    highest = None
    for ghz in sorted(passed):
        if not passed[ghz]:
            break
        highest = ghz
    return highest


def frequencies(environ):
    """The deck's runs: the whole sweep when signoff sets its parameter sweep, else the sign-off's one."""
    value = environ.get("SIGNOFF_SWEEP", "0")
    try:
        sweep = float(value)
    except ValueError:
        raise ValueError(f"the parameter sweep is {value!r}, not a number") from None
    return SWEEP_FREQUENCIES if sweep > 0 else SIGNOFF_FREQUENCIES


def cpu_minutes(log_text):
    """ngspice's analysis time over every run in its log, in minutes; one thread, so about its CPU time."""
    found = re.findall(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", log_text)
    if not found:
        return None
    return sum(float(seconds) for seconds in found) / 60


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    print("# " + measure.netlist_origin(measure.bench_netlist(folder), ["mmd"]))
    runs = frequencies(os.environ)
    passed = {case: {} for case in CASES}
    lines = []
    failed = False
    for name in runs:
        fin = float(name)
        ghz = fin / 1e9
        data = measure.read_table(os.path.join(folder, f"divider_{name}"))
        for case in CASES:
            errors, cycles, widths, starts, problem = judge(data, case, fin, vdd)
            counts = " ".join(f"{count:.2f}" for count in cycles)
            print(f"# {case} {ghz:.2f} GHz: {errors} errors, periods in input cycles: {counts} {problem}".rstrip())
            passed[case][ghz] = errors == 0 and widths is not None
            if widths is not None:
                print(f"# {case} {ghz:.2f} GHz: dwin " + " ".join(f"{w:.3f}" for w in widths)
                      + " input cycles wide, from " + " ".join(f"{s:.2f}" for s in starts) + " after div rose")
            if passed[case][ghz] and ghz == WINDOW_GHZ:
                lines.append(f"dwin_periods_{case} = {np.mean(widths):.4f}")
                lines.append(f"dwin_start_periods_{case} = {np.mean(starts):.3f}")
                if case == "n29_30":
                    lines.append(f"dwin_periods = {np.mean(widths):.4f}")
                    lines.append(f"dwin_periods_spread = {np.ptp(widths):.4f}")
            if passed[case][ghz] and ghz == POWER_GHZ and case == "n29_30":
                rises = rising_edges(data["time"], data[CASES[case]["div"]], vdd, settle_time(fin))
                lines.append(f"divider_power_mw = {mean_power(data, vdd, rises[0], rises[-1]) * 1e3:.3f}")

    fmax = {case: highest_right(passed[case]) for case in CASES}
    for case, value in fmax.items():
        if value is None:
            print(f"{case}: the divider miscounts at {min(passed[case]):.2f} GHz, the lowest frequency run")
            failed = True
        else:
            lines.append(f"{case}_fmax_ghz = {value:.3f}")
    if not failed:
        lines.append(f"fmax_ghz = {min(fmax.values()):.3f}")
    top = max(float(name) for name in runs) / 1e9
    print(f"# fmax_ghz is the highest frequency run at which both cases counted right; the runs stop at {top:.2f} GHz"
          + ("" if runs == SWEEP_FREQUENCIES else ", and make divider-sweep runs 3.0 to 5.0 GHz with the dwin figures"))
    for line in lines:
        print(line)

    log = os.path.join(folder, "run.log")
    minutes = cpu_minutes(open(log).read()) if os.path.isfile(log) else None
    if minutes is None:
        print("# ngspice time not found in run.log")
    else:
        print(f"# ngspice {minutes:.2f} minutes, one thread")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
