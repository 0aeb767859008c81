import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import loop  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
TUNES = [0.4, 0.65, 0.9, 1.15, 1.4]


def line(f0, gain):
    return [f0 + gain * (t - 0.9) for t in TUNES]


# band choice

def test_pick_band_interpolates_the_tune_voltage():
    band, tune = loop.pick_band({3: line(2.98e9, 100e6)}, TUNES, 3.0e9)
    assert band == 3
    assert tune == pytest.approx(1.1, abs=1e-9)


@pytest.mark.parametrize("order", [(5, 6), (6, 5)])
def test_pick_band_prefers_the_tune_nearest_the_middle(order):
    curves = {5: line(3.04e9, 100e6), 6: line(3.01e9, 100e6)}
    band, tune = loop.pick_band({b: curves[b] for b in order}, TUNES, 3.0e9)
    assert band == 6
    assert tune == pytest.approx(0.8, abs=1e-9)


def test_pick_band_fails_when_no_band_reaches():
    with pytest.raises(ValueError, match="no band reaches"):
        loop.pick_band({0: line(3.2e9, 100e6)}, TUNES, 3.0e9)


def test_pick_band_refuses_a_falling_curve():
    with pytest.raises(ValueError, match="does not rise"):
        loop.pick_band({0: line(3.0e9, -100e6)}, TUNES, 3.0e9)


def test_pick_band_refuses_a_short_curve():
    with pytest.raises(ValueError, match="points"):
        loop.pick_band({0: [2.9e9, 3.1e9]}, TUNES, 3.0e9)


# gain and trim

def test_secant_gain_of_a_straight_curve():
    assert loop.secant_gain(TUNES, line(3.0e9, 80e6), 1.8) == pytest.approx(80e6, rel=1e-9)


def test_secant_gain_needs_the_whole_span():
    with pytest.raises(ValueError, match="span"):
        loop.secant_gain([0.7, 0.9, 1.1], [2.99e9, 3.0e9, 3.01e9], 1.8)


@pytest.mark.parametrize("gain, code", [(100e6, 17), (200e6, 9), (50e6, 31), (20e9, 8)])
def test_trim_code_gives_the_nearest_bandwidth(gain, code):
    assert loop.trim_code(gain) == code


def test_trim_code_bandwidth_is_near_target():
    code = loop.trim_code(100e6)
    bandwidth = code * 33e-6 * 7e3 * 100e6 / (2 * math.pi * 30)
    assert bandwidth == pytest.approx(2.083e6, rel=1e-3)


def test_trim_code_refuses_a_negative_gain():
    with pytest.raises(ValueError, match="positive"):
        loop.trim_code(-100e6)


# settling

def test_settled_from_a_step_in_the_mean():
    offsets = np.where(np.arange(200) < 100, 50e-12, 0.0)
    # windows 99..118 (2.5 ps mean) and 119..138 (0) are the last pair more than 2 ps apart
    assert loop.settled_from(offsets, 20, 2e-12) == 139


def test_settled_from_ignores_a_pattern_within_the_window():
    cycles = np.arange(6 * 64)
    offsets = 50e-12 * ((cycles % 64) / 64.0) + np.where(cycles < 128, 100e-12, 0.0)
    since = loop.settled_from(offsets, 64, 2e-12)
    # the last moving pair starts at 126, with two of its cycles before the step (3.1 ps)
    assert since == 126 + 2 * 64


def test_settled_from_an_alternating_offset():
    offsets = 53e-12 + 3e-12 * (-1.0) ** np.arange(100)
    assert loop.settled_from(offsets, 20, 2e-12) == 40


def test_settled_from_a_run_still_moving():
    offsets = np.linspace(100e-12, 0, 60)
    assert loop.settled_from(offsets, 20, 2e-12) == 60


def test_settled_from_needs_two_windows():
    with pytest.raises(ValueError, match="two windows"):
        loop.settled_from(np.zeros(100), 64, 1e-12)


