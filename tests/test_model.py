import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import loop_equations  # noqa: E402
import model  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


# Loop equations

def second_order(icp, kvco, modulus, r, c):
    """Unity-gain frequency and margin of Icp Kvco (R + 1/sC) / (N s), no delay."""
    a = icp * kvco / modulus
    omega = math.sqrt((a * a * r * r + math.sqrt(a ** 4 * r ** 4 + 4 * a * a / (c * c))) / 2)
    return omega / (2 * math.pi), math.degrees(math.atan(omega * r * c))


def test_tune_impedance_against_its_branches():
    # C2 beside R1 + C1 and beside R3 + C3, the tune port taking C3's share of cp
    s = 2j * math.pi * 1e6
    r1, c1, c2, r3, c3 = 7e3, 48e-12, 1.5e-12, 4e3, 0.5e-12
    cp = 1 / (s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / (r3 + 1 / (s * c3)))
    want = cp * (1 / (s * c3)) / (r3 + 1 / (s * c3))
    assert loop_equations.tune_impedance(s, r1, c1, c2, r3, c3) == pytest.approx(want, rel=1e-12)


def test_single_pole_loop():
    # C1 so large that the filter is R1 alone: A = Icp Kvco R1 / (N s), 90 degrees everywhere
    fc, pm = model.loop_figures(300e-6, 100e6, 30, 7e3, 1.0, 0.0, 0.0, 0.0, delay=0.0)
    assert fc == pytest.approx(300e-6 * 100e6 * 7e3 / (2 * math.pi * 30), rel=1e-6)
    assert pm == pytest.approx(90.0, abs=0.01)
    double, _ = model.loop_figures(600e-6, 100e6, 30, 7e3, 1.0, 0.0, 0.0, 0.0, delay=0.0)
    assert double / fc == pytest.approx(2.0, rel=1e-6)


def test_second_order_loop():
    fc, pm = model.loop_figures(600e-6, 100e6, 30, 7e3, 48e-12, 0.0, 0.0, 0.0, delay=0.0)
    want_fc, want_pm = second_order(600e-6, 100e6, 30, 7e3, 48e-12)
    assert fc == pytest.approx(want_fc, rel=1e-6)
    assert pm == pytest.approx(want_pm, abs=0.01)


def test_pump_current_doubled_moves_the_crossing():
    single, _ = model.loop_figures(300e-6, 100e6, 30, 7e3, 48e-12, 0.0, 0.0, 0.0, delay=0.0)
    double, _ = model.loop_figures(600e-6, 100e6, 30, 7e3, 48e-12, 0.0, 0.0, 0.0, delay=0.0)
    assert double / single > 1.6


def test_delay_takes_its_phase():
    fc, pm = model.loop_figures(600e-6, 100e6, 30, 7e3, 48e-12, 0.0, 0.0, 0.0, delay=5e-9)
    _, bare = model.loop_figures(600e-6, 100e6, 30, 7e3, 48e-12, 0.0, 0.0, 0.0, delay=0.0)
    assert bare - pm == pytest.approx(360 * fc * 5e-9, abs=0.01)


def test_third_order_filter_costs_margin():
    _, second = model.loop_figures(600e-6, 100e6, 30, 7e3, 48e-12, 0.0, 0.0, 0.0, delay=0.0)
    _, third = model.loop_figures(600e-6, 100e6, 30, 7e3, 48e-12, 1.5e-12, 4e3, 0.5e-12, delay=0.0)
    assert 1 < second - third < 20


def test_nominal_loop_is_in_the_budget():
    fc, pm = model.loop_figures(18 * 33e-6, 100e6, 30, 7e3, 48e-12, 1.5e-12, 4e3, 0.5e-12)
    assert 1.5e6 < fc < 3.0e6
    assert 50 < pm < 70


