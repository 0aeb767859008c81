import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import loop  # noqa: E402


def test_trace_of_the_transistor_run_names_its_tune_vector(tmp_path):
    run = {"table": {"time": np.linspace(0, 1e-8, 11), "v(xpll.tune)": np.full(11, 0.9)},
           "ref": np.array([1e-9, 2e-9]), "offsets": np.array([1e-12, -2e-12])}
    loop.write_trace(str(tmp_path / "lock"), run, "v(xpll.tune)")
    assert (tmp_path / "lock_tune.txt").read_text().splitlines()[1] == "0.000000e+00 0.900000"
    assert (tmp_path / "lock_offset.txt").read_text().splitlines()[2] == "2.000000e-09 -2.000000e-12"
    with pytest.raises(loop.BenchError):
        loop.write_trace(str(tmp_path / "settle"), run)
