import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import divider  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")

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


# one run's table

def table(counts, fin=FIN, window=(3.4, 3.9)):
    """Case b's columns: div with the given counts, and dwin starting and lasting the given input cycles."""
    rises = pattern(counts, offset=divider.settle_time(fin) * fin + 3)
    t, v = square(rises, [8 / fin] * len(rises), rises[-1] + 20 / fin)
    _, w = square(rises + window[0] / fin, [window[1] / fin] * len(rises), rises[-1] + 20 / fin)
    return {"time": t, "v(div_b)": v, "v(dwin_b)": w, "v(div_a)": v, "v(dwin_a)": w,
            "i(vdiv_b)": np.full_like(t, -1.5e-3)}


def test_judge_counts_and_window():
    errors, cycles, widths, starts, problem = divider.judge(table([29, 30] * 4), "n29_30", FIN, VDD)
    assert errors == 0 and problem == ""
    assert np.allclose(cycles, [29, 30] * 3 + [29], atol=0.01)
    assert np.allclose(widths, 3.9, atol=0.01) and np.allclose(starts, 3.4, atol=0.01)


def test_judge_finds_a_wrong_pattern():
    errors, cycles, _, _, _ = divider.judge(table([29, 29, 29, 29, 29, 29]), "n29_30", FIN, VDD)
    assert errors == 4


def test_judge_fails_a_stuck_output():
    data = table([16] * 7)
    data["v(div_a)"] = np.zeros_like(data["time"])
    errors, cycles, widths, _, problem = divider.judge(data, "n16", FIN, VDD)
    assert errors == divider.CHECKED_PERIODS and widths is None and "rail to rail" in problem


def test_judge_needs_the_div_column():
    data = table([16] * 7)
    del data["v(div_a)"]
    with pytest.raises(ValueError, match="no v\\(div_a\\)"):
        divider.judge(data, "n16", FIN, VDD)


def test_judge_needs_the_dwin_column():
    data = table([16] * 7)
    del data["v(dwin_a)"]
    with pytest.raises(ValueError, match="no v\\(dwin_a\\)"):
        divider.judge(data, "n16", FIN, VDD)


def test_power_over_whole_periods():
    data = table([16] * 7)
    assert divider.mean_power(data, VDD, 0, data["time"][-1]) == pytest.approx(1.5e-3 * VDD, rel=1e-6)


# dwin

def window_case(counts, starts, widths):
    rises = pattern(counts)
    stop = rises[-1] + 20 / FIN
    t, v = square(rises, [8 / FIN] * len(rises), stop)
    _, w = square(rises + np.asarray(starts) / FIN, np.asarray(widths) / FIN, stop)
    return t, v, w, divider.rising_edges(t, v, VDD, 0)


def test_window_widths_in_input_cycles():
    t, v, w, rises = window_case([16] * 5, [3.4] * 5, [4.0] * 5)
    widths, starts = divider.window_widths(t, v, w, VDD, rises, FIN)
    assert np.allclose(widths, 4.0, atol=0.01) and widths.size == 4
    assert np.allclose(starts, 3.4, atol=0.01)


def test_window_of_gate_delays_shows_as_a_fraction():
    # 300 ps at 3.5 GHz is 1.05 input cycles, not a whole number
    t, v, w, rises = window_case([16] * 5, [1.0] * 5, [300e-12 * FIN] * 5)
    widths, _ = divider.window_widths(t, v, w, VDD, rises, FIN)
    assert np.allclose(widths, 1.05, atol=0.01)


def test_window_widths_keep_each_cycle_in_order():
    t, v, w, rises = window_case([30, 29, 30, 29], [3.4] * 4, [4.0, 5.0, 4.0, 5.0])
    widths, _ = divider.window_widths(t, v, w, VDD, rises, FIN)
    assert np.allclose(widths, [4.0, 5.0, 4.0], atol=0.01)


def test_missing_window_fails():
    t, v, w, rises = window_case([16] * 5, [3.4] * 5, [4.0] * 5)
    w[(t > rises[1]) & (t < rises[2])] = 0
    with pytest.raises(ValueError, match="0 dwin pulses"):
        divider.window_widths(t, v, w, VDD, rises, FIN)


def test_window_that_outlasts_its_cycle_fails():
    t, v, w, rises = window_case([16] * 5, [12.0] * 5, [6.0] * 5)
    with pytest.raises(ValueError, match="does not end"):
        divider.window_widths(t, v, w, VDD, rises, FIN)


def test_flat_window_fails():
    t, v, w, rises = window_case([16] * 5, [3.4] * 5, [4.0] * 5)
    with pytest.raises(ValueError, match="rail to rail"):
        divider.window_widths(t, v, np.full_like(t, VDD / 2), VDD, rises, FIN)


# sweep

def test_highest_right_stops_at_the_first_miss():
    assert divider.highest_right({3.0: True, 3.5: True, 4.0: False, 4.5: True}) == 3.5
    assert divider.highest_right({4.5: True, 3.0: True, 4.0: True, 3.5: True}) == 4.5


