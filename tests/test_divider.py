import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import divider  # noqa: E402

VDD = 1.8
FIN = 3.5e9
STEP = 1 / (FIN * 50)


def square(rises, highs, stop):
    """div as a CMOS waveform with 20 ps edges, rising at the given times and high for the given times."""
    t = np.arange(0, stop, STEP)
    v = np.zeros_like(t)
    for rise, high in zip(rises, highs):
        v += np.clip((t - rise) / 20e-12, 0, 1) - np.clip((t - rise - high) / 20e-12, 0, 1)
    return t, VDD * v


def pattern(counts, offset=10):
    rises = offset / FIN + np.concatenate(([0], np.cumsum(counts[:-1]))) / FIN
    return rises


# output periods

def test_periods_of_a_steady_count():
    rises = pattern([16] * 8)
    t, v = square(rises, [8 / FIN] * 8, rises[-1] + 20 / FIN)
    periods = divider.output_periods(t, v, VDD, 0)
    assert np.allclose(periods * FIN, 16, atol=0.01)
    assert periods.size == 7


def test_periods_follow_rising_edges_not_falling():
    # falls at 10 and 20 cycles after alternate rises: fall to fall would read 39 and 20
    counts = [29, 30] * 4
    rises = pattern(counts)
    highs = [10 / FIN if k % 2 == 0 else 20 / FIN for k in range(len(rises))]
    t, v = square(rises, highs, rises[-1] + 25 / FIN)
    cycles = divider.output_periods(t, v, VDD, 0) * FIN
    assert np.allclose(cycles, counts[:-1], atol=0.01)


def test_periods_skip_the_settling_time():
    counts = [20, 20, 16, 16, 16]
    rises = pattern(counts)
    t, v = square(rises, [8 / FIN] * 5, rises[-1] + 20 / FIN)
    cycles = divider.output_periods(t, v, VDD, rises[2] - 1 / FIN) * FIN
    assert np.allclose(cycles, [16, 16], atol=0.01)


def test_flat_output_fails():
    t = np.arange(0, 20e-9, STEP)
    with pytest.raises(ValueError, match="rail to rail"):
        divider.output_periods(t, np.full_like(t, VDD / 2), VDD, 0)


def test_small_swing_fails():
    rises = pattern([16] * 6)
    t, v = square(rises, [8 / FIN] * 6, rises[-1] + 20 / FIN)
    with pytest.raises(ValueError, match="rail to rail"):
        divider.output_periods(t, 0.3 * v + 0.6, VDD, 0)


def test_single_edge_fails():
    rises = pattern([16])
    t, v = square(rises, [100 / FIN], rises[0] + 200 / FIN)
    with pytest.raises(ValueError, match="fewer than two"):
        divider.output_periods(t, v, VDD, 0)


def test_no_samples_after_settling_fails():
    t = np.arange(0, 5e-9, STEP)
    with pytest.raises(ValueError, match="no samples"):
        divider.output_periods(t, np.zeros_like(t), VDD, 6e-9)


# count errors

def test_right_counts_have_no_errors():
    assert divider.count_errors(np.array([16] * 6) / FIN, FIN, (16,), 6) == 0
    assert divider.count_errors(np.array([29, 30] * 3) / FIN, FIN, (29, 30), 6) == 0
    assert divider.count_errors(np.array([30, 29] * 3) / FIN, FIN, (29, 30), 6) == 0


def test_half_and_double_counts_are_errors():
    assert divider.count_errors(np.array([8] * 6) / FIN, FIN, (16,), 6) == 6
    assert divider.count_errors(np.array([32] * 6) / FIN, FIN, (16,), 6) == 6


def test_one_slip_is_one_error():
    assert divider.count_errors(np.array([16, 16, 17, 16, 16, 16]) / FIN, FIN, (16,), 6) == 1
    assert divider.count_errors(np.array([29, 30, 29, 31, 29, 30]) / FIN, FIN, (29, 30), 6) == 1


def test_pattern_must_alternate():
    assert divider.count_errors(np.array([29] * 6) / FIN, FIN, (29, 30), 6) == 5
    assert divider.count_errors(np.array([30] * 6) / FIN, FIN, (29, 30), 6) == 5
    assert divider.count_errors(np.array([29, 30, 30, 29, 30, 29]) / FIN, FIN, (29, 30), 6) == 1


def test_fractional_period_is_an_error():
    assert divider.count_errors(np.array([16, 16.5, 16, 15.6]) / FIN, FIN, (16,), 4) == 2


def test_short_record_counts_missing_periods():
    assert divider.count_errors(np.array([16, 16]) / FIN, FIN, (16,), 6) == 4
    assert divider.count_errors(np.array([]), FIN, (16,), 6) == 6


# search and figures

