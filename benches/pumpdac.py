#!/usr/bin/env python3
"""Post script of benches/pumpdac.sp: the divider counted 30 throughout, and the width of its dwin."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import divider  # noqa: E402
import measure  # noqa: E402

FIN = 3e9
MODULUS = 30
# the first charge is taken from 30 ns after the reference's start
FIRST_CHARGE = 30e-9


def read_start(folder):
    """The reference's start that the deck chose to line it up with div (start.txt), in s."""
    path = os.path.join(folder, "start.txt")
    with open(path) as handle:
        text = handle.read().split()
    if len(text) != 1:
        raise ValueError(f"{path} holds no single start time")
    try:
        start = float(text[0])
    except ValueError:
        raise ValueError(f"{path}: '{text[0]}' is not a time") from None
    if not 0 < start < 20e-9:
        raise ValueError(f"{path}: a start of {start * 1e9:.3f} ns is outside the deck's first two cycles")
    return start


def check_divider(data, vdd, start):
    """(dwin widths, starts) over every divider cycle from the first charge on, in input cycles;
    fails unless every cycle counted the modulus and held one window."""
    for name in ("time", "v(mdiv)", "v(dwin)"):
        if name not in data:
            raise ValueError(f"the table has no {name}")
    t = data["time"]
    first = start + FIRST_CHARGE
    rises = divider.rising_edges(t, data["v(mdiv)"], vdd, first - MODULUS / FIN)
    periods = np.diff(rises)
    least = int((t[-1] - first) * FIN / MODULUS) - 1
    errors = divider.count_errors(periods, FIN, (MODULUS,), least)
    if errors:
        counts = " ".join(f"{count:.2f}" for count in periods * FIN)
        raise ValueError(f"{errors} divider cycles did not count {MODULUS}: {counts}")
    return divider.window_widths(t, data["v(mdiv)"], data["v(dwin)"], vdd, rises, FIN)


def window_after_reference(data, vdd, start):
    """Mean time from each reference edge at the detector to the next rise of dwin, over the
    charge steps, in s."""
    for name in ("time", "v(ref)", "v(dwin)"):
        if name not in data:
            raise ValueError(f"the table has no {name}")
    t = data["time"]
    first = start + FIRST_CHARGE
    edges = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    edges = edges[edges > first]
    windows = measure.crossings(t, data["v(dwin)"], vdd / 2, "rise")
    delays = []
    for edge in edges:
        later = windows[windows > edge]
        if later.size:
            delays.append(later[0] - edge)
    if len(delays) < 10:
        raise ValueError(f"only {len(delays)} reference edges with a dwin after them")
    return float(np.mean(delays))


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    print("# " + measure.netlist_origin(measure.bench_netlist(folder), ["pfd", "pump", "mmd", "bias"]))
    data = measure.read_table(os.path.join(folder, "pumpdac.txt"))
    start = read_start(folder)
    widths, starts = check_divider(data, vdd, start)
    print(f"dwin_periods = {np.mean(widths):.4f}")
    print(f"dwin_start_periods = {np.mean(starts):.3f}")
    print(f"dwin_after_ref_ns = {window_after_reference(data, vdd, start) * 1e9:.3f}")
    log = os.path.join(folder, "run.log")
    minutes = divider.cpu_minutes(open(log).read()) if os.path.isfile(log) else None
    print("# ngspice time not found in run.log" if minutes is None else f"# ngspice {minutes:.2f} minutes, one thread")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError) as error:
        print(f"pumpdac bench failed: {error}", file=sys.stderr)
        sys.exit(1)