def test_highest_right_is_none_when_the_bottom_fails():
    assert divider.highest_right({3.0: False, 3.5: True}) is None


def test_cpu_minutes_from_the_log():
    assert divider.cpu_minutes("Total analysis time (seconds) = 120.5\n") == pytest.approx(2.0083, rel=1e-3)
    log = "Total analysis time (seconds) = 60\nrun done\nTotal analysis time (seconds) = 30\n"
    assert divider.cpu_minutes(log) == pytest.approx(1.5)
    assert divider.cpu_minutes("no time here") is None


def test_garbled_table_fails():
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "divider_garbled.txt")
    with pytest.raises(ValueError):
        divider.measure.read_table(path)


# runs of the sign-off and of the sweep

def test_sign_off_runs_only_the_limit():
    assert divider.frequencies({}) == ("3.5e9",)
    assert divider.frequencies({"SIGNOFF_SWEEP": "0"}) == ("3.5e9",)


def test_sweep_runs_every_frequency():
    assert divider.frequencies({"SIGNOFF_SWEEP": "1.0"}) == ("3.0e9", "3.5e9", "4.0e9", "5.0e9")


def test_garbled_sweep_parameter_fails():
    with pytest.raises(ValueError, match="not a number"):
        divider.frequencies({"SIGNOFF_SWEEP": "yes"})


def write_run(folder, name, n29_30=(29, 30)):
    """A run of the deck at one frequency: case a counts 16, case b repeats n29_30, dwin 3.4 cycles late and 3.9 wide."""
    fin = float(name)
    step = 1 / (fin * 50)
    stop = 195 / fin
    t = np.arange(0, stop, step)
    columns = {"time": t}
    for case, counts in (("a", (16,)), ("b", n29_30)):
        period = list(counts) * 20
        rises = (5 + np.concatenate(([0], np.cumsum(period)))) / fin
        rises = rises[rises < stop - 9 / fin]
        div = np.zeros_like(t)
        dwin = np.zeros_like(t)
        for rise in rises:
            div += np.clip((t - rise) / 20e-12, 0, 1) - np.clip((t - rise - 8 / fin) / 20e-12, 0, 1)
            begin = rise + 3.4 / fin
            dwin += np.clip((t - begin) / 20e-12, 0, 1) - np.clip((t - begin - 3.9 / fin) / 20e-12, 0, 1)
        columns[f"v(div_{case})"] = VDD * div
        columns[f"v(dwin_{case})"] = VDD * dwin
    columns["i(vdiv_b)"] = np.full_like(t, -1.5e-3)
    names = list(columns)
    with open(os.path.join(folder, f"divider_{name}"), "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.7e}" for value in row) + "\n")


def run_main(folder, monkeypatch, capsys, sweep=None):
    shutil.copy(os.path.join(CASES, "netlist_extracted.spice"), os.path.join(folder, "cells.spice"))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    if sweep is None:
        monkeypatch.delenv("SIGNOFF_SWEEP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_SWEEP", sweep)
    status = divider.main()
    out = capsys.readouterr().out
    assert "# netlists: mmd extracted from the layout" in out.splitlines()
    return status, dict(line.split(" = ") for line in out.splitlines() if " = " in line)


def test_sign_off_prints_the_limit_as_fmax(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, "3.5e9")
    status, figures = run_main(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["fmax_ghz"] == "3.500"
    assert "dwin_periods" not in figures and "divider_power_mw" not in figures


def test_sign_off_miscount_gives_no_fmax(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, "3.5e9", n29_30=(29, 29, 30))
    status, figures = run_main(tmp_path, monkeypatch, capsys)
    assert status == 1 and "fmax_ghz" not in figures


def test_sign_off_without_its_run_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, "3.0e9")
    with pytest.raises(ValueError, match="no such table"):
        run_main(tmp_path, monkeypatch, capsys)


def test_sweep_stops_at_the_first_miss_and_gives_dwin(tmp_path, monkeypatch, capsys):
    for name in ("3.0e9", "3.5e9", "4.0e9"):
        write_run(tmp_path, name)
    write_run(tmp_path, "5.0e9", n29_30=(32, 29))
    status, figures = run_main(tmp_path, monkeypatch, capsys, sweep="1.0")
    assert status == 0
    assert figures["fmax_ghz"] == "4.000" and figures["n16_fmax_ghz"] == "5.000"
    assert float(figures["dwin_periods"]) == pytest.approx(3.9, abs=0.01)
    assert float(figures["dwin_start_periods_n29_30"]) == pytest.approx(3.4, abs=0.01)
    assert float(figures["divider_power_mw"]) == pytest.approx(1.5 * VDD, rel=1e-3)


def test_sweep_without_a_run_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, "3.5e9")
    with pytest.raises(ValueError, match="no such table"):
        run_main(tmp_path, monkeypatch, capsys, sweep="1.0")