def test_settled_patterns_after_a_step_in_the_mean():
    cycles = np.arange(5 * 64 + 1)
    offsets = 50e-12 * ((cycles % 64) / 64.0) + np.where(cycles < 129, 100e-12, 0.0)
    # patterns start at 1; the step falls in the third, so the fourth and fifth agree
    assert loop.settled_patterns(offsets, 64, 2e-12) == 1 + 4 * 64


def test_fraction_settled_on_two_agreeing_patterns():
    cycles = np.arange(5 * 64 + 1)
    offsets = 50e-12 * ((cycles % 64) / 64.0) + np.where(cycles < 129, 100e-12, 0.0)
    assert not loop.fraction_settled(offsets[:200])
    assert loop.fraction_settled(offsets[:129 + 128])
    assert loop.fraction_settled(np.full(130, 20e-12))
    assert not loop.fraction_settled(np.full(100, 20e-12))


def test_settled_patterns_of_a_settled_sawtooth():
    cycles = np.arange(3 * 64)
    offsets = 150e-12 + 300e-12 * ((cycles % 64) / 64.0)
    assert loop.settled_patterns(offsets, 64, 2e-12) == 2 * 64


def test_settled_patterns_of_a_run_still_moving():
    offsets = np.linspace(100e-12, 0, 4 * 64)
    assert loop.settled_patterns(offsets, 64, 2e-12) is None


def test_settled_patterns_needs_two_patterns():
    with pytest.raises(ValueError, match="two patterns"):
        loop.settled_patterns(np.zeros(100), 64, 1e-12)


def test_mean_value_weighs_time():
    # 1 for the first second, ramping to 0 over the next, 0 for two more
    assert loop.mean_value([0.0, 1.0, 2.0, 4.0], [1.0, 1.0, 0.0, 0.0]) == pytest.approx(1.5 / 4)


def test_mean_value_refuses_one_point():
    with pytest.raises(ValueError, match="two or more"):
        loop.mean_value([1.0], [2.0])


def test_deviation_rms_of_a_sine():
    times = np.linspace(0, 1e-6, 20001)
    values = 0.9 + 4e-3 * np.sin(2 * math.pi * 10e6 * times)
    assert loop.deviation_rms(times, values, 0.2e-6, 0.8e-6) == pytest.approx(4e-3 / math.sqrt(2), rel=1e-3)


def test_deviation_rms_of_a_step_weighs_time():
    times = np.array([0.0, 1.0, 1.0 + 1e-9, 4.0])
    values = np.array([1.0, 1.0, 0.0, 0.0])
    # one quarter at 1, three quarters at 0
    assert loop.deviation_rms(times, values, 0.0, 4.0) == pytest.approx(math.sqrt(3) / 4, rel=1e-2)


def test_deviation_rms_refuses_a_window_outside():
    with pytest.raises(ValueError, match="outside"):
        loop.deviation_rms([0.0, 1.0], [0.0, 1.0], 0.5, 2.0)
    with pytest.raises(ValueError, match="length"):
        loop.deviation_rms([0.0, 1.0], [0.0], 0.0, 1.0)


# frequency and counts

def test_count_frequency_between_divider_edges():
    osc = np.arange(4000) / 2998.4375e6 + 10e-12
    start, stop = osc[100] - 1e-12, osc[100 + 1919] - 1e-12
    assert loop.count_frequency(osc, start, stop) == pytest.approx(2998.4375e6, rel=1e-9)


def test_count_frequency_refuses_an_empty_window():
    with pytest.raises(ValueError, match="empty"):
        loop.count_frequency([1e-9, 2e-9], 5e-9, 5e-9)
    with pytest.raises(ValueError, match="no oscillator edge"):
        loop.count_frequency([1e-9, 2e-9], 5e-9, 6e-9)


def test_cycle_counts_reads_each_modulus():
    osc = np.arange(200) * 1e-9
    div = osc[[0, 30, 59, 89]]
    assert list(loop.cycle_counts(osc, div)) == [30, 29, 30]


def test_cycle_counts_needs_two_edges():
    with pytest.raises(ValueError, match="two divider edges"):
        loop.cycle_counts([0.0, 1.0], [0.5])


