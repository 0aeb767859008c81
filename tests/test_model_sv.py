import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
import model  # noqa: E402

TUNES = [0.4, 0.594, 0.9, 1.206, 1.4]


def parameters(up=33e-6, down=30e-6, overlap=200e-12, start=None):
    parts = {"r1": 7e3, "c1": 48e-12, "c2": 1.5e-12, "r3": 4e3}
    pumped = {"up_unit": up, "down_unit": down, "overlap": overlap, "dac_gain": -1.0, "wide_window": 1e-9}
    table = {band: [3.2e9 - band * 30e6 + 100e6 * (t - 0.9) for t in TUNES] for band in range(16)}
    ports = {band: 0.5e-12 for band in range(16)}
    return model.parameter_text(1.8, parts, pumped, TUNES, table, ports, start=start)


@pytest.fixture(scope="module")
def step_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("step")
    binary = folder / "step.vvp"
    sources = [os.path.join(ROOT, name) for name in ["model/step_tb.sv"] + model.MODEL_SOURCES]
    subprocess.run(["iverilog", "-g2012", "-s", "step_tb", "-o", str(binary)] + sources, check=True)
    return folder, binary


def run(step_bench, text, reference_ns=5.0, stop_ns=3000.0):
    folder, binary = step_bench
    params = folder / "params.txt"
    params.write_text(text)
    trace = folder / "trace.txt"
    result = subprocess.run(["vvp", "-N", str(binary), f"+params={params}", f"+trace={trace}", "+band=7",
                             "+trim=18", f"+ref_ns={reference_ns}", f"+stop_ns={stop_ns}"],
                            capture_output=True, text=True)
    return result, trace


def offsets(trace):
    ref, div = [], []
    for line in trace.read_text().splitlines():
        words = line.split()
        (ref if words[0] == "R" else div).append(float(words[1]))
    return measure.edge_offsets(np.array(ref), np.array(div))


def test_static_offset_is_the_charge_balance(step_bench):
    # Down 10 % weaker than up: div must lead by overlap x (up - down) / down, 20 ps.
    result, trace = run(step_bench, parameters(start=(1.0, 1.0, 1.0, 5e-9)))
    assert result.returncode == 0 and "0 range failures" in result.stdout
    assert np.mean(offsets(trace)[-20:]) == pytest.approx(-20e-12, abs=1.5e-12)


def test_swapped_mismatch_swaps_the_offset(step_bench):
    # Up 10 % weaker than down: div must lag by overlap x (down - up) / up, 20 ps.
    result, trace = run(step_bench, parameters(up=30e-6, down=33e-6, start=(1.0, 1.0, 1.0, 5e-9)))
    assert result.returncode == 0
    assert np.mean(offsets(trace)[-20:]) == pytest.approx(20e-12, abs=1.5e-12)


def bit_currents(text, up, down):
    line = "pump_bits " + " ".join(f"{value:.6e}" for value in up + down)
    return "\n".join(line if row.startswith("pump_units ") else row for row in text.splitlines()) + "\n"


def test_pump_bits_sum_at_the_code(step_bench):
    # Code 18 is bits 1 and 4. Bit 4's down current 20 % weak: down 488.4 uA against up 594 uA, so
    # div leads by 200 ps x 105.6 / 488.4, 43.2 ps. A weak bit 3, which code 18 leaves off, moves nothing.
    up = [33e-6 * (1 << bit) for bit in range(5)]
    down = list(up)
    down[4] *= 0.8
    text = bit_currents(parameters(start=(1.0, 1.0, 1.0, 5e-9)), up, down)
    result, trace = run(step_bench, "# a comment line, skipped\n" + text)
    assert result.returncode == 0 and "0 range failures" in result.stdout
    assert np.mean(offsets(trace)[-20:]) == pytest.approx(-43.2e-12, abs=1.5e-12)
    down = list(up)
    down[3] *= 0.5
    result, trace = run(step_bench, bit_currents(parameters(start=(1.0, 1.0, 1.0, 5e-9)), up, down))
    assert abs(np.mean(offsets(trace)[-20:])) < 1.5e-12


def test_pump_bits_garbled_or_doubled_are_fatal(step_bench):
    text = parameters(start=(1.0, 1.0, 1.0, 5e-9))
    up = [33e-6 * (1 << bit) for bit in range(5)]
    nine = bit_currents(text, up, up[:4])
    assert len(next(row for row in nine.splitlines() if row.startswith("pump_bits")).split()) == 10
    result, _ = run(step_bench, nine, stop_ns=50.0)
    assert "FATAL" in result.stdout + result.stderr
    both = text + "pump_bits " + " ".join(f"{value:.6e}" for value in up + up) + "\n"
    result, _ = run(step_bench, both, stop_ns=50.0)
    assert "FATAL" in result.stdout + result.stderr