def test_loop_values_must_be_positive():
    with pytest.raises(ValueError):
        model.loop_figures(-600e-6, 100e6, 30, 7e3, 48e-12, 1.5e-12, 4e3, 0.5e-12)
    with pytest.raises(ValueError):
        model.loop_figures(float("nan"), 100e6, 30, 7e3, 48e-12, 1.5e-12, 4e3, 0.5e-12)
    with pytest.raises(ValueError):
        model.loop_figures(600e-6, 100e6, 30, 7e3, 48e-12, float("nan"), 4e3, 0.5e-12)
    with pytest.raises(ValueError):
        model.loop_figures(600e-6, 100e6, 30, 7e3, 0.0, 1.5e-12, 4e3, 0.5e-12)
    with pytest.raises(ValueError):
        model.loop_figures(600e-6, 100e6, 30, 7e3, 48e-12, 1.5e-12, -4e3, 0.5e-12)
    with pytest.raises(ValueError):
        model.loop_figures(600e-6, 100e6, 30, 7e3, None, 1.5e-12, 4e3, 0.5e-12)
    with pytest.raises(ValueError):
        loop_equations.loop_figures(600e-6, 100e6, 30, 7e3, 48e-12, 1.5e-12, 4e3, 0.5e-12, -1e-9)


def test_default_delay_is_half_a_reference_period():
    values = (18 * 33e-6, 100e6, 30, 7e3, 48e-12, 1.5e-12, 4e3, 0.5e-12)
    assert model.loop_figures(*values) == loop_equations.loop_figures(*values, 5e-9)
    assert model.loop_figures(*values) != loop_equations.loop_figures(*values, 0.0)


def test_worst_bandwidth_both_orders():
    assert model.worst_bandwidth([2.0e6, 2.8e6]) == 2.8e6
    assert model.worst_bandwidth([2.8e6, 2.0e6]) == 2.8e6
    assert model.worst_bandwidth([1.6e6, 2.8e6]) == 1.6e6
    assert model.worst_bandwidth([2.8e6, 1.6e6]) == 1.6e6
    with pytest.raises(ValueError):
        model.worst_bandwidth([])


# Spectrum

def tones(amplitudes, frequencies, rate=100e6, count=8192):
    t = np.arange(count) / rate
    return sum(a * np.exp(2j * np.pi * f * t) for a, f in zip(amplitudes, frequencies))


def test_two_tone_peak_both_orders():
    rate, count = 100e6, 8192
    bin_hz = rate / count
    low, high = 100 * bin_hz, 900 * bin_hz
    assert model.rbw_peak(tones([1.0, 0.5], [low, high]), rate) == pytest.approx(0.8, rel=1e-6)
    assert model.rbw_peak(tones([0.5, 1.0], [low, high]), rate) == pytest.approx(0.8, rel=1e-6)


def test_tones_inside_one_bandwidth_add():
    rate, count = 100e6, 8192
    bin_hz = rate / count
    assert model.rbw_peak(tones([1.0, 0.5], [100 * bin_hz, 103 * bin_hz]), rate) == pytest.approx(1.0, rel=1e-6)


def test_unmodulated_carrier_is_zero_db():
    times = np.arange(6656) * 1e-8
    assert model.carrier_peak(times, 3.0e9 * times) == pytest.approx(1.0, rel=1e-9)


def test_triangle_sweep_spreads_the_peak():
    # 11.7 MHz of triangular spread at 30 kHz. A flat spread would give 20.7 dB in 100 kHz, and
    # the triangle's turning points cost about 3 dB of that.
    rate = 100e6
    times = np.arange(2 * 3328) / rate
    period = 3328 / rate
    position = (times / period) % 1
    deviation = -11.7e6 * np.where(position < 0.5, 2 * position, 2 - 2 * position)
    cycles = np.cumsum(3.0e9 + deviation) / rate
    reduction = -10 * math.log10(model.carrier_peak(times, cycles))
    assert 16 < reduction < 20.7


def test_spectrum_rejects_bad_input():
    with pytest.raises(ValueError):
        model.rbw_peak(np.full(100, np.nan), 100e6)
    with pytest.raises(ValueError):
        model.rbw_peak(np.ones(8), 100e6)
    with pytest.raises(ValueError):
        model.carrier_peak(np.array([0, 1, 3, 4] * 8, dtype=float), np.zeros(32))


# Slips and lock

def edges(count, extra=None, missing=None):
    ref = np.arange(count) * 1e-8 + 1e-8
    div = list(np.arange(-1, count + 1) * 1e-8 + 1e-8 + 20e-12)
    if extra is not None:
        div.append(extra)
    if missing is not None:
        del div[missing]
    return ref, np.array(sorted(div))


def test_no_slip():
    assert model.slips(*edges(200)) == 0


