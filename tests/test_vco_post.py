import os
import re
import sys

import numpy as np
import pytest

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")
sys.path.insert(0, BENCHES)
import vco_post  # noqa: E402


def divider_table(path, modulus, swallow_at=None, step=5e-12, stop=70e-9, frequency=3.1e9, delay=0.0):
    """Oscillator at frequency and a divider output rising every modulus cycles, one cycle late at swallow_at,
    its edges delay later."""
    t = np.arange(0, stop, step)
    phase = frequency * t
    outp = 1.8 + 0.3 * np.sin(2 * np.pi * phase)
    outn = 1.8 - 0.3 * np.sin(2 * np.pi * phase)
    count = np.floor(frequency * (t - delay) + 0.25)
    if swallow_at is not None:
        count = np.where(t > swallow_at, count - 1, count)
    div = np.where((count % modulus) < modulus / 2, 1.8, 0.0)
    with open(path, "w") as handle:
        handle.write("time v(outp) v(outn) v(div)\n")
        for row in zip(t, outp, outn, div):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_divider_figures_of_a_clean_divider(tmp_path):
    divider_table(tmp_path / "divide_16", 16)
    slips, cycles, top = vco_post.divider_figures(str(tmp_path), 16, 1.8)
    assert slips == 0 and cycles >= 8
    assert top == pytest.approx(3.1e9, rel=1e-3)


def test_divider_figures_count_a_swallowed_cycle(tmp_path):
    divider_table(tmp_path / "divide_16", 16, swallow_at=40e-9)
    slips, _, _ = vco_post.divider_figures(str(tmp_path), 16, 1.8)
    assert slips == 1


def test_divider_figures_refuse_a_dead_divider(tmp_path):
    divider_table(tmp_path / "divide_30", 30)
    text = (tmp_path / "divide_30").read_text().split("\n")
    flat = [text[0]] + [" ".join(line.split()[:3] + ["0"]) for line in text[1:] if line]
    (tmp_path / "divide_30").write_text("\n".join(flat) + "\n")
    with pytest.raises(ValueError, match="no divider output"):
        vco_post.divider_figures(str(tmp_path), 30, 1.8)
    with pytest.raises(ValueError):
        vco_post.divider_figures(str(tmp_path), 16, 1.8)


def deck_stop(modulus):
    with open(os.path.join(BENCHES, "vco.sp")) as handle:
        stops = re.findall(r"(?m)^tran 5\.5p (\S+)n ", handle.read())
    assert len(stops) == 2
    return float(stops[0 if modulus == 16 else 1]) * 1e-9


@pytest.mark.parametrize("modulus", [16, 30])
def test_deck_runs_hold_four_periods_at_3_ghz(tmp_path, modulus):
    # the worst start: a div edge just before the settling time, so the first one counted comes a period later
    worst = vco_post.DIVIDER_SETTLE_TIME - 10e-12 + 0.25 / 3.0e9
    divider_table(tmp_path / f"divide_{modulus}", modulus, stop=deck_stop(modulus), frequency=3.0e9, delay=worst)
    slips, cycles, top = vco_post.divider_figures(str(tmp_path), modulus, 1.8)
    assert slips == 0 and cycles >= vco_post.CHECKED_PERIODS
    assert top == pytest.approx(3.0e9, rel=1e-3)


def test_too_short_a_divider_run_fails(tmp_path):
    divider_table(tmp_path / "divide_30", 30, stop=50e-9)
    with pytest.raises(ValueError, match="only 2 whole cycles"):
        vco_post.divider_figures(str(tmp_path), 30, 1.8)


def test_cpu_seconds_sum_the_circuits():
    log = "Total analysis time (seconds) = 300\nTotal elapsed time (seconds) = 9\nTotal analysis time (seconds) = 21.5 \n"
    assert vco_post.cpu_seconds(log) == pytest.approx(321.5)
    with pytest.raises(ValueError):
        vco_post.cpu_seconds("Total elapsed time (seconds) = 321.5\n")


def test_decks_carry_the_top_level_wire_loads():
    def loads(path):
        with open(path) as handle:
            return dict(re.findall(r"(?m)^(cw_outp|cw_outn) +\S+ +\S+ +(\S+)", handle.read()))
    top = loads(os.path.join(BENCHES, "..", "circuits", "pll.spice"))
    assert set(top) == {"cw_outp", "cw_outn"}
    for name in ("vco.sp", "vco_bands.cir"):
        assert loads(os.path.join(BENCHES, name)) == top, name


