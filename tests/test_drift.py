import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import drift  # noqa: E402
import model  # noqa: E402

TUNES = [0.4, 0.594, 0.9, 1.206, 1.4]


def parameters(pump_bits=False):
    """Every band straight at 100 MHz/V, 3.2 GHz - 30 MHz x band at 0.9 V; window at 0.35 and 2/3 of 1.8 V."""
    parts = {"r1": 7e3, "c1": 48e-12, "c2": 1.5e-12, "r3": 4e3}
    pumped = {"up_unit": 33e-6, "down_unit": 31e-6, "overlap": 200e-12, "dac_gain": 1.0, "wide_window": 1e-9}
    if pump_bits:
        pumped.update(up_bits=[33e-6 * (1 << bit) for bit in range(5)], down_bits=[31e-6 * (1 << bit) for bit in range(5)])
    table = {band: [3.2e9 - band * 30e6 + 100e6 * (t - 0.9) for t in TUNES] for band in range(16)}
    ports = {band: 0.5e-12 for band in range(16)}
    return model.parameter_text(1.8, parts, pumped, TUNES, table, ports)


def test_parameters_read_back():
    params = drift.read_parameters(parameters())
    assert params["vdd"] == 1.8 and params["r1"] == pytest.approx(7e3)
    assert params["up_bits"][4] == pytest.approx(16 * 33e-6) and params["down_bits"][1] == pytest.approx(62e-6)
    assert params["window"] == pytest.approx((0.35, 2 / 3), abs=1e-5)
    tunes, freqs, port = params["bands"][7]
    assert tunes == pytest.approx(TUNES) and freqs[2] == pytest.approx(2.99e9) and port == pytest.approx(0.5e-12)
    bits = drift.read_parameters(parameters(pump_bits=True))
    assert bits["down_bits"][3] == pytest.approx(8 * 31e-6)


def replace_line(text, start, new):
    return "\n".join(new if line.startswith(start) else line for line in text.splitlines()) + "\n"


@pytest.mark.parametrize("text", [
    "",
    parameters() + "gain 1.0\n",
    replace_line(parameters(), "window ", "window 0.35"),
    replace_line(parameters(), "window ", "window 0.35 0.6x"),
    replace_line(parameters(), "window ", "window 0.35 nan"),
    replace_line(parameters(), "vset ", "# no vset"),
    replace_line(parameters(), "band 3 ", "# no band 3"),
    parameters() + next(line for line in parameters().splitlines() if line.startswith("band 3 ")) + "\n",
    replace_line(parameters(), "points ", "points 6"),
    parameters() + "points 5\n",
    parameters() + "pump_bits " + " ".join(["3.3e-05"] * 10) + "\n",
])
def test_garbled_or_missing_parameters_fail(text):
    with pytest.raises(ValueError):
        drift.read_parameters(text)


def test_band_frequency_straight_between_points_and_beyond_the_ends():
    tunes, freqs = [0.4, 0.9, 1.4], [2.9e9, 3.0e9, 3.2e9]
    assert drift.band_frequency(tunes, freqs, 0.65) == pytest.approx(2.95e9)
    assert drift.band_frequency(tunes, freqs, 1.15) == pytest.approx(3.1e9)
    assert drift.band_frequency(tunes, freqs, 0.3) == pytest.approx(2.88e9)
    assert drift.band_frequency(tunes, freqs, 1.5) == pytest.approx(3.24e9)


def test_drift_is_straight_between_the_end_offsets():
    moved = drift.drifted([0.4, 0.9, 1.4], [3.0e9, 3.05e9, 3.1e9], (-2e6, -12e6))
    assert moved == pytest.approx([2.998e9, 3.043e9, 3.088e9])


def test_large_shift_passes_the_comparator_with_margin():
    params = drift.read_parameters(parameters())
    # band 7 is 10 MHz below 3.0 GHz at vset, band 6 20 MHz above
    assert drift.search_band(params) == 7
    offsets = {band: (-2e6, -12e6) for band in range(16)}
    # high: band 7 makes 3.02 GHz at 1.2 V, where the drift is -10 MHz: -25 MHz in all
    assert drift.large_shift(params, offsets, "high") == pytest.approx(-15e6, rel=1e-4)
    # low: 2.963 GHz at 0.63 V, where the opposite drift is +4.3 MHz: +46.25 MHz in all
    cooling = {band: (2e6, 12e6) for band in range(16)}
    assert drift.large_shift(params, cooling, "low") == pytest.approx(41.95e6, rel=1e-4)