@pytest.mark.parametrize("reverse", [False, True])
def test_pattern_stats_of_a_sawtooth(reverse):
    offsets = 10e-12 + 64e-12 * np.arange(64) / 64
    if reverse:
        offsets = offsets[::-1]
    rms, spread = loop.pattern_stats(offsets)
    assert spread == pytest.approx(63e-12)
    assert rms == pytest.approx(64e-12 * math.sqrt((64 ** 2 - 1) / 12) / 64)


def test_pattern_stats_needs_two_offsets():
    with pytest.raises(ValueError, match="two offsets"):
        loop.pattern_stats([1e-12])


# netlist reading

def test_capacitor_nodes_finds_the_filter_inner_nodes():
    with open(os.path.join(CASES, "loop_filter.spice")) as handle:
        text = handle.read()
    assert loop.capacitor_nodes(text, "filter") == ["cz", "mid"]


def test_capacitor_nodes_of_a_missing_cell():
    with pytest.raises(ValueError, match="no subcircuit pump"):
        loop.capacitor_nodes("* nothing\n", "pump")


def test_top_level_ports_match_the_bench():
    with open(os.path.join(loop.ROOT, "circuits", "pll.spice")) as handle:
        head = next(line for line in handle if line.lower().startswith(".subckt pll "))
    assert head.split()[2:] == loop.PLL_PORTS


def test_transistor_deck_holds_the_detector_until_release():
    bench = {"vdd": 1.8, "header": "h.spice", "netlist": "n.spice", "filter_nodes": ["cz"]}
    state = {"cp": 0.9, "tune": 0.91, "cz": 0.92}
    held = loop.transistor_deck(bench, 6, 14, state, 1.0, 20e-9, "integer", "/tmp")
    released = loop.transistor_deck(bench, 6, 14, state, 1.0, 20e-9, "integer", "/tmp", release=3e-9)
    assert "ven_detect_src en_detect_src 0 pwl(0 0 0.001 0 0.00100000004 1.8)\n" in held
    assert "pwl(0 0 3e-09 0 3.04e-09 1.8)" in released
    assert "v(xpll.outp)=1.8300 v(xpll.outn)=1.7700" in released
    assert "v(xpll.xfilter.cz)=0.920000" in released
    assert "v(xpll.xmmd.a2)=0.0000" in released
    assert "v(xpll.xmmd.m3n)=1.8000" in released
    assert "tran 8.0000e-12 2.000000e-08" in released


def test_integer_transistor_run_writes_the_output_clock():
    bench = {"filter_nodes": ["cz"]}
    outputs = loop.transistor_outputs(bench, "integer")
    assert {"v(clk_out)", "v(xpll.outp)", "v(xpll.outn)"} <= set(outputs)
    assert outputs.count("v(clk_out)") == 1
    assert "v(clk_out)" not in loop.transistor_outputs(bench, "fraction")
    deck = loop.transistor_deck({"vdd": 1.8, "header": "h.spice", "netlist": "n.spice", "filter_nodes": ["cz"]},
                                6, 14, {"cp": 0.9, "tune": 0.91, "cz": 0.92}, 1.0, 20e-9, "integer", "/tmp")
    assert "cload clk_out 0 100f" in deck
    assert "wrdata lock.txt" in deck and " v(clk_out)" in deck.split("wrdata lock.txt")[1].splitlines()[0]


def test_output_clock_window_fits_the_closed_loop():
    # the closed loop starts by 16 + 10 ns and runs 50 reference cycles
    assert loop.CLOCK_ALLOWANCE < loop.EARLIEST_EDGE + loop.PERIOD
    assert loop.CLOCK_LEAST <= (50 * loop.PERIOD - loop.CLOCK_ALLOWANCE) * loop.INTEGER_MODULUS * loop.FREF


def test_transistor_deck_for_a_session_starts_the_slow_nodes():
    bench = {"vdd": 1.8, "header": "h.spice", "netlist": "n.spice", "filter_nodes": ["cz"]}
    state = {"cp": 0.9, "tune": 0.91, "cz": 0.92}
    deck = loop.transistor_deck(bench, 6, 14, state, 1.0, 20e-9, "integer", "/tmp",
                                presets={"xpll.xvco.gp0": 0.8312, "xpll.xmmd.ckp": 1.0645}, session=True)
    assert "v(xpll.xmmd.ckp)=1.064500 v(xpll.xvco.gp0)=0.831200" in deck
    assert ".control" not in deck and "tran " not in deck
    assert deck.rstrip().endswith(".end")


