# Generates doc/plots/lock_tt.png from the settling run that benches/loop.py leaves in its run folder.
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import read_table  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: plot_lock.py RUN_FOLDER  (the loop bench's tt folder, which holds settle_tune.txt)")
    folder = sys.argv[1]
    tune = read_table(os.path.join(folder, "settle_tune.txt"))
    offset = read_table(os.path.join(folder, "settle_offset.txt"))

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=90)
    top.plot(tune["time"] * 1e6, tune["tune"], linewidth=0.8)
    top.set_ylabel("tune (V)")
    top.set_title("Settling at tt: 1 ns initial phase error, N = 30")
    bottom.plot(offset["time"] * 1e6, offset["offset"] * 1e12, ".", markersize=2)
    bottom.set_ylabel("divider - reference (ps)")
    bottom.set_xlabel("time (us)")
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    target = os.path.join(ROOT, "doc", "plots", "lock_tt.png")
    figure.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