# device stress

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case_text(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def stress_devices():
    return vco_post.stress_nodes(case_text("vco_stress_cells.spice"), case_text("vco_stress_bands.cir"))


def test_stress_nodes_follow_the_netlist():
    devices = stress_devices()
    assert set(devices) == {"xm1", "xm2", "xtail", "xsw0", "xbi0p"}
    assert devices["xm1"] == {"drain": "outp", "gate": "outn", "source": "xdut.tail"}
    assert devices["xtail"] == {"drain": "xdut.tail", "gate": "ivco", "source": None}
    assert devices["xsw0"]["gate"] == "b0"
    line = vco_post.save_line(devices)
    assert line.startswith(".save ")
    assert set(line.split()[1:]) == {f"v({node})" for node in ("outp", "outn", "xdut.tail", "ivco", "b0", "xdut.sp0",
                                                              "xdut.sn0", "xdut.bb0", "vdd")}


def stress_table(switch_top=1.05, pair_swing=0.5):
    """Band run of the test cell: the tank at 1.8 V with pair_swing per side, the off switch's plates at
    0.8 V with switch_top of swing, its gate at 0 V."""
    t = np.linspace(0, 2e-9, 2001)
    wave = np.sin(2 * np.pi * 3e9 * t)
    return {"time": t, "outp": 1.8 + pair_swing * wave, "outn": 1.8 - pair_swing * wave,
            "xdut.tail": 1.0 + 0.1 * wave ** 2, "ivco": np.full_like(t, 0.6), "b0": np.zeros_like(t),
            "xdut.sp0": 0.8 + switch_top * wave, "xdut.sn0": 0.8 - switch_top * wave,
            "xdut.bb0": np.full_like(t, 1.8), "vdd": np.full_like(t, 1.8)}


def test_stress_known_answer():
    # The off switch's gate sits 0.8 + 1.05 = 1.85 V below its plate's peak, and its plates are
    # 2.1 V apart at the peak, so drain-source sets it. Half or the signed value would read 1.05 or -2.1.
    volts, name, pair = vco_post.stress(stress_table(), stress_devices())
    assert volts == pytest.approx(2.1, abs=2e-3)
    assert (name, pair) == ("xsw0", "drain-source")


def test_stress_picks_the_pair_when_it_is_worse():
    volts, name, pair = vco_post.stress(stress_table(switch_top=0.3, pair_swing=1.0), stress_devices())
    assert volts == pytest.approx(2.0, abs=2e-3)
    assert name in {"xm1", "xm2"} and pair == "gate-drain"


def test_stress_source_at_ground():
    # the tail's source is ground, so its gate-source is the gate itself
    devices = {"xtail": stress_devices()["xtail"]}
    volts, name, pair = vco_post.stress(stress_table(), devices)
    assert volts == pytest.approx(1.1, abs=2e-3)
    assert pair == "drain-source"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_stress_in_either_order(order):
    entries = [(1.62, "xm1", "gate-drain", "band 0, tune high"), (1.91, "xsw0", "gate-drain", "band 1, tune high")]
    assert vco_post.worst_stress(entries[::order]) == entries[1]


def test_worst_stress_of_nothing_fails():
    with pytest.raises(ValueError):
        vco_post.worst_stress([])


def test_stress_refuses_a_missing_node():
    table = stress_table()
    del table["xdut.sp0"]
    with pytest.raises(ValueError, match="xdut.sp0"):
        vco_post.stress(table, stress_devices())


def test_stress_nodes_refuse_broken_netlists():
    bands = case_text("vco_stress_bands.cir")
    with pytest.raises(ValueError, match="no MOS"):
        vco_post.stress_nodes(case_text("vco_stress_no_mos.spice"), bands)
    with pytest.raises(ValueError, match="no subcircuit vco"):
        vco_post.stress_nodes(case_text("vco_stress_cells.spice").replace(" vco", " osc"), bands)
    with pytest.raises(ValueError, match="no xdut"):
        vco_post.stress_nodes(case_text("vco_stress_cells.spice"), "* empty\n.end\n")
    with pytest.raises(ValueError, match="ports"):
        vco_post.stress_nodes(case_text("vco_stress_cells.spice"), bands.replace(" ivco ", " "))


def test_garbled_band_table_fails(tmp_path):
    (tmp_path / "low_0").write_text(case_text("table_garbled.txt"))
    with pytest.raises(ValueError):
        vco_post.band_table(str(tmp_path), 0, "low")


def test_saves_line_from_the_command_line(monkeypatch, capsys):
    cells = os.path.join(CASES, "vco_stress_cells.spice")
    bands = os.path.join(CASES, "vco_stress_bands.cir")
    monkeypatch.setattr(sys, "argv", ["vco_post.py", "--saves", cells, bands])
    assert vco_post.main() == 0
    assert capsys.readouterr().out.strip() == vco_post.save_line(stress_devices())
    monkeypatch.setattr(sys, "argv", ["vco_post.py", "--saves", cells])
    with pytest.raises(ValueError):
        vco_post.main()


def test_window_gain_known_answer():
    # 5 MHz over 50 mV is 100 MHz/V
    assert vco_post.window_gain(3.000e9, 3.005e9) == pytest.approx(100e6)
    assert vco_post.window_gain(3.000e9, 3.005e9, span=0.1) == pytest.approx(50e6)


def test_window_gain_refuses_a_falling_or_missing_pair():
    with pytest.raises(ValueError):
        vco_post.window_gain(3.005e9, 3.000e9)
    with pytest.raises(ValueError):
        vco_post.window_gain(0.0, 3.0e9)


def test_window_frequency_reads_the_deck_table(tmp_path):
    t = np.arange(0, 10e-9, 8e-12)
    vd = 0.3 * np.sin(2 * np.pi * 3.0e9 * t)
    lines = ["time v(outp) time v(outn)"] + [f"{a:.6e} {0.9 + v / 2:.6e} {a:.6e} {0.9 - v / 2:.6e}" for a, v in zip(t, vd)]
    (tmp_path / "window_low_minus_3").write_text("\n".join(lines) + "\n")
    assert vco_post.window_frequency(str(tmp_path), 3, "low", "minus") == pytest.approx(3.0e9, rel=1e-3)
    with pytest.raises((ValueError, OSError)):
        vco_post.window_frequency(str(tmp_path), 3, "high", "minus")