@pytest.mark.parametrize("sign", [1, -1])
def test_cases_pair_each_direction_with_its_comparator(sign):
    params = drift.read_parameters(parameters())
    measured = {band: (sign * -2e6, sign * -12e6) for band in range(16)}
    found = drift.cases(params, measured)
    assert set(found) == {"hot", "cold", "past_high", "past_low"}
    assert found["hot"][4] == (sign * -2e6, sign * -12e6)
    assert found["cold"][4] == (sign * 2e6, sign * 12e6)
    falling, rising = ("hot", "cold") if sign == 1 else ("cold", "hot")
    shift = drift.large_shift(params, found[falling], "high")
    assert shift < 0 and found["past_high"][9][0] == pytest.approx(found[falling][9][0] + shift)
    shift = drift.large_shift(params, found[rising], "low")
    assert shift > 0 and found["past_low"][9][1] == pytest.approx(found[rising][9][1] + shift)


def test_measured_drift_covers_every_band_and_falls_when_hot():
    measured = drift.measured_drift()
    assert sorted(measured) == list(range(16))
    assert all(high < low < 0 for low, high in measured.values())


def run_record(flags, end, tune=1.0, band=7, code=18):
    ref = np.arange(20e-6, end, model.PERIOD)
    return {"ref": ref, "tune": np.full(ref.size, tune), "flags": flags, "end": end,
            "registers": {0: 65, 1: 1008, 2: 104, 3: band, 4: code, 5: 3, 6: 3400}}


def test_outcome_of_a_run_that_relocked():
    params = drift.read_parameters(parameters())
    offsets = {band: (-10e6, -10e6) for band in range(16)}
    flags = [(1e-9, 0, 0, 0), (20e-6, 1, 1, 0), (25e-6, 0, 0, 0), (45e-6, 1, 1, 0)]
    result = drift.outcome(run_record(flags, 48e-6, tune=1.1, band=6), params, offsets, 124)
    assert result["locked"] and result["rebands"] == 1 and result["band"] == 6 and result["trim"] == 18
    assert result["tune"] == pytest.approx(1.1) and result["kvco"] == pytest.approx(100e6)
    icp = 0.5 * (33e-6 + 31e-6) * 18
    expected = model.loop_figures(icp, 100e6, 30, 7e3, 48e-12, 1.5e-12, 4e3, 0.5e-12)
    assert (result["bandwidth"], result["margin"]) == pytest.approx(expected)


def test_outcome_takes_the_drifted_slope():
    params = drift.read_parameters(parameters())
    offsets = {band: (-2e6, -12e6) for band in range(16)}
    result = drift.outcome(run_record([(20e-6, 1, 1, 0)], 30e-6), params, offsets, 124)
    assert result["kvco"] == pytest.approx(90e6)


@pytest.mark.parametrize("flags, end", [
    ([(20e-6, 1, 1, 0), (25e-6, 0, 0, 0)], 48e-6),          # lost and not back
    ([(20e-6, 1, 1, 0), (25e-6, 0, 0, 1)], 48e-6),          # cal_fail
    ([(20e-6, 1, 1, 0)], 124.02e-6),                        # time limit
    ([(20e-6, 1, 1, 0), (25e-6, 0, 0, 0), (47.5e-6, 1, 1, 0)], 48e-6),  # lock too short at the end
])
def test_outcome_not_locked(flags, end):
    params = drift.read_parameters(parameters())
    offsets = {band: (0.0, 0.0) for band in range(16)}
    assert not drift.outcome(run_record(flags, end), params, offsets, 124)["locked"]


def test_outcome_of_a_run_that_never_locked():
    params = drift.read_parameters(parameters())
    result = drift.outcome(run_record([(1e-9, 0, 0, 0)], 124.02e-6), params, {}, 124)
    assert not result["locked"] and result["band"] is None
    assert drift.failed(result, False)


