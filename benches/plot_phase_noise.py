# Generates doc/plots/phase_noise_tt.png: reruns the noise budget of a model bench run at tt and plots the phase
# noise by source.
import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import noise  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# The model bench of the last sign-off run at tt keeps the corner's header, the cells it simulated and
# the loop it locked (band, tune, gain, pump code and current, filter, tune port, detector overlap).
RUN = os.path.join(ROOT, "build", "signoff", "pilotspread", "spec", "model", "tt")


def inputs(run):
    """Header, netlist and locked loop of a model bench run."""
    header = os.path.join(run, "header.spice")
    netlist = os.path.join(run, "cells.spice")
    recorded = os.path.join(run, "noise", "loop.json")
    for path in (header, netlist, recorded):
        if not os.path.isfile(path):
            raise FileNotFoundError(f"{path} is missing: run the sign-off, or the model bench at tt, first")
    with open(recorded) as handle:
        loop = json.load(handle)
    return header, netlist, loop


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else RUN
    header, netlist, loop = inputs(run)
    print(f"loop of {run}: " + ", ".join(f"{key} {value:.6g}" for key, value in loop.items()))
    folder = os.path.join(ROOT, "build", "phase-noise")
    result = noise.budget(header, netlist, folder, loop)
    for name, value in result["jitter_by_source_ps"].items():
        print(f"jitter from {name}: {value:.4f} ps rms")
    print(f"jitter_ps = {result['jitter_ps']:.4f}")

    figure, axes = plt.subplots(figsize=(6.4, 4.4), dpi=90)
    offsets = result["offset_hz"]
    for name, level in result["phase_noise_dbc"].items():
        axes.semilogx(offsets, level, linewidth=1.0,
                      label=f"{name}, {result['jitter_by_source_ps'][name]:.3f} ps")
    axes.semilogx(offsets, result["total_dbc"], "k", linewidth=1.6, label=f"total, {result['jitter_ps']:.3f} ps rms")
    axes.set_xlabel("offset from 3.0 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("Phase noise by source at tt, integer mode (estimate from the schematic)", fontsize=10)
    axes.set_ylim(-170, -80)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    target = os.path.join(ROOT, "doc", "plots", "phase_noise_tt.png")
    figure.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, RuntimeError) as problem:
        sys.exit(f"phase-noise: {problem}")
