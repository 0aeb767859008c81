import os
import subprocess
import sys

import pytest

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")
sys.path.insert(0, BENCHES)
import vco_drift  # noqa: E402

SCRIPT = os.path.join(BENCHES, "vco_drift.py")


def post_log(low, high, skip=None, extra=()):
    """A vco post log with every band at low - 30 MHz * band and high - 30 MHz * band (GHz)."""
    lines = ["# netlists: mmd extracted from the layout; vco, bias, outbuf from the schematic"]
    for band in range(16):
        for end, value in (("low", low), ("high", high)):
            name = f"f_b{band:02d}_{end}_ghz"
            if name != skip:
                lines.append(f"{name} = {value - 0.03 * band:.5f}")
    lines += ["f_low_ghz = 2.7226", "overlap_mhz = 69.52"] + list(extra)
    return "\n".join(lines) + "\n"


def make_runs(folder, cold_text, hot_text, cold="tt_temp_-40.0", hot="tt_temp_125.0"):
    for name, text in ((cold, cold_text), (hot, hot_text)):
        (folder / name).mkdir(parents=True)
        if text is not None:
            (folder / name / "post.log").write_text(text)
    return str(folder)


def test_known_drift_hot_minus_cold(tmp_path):
    # 2.2 MHz down at the low end and 12.8 MHz down at the high end, every band
    folder = make_runs(tmp_path, post_log(3.0000, 3.1500), post_log(2.9978, 3.1372))
    text = vco_drift.report(folder)
    assert "drift_b06_low_mhz = -2.20" in text
    assert "drift_b06_high_mhz = -12.80" in text
    assert "drift_worst_high_mhz = -12.80" in text
    assert text.startswith("# oscillator drift at tt, frequency at 125 degC minus at -40 degC")


def test_folders_in_either_name_order(tmp_path):
    # the hotter run is the later one whatever the listing order
    folder = make_runs(tmp_path, post_log(3.0, 3.1), post_log(3.001, 3.103), cold="tt_temp_125.0",
                       hot="tt_temp_-40.0")
    assert "drift_b00_low_mhz = -1.00" in vco_drift.report(folder)


@pytest.mark.parametrize("first, second, expected", [(-5e6, 4e6, (3, -5e6)), (4e6, -5e6, (9, -5e6))])
def test_worst_is_the_largest_magnitude_in_both_orders(first, second, expected):
    values = {band: (0.0, 0.0) for band in range(16)}
    values[3] = (first, 1e6)
    values[9] = (second, -7e6)
    assert vco_drift.worst(values, "low") == expected
    assert vco_drift.worst(values, "high") == (9, -7e6)


def test_worst_picks_the_larger_of_two_signs():
    values = {band: (0.0, 0.0) for band in range(16)}
    values[2] = (3e6, 0.0)
    values[11] = (-8e6, 0.0)
    assert vco_drift.worst(values, "low") == (11, -8e6)
    values[2] = (9e6, 0.0)
    assert vco_drift.worst(values, "low") == (2, 9e6)


@pytest.mark.parametrize("text", [
    post_log(3.0, 3.1, skip="f_b07_high_ghz"),
    post_log(3.0, 3.1, extra=["f_b03_low_ghz = 3.00000"]),
    post_log(3.0, 3.1, extra=["f_b16_low_ghz = 3.00000"]),
    post_log(3.0, 3.1).replace("f_b05_low_ghz = 2.85000", "f_b05_low_ghz = 2.8x"),
    post_log(3.0, 3.1).replace("f_b05_low_ghz = 2.85000", "f_b05_low_ghz 2.85000"),
    post_log(3.0, 3.1).replace("f_b05_low_ghz = 2.85000", "f_b05_low_ghz = nan"),
    "",
])
def test_missing_or_garbled_figures_fail(tmp_path, text):
    folder = make_runs(tmp_path, post_log(3.0, 3.1), text)
    with pytest.raises(vco_drift.DriftError):
        vco_drift.report(folder)


def test_missing_log_or_run_fails(tmp_path):
    with pytest.raises(vco_drift.DriftError):
        vco_drift.report(make_runs(tmp_path / "a", post_log(3.0, 3.1), None))
    (tmp_path / "b" / "tt_temp_27.0").mkdir(parents=True)
    with pytest.raises(vco_drift.DriftError):
        vco_drift.report(str(tmp_path / "b"))
    with pytest.raises(vco_drift.DriftError):
        vco_drift.report(str(tmp_path / "none"))


def test_script_exits_non_zero_on_a_bad_folder(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 1 and "vco_drift:" in result.stderr