@pytest.mark.parametrize("changes, large, fails", [
    ({}, False, False),
    ({}, True, True),                       # a large drift that took no re-band
    ({"rebands": 1}, True, False),
    ({"bandwidth": 1.49e6}, False, True),
    ({"bandwidth": 3.01e6}, False, True),
    ({"margin": 54.9}, False, True),
    ({"locked": False}, False, True),
])
def test_failed(changes, large, fails):
    result = {"locked": True, "rebands": 0, "bandwidth": 2.0e6, "margin": 60.0}
    result.update(changes)
    assert drift.failed(result, large) == fails


def test_report_counts_failures():
    good = {"locked": True, "rebands": 0, "band": 5, "trim": 14, "tune": 0.9, "bandwidth": 2e6, "margin": 60.0}
    lines = drift.report({"hot": good, "past_high": dict(good), "cold": dict(good, margin=50.0)})
    assert "drift_hot_tune_v = 0.900" in lines and "drift_cold_margin_deg = 50.00" in lines
    assert lines[-1] == "drift_failures = 2"


def test_drift_lines_every_band():
    lines = drift.drift_lines({band: (-1e6 * band, -2e6) for band in range(16)})
    assert len(lines) == 16 and lines[3] == "drift 3 -3.000000e+06 -2.000000e+06"


# The model's drift in a run of model_tb

@pytest.fixture(scope="module")
def loop_binary(tmp_path_factory):
    return model.compile_model(str(tmp_path_factory.mktemp("drift")))


def test_drift_moves_the_locked_tune_to_the_known_point(loop_binary, tmp_path):
    # Band 7 at 100 MHz/V makes 3.0 GHz at 1.0 V. With -2 MHz at 0.4 V and -12 MHz at 1.4 V it does at
    # 98 / 90 V, 1.0889 V; the opposite sign would give 0.9273 V and twice the drift 1.1667 V.
    offsets = {band: (-2e6, -12e6) for band in range(16)}
    text = parameters() + "\n".join(drift.drift_lines(offsets)) + "\n"
    run = drift.run_drift(loop_binary, str(tmp_path), "known", text, 60, lambda line: None, steps=2, hold=50)
    result = drift.outcome(run, drift.read_parameters(parameters()), offsets, 60, hold=50)
    assert result["locked"] and result["rebands"] == 0 and result["band"] == 7
    assert result["tune"] == pytest.approx(98 / 90, abs=2e-3)


@pytest.mark.parametrize("extra, message", [
    (["drift 3 -1e6"], "garbled drift line"),
    (["drift 3 -1e6 x"], "garbled drift line"),
    (["drift 16 -1e6 -2e6"], "garbled drift line"),
    (["drift 3 -1e6 -2e6"], "drift lines missing"),
    ([f"drift {band} -1e6 -2e6" for band in range(16)] + ["drift 3 -1e6 -2e6"], "drift' given twice"),
])
def test_garbled_drift_lines_are_fatal(loop_binary, tmp_path, extra, message):
    text = parameters() + "\n".join(extra) + "\n"
    with pytest.raises(model.ModelError, match="FATAL.*" + message):
        drift.run_drift(loop_binary, str(tmp_path), "garbled", text, 1, lambda line: None, steps=2, hold=50)


def test_a_files_own_drift_lines_are_passed_over():
    lines = drift.drift_lines({band: (-1e6, -2e6) for band in range(16)})
    params = drift.read_parameters(parameters() + "\n".join(lines) + "\n")
    assert sorted(params["bands"]) == list(range(16))


def test_reachable_inside_the_window_only():
    params = drift.read_parameters(parameters())
    none = {band: (0.0, 0.0) for band in range(16)}
    assert drift.reachable(params, none)
    # every band 250 MHz slower: band 0 makes 3.0 GHz only near 1.45 V, above the high comparator at 1.2 V
    slower = {band: (-250e6, -250e6) for band in range(16)}
    assert not drift.reachable(params, slower)
    # 300 MHz faster: band 15 (2.75 GHz at 0.9 V) makes 3.0 GHz only near 0.4 V, under the low one at 0.63 V
    faster = {band: (300e6, 300e6) for band in range(16)}
    assert not drift.reachable(params, faster)


@pytest.mark.parametrize("locked, cal_fail, fails", [(False, True, False), (False, False, True), (True, False, True)])
def test_failed_out_of_reach_needs_cal_fail(locked, cal_fail, fails):
    result = {"locked": locked, "cal_fail": cal_fail, "rebands": 1, "bandwidth": 2.0e6, "margin": 60.0}
    assert drift.failed(result, True, reach=False) == fails