def test_bisection_finds_the_threshold():
    tried = []

    def passes(ghz):
        tried.append(ghz)
        return ghz <= 4.23

    assert divider.bisect(passes, divider.grid()) == pytest.approx(4.20)
    assert tried[0] == divider.LOWEST
    assert tried[1] == divider.HIGHEST
    assert len(tried) <= 8


def test_bisection_at_the_ends():
    assert divider.bisect(lambda ghz: True, divider.grid()) == pytest.approx(divider.HIGHEST)
    assert divider.bisect(lambda ghz: False, divider.grid()) is None
    assert divider.bisect(lambda ghz: ghz < 3.02, divider.grid()) == pytest.approx(divider.LOWEST)


def test_grid_resolution():
    steps = np.diff(divider.grid())
    assert np.all(steps <= 0.05 + 1e-9)
    assert divider.grid()[0] == divider.LOWEST and divider.grid()[-1] == divider.HIGHEST


def test_figures_take_the_lower_fmax_in_either_order():
    bottom = (3.0, 0, 4.1e-3)
    assert divider.figures({"n16": 4.2, "n29_30": 3.9}, bottom)[0] == "fmax_ghz = 3.900"
    assert divider.figures({"n16": 3.9, "n29_30": 4.2}, bottom)[0] == "fmax_ghz = 3.900"


def test_figures_print_nothing_for_a_failed_case():
    lines = divider.figures({"n16": None, "n29_30": 4.2}, (3.0, 0, 4.1e-3))
    assert not any(line.startswith("fmax_ghz") for line in lines)


def test_power_only_from_a_counting_bottom_run():
    assert divider.figures({"n16": 4.0, "n29_30": 4.0}, (3.0, 0, 4.1e-3))[1] == "divider_power_mw = 4.100"
    assert len(divider.figures({"n16": 4.0, "n29_30": 4.0}, (3.0, 2, 4.1e-3))) == 1


# one run's table

def table(counts, fin=FIN, current=-1.5e-3):
    rises = pattern(counts, offset=divider.settle_time((max(counts),), fin) * fin + 3)
    t, v = square(rises, [8 / fin] * len(rises), rises[-1] + 20 / fin)
    return {"time": t, "v(div)": v, "i(vdd)": np.full_like(t, current)}


def test_judge_counts_and_power():
    errors, cycles, power, problem = divider.judge(table([16] * 7), "n16", FIN, VDD)
    assert errors == 0 and problem == ""
    assert np.allclose(cycles, 16, atol=0.01)
    assert power == pytest.approx(1.5e-3 * VDD, rel=1e-6)


def test_judge_finds_a_wrong_pattern():
    errors, cycles, _, _ = divider.judge(table([29, 29, 29, 29, 29, 29]), "n29_30", FIN, VDD)
    assert errors == 4


def test_judge_fails_a_stuck_output():
    data = table([16] * 7)
    data["v(div)"] = np.zeros_like(data["time"])
    errors, cycles, power, problem = divider.judge(data, "n16", FIN, VDD)
    assert errors == divider.CHECKED_PERIODS and power is None and "rail to rail" in problem


def test_judge_needs_the_div_column():
    data = table([16] * 7)
    del data["v(div)"]
    with pytest.raises(ValueError, match="no v\\(div\\)"):
        divider.judge(data, "n16", FIN, VDD)


def test_garbled_table_fails():
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "divider_garbled.txt")
    with pytest.raises(ValueError):
        divider.measure.read_table(path)


def test_bisection_stops_early_when_the_top_passes():
    tried = []
    divider.bisect(lambda ghz: tried.append(ghz) or True, divider.grid())
    assert tried == [divider.LOWEST, divider.HIGHEST]


# deck

def test_deck_wires_the_toggle_pattern(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    text = divider.deck(str(header), "cells.spice", "n29_30", 3e9, VDD, "out.txt")
    assert "xtoggle divb qn 0 0 vl vl q qn sky130_fd_sc_hd__dfxbp_1" in text
    assert "xbp0 q 0 0 vl vl p0" in text and "xbp1 qn 0 0 vl vl p1" in text
    assert "xbp2 vl" in text and "xbp3 vl" in text
    assert "sky130_fd_sc_hd.spice" in text
    assert divider.header_vdd(str(header)) == 1.8


def test_deck_holds_p_low_for_sixteen(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.71\n.include \"/x/sky130_fd_sc_hd.spice\"\n")
    text = divider.deck(str(header), "cells.spice", "n16", 3e9, 1.71, "out.txt")
    assert all(f"xbp{bit} 0 0 0 vl vl p{bit}" in text for bit in range(4))
    assert "xtoggle" not in text
    assert text.count("sky130_fd_sc_hd.spice") == 0


def test_header_without_vdd_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    with pytest.raises(ValueError, match="no vdd"):
        divider.header_vdd(str(header))