def test_one_extra_or_missing_edge_is_one_slip():
    ref, div = edges(200, missing=100)
    assert model.slips(ref, div) == 1
    ref, div = edges(200)
    div = div.copy()
    div[100:] -= 1e-8 * np.linspace(0, 1, div.size - 100)
    div[-1] += 2e-8
    assert model.slips(ref, np.sort(div)) >= 1


def test_slips_reject_disordered_edges():
    ref, div = edges(50)
    with pytest.raises(ValueError):
        model.slips(ref, div[::-1])


def test_lock_time_and_drops():
    ref, div = edges(400)
    run = {"ref": ref, "div": div, "release": 1e-7,
           "flags": [(1e-9, 0, 0, 0), (2.0e-6, 1, 1, 0)]}
    assert model.lock_time(run) == pytest.approx(1.9e-6)
    run["flags"].append((3.0e-6, 0, 1, 0))
    with pytest.raises(ValueError):
        model.lock_time(run)
    assert model.drops(run["flags"], 2.5e-6, 4e-6) == 1
    assert model.drops(run["flags"], 3.5e-6, 4e-6) == 0


def test_lock_time_needs_a_lock_and_a_small_error():
    ref, div = edges(400)
    with pytest.raises(ValueError):
        model.lock_time({"ref": ref, "div": div, "release": 0.0, "flags": [(1e-9, 0, 0, 0)]})
    far = div + 1.5e-9
    with pytest.raises(ValueError):
        model.lock_time({"ref": ref, "div": far, "release": 0.0, "flags": [(1e-6, 1, 1, 0)]})
    moving = div + np.linspace(0, 50e-12, div.size)
    with pytest.raises(ValueError):
        model.lock_time({"ref": ref, "div": moving, "release": 0.0, "flags": [(1e-6, 1, 1, 0)]})
    offset = div + 200e-12
    assert model.lock_time({"ref": ref, "div": offset, "release": 0.0, "flags": [(1e-6, 1, 1, 0)]}) == 1e-6


def test_garbled_or_missing_run_files_fail(tmp_path):
    events = tmp_path / "events.txt"
    events.write_text("X 1e-7\nE 1e-5\n" + "".join(f"G {a} 0\n" for a in range(7)))
    with pytest.raises(ValueError):
        model.read_run(os.path.join(CASES, "model_trace_garbled.txt"), str(events))
    with pytest.raises(ValueError):
        model.read_run(str(tmp_path / "none.txt"), str(events))


# Block measurements

def test_filter_devices_by_instance():
    with open(os.path.join(CASES, "model_filter.spice")) as handle:
        found = model.filter_devices(handle.read())
    assert found["r1"] == ("sky130_fd_pr__res_high_po", "w=1.41 l=29.19")
    assert found["c1"][1] == "w=27.24 l=27.24 m=32"
    assert found["c2"][1] == "w=27.24 l=27.24 m=1"
    assert found["r3"][1] == "w=1.41 l=16.16"


def test_filter_without_r3_fails():
    with open(os.path.join(CASES, "loop_filter.spice")) as handle:
        with pytest.raises(ValueError):
            model.filter_devices(handle.read())


def test_filter_values():
    text = "value_r1 = 7.0e+03\nvalue_r3 = 4.0e+03\nvalue_c1 = 4.8e-11\nvalue_c2 = 1.5e-12\n"
    assert model.filter_values(text) == {"r1": 7e3, "r3": 4e3, "c1": 48e-12, "c2": 1.5e-12}
    with pytest.raises(ValueError):
        model.filter_values(text.replace("value_r3 = 4.0e+03\n", ""))
    with pytest.raises(ValueError):
        model.filter_values(text.replace("4.0e+03", "-4.0e+03"))
    with pytest.raises(ValueError):
        model.filter_values(text.replace("4.0e+03", "4.0e+03x"))


def pump_charges(up, down, gain, offset=3e-15):
    icp = 0.5 * (up + down) * model.PUMP_CODE
    return {"k0": offset, "k15": offset + gain * 15 / 16 * icp * model.TVCO}


