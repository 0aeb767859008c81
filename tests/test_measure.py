import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def square(frequency, delay=0.0, stop=1e-6, points_per_cycle=200):
    t = np.arange(0, stop, 1 / (frequency * points_per_cycle))
    v = np.where(np.sin(2 * np.pi * frequency * (t - delay)) >= 0, 1.8, 0.0)
    return t, v


def test_rising_and_falling_edges_of_a_sine():
    t = np.linspace(0, 1e-8, 10001)
    v = np.sin(2 * np.pi * 1e9 * t)
    rise = measure.crossings(t, v, 0.0, "rise")
    fall = measure.crossings(t, v, 0.0, "fall")
    assert np.allclose(rise, np.arange(0, 10) * 1e-9, atol=1e-13)
    assert np.allclose(fall, np.arange(0, 10) * 1e-9 + 0.5e-9, atol=1e-13)


def test_crossing_interpolates_between_samples():
    assert measure.crossings([0, 1], [0, 2], 0.5, "rise")[0] == pytest.approx(0.25)
    assert measure.crossings([0, 1], [2, 0], 0.5, "fall")[0] == pytest.approx(0.75)


def test_crossings_refuse_missing_edges_and_bad_names():
    with pytest.raises(ValueError):
        measure.crossings([0, 1, 2], [0, 0, 0], 0.5, "rise")
    with pytest.raises(ValueError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")
    with pytest.raises(ValueError):
        measure.crossings([0, 1, 2], [0, 1], 0.5, "rise")


def test_frequency_of_a_known_square_wave():
    t, v = square(3.0e9, stop=20e-9)
    assert measure.frequency(t, v, 0.9) == pytest.approx(3.0e9, rel=1e-3)
    assert measure.frequency(t, v, 0.9, 5e-9, 15e-9) == pytest.approx(3.0e9, rel=1e-3)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0.9, 5e-9, 5.2e-9)


def test_edge_offsets_sign_follows_the_late_edge():
    ref = np.array([10e-9, 20e-9, 30e-9])
    late = measure.edge_offsets(ref, ref + 40e-12)
    early = measure.edge_offsets(ref, ref - 25e-12)
    assert np.allclose(late, 40e-12)
    assert np.allclose(early, -25e-12)
    mixed = measure.edge_offsets(ref, np.array([10.01e-9, 19.97e-9, 30.0e-9]))
    assert np.allclose(mixed, [10e-12, -30e-12, 0.0], atol=1e-15)
    with pytest.raises(ValueError):
        measure.edge_offsets(ref, [])


def test_spur_of_a_known_ripple():
    fref = 100e6
    t = np.linspace(0, 200e-9, 200001)
    amplitude = 1e-3
    v = 0.9 + amplitude * np.cos(2 * np.pi * fref * t + 0.3) + 5e-3 * np.cos(2 * np.pi * 2 * fref * t)
    kvco = 100e6
    expected = 20 * np.log10(kvco * amplitude / (2 * fref))
    assert measure.spur_dbc(t, v, fref, kvco, 50e-9, 150e-9) == pytest.approx(expected, abs=0.05)
    doubled = measure.spur_dbc(t, 0.9 + 2 * (v - 0.9), fref, kvco, 50e-9, 150e-9)
    assert doubled - expected == pytest.approx(6.02, abs=0.05)
    with pytest.raises(ValueError):
        measure.spur_dbc(t, v, fref, kvco, 190e-9, 195e-9)


def test_read_table(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(a)\n0 1.0\n1e-9 1.5\n")
    table = measure.read_table(str(good))
    assert list(table) == ["time", "v(a)"]
    assert table["v(a)"][1] == 1.5


def test_read_table_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(ValueError):
        measure.read_table(str(tmp_path / "absent.txt"))
    with pytest.raises(ValueError):
        measure.read_table(os.path.join(CASES, "table_garbled.txt"))
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError):
        measure.read_table(str(empty))


def test_wire_loads_of_the_tank():
    lines = measure.wire_loads({"outp", "outn"}).split("\n")
    assert "cw_outp outp 0 12f" in lines
    assert "cw_outn outn 0 12f" in lines


def test_wire_loads_refuse_an_unknown_net():
    with pytest.raises(ValueError, match="no wire load for nonet"):
        measure.wire_loads({"outp", "nonet"})


def test_header_without_a_supply_fails():
    with pytest.raises(ValueError):
        measure.header_vdd(os.path.join(CASES, "header_no_vdd.spice"))


def test_cell_library_is_included_once(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kits")
    bare = tmp_path / "bare.spice"
    bare.write_text(".param vdd=1.8\n")
    line = measure.cell_library_include(str(bare))
    assert line == '.include "/kits/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"'
    holding = tmp_path / "holding.spice"
    holding.write_text(".param vdd=1.8\n" + line + "\n")
    assert measure.cell_library_include(str(holding)) is None
    with pytest.raises(OSError):
        measure.cell_library_include(str(tmp_path / "absent.spice"))


def test_cumulative_charge_of_a_ramp_on_an_uneven_grid():
    t = np.array([0.0, 1e-9, 1.5e-9, 4e-9])
    charge = measure.cumulative_charge(t, 2e-3 / 1e-9 * t)
    assert np.allclose(charge, 1e-3 / 1e-9 * t ** 2, rtol=1e-12, atol=0)
    assert np.allclose(measure.cumulative_charge(t, -np.full(4, 5e-6)), -5e-6 * t, rtol=1e-12, atol=0)


@pytest.mark.parametrize("t, current", [
    ([0.0, 1e-9], [1e-6]),
    ([0.0], [1e-6]),
    ([0.0, 1e-9, 2e-9], [1e-6, float("nan"), 1e-6]),
    ([0.0, 2e-9, 1e-9], [1e-6, 1e-6, 1e-6]),
])
def test_cumulative_charge_refuses_bad_input(t, current):
    with pytest.raises(ValueError):
        measure.cumulative_charge(t, current)


def test_ngspice_error_lines():
    assert measure.ngspice_error("Circuit: x\nError: no such vector v(a)\n") is not None
    assert measure.ngspice_error("Warning: timestep too small; time = 1e-9\n").group(0) == "timestep too small"
    assert measure.ngspice_error("Circuit: x\nNo. of Data Rows : 100\nerrors: none\n") is None


def test_spiceinit_sets_one_thread(tmp_path):
    measure.write_spiceinit(str(tmp_path))
    assert (tmp_path / ".spiceinit").read_text().splitlines() == ["set num_threads=1", "set ngbehavior=hsa"]
