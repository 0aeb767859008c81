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
    assert measure.crossings([0, 1, 2], [0, 0, 0], 0.5, "rise", none_ok=True).size == 0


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


# Output clock against the oscillator

PERIOD = 1 / 3e9
VDD = 1.8


def levels(times, rises, falls, low, high):
    """A two-level waveform that goes high at each rise and low at each fall."""
    rises = np.concatenate(([-np.inf], rises))
    falls = np.concatenate(([-np.inf], falls))
    rise_time = rises[np.searchsorted(rises, times, side="right") - 1]
    fall_time = falls[np.searchsorted(falls, times, side="right") - 1]
    return np.where(rise_time > fall_time, high, low)


def clock_table(clock_rises, clock_falls, tank_rises, tank_falls, cycles=120):
    """A run's table: the tank 0.4 V either side of vdd between its edges, clk_out from 0 to vdd."""
    times = np.arange(0, cycles * PERIOD, PERIOD / 64)
    swing = levels(times, tank_rises, tank_falls, -0.4, 0.4)
    return {"time": times, "v(clk_out)": levels(times, clock_rises, clock_falls, 0.0, VDD),
            "v(xpll.outp)": VDD + swing, "v(xpll.outn)": VDD - swing}


def tank_edges(cycles=120):
    rises = (np.arange(cycles) + 0.25) * PERIOD
    return rises, rises + 0.5 * PERIOD


def misses(table, least=50):
    return measure.clock_misses(table, "v(clk_out)", "v(xpll.outp)", "v(xpll.outn)", VDD / 2,
                                10 * PERIOD, 110 * PERIOD, least)


@pytest.mark.parametrize("lag", [0.1, 0.5, 0.97, 1.4])
def test_a_following_clock_misses_nothing_at_any_delay(lag):
    osc = np.arange(200) * PERIOD
    assert measure.follow_misses(osc, osc + lag * PERIOD, 20 * PERIOD, 120 * PERIOD) == (0, 99)


def test_half_and_double_rate_clocks():
    osc = np.arange(200) * PERIOD
    assert measure.follow_misses(osc, osc[::2] + 0.3 * PERIOD, 20 * PERIOD, 120 * PERIOD) == (50, 99)
    double = np.sort(np.concatenate([osc + 0.2 * PERIOD, osc + 0.7 * PERIOD]))
    assert measure.follow_misses(osc, double, 20 * PERIOD, 120 * PERIOD) == (99, 99)


def test_a_dead_clock_misses_every_cycle():
    osc = np.arange(200) * PERIOD
    assert measure.follow_misses(osc, [], 20 * PERIOD, 120 * PERIOD) == (99, 99)


def test_one_extra_and_one_missing_edge():
    osc = np.arange(200) * PERIOD
    out = osc + 0.3 * PERIOD
    extra = np.sort(np.append(out, osc[60] + 0.8 * PERIOD))
    assert measure.follow_misses(osc, extra, 20 * PERIOD, 120 * PERIOD) == (1, 99)
    assert measure.follow_misses(osc, np.delete(out, 70), 20 * PERIOD, 120 * PERIOD) == (1, 99)
    # edges outside the window are not counted
    assert measure.follow_misses(osc, np.delete(out, [5, 150]), 20 * PERIOD, 120 * PERIOD) == (0, 99)


def test_follow_misses_refuses_bad_windows_and_edges():
    osc = np.arange(200) * PERIOD
    with pytest.raises(ValueError, match="empty"):
        measure.follow_misses(osc, osc, 20 * PERIOD, 20 * PERIOD)
    with pytest.raises(ValueError, match="too few"):
        measure.follow_misses(osc, osc, 20.5 * PERIOD, 21.5 * PERIOD)
    with pytest.raises(ValueError, match="order"):
        measure.follow_misses(osc[::-1], osc, 20 * PERIOD, 120 * PERIOD)
    with pytest.raises(ValueError, match="finite"):
        measure.follow_misses(osc, np.append(osc, np.nan), 20 * PERIOD, 120 * PERIOD)


def test_clock_following_the_tank_in_a_table():
    tank_rises, tank_falls = tank_edges()
    table = clock_table(tank_rises + 0.4 * PERIOD, tank_rises + 0.9 * PERIOD, tank_rises, tank_falls)
    assert misses(table) == (0, 98)


