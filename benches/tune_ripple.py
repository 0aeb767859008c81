#!/usr/bin/env python3
"""Tune node at twice the oscillator frequency: frequency, gain and 2f0 conversion with and without a decoupling MIM."""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import noise  # noqa: E402
import plot_phase_noise  # noqa: E402
import vco  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# the loop that the last sign-off run's model bench locked at tt, read by main
LOOP = {}
STEP = 8e-12
SETTLE = 8e-9
WINDOW = 6e-9
TUNES = (-0.1, 0.0, 0.1)

# MIM squares at 2 fF/um2: none, 0.5 pF and 1 pF at the tune port
DECAPS_UM = (0.0, 15.81, 22.36)
POLE_HZ = 80e6

# a small current at 2f0 + 250 MHz into tune in one copy, a copy without it beside
INJECT_A = 20e-6
BEAT_HZ = 250e6


def filter_variant(netlist_text, side_um, r3_ohm):
    """The filter cell as filter_variant, with a decoupling MIM at tune and R3 at r3_ohm."""
    body = measure.subcircuit_text(netlist_text, "filter")
    found = re.search(r"(?im)^(\s*xr3\s+cp\s+tune\s+\S+\s+sky130_fd_pr__res_high_po\s+w=)([0-9.]+)(\s+l=)([0-9.]+)",
                      body)
    if not found:
        raise ValueError("the filter holds no xr3 from cp to tune")
    width = float(found.group(2))
    body = body.replace(found.group(0), f"{found.group(1)}{width:g}{found.group(3)}"
                                        f"{vco._resistor_length(r3_ohm, width):.2f}")
    body = re.sub(r"(?im)^(\s*\.subckt\s+)filter\s", r"\1filter_variant ", body)
    if side_um:
        body = re.sub(r"(?im)^(\s*\.ends)", f"xcdec tune vss sky130_fd_pr__cap_mim_m3_1 w={side_um} l={side_um}\n\\1",
                      body, count=1)
    return body


def deck(header, netlist, netlist_text, variant, copies, lines_after, control, op_options=None):
    cells = measure.defined_cells(netlist)
    text = netlist_text + "\n" + variant + "\n" + noise.with_tail_port(netlist_text)
    lines = noise.head("tune node at twice the oscillator frequency", header, netlist)
    lines += [noise.with_tail_port(netlist_text), variant, f'.include "{noise.COIL}"', ".option method=trap",
              op_options, ""]
    for suffix in copies:
        lines += noise.oscillator_copy(text, suffix, LOOP, MMD_LOAD[0], cells, filter_cell="filter_variant",
                                       hold_start=False) + [""]
    lines += lines_after + [".control", "set wr_singlescale", "set wr_vecnames"] + control + [".endc", ".end", ""]
    return "\n".join(line for line in lines if line is not None)


def sweep(header, netlist, netlist_text, variant, folder):
    """Frequency and the 2f0 ripple on tune at each tune voltage around lock."""
    vectors = "v(outpb) v(outnb) v(tuneb)"
    result = []
    for index, shift in enumerate(TUNES):
        control = [f"save {vectors}", f"alter vcpb dc = {LOOP['tune'] + shift:.5f}",
                   f"tran {STEP:.4g} {SETTLE + WINDOW:.4g} 0 {STEP:.4g}", f"wrdata level{index}.txt {vectors}"]
        vco.run_deck(lambda options: deck(header, netlist, netlist_text, variant, ("b",), [], control, options),
                     folder, f"level{index}", (f"level{index}.txt",))
        wave = measure.read_table(os.path.join(folder, f"level{index}.txt"))
        t, vd = wave["time"], wave["v(outpb)"] - wave["v(outnb)"]
        first, last = vco.whole_cycles(t, vd, SETTLE, SETTLE + WINDOW)
        frequency = measure.frequency(t, vd, 0.0, first, last)
        ripple = noise.ripple(t, wave["v(tuneb)"], 2 * frequency, first, last)
        mean = vco.mean_over(t, wave["v(tuneb)"], first, last)
        result.append((LOOP["tune"] + shift, mean, frequency, ripple))
    return result


def injection(header, netlist, netlist_text, variant, folder, carrier):
    """Frequency deviation per volt at tune for a tone at 2f0 + BEAT_HZ, and the tune impedance there."""
    tone = 2 * carrier + BEAT_HZ
    stop = SETTLE + 3 / BEAT_HZ
    vectors = "v(outpa) v(outna) v(outpb) v(outnb) v(tunea) v(tuneb)"
    after = [f"iinject 0 tunea sin(0 {INJECT_A:.4g} {tone:.6e} {SETTLE - 2e-9:.4g})"]
    control = [f"save {vectors}", f"tran {STEP:.4g} {stop:.4g} 0 {STEP:.4g}", f"wrdata inject.txt {vectors}"]
    vco.run_deck(lambda options: deck(header, netlist, netlist_text, variant, ("a", "b"), after, control, options),
                 folder, "inject", ("inject.txt",))
    wave = measure.read_table(os.path.join(folder, "inject.txt"))
    t = wave["time"]
    frequency, beat, deviation, span = beat_response(t, wave["v(outpb)"] - wave["v(outnb)"],
                                                     wave["v(outpa)"] - wave["v(outna)"], tone, SETTLE, stop)
    component = tone_component(t, wave["v(tunea)"] - wave["v(tuneb)"], tone, SETTLE, SETTLE + span, SETTLE - 2e-9)
    impedance = component / (INJECT_A * np.exp(-0.5j * np.pi))
    return deviation / abs(component), impedance, beat


