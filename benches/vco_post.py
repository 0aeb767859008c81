#!/usr/bin/env python3
"""Figures of benches/vco.sp that meas can't give: coverage and overlap across the band runs, divider slips."""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import vco  # noqa: E402

DIVIDER_SETTLE_TIME = 7e-9
# the deck's divider runs hold four checked periods down to 3.0 GHz
CHECKED_PERIODS = 4


def band_table(folder, band, end):
    data = measure.read_table(os.path.join(folder, f"{end}_{band}"))
    return vco.oscillation(data["time"], data["v(outp)"], data["v(outn)"])


def divider_figures(folder, modulus, vdd):
    """Slips, whole divider cycles and oscillator frequency of one divider run."""
    data = measure.read_table(os.path.join(folder, f"divide_{modulus}"))
    t = data["time"]
    vd = data["v(outp)"] - data["v(outn)"]
    osc = measure.crossings(t, vd, 0.0, "rise")
    try:
        div = measure.crossings(t, data["v(div)"], vdd / 2, "rise")
    except ValueError:
        raise ValueError(f"no divider output at N = {modulus}") from None
    slips, cycles = vco.count_slips(osc, div[div > DIVIDER_SETTLE_TIME], modulus)
    if cycles < CHECKED_PERIODS:
        raise ValueError(f"the divider gave only {cycles} whole cycles at N = {modulus}")
    return slips, cycles, measure.frequency(t, vd, 0.0, DIVIDER_SETTLE_TIME, t[-1])


def cpu_seconds(log_text):
    """ngspice's analysis time, summed over the deck's circuits (rusage time after each)."""
    found = re.findall(r"(?m)^Total analysis time \(seconds\) = ([0-9.eE+-]+)", log_text)
    if not found:
        raise ValueError("the run log gives no analysis time")
    return sum(map(float, found))


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # band ends at both ends of the control window
    curves, swings = {}, []
    for band in vco.BANDS:
        low, low_swing = band_table(folder, band, "low")
        high, high_swing = band_table(folder, band, "high")
        curves[band] = [low, high]
        swings += [low_swing, high_swing]
        print(f"f_b{band:02d}_low_ghz = {low / 1e9:.5f}")
        print(f"f_b{band:02d}_high_ghz = {high / 1e9:.5f}")
    low, high, overlap = vco.coverage(curves)
    print(f"f_low_ghz = {low / 1e9:.4f}")
    print(f"f_high_ghz = {high / 1e9:.4f}")
    print(f"overlap_mhz = {overlap / 1e6:.2f}")
    print(f"swing_min_v = {min(swings):.3f}")

    # divider at the top band, tune at vdd
    total, tops = 0, []
    for modulus in vco.DIVIDER_MODULI:
        slips, cycles, top = divider_figures(folder, modulus, vdd)
        total += slips
        tops.append(top)
        print(f"divider_cycles_n{modulus} = {cycles}")
        print(f"divider_slips_n{modulus} = {slips}")
    print(f"f_top_vdd_ghz = {max(tops) / 1e9:.4f}")
    print(f"divider_slips = {total}")

    with open(os.path.join(folder, "run.log")) as handle:
        print(f"cpu_min = {cpu_seconds(handle.read()) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError, KeyError) as problem:
        sys.exit(f"vco: {problem}")
