import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import pump  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


# trim code

def test_trim_code_at_the_placeholder_gain():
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

def test_settled_error_is_the_mean_of_the_last_cycles():
    offsets = np.concatenate((np.linspace(0, 20e-12, 30), np.full(10, 22e-12)))
    offsets[-10:] += 0.2e-12 * np.array([1, -1] * 5)
    assert pump.settled_error(offsets) == pytest.approx(22e-12, abs=1e-15)


def test_settled_error_keeps_a_negative_sign():
    assert pump.settled_error(np.full(12, -7e-12)) == pytest.approx(-7e-12)


def test_a_drift_over_one_ps_in_ten_cycles_is_not_settled():
    assert pump.settled_error(np.arange(20) * 0.2e-12) is None
    assert pump.settled_error(-np.arange(20) * 0.2e-12) is None
    assert pump.settled_error(np.arange(20) * 0.05e-12) is not None


def test_settled_error_needs_ten_offsets():
    with pytest.raises(ValueError, match="need 10"):
        pump.settled_error(np.zeros(5))


def test_worst_keeps_the_sign_of_the_largest_magnitude():
    assert pump.worst([3e-12, -5e-12, 4e-12]) == -5e-12
    assert pump.worst([-5e-12, 3e-12]) == -5e-12
    assert pump.worst([5e-12, -3e-12]) == 5e-12
    with pytest.raises(ValueError):
        pump.worst([])


# charge per cycle and the residue DAC

def pulse_train(amplitude, width, cycles=10, fref=100e6, delay=2e-9):
    t = np.linspace(0, cycles / fref, cycles * 2000 + 1)
    phase = (t - delay) % (1 / fref)
    current = np.where((t >= delay) & (phase < width), amplitude, 0.0)
    ref = np.where(t % (1 / fref) < 0.5 / fref, 1.8, 0.0)
    return t, current, ref


def test_charge_per_cycle_of_a_known_pulse_train():
    t, current, ref = pulse_train(600e-6, 0.5e-9)
    assert pump.charge_per_cycle(t, current, ref, 1.8) == pytest.approx(300e-15, rel=0.01)
    t, current, ref = pulse_train(-600e-6, 1e-9)
    assert pump.charge_per_cycle(t, current, ref, 1.8) == pytest.approx(-600e-15, rel=0.01)


def test_charge_per_cycle_needs_reference_edges():
    t, current, _ = pulse_train(600e-6, 0.5e-9)
    with pytest.raises(ValueError):
        pump.charge_per_cycle(t, current, np.zeros_like(t), 1.8)


def test_dac_figures_from_known_charges():
    icp = 600e-6
    base = -10e-15
    unit = icp * pump.TVCO / 16
    charges = {"lead": base + icp * pump.DAC_LEAD, "k0": base,
               "k1": base - 1 * unit, "k8": base - 8 * 0.8 * unit, "k15": base - 15 * 1.1 * unit}
    measured, gains = pump.dac_figures(charges)
    assert measured == pytest.approx(icp)
    assert gains[1] == pytest.approx(1.0)
    assert gains[8] == pytest.approx(0.8)
    assert gains[15] == pytest.approx(1.1)


def test_dac_that_sources_reads_as_a_negative_gain():
    icp = 600e-6
    unit = icp * pump.TVCO / 16
    charges = {"lead": icp * pump.DAC_LEAD, "k0": 0.0, "k8": 8 * unit}
    assert pump.dac_figures(charges)[1][8] == pytest.approx(-1.0)


def test_dac_figures_refuse_missing_or_reversed_runs():
    with pytest.raises(ValueError, match="lead"):
        pump.dac_figures({"k0": 0.0, "k1": -1e-15})
    with pytest.raises(ValueError, match="not positive"):
        pump.dac_figures({"lead": -1e-12, "k0": 0.0})


# decks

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
    assert ".ic v(cp)=0.4000 v(tune)=0.4000" in text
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
