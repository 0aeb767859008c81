#!/usr/bin/env python3
"""Figures of benches/vco.sp that meas can't give: coverage and overlap across the band runs, divider slips,
device stress in the oscillator cell."""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import vco  # noqa: E402

DIVIDER_SETTLE_TIME = 7e-9
# the deck's runs either side of each window comparator's tap, 25 mV off it
WINDOW_SPAN = 50e-3
# the deck's divider runs hold four checked periods down to 3.0 GHz
CHECKED_PERIODS = 4

# the oscillator instance of the band runs and the circuit that holds it
INSTANCE = "xdut"
BAND_CIRCUIT = "bands.cir"
GROUND = {"0", "gnd"}
PAIRS = (("gate", "drain"), ("gate", "source"), ("drain", "source"))


def band_table(folder, band, end):
    data = measure.read_table(os.path.join(folder, f"{end}_{band}"))
    return data, vco.oscillation(data["time"], data["outp"], data["outn"])


def window_frequency(folder, band, edge, side):
    data = measure.read_table(os.path.join(folder, f"window_{edge}_{side}_{band}"))
    if "v(outp)" not in data or "v(outn)" not in data:
        raise ValueError(f"window_{edge}_{side}_{band} lacks v(outp) or v(outn)")
    return vco.oscillation(data["time"], data["v(outp)"], data["v(outn)"])[0]


def window_gain(below_hz, above_hz, span=WINDOW_SPAN):
    """Local gain (Hz/V) from the frequencies span apart around a tap, which must rise with tune."""
    if not span > 0 or not above_hz > below_hz > 0:
        raise ValueError(f"window_gain: {below_hz:.6g} and {above_hz:.6g} Hz do not rise over the span")
    return (above_hz - below_hz) / span


# device stress

def mos_devices(body):
    """Drain, gate and source of every MOS device in a subcircuit body, by device name."""
    devices = {}
    for name, nodes, _ in measure.devices(body):
        if len(nodes) >= 5 and (name[0] == "m" or name[0] == "x" and re.search(r"__[np]fet", nodes[4])):
            devices[name] = dict(zip(("drain", "gate", "source"), nodes[:3]))
    if not devices:
        raise ValueError("the subcircuit holds no MOS device")
    return devices


def instance_nets(text, instance, cell, ports):
    """Vector name in the band runs of every port of one instance, and the prefix of its inner nodes."""
    for line in measure.spice_lines(text):
        if line.split()[0] == instance:
            _, nets, _ = measure.device(line)
            if nets[-1] != cell or len(nets) - 1 != len(ports):
                raise ValueError(f"{instance} is not a {cell} with {len(ports)} ports")
            return dict(zip(ports, nets[:-1]))
    raise ValueError(f"the circuit holds no {instance}")


def node_vector(node, ports, instance=INSTANCE):
    """Vector name of a subcircuit node, or None for ground."""
    node = ports.get(node, f"{instance}.{node}")
    return None if node in GROUND else node


def stress_nodes(netlist_text, circuit_text, cell="vco", instance=INSTANCE):
    """Every MOS device of a cell (the oscillator unless named) with the vector names of its drain, gate and
    source in the circuit that holds it as instance."""
    ports, body = measure.subcircuit(netlist_text, cell)
    nets = instance_nets(circuit_text, instance, cell, ports)
    return {name: {terminal: node_vector(node, nets, instance) for terminal, node in terminals.items()}
            for name, terminals in mos_devices(body).items()}


def save_line(devices):
    vectors = sorted({vector for terminals in devices.values() for vector in terminals.values() if vector})
    return ".save " + " ".join(f"v({vector})" for vector in vectors)


def stress(data, devices):
    """Largest terminal-pair voltage of any device over one run, as (volts, device, pair)."""
    worst = (-1.0, None, None)
    length = len(data["time"])
    for name, terminals in sorted(devices.items()):
        levels = {}
        for terminal, vector in terminals.items():
            if vector is None:
                levels[terminal] = np.zeros(length)
            elif vector in data:
                levels[terminal] = data[vector]
            else:
                raise ValueError(f"the band run saved no {vector} ({name} {terminal})")
        for first, second in PAIRS:
            volts = float(np.max(np.abs(levels[first] - levels[second])))
            if volts > worst[0]:
                worst = (volts, name, f"{first}-{second}")
    return worst


def worst_stress(entries):
    """The entry of the largest voltage among (volts, device, pair, run) entries."""
    if not entries:
        raise ValueError("no band run gave a stress figure")
    return max(entries, key=lambda entry: entry[0])


def read_text(path):
    with open(path) as handle:
        return handle.read()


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
    if sys.argv[1:2] == ["--saves"]:
        # the band circuit's .save line, written by vco_circuit.sh in the run folder
        netlist, circuit = sys.argv[2:4]
        print(save_line(stress_nodes(read_text(netlist), read_text(circuit))))
        return 0

    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    print("# " + measure.netlist_origin(measure.bench_netlist(folder), ["vco", "mmd", "bias", "outbuf"]))

    # band ends at both ends of the control window
    devices = stress_nodes(read_text(measure.bench_netlist(folder)), read_text(os.path.join(folder, BAND_CIRCUIT)))
    curves, swings, stresses = {}, [], []
    for band in vco.BANDS:
        ends = []
        for end in ("low", "high"):
            data, (freq, swing) = band_table(folder, band, end)
            ends.append(freq)
            swings.append(swing)
            stresses.append((*stress(data, devices), f"band {band}, tune {end}"))
        low, high = ends
        curves[band] = [low, high]
        print(f"f_b{band:02d}_low_ghz = {low / 1e9:.5f}")
        print(f"f_b{band:02d}_high_ghz = {high / 1e9:.5f}")
    # local gain at the window comparators' taps
    gains = {"low": [], "high": []}
    for band in vco.BANDS:
        for edge in ("low", "high"):
            gain = window_gain(window_frequency(folder, band, edge, "minus"), window_frequency(folder, band, edge, "plus"))
            gains[edge].append(gain)
            print(f"kvco_window_{edge}_mhz_v_b{band:02d} = {gain / 1e6:.2f}")
    for edge, values in gains.items():
        print(f"kvco_window_{edge}_min_mhz_v = {min(values) / 1e6:.2f}")

    low, high, overlap = vco.coverage(curves)
    print(f"f_low_ghz = {low / 1e9:.4f}")
    print(f"f_high_ghz = {high / 1e9:.4f}")
    print(f"overlap_mhz = {overlap / 1e6:.2f}")
    print(f"swing_min_v = {min(swings):.3f}")
    worst = worst_stress(stresses)
    print(f"stress_v = {worst[0]:.3f}")
    print(f"# stress_v set by {worst[1]} {worst[2]}, {worst[3]}")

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