def test_transistor_deck_holds_the_residue_dac_with_the_detector(tmp_path):
    bench = {"vdd": 1.8, "header": "h.spice", "netlist": "n.spice", "filter_nodes": ["cz"]}
    state = {"cp": 0.9, "tune": 0.91, "cz": 0.92}
    on = loop.transistor_deck(bench, 6, 14, state, 1.0, 20e-9, "fraction", str(tmp_path), session=True)
    off = loop.transistor_deck(bench, 6, 14, state, 1.0, 20e-9, "fraction", str(tmp_path), dac_on=False, session=True)
    for bit in range(4):
        assert f"xdac_hold{bit} rq{bit} en_detect 0 0 vddb vddb r{bit} sky130_fd_sc_hd__and2_1" in on
        assert f"xdac_hold{bit}" not in off
    assert " p0 p1 p2 p3 rq0 rq1 rq2 rq3 vddb 0 modulator_cosim" in on
    assert " p0 p1 p2 p3 rm0 rm1 rm2 rm3 vddb 0 modulator_cosim" in off


def test_preset_nodes_are_the_nodes_behind_mim_capacitors():
    text = """.subckt vco tune outp outn vss
xcc outp gp sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xvar gp tune vss sky130_fd_pr__cap_var_lvt w=4.35 l=0.5
.ends vco
.subckt outbuf inp out vss
xc inp ga sky130_fd_pr__cap_mim_m3_1 w=9 l=9
.ends outbuf
"""
    assert loop.preset_nodes(text, ("vco", "outbuf")) == ["xpll.xvco.gp", "xpll.xoutbuf.ga"]
    with pytest.raises(ValueError, match="no subcircuit mmd"):
        loop.preset_nodes(text, ("vco", "mmd"))


# transistor run checks

def test_modulus_errors_counts_each_wrong_cycle():
    assert loop.modulus_errors([30, 30, 31, 30, 15], [30]) == 2
    assert loop.modulus_errors([29, 30, 30, 29], [29, 30]) == 0


def test_modulus_errors_needs_a_cycle():
    with pytest.raises(ValueError, match="no divider cycle"):
        loop.modulus_errors([], [30])


def test_pattern_count_errors_of_the_shipped_pattern():
    counts = np.full(74, 30)
    counts[7::64] = 29
    assert loop.pattern_count_errors(counts) == 0


def test_pattern_count_errors_of_a_misplaced_short_cycle():
    counts = np.full(74, 30)
    counts[[7, 40]] = 29
    # 40 is one too many and 71 is missing
    assert loop.pattern_count_errors(counts) == 2


def test_pattern_count_errors_of_a_lost_short_cycle():
    counts = np.full(74, 30)
    counts[7] = 29
    assert loop.pattern_count_errors(counts) == 1
    assert loop.pattern_count_errors(np.full(74, 30)) == 1


def test_pattern_count_errors_of_a_sixteen():
    counts = np.full(74, 30)
    counts[7::64] = 29
    counts[3] = 16
    assert loop.pattern_count_errors(counts) == 1


def test_pattern_count_errors_needs_a_pattern():
    with pytest.raises(ValueError, match="fewer than 64"):
        loop.pattern_count_errors(np.full(63, 30))


@pytest.mark.parametrize("sign", [1, -1])
def test_corrects_toward_the_settled_offset(sign):
    assert loop.corrects_toward(sign * np.array([-200e-12, -170e-12, -120e-12]), sign * 10e-12)
    assert not loop.corrects_toward(sign * np.array([-200e-12, -230e-12]), sign * 10e-12)


def test_corrects_toward_needs_a_step():
    with pytest.raises(ValueError, match="no phase error"):
        loop.corrects_toward([5e-12, 3e-12], 5e-12)
    with pytest.raises(ValueError, match="fewer than two"):
        loop.corrects_toward([5e-12], 0.0)


