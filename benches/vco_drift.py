#!/usr/bin/env python3
"""Oscillator drift over temperature at a fixed band and tune, from a vco bench run at two temperatures.

    python3 benches/vco_drift.py build/vco-drift/spec/vco

The folder holds one run folder a temperature (tt_temp_-40.0, tt_temp_125.0), as signoff sim leaves them
with --at temp=COLD,HOT. The drift is the frequency at the hottest run minus that at the coldest.
"""

import math
import os
import re
import sys

BANDS = 16
ENDS = ("low", "high")
FIGURE = re.compile(r"f_b(\d+)_(low|high)_ghz\s*=\s*(\S*)\s*$")
RUN_FOLDER = re.compile(r"([a-z_]+)_temp_(-?[0-9.]+)$")


class DriftError(Exception):
    pass


def band_frequencies(text, where):
    """{band: (low, high)} in Hz from the f_bNN_low_ghz and f_bNN_high_ghz lines of a vco post log."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("f_b"):
            continue
        match = FIGURE.match(line)
        if not match:
            raise DriftError(f"{where}:{number}: garbled figure line '{line.strip()}'")
        band, end, value = int(match.group(1)), match.group(2), match.group(3)
        try:
            hertz = float(value) * 1e9
        except ValueError:
            raise DriftError(f"{where}:{number}: '{value}' is not a number") from None
        if not math.isfinite(hertz) or hertz <= 0:
            raise DriftError(f"{where}:{number}: f_b{band:02d}_{end}_ghz = {value} is not a frequency")
        if not 0 <= band < BANDS or (band, end) in found:
            raise DriftError(f"{where}:{number}: band {band} out of range or given twice")
        found[band, end] = hertz
    missing = [f"f_b{band:02d}_{end}_ghz" for band in range(BANDS) for end in ENDS if (band, end) not in found]
    if missing:
        raise DriftError(f"{where}: no {', '.join(missing[:4])}{' ...' if len(missing) > 4 else ''}")
    return {band: (found[band, "low"], found[band, "high"]) for band in range(BANDS)}


def temperature_runs(folder):
    """(corner, {temperature: post log path}) of the run folders, two temperatures or more at one corner."""
    try:
        names = sorted(os.listdir(folder))
    except OSError as error:
        raise DriftError(f"cannot read {folder}: {error.strerror}") from None
    runs, corners = {}, set()
    for name in names:
        match = RUN_FOLDER.match(name)
        if match:
            corners.add(match.group(1))
            runs[float(match.group(2))] = os.path.join(folder, name, "post.log")
    if len(corners) != 1 or len(runs) < 2:
        raise DriftError(f"{folder} holds no two temperature runs of one corner (found {sorted(names)})")
    return corners.pop(), runs


def drifts(cold, hot):
    """{band: (low, high)} drift in Hz, hot minus cold."""
    return {band: (hot[band][0] - cold[band][0], hot[band][1] - cold[band][1]) for band in range(BANDS)}


def worst(values, end):
    """(band, drift) of the largest drift in magnitude at one tune end ('low' or 'high')."""
    if not values:
        raise DriftError("worst: no drift values")
    index = ENDS.index(end)
    band = max(sorted(values), key=lambda b: abs(values[b][index]))
    return band, values[band][index]


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise DriftError(f"cannot read {path}: {error.strerror}") from None


def report(folder):
    corner, runs = temperature_runs(folder)
    cold, hot = min(runs), max(runs)
    values = drifts(band_frequencies(read_text(runs[cold]), runs[cold]),
                    band_frequencies(read_text(runs[hot]), runs[hot]))
    lines = [f"# oscillator drift at {corner}, frequency at {hot:g} degC minus at {cold:g} degC, tune at 0.4 V (low) "
             f"and vdd - 0.4 V (high), from the vco bench runs in {folder}"]
    for band in range(BANDS):
        for end, value in zip(ENDS, values[band]):
            lines.append(f"drift_b{band:02d}_{end}_mhz = {value / 1e6:.2f}")
    for end in ENDS:
        band, value = worst(values, end)
        lines.append(f"drift_worst_{end}_mhz = {value / 1e6:.2f}")
        lines.append(f"# worst at the {end} end: band {band}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 1:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        sys.stdout.write(report(argv[0]))
    except DriftError as error:
        print(f"vco_drift: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
