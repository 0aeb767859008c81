#!/usr/bin/env python3
"""Writes the model parameter files of the logic bench, tests/cases/logic_*.params.

The oscillator's 16 bands are a straight band plan between the ends that the last sign-off run's
vco bench gave (band 15 at 0.4 V, band 0 at vdd - 0.4 V), with the secant gain from 0.33 to 0.67 vdd
running linearly from band 0 to band 15 and 0.9 of it on the outer segments. Filter, pump, DAC and
comparator figures are the block notes' figures at each corner. The residue DAC sources its charge
during the divider's dwin, so its gain is positive in the model's convention (net charge into cp over
15/16 Icp Tvco at k = 15); the gains and the overlaps are the pumpdac and pump benches' figures at each
corner. The detector's wide window at ss and ff is the model bench's measurement
(doc/notes/model-wide-window.md). The model reads no comments, so the files carry none: run
this script to remake them.
"""

import os

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
BANDS = 16
OUTER_GAIN = 0.9

# corner: vdd, lowest and highest frequency (Hz), secant gain of band 0 and band 15 (Hz/V),
# tune-port capacitance (F), filter resistor and capacitor scale, pump units up and down (A),
# reset overlap (s), residue DAC gain, divider's highest input (Hz), wide window (s)
CORNERS = {
    "tt": (1.80, 2.749e9, 3.204e9, 142e6, 103e6, 0.547e-12, 1.00, 1.00, 33.6e-6, 33.8e-6, 160.5e-12, 1.024, 5.0e9,
           1.05e-9),
    "ss": (1.71, 2.620e9, 3.055e9, 118e6, 85e6, 0.424e-12, 1.20, 1.12, 26.6e-6, 26.8e-6, 210.3e-12, 1.002, 4.9e9,
           1.923e-9),
    "ff": (1.89, 2.896e9, 3.357e9, 148e6, 111e6, 0.679e-12, 0.836, 0.884, 42.2e-6, 42.4e-6, 115.6e-12, 1.054, 5.0e9,
           0.953e-9),
}

# variants on the tt figures: (name, frequency shift of every band in Hz, secant gain of every band or None)
VARIANTS = [
    ("logic_unreachable", -260e6, None),
    ("logic_gain60", 0.0, 60e6),
]


def tune_points(vdd):
    return [0.4, 0.33 * vdd, 0.5 * vdd, 0.67 * vdd, vdd - 0.4]


def band_table(vdd, low, high, gain_first, gain_last, shift=0.0, gain_all=None):
    tunes = tune_points(vdd)
    gains = [gain_first + (gain_last - gain_first) * band / (BANDS - 1) for band in range(BANDS)]
    if gain_all is not None:
        gains = [gain_all] * BANDS

    def curve(centre, gain):
        return [centre + (gain if 0.33 * vdd <= tune <= 0.67 * vdd else OUTER_GAIN * gain) * (tune - 0.5 * vdd)
                - (OUTER_GAIN - 1) * gain * (0.17 * vdd) * (1 if tune > 0.67 * vdd else -1 if tune < 0.33 * vdd else 0)
                for tune in tunes]

    first_centre = high - (curve(0.0, gains[0])[-1])
    last_centre = low - (curve(0.0, gains[-1])[0])
    step = (first_centre - last_centre) / (BANDS - 1)
    return tunes, [[f + shift for f in curve(first_centre - band * step, gains[band])] for band in range(BANDS)]


def write(name, corner, shift=0.0, gain_all=None):
    vdd, low, high, gain_first, gain_last, port, r_scale, c_scale, up, down, overlap, dac, top, window = CORNERS[corner]
    tunes, table = band_table(vdd, low, high, gain_first, gain_last, shift, gain_all)
    lines = [
        f"vdd {vdd}",
        f"filter {7000 * r_scale:.1f} {48e-12 * c_scale:.4e} {1.5e-12 * c_scale:.4e} {4000 * r_scale:.1f}",
        f"pump_units {up:.4e} {down:.4e}",
        f"overlap {overlap:.4e}",
        f"dac_gain {dac}",
        "dwin 3 4",
        f"wide_window {window:.3e}",
        "vset 0.5 0.33 0.67",
        "window 0.25 0.75",
        f"divider_max {top:.4e}",
        "start_delay 100e-9",
        "max_step 1e-9",
    ]
    for band in range(BANDS):
        volts = " ".join(f"{tune:.4f}" for tune in tunes)
        freqs = " ".join(f"{f:.6e}" for f in table[band])
        lines.append(f"band {band} {volts} {freqs} {port:.4e}")
    with open(os.path.join(ROOT, "tests", "cases", f"{name}.params"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return tunes, table


def main():
    for corner in CORNERS:
        tunes, table = write(f"logic_{corner}", corner)
        overlap = min(max(table[band + 1]) - min(table[band]) for band in range(BANDS - 1))
        print(f"{corner}: band 0 {table[0][-1] / 1e9:.4f} GHz, band 15 {table[-1][0] / 1e9:.4f} GHz, "
              f"smallest overlap {overlap / 1e6:.1f} MHz, step {(table[0][2] - table[1][2]) / 1e6:.1f} MHz")
    for name, shift, gain in VARIANTS:
        write(name, "tt", shift, gain)


if __name__ == "__main__":
    main()