def test_modulator_updates_skip_reset_and_synchronisers():
    falls = [0.1e-9, 0.5e-9, 1.0e-9, 1.5e-9, 2.0e-9, 2.5e-9, 7e-9, 17e-9]
    # the first fall is in reset, the next four fill the synchronisers
    updates = loop.modulator_updates(falls, 0.3e-9, [2.2e-9, 3e-9, 10e-9, 20e-9])
    assert list(updates) == [0, 1, 2, 3]


def test_modulator_updates_need_the_synchronisers_through():
    with pytest.raises(ValueError, match="fewer than the synchronisers"):
        loop.modulator_updates([1e-9, 2e-9, 3e-9], 0.0, [4e-9])


def test_matching_edge_takes_the_last_at_the_pattern_point():
    div = np.arange(200) * 10e-9
    updates = np.arange(200) + 3
    index = loop.matching_edge(div, updates, 5, 64, div[-1] + 1e-9)
    assert updates[index] % 64 == 5
    assert index == 194
    assert loop.matching_edge(div, updates, 5, 64, div[150]) == 130


def test_matching_edge_refuses_unequal_lists():
    with pytest.raises(ValueError, match="differ in length"):
        loop.matching_edge([1.0, 2.0], [0], 0, 64, 3.0)
    with pytest.raises(ValueError, match="pattern point"):
        loop.matching_edge([1.0, 2.0], [0, 1], 7, 64, 3.0)


def test_nearest_offset_signs():
    refs = [10e-9, 20e-9, 30e-9]
    assert loop.nearest_offset(refs, 20.03e-9) == pytest.approx(30e-12)
    assert loop.nearest_offset(refs, 29.96e-9) == pytest.approx(-40e-12)
    with pytest.raises(ValueError, match="no reference edge"):
        loop.nearest_offset([], 1e-9)


def test_initial_state_moves_the_charge():
    state = {"cp": 0.9, "cz": 0.9, "tune": 0.9, "offset": 1e-12}
    held = {"cp": 0.905, "cz": 0.905, "tune": 0.905}
    target = {"cp": 0.91, "cz": 0.91, "tune": 0.91}
    moved = loop.initial_state(state, target, held, 0.3)
    assert moved["cz"] == pytest.approx(0.905)
    assert moved["cp"] == pytest.approx(0.905)
    assert moved["offset"] == 1e-12


def test_initial_state_scales_the_difference_by_its_decay():
    state = {"cp": 0.9, "cz": 0.9, "tune": 0.9}
    held = {"cp": 0.9, "cz": 0.9, "tune": 0.9}
    target = {"cp": 0.902, "cz": 0.9, "tune": 0.902}
    moved = loop.initial_state(state, target, held, 0.25)
    assert moved["cp"] - moved["cz"] == pytest.approx(0.008, rel=1e-6)
    # the charge is the held one plus the target's
    charge = 1.5e-12 * (moved["cp"] - 0.9) + 48e-12 * (moved["cz"] - 0.9)
    assert charge == pytest.approx(1.5e-12 * 0.002, rel=1e-6)


