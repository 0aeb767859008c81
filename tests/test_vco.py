import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import vco  # noqa: E402


def differential(frequency, amplitude, stop, step=5e-12):
    t = np.arange(0, stop, step)
    phase = 2 * np.pi * frequency * t
    return t, 1.8 + 0.5 * amplitude * np.sin(phase), 1.8 - 0.5 * amplitude * np.sin(phase)


# frequency and swing

def test_oscillation_gives_frequency_and_amplitude():
    t, outp, outn = differential(3.1e9, 0.6, 14e-9)
    freq, swing = vco.oscillation(t, outp, outn)
    assert freq == pytest.approx(3.1e9, rel=1e-4)
    assert swing == pytest.approx(0.6, rel=1e-3)


def test_oscillation_refuses_a_dead_oscillator():
    t, outp, outn = differential(3.1e9, 0.01, 14e-9)
    with pytest.raises(ValueError, match="swings only"):
        vco.oscillation(t, outp, outn)


def test_oscillation_refuses_a_window_past_the_data():
    t, outp, outn = differential(3.1e9, 0.6, 5e-9)
    with pytest.raises(ValueError):
        vco.oscillation(t, outp, outn)


# tune-port capacitance

def tune_current(t, capacitance, step_volts, slow_share=0.2, slow_tau=8e-9, ripple=1e-3):
    """Source current of a tune port of this capacitance: a fast share that follows the ramp, a slow share
    that settles exponentially after it, and a ripple at twice 3.1 GHz. Counted into the source's + terminal."""
    ramp = np.clip((t - vco.CAP_STEP_AT) / vco.CAP_RAMP, 0, 1) * step_volts
    fast = (1 - slow_share) * capacitance * ramp
    after = np.clip(t - vco.CAP_STEP_AT - vco.CAP_RAMP, 0, None)
    slow = np.where(t > vco.CAP_STEP_AT + vco.CAP_RAMP,
                    slow_share * capacitance * step_volts * (1 - np.exp(-after / slow_tau)), 0.0)
    charge = fast + slow
    flow = np.gradient(charge, t)
    return -(flow + ripple * np.sin(2 * np.pi * 6.2e9 * t))


@pytest.mark.parametrize("step_volts", [0.05, -0.05])
def test_step_capacitance_with_a_slow_tail(step_volts):
    t, outp, outn = differential(3.1e9, 0.6, vco.CAP_STOP)
    current = tune_current(t, 550e-15, step_volts)
    assert vco.step_capacitance(t, outp, outn, current, step_volts) == pytest.approx(550e-15, rel=0.02)


def test_step_capacitance_of_a_settled_port():
    t, outp, outn = differential(3.1e9, 0.6, vco.CAP_STOP)
    current = tune_current(t, 300e-15, 0.05, slow_share=0.0)
    assert vco.step_capacitance(t, outp, outn, current, 0.05) == pytest.approx(300e-15, rel=0.02)


def test_step_capacitance_sign_follows_the_source_current():
    # a source current of the wrong sign means charge flowed out of the port: negative, never passed off as C
    t, outp, outn = differential(3.1e9, 0.6, vco.CAP_STOP)
    current = -tune_current(t, 300e-15, 0.05, slow_share=0.0)
    assert vco.step_capacitance(t, outp, outn, current, 0.05) < 0


def test_step_capacitance_extrapolates_a_long_tail():
    t, outp, outn = differential(3.1e9, 0.6, vco.CAP_STOP)
    current = tune_current(t, 550e-15, 0.05, slow_share=0.3, slow_tau=15e-9)
    assert vco.step_capacitance(t, outp, outn, current, 0.05) == pytest.approx(550e-15, rel=0.05)


def test_step_capacitance_refuses_a_port_that_leaks():
    t, outp, outn = differential(3.1e9, 0.6, vco.CAP_STOP)
    current = tune_current(t, 550e-15, 0.05) - 2e-6 * (t > vco.CAP_STEP_AT)
    with pytest.raises(ValueError, match="settl|decay"):
        vco.step_capacitance(t, outp, outn, current, 0.05)


def test_step_capacitance_refuses_no_step():
    t, outp, outn = differential(3.1e9, 0.6, vco.CAP_STOP)
    with pytest.raises(ValueError):
        vco.step_capacitance(t, outp, outn, np.zeros_like(t), 0.0)


# coverage and overlap

def straight_bands(count=16, top=3.22e9, step=25e6, width=100e6):
    return {band: [top - band * step - width, top - band * step] for band in range(count)}


