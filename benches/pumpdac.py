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
# the first charge is taken from here on
FIRST_CHARGE = 34.5e-9


def check_divider(data, vdd):
    """(dwin widths, starts) over every divider cycle from the first charge on, in input cycles;
    fails unless every cycle counted the modulus and held one window."""
    for name in ("time", "v(mdiv)", "v(dwin)"):
        if name not in data:
            raise ValueError(f"the table has no {name}")
    t = data["time"]
    rises = divider.rising_edges(t, data["v(mdiv)"], vdd, FIRST_CHARGE - MODULUS / FIN)
    periods = np.diff(rises)
    least = int((t[-1] - FIRST_CHARGE) * FIN / MODULUS) - 1
    errors = divider.count_errors(periods, FIN, (MODULUS,), least)
    if errors:
        counts = " ".join(f"{count:.2f}" for count in periods * FIN)
        raise ValueError(f"{errors} divider cycles did not count {MODULUS}: {counts}")
    return divider.window_widths(t, data["v(mdiv)"], data["v(dwin)"], vdd, rises, FIN)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = measure.read_table(os.path.join(folder, "pumpdac.txt"))
    widths, starts = check_divider(data, vdd)
    print(f"dwin_periods = {np.mean(widths):.4f}")
    print(f"dwin_start_periods = {np.mean(starts):.3f}")
    log = os.path.join(folder, "run.log")
    minutes = divider.cpu_minutes(open(log).read()) if os.path.isfile(log) else None
    print("# ngspice time not found in run.log" if minutes is None else f"# ngspice {minutes:.2f} minutes, one thread")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        print(f"pumpdac bench failed: {error}", file=sys.stderr)
        sys.exit(1)
