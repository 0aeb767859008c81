import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import pumpdac  # noqa: E402

VDD = 1.8
FIN = pumpdac.FIN
STEP = 1 / (FIN * 20)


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
    widths, starts = pumpdac.check_divider(record([30] * 60), VDD)
    assert np.allclose(widths, 3.9, atol=0.01) and np.allclose(starts, 3.4, atol=0.01)
    assert widths.size >= 15


def test_a_miscount_fails():
    counts = [30] * 60
    counts[8] = 31
    with pytest.raises(ValueError, match="did not count 30"):
        pumpdac.check_divider(record(counts), VDD)


def test_a_divider_that_stops_fails():
    data = record([30] * 60)
    data["v(mdiv)"][data["time"] > 100e-9] = 0
    with pytest.raises(ValueError):
        pumpdac.check_divider(data, VDD)


def test_missing_dwin_column_fails():
    data = record([30] * 60)
    del data["v(dwin)"]
    with pytest.raises(ValueError, match="no v\\(dwin\\)"):
        pumpdac.check_divider(data, VDD)
