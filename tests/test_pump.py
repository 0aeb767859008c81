import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import pump  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


# trim code

def test_trim_code_at_90_mhz_per_volt():
    # 2 pi 30 2.1 MHz / (7 kohm 90 MHz/V) = 628 uA, nearest is 19 x 33 uA
    assert pump.trim_code(90e6) == 19


def test_trim_code_follows_the_gain_inversely():
    assert pump.trim_code(150e6) == 11
    assert pump.trim_code(60e6) == 29
    assert pump.trim_code(45e6) == 31
    assert pump.trim_code(400e6) == 8


def test_trim_code_refuses_a_gain_that_is_not_positive():
    with pytest.raises(ValueError, match="positive"):
        pump.trim_code(0.0)
    with pytest.raises(ValueError, match="positive"):
        pump.trim_code(-90e6)


def test_bits_are_least_significant_first():
    assert pump.bits(18, 5) == [0, 1, 0, 0, 1]
    assert pump.bits(8, 4) == [0, 0, 0, 1]


# settling and the worst of three

ICP = 500e-6


def charges_for(offsets, balance, icp=ICP):
    return icp * (np.asarray(offsets) - balance)


def test_settled_error_is_the_balance_offset_of_the_last_window():
    offsets = np.full(22, -30e-12)
    assert pump.settled_error(offsets, charges_for(offsets, -30e-12), ICP) == pytest.approx(-30e-12)
    # loop still 0.5 ps above a balance at -15.7 ps: the figure is the balance
    offsets = np.linspace(-14.0e-12, -15.2e-12, 22)
    assert pump.settled_error(offsets, charges_for(offsets, -15.7e-12), ICP) == pytest.approx(-15.7e-12)
    offsets = -offsets
    assert pump.settled_error(offsets, charges_for(offsets, 15.7e-12), ICP) == pytest.approx(15.7e-12)


def test_balance_that_moves_between_windows_is_not_settled():
    offsets = np.full(22, -20e-12)
    balance = np.where(np.arange(22) < 16, -20e-12, -21.5e-12)
    charges = ICP * (offsets - balance)
    assert pump.settled_error(offsets, charges, ICP) is None
    balance = np.where(np.arange(22) < 16, -20e-12, -20.5e-12)
    assert pump.settled_error(offsets, ICP * (offsets - balance), ICP) == pytest.approx(-20.5e-12)


def test_loop_far_from_its_balance_is_not_settled():
    offsets = np.full(22, -10e-12)
    assert pump.settled_error(offsets, charges_for(offsets, -12e-12), ICP) is None
    assert pump.settled_error(offsets, charges_for(offsets, -8e-12), ICP) is None
    assert pump.settled_error(offsets, charges_for(offsets, -11e-12), ICP) == pytest.approx(-11e-12)


def test_cycle_noise_that_averages_out_is_settled():
    offsets = -30e-12 + 3e-12 * np.tile([1, -1, 0.5, -0.5, 0, 0], 4)
    charges = 1e-15 * np.tile([1, -1, 0, 0, 0.5, -0.5], 4)
    assert pump.settled_error(offsets, charges, ICP) == pytest.approx(-30e-12, abs=1e-15)


def test_settled_error_needs_whole_windows_and_one_charge_an_offset():
    count = pump.WINDOW * pump.WINDOWS
    with pytest.raises(ValueError, match=f"need {count}"):
        pump.settled_error(np.zeros(count - 1), np.zeros(count - 1), ICP)
    with pytest.raises(ValueError, match="one charge"):
        pump.settled_error(np.zeros(count), np.zeros(count - 1), ICP)


def test_balance_offset_from_charge_and_current():
    # 10 fC too much up charge at -20 ps with 500 uA: balance 20 ps earlier
    offsets = np.full(6, -20e-12)
    charges = np.full(6, 10e-15)
    assert pump.balance_offset(offsets, charges, 500e-6) == pytest.approx(-40e-12)
    assert pump.balance_offset(-offsets, -charges, 500e-6) == pytest.approx(40e-12)


def test_balance_offset_refuses_bad_input():
    with pytest.raises(ValueError, match="one charge"):
        pump.balance_offset(np.zeros(4), np.zeros(3), 500e-6)
    with pytest.raises(ValueError, match="one charge"):
        pump.balance_offset(np.zeros(0), np.zeros(0), 500e-6)
    with pytest.raises(ValueError, match="positive"):
        pump.balance_offset(np.zeros(4), np.zeros(4), 0.0)


def test_cycle_charges_of_a_known_pulse_train():
    t, current, _ = pulse_train(600e-6, 0.5e-9, delay=2e-9)
    edges = 1.9e-9 + np.arange(5) * 10e-9
    assert pump.cycle_charges(t, current, edges) == pytest.approx(np.full(4, 300e-15), rel=0.01)
    assert pump.cycle_charges(t, -current, edges) == pytest.approx(np.full(4, -300e-15), rel=0.01)


def test_cycle_charges_refuses_edges_outside_the_waveform():
    t, current, _ = pulse_train(600e-6, 0.5e-9)
    with pytest.raises(ValueError, match="outside"):
        pump.cycle_charges(t, current, [1e-9, 200e-9])
    with pytest.raises(ValueError, match="fewer than two"):
        pump.cycle_charges(t, current, [1e-9])


def test_cycle_record_reads_offsets_and_charges():
    record = pump.cycle_record(os.path.join(CASES, "pump_loop_short.txt"), 1.8)
    _, ref, offsets, charges = record
    assert ref[0] > 15e-9
    assert offsets == pytest.approx(np.full(offsets.size, -20e-12), abs=0.5e-12)
    assert charges == pytest.approx(np.full(charges.size, 9.25e-15), rel=0.02)