def test_coverage_of_evenly_spaced_bands():
    low, high, overlap = vco.coverage(straight_bands())
    assert high == pytest.approx(3.22e9)
    assert low == pytest.approx(3.22e9 - 15 * 25e6 - 100e6)
    assert overlap == pytest.approx(75e6)


@pytest.mark.parametrize("narrow", [3, 11])
def test_coverage_finds_the_smallest_overlap_anywhere(narrow):
    curves = straight_bands()
    curves[narrow] = [curves[narrow][0] + 40e6, curves[narrow][1]]
    curves[narrow + 1] = [curves[narrow + 1][0], curves[narrow + 1][1] - 10e6]
    # band narrow's low end rose 40 MHz: its overlap with narrow + 1 drops to 25 MHz
    _, _, overlap = vco.coverage(curves)
    assert overlap == pytest.approx(25e6)


def test_coverage_with_bands_that_do_not_meet_is_negative():
    curves = straight_bands(step=120e6)
    assert vco.coverage(curves)[2] == pytest.approx(-20e6)


def test_coverage_refuses_missing_bands():
    curves = straight_bands()
    del curves[7]
    with pytest.raises(ValueError):
        vco.coverage(curves)
    with pytest.raises(ValueError):
        vco.coverage({0: [3e9, 3.1e9]})


# divider slips

def test_count_slips_of_a_clean_divider():
    osc = np.arange(400) * 0.31e-9
    div = osc[5::16] + 0.2e-9
    assert vco.count_slips(osc, div, 16, skip=1) == (0, div.size - 2)


def test_count_slips_finds_a_swallowed_and_an_extra_cycle():
    osc = np.arange(900) * 0.31e-9
    positions = list(range(5, 880, 30))
    positions[10] += 1      # one cycle of 31, the next of 29
    positions[20] -= 2      # one of 28, the next of 32
    div = osc[positions] + 0.2e-9
    slips, cycles = vco.count_slips(osc, div, 30, skip=1)
    assert slips == 4
    assert cycles == len(positions) - 2


def test_count_slips_counts_a_divider_at_the_wrong_modulus():
    osc = np.arange(600) * 0.31e-9
    div = osc[3::15] + 0.1e-9
    slips, cycles = vco.count_slips(osc, div, 16, skip=1)
    assert slips == cycles > 0


def test_count_slips_refuses_a_missing_divider_output():
    osc = np.arange(100) * 0.31e-9
    with pytest.raises(ValueError, match="too few"):
        vco.count_slips(osc, np.array([1e-9, 2e-9]), 16, skip=1)


# inputs

def test_header_vdd(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.temp 125\n.param vdd=1.71\n")
    assert vco.header_vdd(str(header)) == pytest.approx(1.71)
    header.write_text("* no supply\n.temp 27\n")
    with pytest.raises(ValueError, match="vdd"):
        vco.header_vdd(str(header))


def test_standard_tunes_rise_and_follow_vdd():
    for vdd in (1.71, 1.8, 1.89):
        tunes = vco.standard_tunes(vdd)
        assert tunes == sorted(tunes)
        assert tunes[2] == pytest.approx(0.5 * vdd)
        assert tunes[-1] == pytest.approx(vdd - 0.4)


def test_deck_uses_the_cells_that_exist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text('.param vdd=1.8\n.include "/x/sky130_fd_sc_hd.spice"\n')
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco tune b0 b1 b2 b3 en ibias outp outn vdd vss\n.ends vco\n")
    text = vco.deck(str(header), str(netlist), 5, [("a.txt", 0.9, 0.0, 13e-9)], 6e-12)
    assert "equivalent capacitance" in text and "xmmd" not in text and "xbias" not in text
    assert "vb0 b0_in 0 {1*vdd}" in text and "vb1 b1_in 0 {0*vdd}" in text and "vb2 b2_in 0 {1*vdd}" in text

    netlist.write_text(netlist.read_text() + ".subckt mmd inp inn p0 p1 p2 p3 ibias div dwin vdd vss\n.ends\n"
                       ".subckt bias en ivco idiv ibuf icp vsel0 vsel1 vset vwlo vwhi vdd vss\n.ends\n")
    text = vco.deck(str(header), str(netlist), 0, [("a.txt", 1.8, 0.0, 60e-9)], 5.5e-12, modulus_bits="1110")
    assert "xmmd outp outn p0 p1 p2 p3 idiv div dwin vdd 0 mmd" in text and "xbias en ivco" in text
    assert "vp0 p0_in 0 {0*vdd}" in text and "vp3 p3_in 0 {1*vdd}" in text

