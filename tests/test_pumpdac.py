import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import pumpdac  # noqa: E402

VDD = 1.8
FIN = pumpdac.FIN
STEP = 1 / (FIN * 20)
START = 4.5e-9


def record(counts, start=3.4, width=3.9, stop=180e-9):
    """mdiv rising every count of input cycles from 5 ns on, dwin start and width in input cycles after each rise."""
    t = np.arange(0, stop, STEP)
    rises = 5e-9 + np.concatenate(([0], np.cumsum(counts))) / FIN
    div = np.zeros_like(t)
    dwin = np.zeros_like(t)
    for rise in rises:
        div += np.clip((t - rise) / 20e-12, 0, 1) - np.clip((t - rise - 15 / FIN) / 20e-12, 0, 1)
        begin = rise + start / FIN
        dwin += np.clip((t - begin) / 20e-12, 0, 1) - np.clip((t - begin - width / FIN) / 20e-12, 0, 1)
    return {"time": t, "v(mdiv)": VDD * div, "v(dwin)": VDD * dwin}


def test_windows_of_a_steady_divider():
    widths, starts = pumpdac.check_divider(record([30] * 60), VDD, START)
    assert np.allclose(widths, 3.9, atol=0.01) and np.allclose(starts, 3.4, atol=0.01)
    assert widths.size >= 15


def test_a_miscount_fails():
    counts = [30] * 60
    counts[8] = 31
    with pytest.raises(ValueError, match="did not count 30"):
        pumpdac.check_divider(record(counts), VDD, START)


def test_a_divider_that_stops_fails():
    data = record([30] * 60)
    data["v(mdiv)"][data["time"] > 100e-9] = 0
    with pytest.raises(ValueError):
        pumpdac.check_divider(data, VDD, START)


def test_missing_dwin_column_fails():
    data = record([30] * 60)
    del data["v(dwin)"]
    with pytest.raises(ValueError, match="no v\\(dwin\\)"):
        pumpdac.check_divider(data, VDD, START)


def reference_and_window(delay, stop=180e-9):
    """ref rising every 10 ns from 5 ns, dwin rising delay after each, 1.3 ns wide; the 40 ps ramp of
    ref and the 20 ps ramp of dwin put their half-supply crossings 10 ps closer than delay."""
    t = np.arange(0, stop, STEP)
    ref = np.zeros_like(t)
    dwin = np.zeros_like(t)
    for edge in np.arange(5e-9, stop - 10e-9, 10e-9):
        ref += np.clip((t - edge) / 40e-12, 0, 1) - np.clip((t - edge - 5e-9) / 40e-12, 0, 1)
        begin = edge + delay
        dwin += np.clip((t - begin) / 20e-12, 0, 1) - np.clip((t - begin - 1.3e-9) / 20e-12, 0, 1)
    return {"time": t, "v(ref)": VDD * ref, "v(dwin)": VDD * dwin}


def test_window_after_the_reference_edge():
    assert pumpdac.window_after_reference(reference_and_window(1.1e-9), VDD, START) == pytest.approx(1.09e-9, abs=2e-12)
    assert pumpdac.window_after_reference(reference_and_window(2.2e-9), VDD, START) == pytest.approx(2.19e-9, abs=2e-12)


def test_a_window_before_the_edge_reads_as_late_in_the_cycle():
    assert pumpdac.window_after_reference(reference_and_window(-0.5e-9), VDD, START) == pytest.approx(9.49e-9, abs=2e-12)


def test_window_without_reference_fails():
    data = reference_and_window(1.1e-9)
    del data["v(ref)"]
    with pytest.raises(ValueError, match="no v\\(ref\\)"):
        pumpdac.window_after_reference(data, VDD, START)


def test_start_is_read(tmp_path):
    (tmp_path / "start.txt").write_text("1.15818E-08\n")
    assert pumpdac.read_start(str(tmp_path)) == pytest.approx(11.5818e-9)


@pytest.mark.parametrize("text", ["", "soon\n", "1e-9 2e-9\n", "-1e-9\n", "3e-8\n"])
def test_a_garbled_start_fails(tmp_path, text):
    (tmp_path / "start.txt").write_text(text)
    with pytest.raises(ValueError):
        pumpdac.read_start(str(tmp_path))


def test_a_missing_start_fails(tmp_path):
    with pytest.raises(OSError):
        pumpdac.read_start(str(tmp_path))