def test_pump_figures_known_currents():
    code = model.PUMP_CODE
    found = model.pump_figures(33e-6 * code, -30e-6 * code, pump_charges(33e-6, 30e-6, 0.9), 170e-12)
    assert found["up_unit"] == pytest.approx(33e-6)
    assert found["down_unit"] == pytest.approx(30e-6)
    assert found["dac_gain"] == pytest.approx(0.9)
    swapped = model.pump_figures(30e-6 * code, -33e-6 * code, pump_charges(30e-6, 33e-6, -0.9), 170e-12)
    assert swapped["up_unit"] == pytest.approx(30e-6)
    assert swapped["dac_gain"] == pytest.approx(-0.9)


def test_pump_figures_missing_or_implausible():
    code = model.PUMP_CODE
    charges = pump_charges(33e-6, 30e-6, 0.9)
    del charges["k15"]
    with pytest.raises(ValueError):
        model.pump_figures(33e-6 * code, -30e-6 * code, charges, 170e-12)
    with pytest.raises(ValueError):
        model.pump_figures(33e-6 * code, 30e-6 * code, pump_charges(33e-6, 30e-6, 0.9), 170e-12)
    with pytest.raises(ValueError):
        model.pump_figures(33e-6 * code, -30e-6 * code, pump_charges(33e-6, 30e-6, 0.9), 2e-9)


def test_lone_current_ignores_the_switching_charge():
    t = np.linspace(0, 8e-8, 160001)
    pulse = np.where((t % 1e-8) < model.PUMP_LAG, 1.8, 0.0)
    current = np.where((t % 1e-8) < model.PUMP_LAG, -600e-6, 0.0)
    # a spike at each pulse's start and end, as the switches inject
    current = current + np.where((t % 1e-8) < 0.2e-9, 4e-3, 0.0) + np.where(np.abs((t % 1e-8) - model.PUMP_LAG) < 0.1e-9, 4e-3, 0.0)
    assert model.lone_current(t, current, pulse, 0.9) == pytest.approx(-600e-6, rel=1e-3)
    assert model.lone_current(t, -current, pulse, 0.9) == pytest.approx(600e-6, rel=1e-3)
    with pytest.raises(ValueError):
        model.lone_current(t[:40000], current[:40000], pulse[:40000], 0.9)


def test_pulse_width_either_polarity():
    t = np.linspace(0, 100e-9, 100001)
    v = np.where((t % 10e-9) < 0.2e-9, 1.8, 0.0)
    assert model.pulse_width(t, v, 0.9) == pytest.approx(0.2e-9, abs=2e-12)
    assert model.pulse_width(t, 1.8 - v, 0.9) == pytest.approx(0.2e-9, abs=2e-12)
    with pytest.raises(ValueError):
        model.pulse_width(t, np.zeros_like(t), 0.9)


def test_fill_bands_follows_a_binary_bank():
    tunes = [0.4, 0.6, 0.9, 1.2, 1.4]
    def curve(band):
        return [1 / (2 * math.pi * math.sqrt(2e-9 * (1.0e-12 + band * 0.02e-12 + 0.05e-12 * t))) for t in tunes]
    table = model.fill_bands({0: curve(0)[::-1], 15: curve(15)[::-1], 7: curve(7)[::-1]}, tunes)
    for band in (3, 11):
        assert table[band] == pytest.approx(curve(band)[::-1], rel=1e-9)
    with pytest.raises(ValueError):
        model.fill_bands({0: curve(0)[::-1]}, tunes)
    with pytest.raises(ValueError):
        model.fill_bands({0: curve(0), 15: curve(15)}, tunes)


def test_local_gain():
    tunes = [0.4, 0.6, 0.9, 1.2, 1.4]
    freqs = [2.90e9, 2.92e9, 2.95e9, 2.99e9, 3.00e9]
    assert model.local_gain(tunes, freqs, 1.0) == pytest.approx(0.04e9 / 0.3)
    assert model.local_gain(tunes, freqs, 0.5) == pytest.approx(0.02e9 / 0.2)


# Agreement with the transistors

def test_agreement_known_difference_both_orders():
    transistors = np.array([-200e-12, -150e-12, -90e-12, -40e-12, -10e-12])
    nearer = transistors + np.array([0, 10e-12, -40e-12, 5e-12, 0])
    assert model.agreement(nearer, transistors, 200e-12) == pytest.approx(0.2)
    assert model.agreement(transistors, nearer, 200e-12) == pytest.approx(0.2)
    assert model.agreement(transistors, transistors, 200e-12) == 0