def test_clock_rises_are_counted_not_its_falls():
    # rises one a period, falls jumping between 0.1 and 0.9 of a period after them every 10 cycles
    tank_rises, tank_falls = tank_edges()
    rises = tank_rises + 0.3 * PERIOD
    duty = np.where(np.arange(rises.size) // 10 % 2, 0.9, 0.1)
    falls = rises + duty * PERIOD
    assert misses(clock_table(rises, falls, tank_rises, tank_falls)) == (0, 98)

    # the same clock inverted misses once at each of the 9 changes of duty inside the window
    assert misses(clock_table(falls, rises, tank_rises, tank_falls)) == (9, 98)


def test_tank_rises_are_outp_over_outn():
    # the tank's differential falls jump every 10 cycles, the clock follows its rises
    tank_rises = (np.arange(120) + 0.25) * PERIOD
    duty = np.where(np.arange(tank_rises.size) // 10 % 2, 0.9, 0.1)
    tank_falls = tank_rises + duty * PERIOD
    clock_rises = tank_rises + 0.3 * PERIOD
    table = clock_table(clock_rises, clock_rises + 0.5 * PERIOD, tank_rises, tank_falls)
    assert misses(table) == (0, 98)
    swapped = dict(table, **{"v(xpll.outp)": table["v(xpll.outn)"], "v(xpll.outn)": table["v(xpll.outp)"]})
    # outn over outp takes the falls, which jump at each of the 9 changes of duty inside the window
    assert misses(swapped) == (9, 98)


def test_a_flat_clock_misses_every_cycle():
    tank_rises, tank_falls = tank_edges()
    table = clock_table([], [], tank_rises, tank_falls)
    assert misses(table) == (98, 98)
    table["v(clk_out)"] = np.full(table["time"].size, VDD)
    assert misses(table) == (98, 98)


@pytest.mark.parametrize("column", ["time", "v(clk_out)", "v(xpll.outp)", "v(xpll.outn)"])
def test_clock_misses_refuse_a_missing_column(column):
    tank_rises, tank_falls = tank_edges()
    table = clock_table(tank_rises + 0.4 * PERIOD, tank_rises + 0.9 * PERIOD, tank_rises, tank_falls)
    del table[column]
    with pytest.raises(ValueError, match="no column"):
        misses(table)


def test_clock_misses_refuse_too_few_cycles_and_a_still_tank():
    tank_rises, tank_falls = tank_edges()
    table = clock_table(tank_rises + 0.4 * PERIOD, tank_rises + 0.9 * PERIOD, tank_rises, tank_falls)
    with pytest.raises(ValueError, match="fewer than 100"):
        misses(table, least=100)
    table["v(xpll.outn)"] = table["v(xpll.outp)"]
    with pytest.raises(ValueError):
        misses(table)


def test_ngspice_error_lines():
    assert measure.ngspice_error("Circuit: x\nError: no such vector v(a)\n") is not None
    assert measure.ngspice_error("Warning: timestep too small; time = 1e-9\n").group(0) == "timestep too small"
    assert measure.ngspice_error("Circuit: x\nNo. of Data Rows : 100\nerrors: none\n") is None


def test_spiceinit_sets_one_thread(tmp_path):
    measure.write_spiceinit(str(tmp_path))
    assert (tmp_path / ".spiceinit").read_text().splitlines() == ["set num_threads=1", "set ngbehavior=hsa"]


def test_netlist_origin_names_the_extracted_cell_and_the_schematic_one():
    netlist = os.path.join(CASES, "netlist_extracted.spice")
    assert measure.netlist_origin(netlist, ["mmd", "bias"]) == \
        "netlists: mmd extracted from the layout; bias from the schematic"
    assert measure.netlist_origin(netlist, ["bias"]) == "netlists: bias from the schematic"
    assert measure.netlist_origin(netlist, ["mmd"]) == "netlists: mmd extracted from the layout"


def test_netlist_origin_refuses_a_missing_cell_or_file(tmp_path):
    netlist = os.path.join(CASES, "netlist_extracted.spice")
    with pytest.raises(ValueError, match="no subcircuit vco"):
        measure.netlist_origin(netlist, ["mmd", "vco"])
    with pytest.raises(OSError):
        measure.netlist_origin(str(tmp_path / "none.spice"), ["mmd"])