def test_cycle_record_refuses_a_garbled_table():
    with pytest.raises(ValueError, match="unreadable"):
        pump.cycle_record(os.path.join(CASES, "pump_loop_garbled.txt"), 1.8)


# band search for the gain

def test_nearest_band_by_the_middle_of_its_two_points():
    curves = {6: (2.99e9, 3.05e9), 7: (2.96e9, 3.02e9), 8: (2.93e9, 2.99e9)}
    assert pump.nearest_band(curves) == 7
    assert pump.nearest_band({8: (2.93e9, 2.99e9), 6: (2.99e9, 3.05e9)}) == 6
    with pytest.raises(ValueError):
        pump.nearest_band({})


def test_band_search_jumps_toward_the_target():
    # band 8 near 2.90 GHz: about 3 bands of 30 MHz too slow, and lower bands are faster
    assert pump.next_band({8: (2.87e9, 2.93e9)}) == 5
    assert pump.next_band({8: (3.07e9, 3.13e9)}) == 11


def test_band_search_stops_near_the_target_or_at_a_measured_neighbour():
    assert pump.next_band({8: (2.97e9, 3.02e9)}) is None
    assert pump.next_band({6: (2.97e9, 3.01e9), 5: (2.995e9, 3.035e9)}) is None
    # no band is faster than band 0 or slower than band 15
    assert pump.next_band({0: (2.90e9, 2.95e9)}) is None
    assert pump.next_band({15: (3.05e9, 3.10e9)}) is None


def test_band_search_uses_the_measured_step():
    # 20 MHz a band measured between 8 and 11, so 2.96 GHz at band 8 is two bands slow
    curves = {8: (2.94e9, 2.98e9), 11: (2.88e9, 2.92e9)}
    assert pump.next_band(curves) == 6


def test_worst_keeps_the_sign_of_the_largest_magnitude():
    assert pump.worst([3e-12, -5e-12, 4e-12]) == -5e-12
    assert pump.worst([-5e-12, 3e-12]) == -5e-12
    assert pump.worst([5e-12, -3e-12]) == 5e-12
    with pytest.raises(ValueError):
        pump.worst([])


# pulse trains

def pulse_train(amplitude, width, cycles=10, fref=100e6, delay=2e-9):
    t = np.linspace(0, cycles / fref, cycles * 2000 + 1)
    phase = (t - delay) % (1 / fref)
    current = np.where((t >= delay) & (phase < width), amplitude, 0.0)
    ref = np.where(t % (1 / fref) < 0.5 / fref, 1.8, 0.0)
    return t, current, ref


def test_loop_deck_centres_the_oscillator_on_the_tune_voltage(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pfd a\n.ends\n.subckt pump a\n.ends\n")
    text = pump.loop_deck(str(header), str(netlist), {"pfd", "pump"}, 1.8, 90e6, 19, 0.4, 60)
    freqs = [float(f) for f in re.search(r"freq_array=\[([^\]]+)\]", text).group(1).split()]
    # 3 GHz at 0.4 V with 90 MHz/V, over N = 30
    assert freqs[0] == pytest.approx((3e9 - 0.4 * 90e6) / 30, rel=1e-5)
    assert freqs[1] == pytest.approx((3e9 + 1.4 * 90e6) / 30, rel=1e-5)
    assert ".ic v(cp)=0.4000 v(tune)=0.4000 v(cz)=0.4000" in text
    assert "xtrtol" not in text
    # code 19 = 10011
    for bit, level in zip(range(5), ("tie_high", "tie_high", "tie_low", "tie_low", "tie_high")):
        assert f"rt{bit} t{bit} {level} 1" in text


def test_loop_deck_refuses_a_gain_that_reaches_zero_frequency(tmp_path):
    with pytest.raises(ValueError, match="no positive frequency"):
        pump.loop_deck("h", "n", set(), 1.8, 5e9, 19, 0.9, 60)


def test_header_without_supply_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* nothing\n")
    with pytest.raises(ValueError, match="vdd"):
        pump.header_vdd(str(header))


def test_loop_deck_starts_div_at_the_offset(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pfd a\n.ends\n")
    cells = {"pfd", "pump", "filter"}
    later = pump.loop_deck(str(header), str(netlist), cells, 1.8, 90e6, 19, 1.4, 30, -40e-12)
    # div leads by 40 ps, so ref starts 40 ps after div's first edge at 5 ns
    assert re.search(r"pulse\(0 \{vdd\} 5\.040000e-09 ", later)
    assert "v(xfilter.cz)=1.4000" in later
    aligned = pump.loop_deck(str(header), str(netlist), cells, 1.8, 90e6, 19, 1.4, 30, 0.0)
    assert re.search(r"pulse\(0 \{vdd\} 5\.001000e-09 ", aligned)


def test_missing_oscillator_is_an_error():
    with pytest.raises(ValueError, match="no vco"):
        pump.measured_gain("h", "n", {"pfd", "pump", "filter"}, 1.8, "w")


def test_a_gain_outside_the_oscillator_range_is_refused():
    assert pump.plausible_gain(123e6, 6) == 123e6
    with pytest.raises(ValueError, match="1.69 MHz/V"):
        pump.plausible_gain(1.69e6, 11)
    with pytest.raises(ValueError, match="outside"):
        pump.plausible_gain(-120e6, 6)
    with pytest.raises(ValueError, match="outside"):
        pump.plausible_gain(600e6, 6)