def test_agreement_rejects_bad_responses():
    with pytest.raises(ValueError):
        model.agreement(np.zeros(5), np.zeros(4), 200e-12)
    with pytest.raises(ValueError):
        model.agreement(np.array([np.nan]), np.zeros(1), 200e-12)
    with pytest.raises(ValueError):
        model.agreement(np.zeros(3), np.zeros(3), -200e-12)


def test_wide_delay():
    t = np.linspace(0, 40e-9, 40001)
    up = np.where((t % 10e-9) < 2.5e-9, 1.8, 0.0)
    set_bar = np.where(((t % 10e-9) >= 1.1e-9) & ((t % 10e-9) < 2.6e-9), 0.0, 1.8)
    assert model.wide_delay(t, up, set_bar, 0.9) == pytest.approx(1.1e-9, abs=2e-12)
    with pytest.raises(ValueError):
        model.wide_delay(t, up, np.full_like(t, 1.8), 0.9)


def test_charge_per_cycle_known_current():
    t = np.linspace(0, 10e-8, 100001)
    ref = np.where((t % 1e-8) < 0.5e-8, 0.0, 1.8)
    found = model.charge_per_cycle(t, np.full_like(t, 2e-6), ref, 1.8, skip=1)
    assert found == pytest.approx(2e-14, rel=1e-3)
    assert model.charge_per_cycle(t, np.full_like(t, -2e-6), ref, 1.8, skip=1) == pytest.approx(-2e-14, rel=1e-3)
    with pytest.raises(ValueError):
        model.charge_per_cycle(t[:20000], np.full(20000, 2e-6), ref[:20000], 1.8, skip=1)


def test_every_pump_run_holds_two_cycles_after_the_skip(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.include sky130_fd_sc_hd.spice\n")
    for name, (residue, lag, cycles) in model.PUMP_CASES.items():
        deck = model.pump_deck(str(header), "cells.spice", 1.8, residue, lag, cycles, model.DESIGN_DWIN)
        step, stop, longest = (float(word) for word in re.search(r"(?m)^tran (\S+) (\S+) 0 (\S+)$", deck).groups())
        assert (step, longest) == pytest.approx((model.PUMP_STEP, model.PUMP_MAX_STEP))
        t = np.linspace(0, stop, int(stop / 5e-12) + 1)
        ref = np.where((t >= model.PERIOD) & ((t % model.PERIOD) < 0.5 * model.PERIOD), 1.8, 0.0)
        # the lone branch turns on at ref when div is late and at div when it is early
        turn_on = t % model.PERIOD - (model.PERIOD + lag if lag < 0 else 0.0)
        pulse = np.where((turn_on >= 0) & (turn_on < abs(lag)), 1.8, 0.0)
        if lag:
            assert model.lone_current(t, -600e-6 * pulse / 1.8, pulse, 0.9, lag=abs(lag)) == \
                pytest.approx(-600e-6, rel=1e-3), name
        else:
            assert model.charge_per_cycle(t, np.full_like(t, 2e-6), ref, 1.8) == pytest.approx(2e-14, rel=1e-3), name


def test_window_after_counts_edges_from_its_start():
    run = {"ref": np.arange(100) * 1e-8}
    window = model.window_after(run, 0.255e-6, 40)
    assert (window.start, window.stop) == (26, 66)
    assert run["ref"][window].size == 40
    with pytest.raises(ValueError):
        model.window_after(run, 0.7e-6, 40)


def test_integer_run_records_one_resolution_bandwidth():
    assert model.INTEGER_RECORD / model.FREF == pytest.approx(1 / model.RBW)
    assert model.edges_after_lock(model.SPREAD_RECORD) == 300 + 2 * model.TRIANGLE_CYCLES
    assert model.edges_after_lock(model.INTEGER_RECORD) < model.edges_after_lock(model.SPREAD_RECORD) / 4


def test_dac_off_entry_refuses_other_uses(tmp_path):
    script = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "model.py")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    for arguments in ([], ["spread"], ["dac-off"]):
        result = subprocess.run([sys.executable, script] + arguments, capture_output=True, text=True,
                                env=environment, cwd=tmp_path)
        assert result.returncode != 0, arguments


# Static levels and the divider's window

BITS_UP = [35e-6, 70e-6, 139e-6, 275e-6, 541e-6]
BITS_DOWN = [35.1e-6, 70.1e-6, 69.5e-6, 276e-6, 544e-6]


