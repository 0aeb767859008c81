# Generates doc/plots/phase_noise_tt.png: runs the noise budget at tt and plots the phase noise by source.
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import noise  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ("pfd", "pump", "filter", "vco", "mmd", "bias", "outbuf")

# The loop as the last sign-off run's integer loop bench locked it at tt, typed in here: band 6, tune
# 0.9376 V for 3000.0 MHz, 124.1 MHz/V, pump code 14 (462 uA), tune port 546 fF; the filter as drawn in
# circuits/filter.spice.
LOOP = dict(fref=100e6, modulus=30, icp=462e-6, kvco=124.098e6, r1=7e3, c1=48e-12, c2=1.5e-12, r3=4e3,
            c3=546e-15, band=6, tune=0.9376, trim_code=14)

# the typical corner's model files, as signoff's header for tt includes them
TT_HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {lib}/continuous/parameters_fet_tt.spice
.include {lib}/continuous/parameters_res_nom.spice
.include {lib}/continuous/parameters_cap_nom.spice
.include {lib}/continuous/models_global.spice
.include {lib}/continuous/models_fet.spice
.include {lib}/continuous/models_bjt.spice
.include {lib}/continuous/models_diodes.spice
.include {lib}/continuous/models_resistors.spice
.include {lib}/continuous/models_capacitors.spice
.include {lib}/corners/tt.spice
.include {lib}/corners/tt/specialized_cells.spice
.include {lib}/rescap/res_typical__cap_typical.spice
.include {lib}/rescap/res_typical__cap_typical__lin.spice
.temp 27
.param vdd=1.8
.include "{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
"""


def inputs(folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    header = os.path.join(folder, "header.spice")
    netlist = os.path.join(folder, "cells.spice")
    with open(header, "w") as handle:
        handle.write(TT_HEADER.format(lib=f"{pdk}/sky130A/libs.tech/combined", pdk=pdk))
    with open(netlist, "w") as handle:
        for cell in CELLS:
            with open(os.path.join(ROOT, "circuits", f"{cell}.spice")) as source:
                handle.write(source.read() + "\n")
    return header, netlist


def main():
    folder = os.path.join(ROOT, "build", "phase-noise")
    os.makedirs(folder, exist_ok=True)
    header, netlist = inputs(folder)
    result = noise.budget(header, netlist, folder, LOOP)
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
    main()