def beat_response(t, free, pushed, tone, start, stop):
    """Carrier, beat (tone - 2 carrier), amplitude of the frequency deviation at the beat (Hz) and the
    whole beat periods used (s), from the zero crossings of a pushed copy against a free one."""
    t = np.asarray(t, dtype=float)
    frequency = measure.frequency(t, free, 0.0, start, stop)
    beat = tone - 2 * frequency
    if beat <= 0:
        raise ValueError("beat_response: the tone lies below twice the carrier")
    when = np.sort(np.concatenate([measure.crossings(t, free, 0.0, "rise"), measure.crossings(t, free, 0.0, "fall")]))
    moved = np.sort(np.concatenate([measure.crossings(t, pushed, 0.0, "rise"),
                                    measure.crossings(t, pushed, 0.0, "fall")]))
    when = when[(when > start) & (when < stop - 1 / frequency)]
    index = np.clip(np.searchsorted(moved, when), 1, moved.size - 1)
    nearest = np.where(np.abs(moved[index] - when) < np.abs(moved[index - 1] - when), moved[index], moved[index - 1])
    if np.max(np.abs(nearest - when)) > 0.2 / frequency:
        raise ValueError("beat_response: the copies drift apart")
    phase = -2 * np.pi * frequency * (nearest - when)

    # phase deviation at the beat over whole beat periods, with a line for drift
    periods = int(np.floor((when[-1] - when[0]) * beat))
    if periods < 1:
        raise ValueError("beat_response: the window holds no whole beat period")
    keep = when <= when[0] + periods / beat
    design = np.column_stack([np.cos(2 * np.pi * beat * when[keep]), np.sin(2 * np.pi * beat * when[keep]),
                              np.ones(np.count_nonzero(keep)), when[keep] - when[0]])
    fit, *_ = np.linalg.lstsq(design, phase[keep], rcond=None)
    return frequency, beat, float(np.hypot(fit[0], fit[1]) * beat), periods / beat


def tone_component(t, v, tone, start, stop, origin):
    """Complex amplitude of v at tone over the window, against sin(2 pi tone (t - origin)) as -j."""
    t = np.asarray(t, dtype=float)
    cycles = int(np.floor((stop - start) * tone))
    if cycles < 1:
        raise ValueError("tone_component: the window holds no whole period")
    uniform = start + np.arange(40 * cycles) / (40 * tone)
    samples = np.interp(uniform, t, v)
    return complex(2 * np.mean(samples * np.exp(-2j * np.pi * tone * (uniform - origin))))


MMD_LOAD = [None]


def main():
    folder = os.path.join(ROOT, "build", "tune-ripple")
    os.makedirs(folder, exist_ok=True)
    header, netlist, loop = plot_phase_noise.inputs(plot_phase_noise.RUN)
    LOOP.update(loop)
    with open(netlist) as handle:
        netlist_text = handle.read()
    started = measure.child_cpu_seconds()
    MMD_LOAD[0] = vco.mmd_input(header, netlist, folder)
    kelvin = noise.header_temperature(header) + noise.KELVIN
    r3_now = 4e3
    print(f"# band {LOOP['band']}, tune port {LOOP['c3'] * 1e15:.0f} fF, schematic at tt")
    for side in DECAPS_UM:
        decap = 2e-15 * side ** 2
        r3 = r3_now if not side else 1 / (2 * np.pi * POLE_HZ * (LOOP["c3"] + decap))
        name = f"decap{int(round(decap * 1e15)):04d}f"
        sub = os.path.join(folder, name)
        variant = filter_variant(netlist_text, side, r3)
        levels = sweep(header, netlist, netlist_text, variant, sub)
        middle = levels[1]
        gain = (levels[2][2] - levels[0][2]) / (levels[2][1] - levels[0][1])
        conversion, impedance, beat = injection(header, netlist, netlist_text, variant, sub, middle[2])
        # thermal noise of the tune port near 2f0, both sidebands, turned into phase noise at 1 MHz
        density = 4 * noise.BOLTZMANN * kelvin * max(impedance.real, 0.0)
        at_1mhz = noise.dbc(2 * conversion ** 2 * density / 1e6 ** 2)
        loop = dict(LOOP, r3=r3, c3=LOOP["c3"] + decap)
        unity, margin = noise.bandwidth(loop)
        print(f"{name}_r3_ohm = {r3:.0f}")
        for tune, mean, frequency, ripple in levels:
            print(f"{name}_f_mhz_at_{tune:.3f}v = {frequency / 1e6:.2f}")
            print(f"{name}_ripple_mv_at_{tune:.3f}v = {ripple * 1e3:.2f}")
            print(f"{name}_mean_tune_v_at_{tune:.3f}v = {mean:.4f}")
        print(f"{name}_kvco_mhz_v = {gain / 1e6:.2f}")
        print(f"{name}_conversion_mhz_v = {conversion / 1e6:.2f}")
        print(f"{name}_tune_ohm_at_2f0 = {abs(impedance):.1f}")
        print(f"{name}_tune_real_ohm_at_2f0 = {impedance.real:.2f}")
        print(f"{name}_2f0_noise_dbc_1mhz = {at_1mhz:.1f}")
        print(f"{name}_bandwidth_mhz = {unity / 1e6:.3f}")
        print(f"{name}_phase_margin_deg = {margin:.2f}")
        print(f"# {name}: beat {beat / 1e6:.1f} MHz")
    print(f"# ngspice CPU {(measure.child_cpu_seconds() - started) / 60:.2f} minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