def static_text(up=BITS_UP, down=BITS_DOWN):
    lines = ["Note: Starting dynamic gmin stepping"]
    for bit in range(5):
        lines += [f"result up_{1 << bit} {up[bit]:.6e}", f"result down_{1 << bit} {-down[bit]:.6e}"]
    return "\n".join(lines) + "\n"


def test_static_results_and_trim_bits():
    names = [f"{branch}_{1 << bit}" for bit in range(5) for branch in ("up", "down")]
    results = model.static_results(static_text(), names)
    up, down = model.trim_bits(results)
    assert up == pytest.approx(BITS_UP)
    assert down == pytest.approx(BITS_DOWN)


def test_static_results_missing_repeated_or_garbled():
    names = [f"{branch}_{1 << bit}" for bit in range(5) for branch in ("up", "down")]
    with pytest.raises(ValueError):
        model.static_results(static_text().replace("result up_4", "result up_x"), names)
    with pytest.raises(ValueError):
        model.static_results(static_text() + "result up_1 3.5e-05\n", names)
    with pytest.raises(ValueError):
        model.static_results(static_text().replace("result down_8 -2.760000e-04", "result down_8 -2.76e-04x"), names)
    with pytest.raises(ValueError):
        model.static_results(static_text().replace("result down_8 -2.760000e-04", "result down_8"), names)


def test_trim_bits_reject_a_swapped_branch():
    names = [f"{branch}_{1 << bit}" for bit in range(5) for branch in ("up", "down")]
    swapped = model.static_results(static_text(up=[-v for v in BITS_UP]), names)
    with pytest.raises(ValueError):
        model.trim_bits(swapped)


def test_code_current_sums_its_own_bits():
    assert model.code_current(BITS_DOWN, 14) == pytest.approx(70.1e-6 + 69.5e-6 + 276e-6)
    assert model.code_current(BITS_UP, 14) == pytest.approx(70e-6 + 139e-6 + 275e-6)
    assert model.code_current(BITS_UP, 1) == pytest.approx(35e-6)
    assert model.code_current(BITS_UP, 16) == pytest.approx(541e-6)
    with pytest.raises(ValueError):
        model.code_current(BITS_UP, 32)


def test_bits_sum_errors_and_model_icp():
    pumped = {"up_bits": BITS_UP, "down_bits": BITS_DOWN, "whole": {14: (484e-6, 415.6e-6 / 1.02)}}
    errors = model.bits_sum_errors(pumped)
    assert errors["up", 14] == pytest.approx(0.0, abs=1e-9)
    assert errors["down", 14] == pytest.approx(0.02)
    assert model.model_icp(pumped, 14) == pytest.approx(0.5 * (484e-6 + 415.6e-6))


def comparator(sweep, threshold, falling):
    high = np.where(sweep > threshold, 1.8, 0.0)
    return 1.8 - high if falling else high


def test_switch_level_both_edges():
    sweep = np.arange(0.39, 0.51, 0.002)
    assert model.switch_level(sweep, comparator(sweep, 0.4513, True), 1.8, "fall") == pytest.approx(0.4513, abs=1.5e-3)
    sweep = np.arange(1.29, 1.41, 0.002)
    assert model.switch_level(sweep, comparator(sweep, 1.3247, False), 1.8, "rise") == pytest.approx(1.3247, abs=1.5e-3)
    with pytest.raises(ValueError):
        model.switch_level(sweep, comparator(sweep, 1.3247, False), 1.8, "fall")


def test_switch_level_refuses_no_or_two_switches_and_bad_sweeps():
    sweep = np.arange(0.39, 0.51, 0.002)
    with pytest.raises(ValueError):
        model.switch_level(sweep, np.zeros_like(sweep), 1.8, "fall")
    twice = np.where((sweep > 0.42) & (sweep < 0.47), 1.8, 0.0)
    with pytest.raises(ValueError):
        model.switch_level(sweep, twice, 1.8, "rise")
    with pytest.raises(ValueError):
        model.switch_level(sweep[::-1], comparator(sweep, 0.45, True)[::-1], 1.8, "fall")