def step_run():
    """A node that steps down 30 mV when the swing sets in at 0.2 ns and creeps back 20 mV at 3 ns,
    a node that rises, and a node that toggles every 0.7 ns."""
    times = np.linspace(0, 10e-9, 10001)
    falling = np.where(times < 0.2e-9, 1.0, np.where(times < 3e-9, 0.97, 0.99))
    rising = np.where(times < 0.2e-9, 0.5, np.where(times < 3e-9, 0.52, 0.51))
    toggling = np.where((times // 0.7e-9) % 2 == 0, 0.0, 1.8)
    return times, {"a": falling, "b": rising, "c": toggling}


def test_preset_values_move_each_node_by_its_creep():
    times, columns = step_run()
    values = loop.preset_values(times, columns, 10e-9)
    assert values["a"] == pytest.approx(1.02, abs=1e-6)
    assert values["b"] == pytest.approx(0.49, abs=1e-6)
    assert "c" not in values


def test_preset_values_need_both_windows():
    times, columns = step_run()
    with pytest.raises(loop.BenchError, match="both windows"):
        loop.preset_values(times, columns, 12e-9)
    with pytest.raises(loop.BenchError, match="both windows"):
        loop.preset_values(times[100:], {node: values[100:] for node, values in columns.items()}, 10e-9)
    with pytest.raises(loop.BenchError, match="no nodes"):
        loop.preset_values(times, {}, 10e-9)


def oscillator_run(period, lag=0.2e-9, first=0.1e-9, count=200, modulus=30):
    osc = first + period * np.arange(count)
    return osc, osc[modulus - 1::modulus] + lag


def test_edge_plan_and_prediction_of_a_faster_run():
    osc, div = oscillator_run(1 / 3.0e9)
    plan = loop.edge_plan(osc, div, div[3])
    assert plan == {"before": pytest.approx(div[2]), "cycles": 30, "lag": pytest.approx(0.2e-9)}
    # the next run is 1000 ppm faster and is read 2 ns before its edge
    fast_osc, fast_div = oscillator_run(1 / 3.003e9)
    upto = fast_div[3] - 2e-9
    assert loop.predicted_edge(fast_osc, fast_div[fast_div < upto], plan, upto) == pytest.approx(fast_div[3], abs=1e-15)


def test_predicted_edge_refuses_a_late_read_or_a_lost_edge():
    osc, div = oscillator_run(1 / 3.0e9)
    plan = loop.edge_plan(osc, div, div[3])
    with pytest.raises(loop.BenchError, match="too late"):
        loop.predicted_edge(osc, div, plan, div[3] + 0.1e-9)
    with pytest.raises(loop.BenchError, match="no divider edge near"):
        loop.predicted_edge(osc, div + 5e-9, plan, div[3] - 2e-9)


def test_tuning_slope_takes_the_secant():
    # 2 mV less tune took the error from -1000 to +200 ppm of 3 GHz
    errors = [-3000e3, 600e3]
    assert loop.tuning_slope([0.0, -0.02], errors, 100e6) == pytest.approx(180e6)
    assert loop.tuning_slope([-0.02, 0.0], errors[::-1], 100e6) == pytest.approx(180e6)


def test_tuning_slope_falls_back():
    assert loop.tuning_slope([0.0], [1e5], 100e6) == 100e6
    assert loop.tuning_slope([0.0, -0.0005], [-3000e3, 600e3], 100e6) == 100e6
    assert loop.tuning_slope([0.0, -0.02], [-3000e3, 6000e3], 100e6) == 100e6
    assert loop.tuning_slope([0.0, -0.02], [600e3, -3000e3], 100e6) == 100e6


RC_DECK = """* session test
vin a 0 pulse(0 1 1 10p 10p 1n 2n)
r1 a b 1k
c1 b 0 1p
""" + loop.session_end()


def test_session_stops_alters_and_resumes(tmp_path):
    with loop.Session(RC_DECK, str(tmp_path), "rc", 10e-12, 20e-9) as session:
        session.run_to(5e-9)
        early = session.table(["v(b)"], "early.txt")
        assert 5e-9 < early["time"][-1] < 5.1e-9
        assert np.max(early["v(b)"]) < 1e-6
        session.command("alter @vin[pulse] = [ 0 1 6n 10p 10p 1n 2n ]")
        session.run_to(8e-9)
        late = session.table(["v(b)"], "late.txt")
        # the 1 ns pulse from 6 ns charges the 1 ns RC to 1 - 1/e
        assert np.max(late["v(b)"]) == pytest.approx(1 - math.exp(-1), rel=0.02)
        assert session.finish() > 0
    assert "@@rc:" in (tmp_path / "rc.log").read_text()


def test_session_fails_on_an_error_line(tmp_path):
    with loop.Session(RC_DECK, str(tmp_path), "rc", 10e-12, 20e-9) as session:
        session.run_to(1e-9)
        with pytest.raises(RuntimeError, match="no such vector"):
            session.table(["v(nowhere)"], "missing.txt")


def test_difference_decay_through_r1():
    tau = 7e3 * 48e-12 * 2e-12 / 50e-12
    assert loop.difference_decay(12e-9, 0.5e-12) == pytest.approx(math.exp(-10e-9 / tau), rel=1e-9)
    assert loop.difference_decay(22e-9, 0.5e-12) < loop.difference_decay(12e-9, 0.5e-12)


def test_measured_decay_between_two_pre_runs():
    before, after = {"cp": 0.90, "cz": 0.90}, {"cp": 0.93, "cz": 0.90}
    held_before, held_after = {"cp": 0.90, "cz": 0.91}, {"cp": 0.91, "cz": 0.91}
    assert loop.measured_decay(before, after, held_before, held_after) == pytest.approx(1 / 3)
    # swapped runs give the same slope
    assert loop.measured_decay(after, before, held_after, held_before) == pytest.approx(1 / 3)


def test_measured_decay_refuses_what_is_no_decay():
    same = {"cp": 0.90, "cz": 0.90}
    assert loop.measured_decay(same, same, same, same) is None
    before, after = {"cp": 0.90, "cz": 0.90}, {"cp": 0.93, "cz": 0.90}
    assert loop.measured_decay(before, after, {"cp": 0.91, "cz": 0.91}, {"cp": 0.90, "cz": 0.91}) is None


def test_short_points_finds_the_29_cycle():
    lengths = np.full(70, 30 / 2998.4375e6)
    lengths[[5, 69]] = 29 / 2998.4375e6
    div = np.concatenate(([0.0], np.cumsum(lengths)))
    updates = np.arange(div.size) + 60
    assert loop.short_points(div, updates) == [1]


def test_short_points_of_an_integer_run():
    div = np.arange(80) * 10e-9
    assert loop.short_points(div, np.arange(80)) == []


def test_short_points_refuses_unequal_lists():
    with pytest.raises(ValueError, match="update count"):
        loop.short_points([0.0, 10e-9, 20e-9], [0, 1])


# charge against residue

def sawtooth_updates(first, count):
    return np.arange(first, first + count)


def test_edge_residues_follow_the_accumulator_before_the_last_update():
    assert np.allclose(loop.edge_residues([1, 2, 3]), [0, 1008 / 1024, 992 / 1024])
    assert np.allclose(loop.edge_residues([65]), [0])


def test_edge_residues_need_an_update():
    with pytest.raises(ValueError):
        loop.edge_residues([0, 1, 2])
    with pytest.raises(ValueError):
        loop.edge_residues([])


def test_slope_of_a_loop_without_dac_is_minus_one():
    residues = loop.edge_residues(sawtooth_updates(5, 128))
    assert loop.residue_slope(0.2 - residues, residues) == pytest.approx(-1.0)


def test_slope_of_a_cancelling_dac_is_zero():
    residues = loop.edge_residues(sawtooth_updates(5, 128))
    wobble = 0.01 * np.sin(np.arange(128) * 0.37)
    assert abs(loop.residue_slope(0.2 - residues + residues + wobble, residues)) < 0.05


def test_slope_of_a_reversed_dac_is_not_zero():
    residues = loop.edge_residues(sawtooth_updates(5, 128))
    assert loop.residue_slope(0.2 - 2 * residues, residues) == pytest.approx(-2.0)
    assert loop.residue_slope(0.2 + residues, residues) == pytest.approx(1.0)


def test_slope_refuses_garbled_input():
    residues = loop.edge_residues(sawtooth_updates(5, 64))
    charges = -residues
    with pytest.raises(ValueError, match="one charge"):
        loop.residue_slope(charges[:-1], residues)
    bad = charges.copy()
    bad[3] = np.nan
    with pytest.raises(ValueError, match="finite"):
        loop.residue_slope(bad, residues)
    with pytest.raises(ValueError, match="does not change"):
        loop.residue_slope(charges, np.full_like(residues, 0.5))
    with pytest.raises(ValueError, match="too few"):
        loop.residue_slope(charges[:4], residues[:4])


def test_filter_charge_adds_each_capacitor():
    t = np.array([0.0, 1.0, 2.0])
    volts = {"cp": np.array([0.9, 1.0, 1.1]), "cz": np.array([0.9, 0.9, 0.95])}
    held = loop.filter_charge(t, volts, {"cp": 1e-12, "cz": 10e-12}, [0.0, 2.0])
    assert np.allclose(held, [0.9e-12 + 9e-12, 1.1e-12 + 9.5e-12])
    with pytest.raises(ValueError, match="outside"):
        loop.filter_charge(t, volts, {"cp": 1e-12, "cz": 10e-12}, [3.0])
    with pytest.raises(ValueError, match="one capacitance"):
        loop.filter_charge(t, volts, {"cp": 1e-12}, [1.0])


def charge_record(gain, cycles=140, early=0.0):
    """Reference edges, divider edges, update counts and a filter voltage that steps at each edge by
    the charge of a pump whose DAC cancels `gain` of the residue."""
    icp, farads = 600e-6, 10e-12
    tvco = loop.PERIOD / loop.FRACTION_RATIO
    ref = 5e-9 + np.arange(cycles) * loop.PERIOD
    updates = sawtooth_updates(3, cycles)
    residues = loop.edge_residues(updates)
    div = ref - early - residues * tvco
    steps = (0.05 - residues + gain * residues) * icp * tvco / farads
    t = np.linspace(0, ref[-1] + loop.PERIOD, 40 * cycles)
    volts = 0.9 + np.array([steps[ref + 1e-9 < time].sum() for time in t])
    return ref, div, updates, t, {"cz": volts}, {"cz": farads}, icp


@pytest.mark.parametrize("gain, slope", [(0.0, -1.0), (1.0, 0.0), (-1.0, -2.0), (0.8, -0.2)])
def test_cycle_slope_of_a_known_pump(gain, slope):
    assert loop.cycle_slope(*charge_record(gain), 128) == pytest.approx(slope, abs=1e-6)


def test_cycle_slope_needs_a_divider_edge_at_each_reference_edge():
    ref, div, updates, t, volts, farads, icp = charge_record(1.0)
    with pytest.raises(ValueError, match="no divider edge"):
        loop.cycle_slope(ref, div + 0.4 * loop.PERIOD, updates, t, volts, farads, icp, 128)
    with pytest.raises(ValueError, match="reference edges"):
        loop.cycle_slope(ref[:50], div, updates, t, volts, farads, icp, 128)


def test_solver_failure_picks_range_and_step_errors():
    assert loop.solver_failure(RuntimeError("ngspice lock: 'Error: 773.81 out of range for cosh'; see lock.log"))
    assert loop.solver_failure(RuntimeError("doAnalyses: TRAN:  Timestep too small; time = 5.27e-07"))
    assert not loop.solver_failure(loop.BenchError("no run could be lined up in 6 pre-runs"))


def test_transistor_loop_repeats_once_with_the_default_solver(monkeypatch, tmp_path):
    calls = []

    def run(bench, mode, band, code, settling, step, cycles, workdir, log):
        calls.append((loop.SOLVER, os.path.basename(workdir)))
        if loop.SOLVER == "klu":
            raise RuntimeError("ngspice lock: 'Error: 773.81 out of range for cosh'")
        return {"cpu": 1.0}

    monkeypatch.setattr(loop, "run_transistors", run)
    notes = []
    assert loop.transistor_loop({}, "integer", 5, 14, {}, 2e-10, 50, str(tmp_path), notes.append) == {"cpu": 1.0}
    assert calls == [("klu", "lock"), ("", "lock_default_solver")]
    assert loop.SOLVER == "klu" and len(notes) == 1


def test_transistor_loop_lets_other_and_second_failures_stand(monkeypatch, tmp_path):
    def other(*args):
        raise loop.BenchError("the divider makes no edge")

    monkeypatch.setattr(loop, "run_transistors", other)
    with pytest.raises(loop.BenchError):
        loop.transistor_loop({}, "integer", 5, 14, {}, 2e-10, 50, str(tmp_path), lambda text: None)

    def always(*args):
        raise RuntimeError("Timestep too small")

    monkeypatch.setattr(loop, "run_transistors", always)
    with pytest.raises(RuntimeError):
        loop.transistor_loop({}, "integer", 5, 14, {}, 2e-10, 50, str(tmp_path), lambda text: None)
    assert loop.SOLVER == "klu"
