#!/usr/bin/env python3
"""Model parameter files of the logic bench, from the model bench of a named sign-off run.

    python3 tests/rtl/logic_params.py RUN_FOLDER "sign-off run of 35b2d41"

RUN_FOLDER holds tt/, ss/ and ff/, each with the model_params.txt that the model bench wrote there.
"""

import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CORNER_FOLDER = os.path.join(ROOT, "tests", "rtl", "params")
VARIANT_FOLDER = os.path.join(ROOT, "tests", "cases")
SCRIPT = "tests/rtl/logic_params.py"

CORNERS = ("tt", "ss", "ff")
BANDS = 16
# Tune points of a band line: five unless a points line comes first, at most pll_vco's MAX_POINTS
POINTS = 5
MAX_POINTS = 12

# Value counts of the model's keys (model/README.md)
KEYS = {
    "vdd": 1,
    "filter": 4,
    "pump_units": 2,
    "pump_bits": 10,
    "overlap": 1,
    "dac_gain": 1,
    "dwin": 2,
    "wide_window": 1,
    "vset": 3,
    "window": 2,
    "divider_max": 1,
    "start_delay": 1,
    "max_step": 1,
    "points": 1,
    "band": None,
    "start": 4,
}
REQUIRED = ("vdd", "filter", "overlap", "dac_gain", "dwin", "wide_window", "vset", "window", "divider_max",
            "start_delay", "max_step")

# The bench keeps the run's own start_delay; None leaves it unchanged.
START_DELAY = None

# Synthetic variants of the tt file: name, shift of every band (Hz), secant gain of every band (Hz/V), purpose
VARIANTS = (
    ("logic_unreachable", -260e6, None, "so that no band reaches 3.000 GHz or 2992.6 MHz"),
    ("logic_gain60", 0.0, 60e6, "for the gain count at the lowest gain of the budget"),
    ("logic_gain30", 0.0, 30e6, "so that no trim code reaches 1.5 MHz"),
    ("logic_gain400", 0.0, 400e6, "so that every trim code is above 3.0 MHz"),
)


class ParameterError(Exception):
    pass