def linear_fade(cp, vdd, branch, width=0.3, current=540e-6):
    headroom = vdd - cp if branch == "up" else cp
    return current * np.clip(headroom / width, 0, 1) * (1 if branch == "up" else -1)


def test_fade_headroom_of_a_linear_fade_both_rails():
    vdd = 1.8
    up = np.arange(vdd - 0.5, vdd + 1e-9, 0.01)
    down = np.arange(0, 0.5 + 1e-9, 0.01)
    for share, want in ((0.9, 0.27), (0.5, 0.15)):
        assert model.fade_headroom(up, linear_fade(up, vdd, "up"), 540e-6, vdd, "up", share) == pytest.approx(want, abs=1e-6)
        assert model.fade_headroom(down, linear_fade(down, vdd, "down", 0.15), 540e-6, vdd, "down", share) == \
            pytest.approx(want / 2, abs=1e-6)


def test_fade_headroom_refuses_the_wrong_rail_or_no_fade():
    vdd = 1.8
    up = np.arange(vdd - 0.5, vdd + 1e-9, 0.01)
    with pytest.raises(ValueError):
        model.fade_headroom(up, linear_fade(up, vdd, "up"), 540e-6, vdd, "down", 0.5)
    with pytest.raises(ValueError):
        model.fade_headroom(up, np.full_like(up, 540e-6), 540e-6, vdd, "up", 0.5)
    with pytest.raises(ValueError):
        model.fade_headroom(up, linear_fade(up, vdd, "up"), 0.0, vdd, "up", 0.5)


def deck_levels(deck, marker):
    """The trim levels altered before the line that echoes marker."""
    levels = {}
    for line in deck.splitlines():
        found = re.match(r"alter vt(\d) dc = (\S+)", line)
        if found:
            levels[int(found.group(1))] = float(found.group(2))
        if line.startswith(f"echo result {marker} "):
            return [levels[bit] > 0 for bit in range(5)]
    raise AssertionError(f"no result {marker}")