def test_step_is_corrected(step_bench):
    result, trace = run(step_bench, parameters(up=33e-6, down=33e-6, start=(1.0, 1.0, 1.0, 5e-9)),
                        reference_ns=5.2, stop_ns=1000.0)
    found = offsets(trace)
    assert found[0] == pytest.approx(-200e-12, abs=1e-12)
    assert abs(found[-1]) < 20e-12


def test_garbled_or_missing_parameters_are_fatal(step_bench):
    text = parameters(start=(1.0, 1.0, 1.0, 5e-9))
    result, _ = run(step_bench, text.replace("overlap ", "overlap x"), stop_ns=50.0)
    assert "FATAL" in result.stdout + result.stderr
    missing = "\n".join(line for line in text.splitlines() if not line.startswith("band 3 ")) + "\n"
    result, _ = run(step_bench, missing, stop_ns=50.0)
    assert "FATAL" in result.stdout + result.stderr


def test_doubled_keys_are_fatal(step_bench):
    text = parameters(start=(1.0, 1.0, 1.0, 5e-9))
    for line in ("overlap 2.0e-10", "band 3 " + next(row for row in text.splitlines() if row.startswith("band 3 "))[7:],
                 "start 1.0 1.0 1.0 5e-9"):
        result, _ = run(step_bench, text + line + "\n", stop_ns=50.0)
        assert "FATAL" in result.stdout + result.stderr, line


def test_block_range_fails_at_its_block(step_bench):
    # The window's share above the supply, and an overlap of 1 ns
    text = parameters(start=(1.0, 1.0, 1.0, 5e-9))
    window = next(line for line in text.splitlines() if line.startswith("window "))
    result, _ = run(step_bench, text.replace(window, "window 0.250 1.100"), stop_ns=50.0)
    assert "pll_bias: window" in result.stdout + result.stderr
    result, _ = run(step_bench, text.replace("overlap 2.000000e-10", "overlap 1.000000e-09"), stop_ns=50.0)
    assert "pll_pfd: overlap" in result.stdout + result.stderr


def range_failures(result):
    found = re.findall(r"pll_analog: (\d+) range failures", result.stdout)
    assert len(found) == 1
    return int(found[0])


def test_range_failures_of_the_blocks_are_summed(step_bench):
    # tune starts above the supply: the filter counts it at every update until tune is back
    result, _ = run(step_bench, parameters(start=(1.0, 1.0, 1.9, 5e-9)), stop_ns=200.0)
    assert "pll_filter: tune" in result.stdout + result.stderr
    filter_count = range_failures(result)
    assert filter_count > 0
    # an oscillator near 3 GHz against a divider limit of 2.5 GHz: the divider counts it as well
    text = parameters(start=(1.0, 1.0, 1.9, 5e-9)).replace("divider_max 3.5000e+09", "divider_max 2.5000e+09")
    result, _ = run(step_bench, text, stop_ns=200.0)
    assert "pll_mmd: oscillator" in result.stdout + result.stderr
    assert range_failures(result) > filter_count
    result, _ = run(step_bench, parameters(start=(1.0, 1.0, 1.0, 5e-9)), stop_ns=200.0)
    assert range_failures(result) == 0


def test_step_response_from_its_own_settled_offset(tmp_path):
    # The model settles at -20 ps (up 10 % stronger), not at the transistors' +2 ps, and the
    # response is taken from there.
    text = parameters(start=(1.0, 1.0, 1.0, 5e-9))
    response = model.step_response(text, 7, 18, 2e-12, 200e-12, 50, str(tmp_path), lambda line: None)
    assert response[0] == pytest.approx(-200e-12, abs=1e-12)
    assert response.size == 50
    assert abs(response[-1]) < 20e-12


# The loop run of the model bench

@pytest.fixture(scope="module")
def loop_binary(tmp_path_factory):
    return model.compile_model(str(tmp_path_factory.mktemp("loop")))


def test_run_ends_a_count_of_edges_after_lock(loop_binary, tmp_path):
    run = model.run_model(loop_binary, str(tmp_path), "counted", parameters(), "integer", 40, lambda line: None,
                          after_lock=50)
    rises, _ = model.lock_rises(run["flags"])
    # 50 edges, then seven register reads of two reference periods each
    assert np.count_nonzero(run["ref"] > rises[0]) == 50 + 14
    assert run["end"] < 25e-6


def test_run_ends_at_its_time_limit_before_lock(loop_binary, tmp_path):
    run = model.run_model(loop_binary, str(tmp_path), "short", parameters(), "integer", 5, lambda line: None,
                          after_lock=50)
    assert model.lock_rises(run["flags"]) == ([], [])
    assert run["end"] == pytest.approx(5.13e-6, abs=0.02e-6)


def test_negative_edge_count_is_fatal(loop_binary, tmp_path):
    with pytest.raises(model.ModelError):
        model.run_model(loop_binary, str(tmp_path), "negative", parameters(), "integer", 5, lambda line: None,
                        after_lock=-1)
