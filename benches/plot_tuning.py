# Generates doc/plots/tuning_tt.png from the tuning.csv that the vco bench leaves in its run folder at tt.
"""Usage: python3 benches/plot_tuning.py RUN_FOLDER/tuning.csv [doc/plots/tuning_tt.png]"""

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def read_curves(path):
    curves = {}
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or set(rows[0]) != {"band", "tune_v", "freq_hz"}:
        raise ValueError(f"{path}: expected the columns band, tune_v, freq_hz")
    for row in rows:
        curves.setdefault(int(row["band"]), []).append((float(row["tune_v"]), float(row["freq_hz"])))
    return {band: sorted(points) for band, points in curves.items()}


def plot(curves, target):
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    colours = plt.cm.viridis([band / max(len(curves) - 1, 1) for band in sorted(curves)])
    for colour, band in zip(colours, sorted(curves)):
        tune, freq = zip(*curves[band])
        axes.plot(tune, [f / 1e9 for f in freq], "o-", color=colour, markersize=3, linewidth=1,
                  label=f"{band}" if band in (0, 15) or band % 5 == 0 else None)

    # the band the loop must hold at every corner
    axes.axhspan(2.95, 3.03, color="grey", alpha=0.15, linewidth=0)
    axes.set_xlabel("tune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Oscillator tuning curves, 16 bands, tt (schematic)")
    axes.grid(True, linewidth=0.3)
    axes.legend(title="band", fontsize=7, title_fontsize=7, loc="upper left")
    figure.tight_layout()
    os.makedirs(os.path.dirname(target), exist_ok=True)
    figure.savefig(target)


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    target = argv[2] if len(argv) == 3 else os.path.join(ROOT, "doc", "plots", "tuning_tt.png")
    plot(read_curves(argv[1]), target)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