def test_pump_static_deck_sets_each_code_and_branch(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.include sky130_fd_sc_hd.spice\n")
    deck = model.pump_static_deck(str(header), "cells.spice", 1.8)
    assert deck_levels(deck, "up_1") == [True, False, False, False, False]
    assert deck_levels(deck, "down_16") == [False, False, False, False, True]
    assert deck_levels(deck, "up_14") == [False, True, True, True, False]
    # the up branch alone before up_14: up high, upb low, dn low, dnb high
    before = deck[:deck.index("echo result up_14")].splitlines()
    gates = {name: float(value) for name, value in re.findall(r"alter (vup|vupb|vdn|vdnb) dc = (\S+)", "\n".join(before))}
    assert gates == {"vup": 1.8, "vupb": 0.0, "vdn": 0.0, "vdnb": 1.8}
    assert "dc vcp 1.3000 1.8000" in deck and "dc vcp 0.0000 0.5000" in deck


def test_levels_deck_selects_each_vset(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.include sky130_fd_sc_hd.spice\n")
    deck = model.levels_deck(str(header), "cells.spice", 1.8)
    selects = re.findall(r"alter vsel0 dc = (\S+)\nalter vsel1 dc = (\S+)\nop\nlet value = v\(vset\)\necho result (\w+)", deck)
    assert {name: (float(a), float(b)) for a, b, name in selects} == \
        {"vset_mid": (0, 0), "vset_low": (1.8, 0), "vset_high": (0, 1.8)}


def divider_run(delay=3.1, width=3.9, counts=(30, 30, 30, 30), fin=3e9):
    t = np.arange(0, 60e-9, 1 / (50 * fin))
    rises = 20e-9 + np.concatenate(([0.0], np.cumsum(counts))) / fin
    div = np.zeros_like(t)
    dwin = np.zeros_like(t)
    for rise in rises:
        div[(t >= rise) & (t < rise + 8 / fin)] = 1.8
        dwin[(t >= rise + delay / fin) & (t < rise + (delay + width) / fin)] = 1.8
    return t, div, dwin


def test_dwin_timing_known_window():
    delay, width = model.dwin_timing(*divider_run(), 1.8)
    assert delay == pytest.approx(3.1, abs=0.03)
    assert width == pytest.approx(3.9, abs=0.03)
    delay, width = model.dwin_timing(*divider_run(delay=2.2, width=4.0), 1.8)
    assert (delay, width) == pytest.approx((2.2, 4.0), abs=0.03)


def test_dwin_timing_refuses_a_wrong_count_or_no_window():
    with pytest.raises(ValueError):
        model.dwin_timing(*divider_run(counts=(30, 29, 30, 30)), 1.8)
    t, div, dwin = divider_run()
    with pytest.raises(ValueError):
        model.dwin_timing(t, div, np.zeros_like(dwin), 1.8)
    with pytest.raises(ValueError):
        model.dwin_timing(t[t < 35e-9], div[t < 35e-9], dwin[t < 35e-9], 1.8)


def test_parameter_file_carries_the_measured_levels():
    parts = {"r1": 7e3, "c1": 48e-12, "c2": 1.5e-12, "r3": 4e3}
    pumped = {"up_bits": BITS_UP, "down_bits": BITS_DOWN, "overlap": 170e-12, "dac_gain": 1.03,
              "wide_window": 1.3e-9, "fade": {"up": (0.2, 0.08), "down": (0.16, 0.06)}}
    tunes = [0.4, 0.6, 0.9, 1.2, 1.4]
    table = {band: [3.0e9 + 10e6 * k for k in range(5)] for band in range(16)}
    text = model.parameter_text(1.8, parts, pumped, tunes, table, {band: 5e-13 for band in range(16)},
                                levels={"vset": (0.499, 0.3329, 0.6648), "window": (0.2501, 0.7359)},
                                dwin=(3.08, 3.91))
    rows = {line.split()[0]: line.split()[1:] for line in text.splitlines() if not line.startswith("#")}
    assert [float(v) for v in rows["pump_bits"]] == pytest.approx(BITS_UP + BITS_DOWN)
    assert "pump_units" not in rows
    assert [float(v) for v in rows["vset"]] == pytest.approx([0.499, 0.3329, 0.6648])
    assert [float(v) for v in rows["window"]] == pytest.approx([0.2501, 0.7359])
    assert [float(v) for v in rows["dwin"]] == pytest.approx([3.08, 3.91])
    assert text.startswith("# pll_analog parameters")


def test_dwin_deck_counts_thirty(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.include sky130_fd_sc_hd.spice\n")
    deck = model.dwin_deck(str(header), "cells.spice", 53e-9)
    levels = dict(re.findall(r"(?m)^xp(\d) (hi|lo) 0 0 vdd vdd p\d sky130_fd_sc_hd__buf_2$", deck))
    assert sum(1 << int(bit) for bit, level in levels.items() if level == "hi") == 14
    assert re.search(r"(?m)^xdivbuf divm 0 0 vdd vdd div sky130_fd_sc_hd__buf_2$", deck)
    assert "wrdata dwin.txt v(div) v(dwin)" in deck


def test_levels_deck_sweeps_whole_tune_range(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.include sky130_fd_sc_hd.spice\n")
    deck = model.levels_deck(str(header), "cells.spice", 1.71)
    sweeps = re.findall(r"(?m)^dc vtune (\S+) (\S+) (\S+)$", deck)
    assert [(float(a), float(b)) for a, b, _ in sweeps] == [(0.0, 1.71)]
    assert "wrdata window.txt v(low) v(high)" in deck


def test_table_tunes_adds_points_either_side_of_each_level():
    tunes = model.table_tunes(1.8, [0.63, 1.2])
    assert tunes == pytest.approx([0.4, 0.594, 0.605, 0.655, 0.9, 1.175, 1.206, 1.225, 1.4])
    # the piece that holds each level is the one either side of it
    freqs = [3e9 + 1e8 * t * t for t in tunes]
    assert model.local_gain(tunes, freqs, 0.63) == pytest.approx(2e8 * 0.63, rel=1e-9)


def test_table_tunes_leaves_out_a_point_next_to_another():
    # 0.61 - 0.025 lies 9 mV from the 0.33 vdd point
    tunes = model.table_tunes(1.8, [0.61, 1.2])
    assert 0.585 not in [round(t, 4) for t in tunes]
    assert tunes == sorted(tunes) and len(tunes) == 8


def test_table_tunes_refuses_a_level_outside_the_points():
    with pytest.raises(ValueError):
        model.table_tunes(1.8, [0.39, 1.2])
    with pytest.raises(ValueError):
        model.table_tunes(1.8, [0.63, 1.45])