def parse(text, where):
    """Lines of a parameter file as (key, values, line); a garbled or incomplete file raises ParameterError."""
    entries = []
    seen = {}
    bands = set()
    points = POINTS
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            entries.append((None, None, line))
            continue
        key, rest = words[0], words[1:]
        if key not in KEYS:
            raise ParameterError(f"{where}:{number}: unknown key '{key}'")
        count = 1 + 2 * points + 1 if key == "band" else KEYS[key]
        if len(rest) != count:
            raise ParameterError(f"{where}:{number}: '{key}' needs {count} values, has {len(rest)}")
        try:
            values = [float(word) for word in rest]
        except ValueError:
            raise ParameterError(f"{where}:{number}: '{key}' has a value that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise ParameterError(f"{where}:{number}: '{key}' has a value that is not finite")
        if key == "points":
            if values[0] != int(values[0]) or not 2 <= values[0] <= MAX_POINTS or bands:
                raise ParameterError(f"{where}:{number}: 'points' must come before the band lines and lie in "
                                     f"2 to {MAX_POINTS}")
            points = int(values[0])
        if key == "band":
            index = values[0]
            if index != int(index) or not 0 <= index < BANDS or int(index) in bands:
                raise ParameterError(f"{where}:{number}: band number {rest[0]} is out of range or repeated")
            bands.add(int(index))
            tunes, freqs = values[1:1 + points], values[1 + points:1 + 2 * points]
            if any(b <= a for a, b in zip(tunes, tunes[1:])) or any(b <= a for a, b in zip(freqs, freqs[1:])):
                raise ParameterError(f"{where}:{number}: band {int(index)} does not rise with tune")
        elif key in seen:
            raise ParameterError(f"{where}:{number}: '{key}' given twice")
        seen[key] = True
        entries.append((key, values, line))
    missing = [key for key in REQUIRED if key not in seen]
    if missing:
        raise ParameterError(f"{where}: no {', '.join(missing)}")
    if ("pump_units" in seen) == ("pump_bits" in seen):
        raise ParameterError(f"{where}: needs exactly one of pump_units and pump_bits")
    if len(bands) != BANDS:
        raise ParameterError(f"{where}: bands {sorted(set(range(BANDS)) - bands)} missing")
    return entries


def read(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error.strerror}") from None
    return parse(text, path)


def body(entries):
    lines = []
    for key, values, line in entries:
        if key == "start_delay" and START_DELAY is not None:
            line = f"start_delay {START_DELAY:.3e}"
        lines.append(line)
    return lines


def write(path, header, lines):
    with open(path, "w") as handle:
        handle.write("\n".join([header] + lines) + "\n")


def write_corners(run_folder, run_name, out_folder=CORNER_FOLDER):
    # Every corner is read before anything is written, so a bad run leaves the old files
    corners = {corner: read(os.path.join(run_folder, corner, "model_params.txt")) for corner in CORNERS}
    os.makedirs(out_folder, exist_ok=True)
    paths = {}
    for corner, entries in corners.items():
        paths[corner] = os.path.join(out_folder, f"logic_{corner}.params")
        write(paths[corner], f"# Generated by {SCRIPT} from model_params.txt at {corner} of the {run_name}",
              body(entries))
    return paths


def table_frequency(tunes, freqs, volts):
    """A band's frequency at volts, straight between points and beyond the ends, as pll_vco has it."""
    piece = 0
    while piece < len(tunes) - 2 and volts > tunes[piece + 1]:
        piece += 1
    slope = (freqs[piece + 1] - freqs[piece]) / (tunes[piece + 1] - tunes[piece])
    return freqs[piece] + (volts - tunes[piece]) * slope


def band_line(entry, shift, gain, vdd):
    values = entry[1]
    index = int(values[0])
    points = (len(values) - 2) // 2
    tunes, freqs, port = values[1:1 + points], values[1 + points:1 + 2 * points], values[-1]
    if gain is not None:
        # Scaled about the band's 0.50 vdd point, so the band plan and the curve's shape stay
        low, middle, high = (table_frequency(tunes, freqs, share * vdd) for share in (0.33, 0.5, 0.67))
        secant = (high - low) / (0.34 * vdd)
        freqs = [middle + (f - middle) * gain / secant for f in freqs]
    freqs = [f + shift for f in freqs]
    return "band {} {} {} {:.6e}".format(index, " ".join(f"{t:.6f}" for t in tunes),
                                         " ".join(f"{f:.9e}" for f in freqs), port)


def variant_lines(entries, shift, gain):
    vdd = next(values[0] for key, values, _ in entries if key == "vdd")
    return [band_line((key, values, line), shift, gain, vdd) if key == "band" else line
            for key, values, line in entries if key is not None]


def write_variants(tt_path, out_folder=VARIANT_FOLDER):
    entries = read(tt_path)
    source = os.path.relpath(tt_path, ROOT) if tt_path.startswith(ROOT) else tt_path
    origin = next((line[len("# Generated by " + SCRIPT + " from "):] for key, _, line in entries
                   if key is None and line.startswith("# Generated by ")), "an unnamed run")
    paths = {}
    for name, shift, gain, purpose in VARIANTS:
        if gain is None:
            what = f"every band {-shift / 1e6:.0f} MHz lower"
        else:
            what = f"every band at a secant gain of {gain / 1e6:.0f} MHz/V from 0.33 to 0.67 vdd"
        header = f"# Generated by {SCRIPT} from {source} ({origin}): {what}, {purpose}"
        paths[name] = os.path.join(out_folder, f"{name}.params")
        write(paths[name], header, variant_lines(entries, shift, gain))
    return paths


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    run_folder, run_name = argv
    try:
        corners = write_corners(run_folder, run_name)
        variants = write_variants(corners["tt"])
    except ParameterError as error:
        print(f"logic_params: {error}", file=sys.stderr)
        return 1
    for path in list(corners.values()) + list(variants.values()):
        print(f"wrote {os.path.relpath(path, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
