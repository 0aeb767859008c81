import io
import math
import os
import sys
from contextlib import redirect_stdout

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import pump  # noqa: E402
import vco_post  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
FREF = 100e6
VDD = 1.8


# trim code

def test_trim_code_at_90_mhz_per_volt():
    # 2 pi 30 2.1 MHz / (7 kohm 90 MHz/V) = 628 uA, nearest is 19 x 33 uA
    assert pump.trim_code(90e6) == 19


def test_trim_code_follows_the_gain_inversely():
    assert pump.trim_code(150e6) == 11
    assert pump.trim_code(60e6) == 29
    assert pump.trim_code(45e6) == 31
    assert pump.trim_code(400e6) == 8


def test_trim_code_refuses_a_gain_that_is_not_positive():
    with pytest.raises(ValueError, match="positive"):
        pump.trim_code(0.0)
    with pytest.raises(ValueError, match="positive"):
        pump.trim_code(-90e6)


# band search for the gain

def test_nearest_band_by_the_middle_of_its_two_points():
    curves = {6: (2.99e9, 3.05e9), 7: (2.96e9, 3.02e9), 8: (2.93e9, 2.99e9)}
    assert pump.nearest_band(curves) == 7
    assert pump.nearest_band({8: (2.93e9, 2.99e9), 6: (2.99e9, 3.05e9)}) == 6
    with pytest.raises(ValueError):
        pump.nearest_band({})


def test_band_search_jumps_toward_the_target():
    # band 8 near 2.90 GHz: about 3 bands of 30 MHz too slow, and lower bands are faster
    assert pump.next_band({8: (2.87e9, 2.93e9)}) == 5
    assert pump.next_band({8: (3.07e9, 3.13e9)}) == 11


def test_band_search_stops_near_the_target_or_at_a_measured_neighbour():
    assert pump.next_band({8: (2.97e9, 3.02e9)}) is None
    assert pump.next_band({6: (2.97e9, 3.01e9), 5: (2.995e9, 3.035e9)}) is None
    # no band is faster than band 0 or slower than band 15
    assert pump.next_band({0: (2.90e9, 2.95e9)}) is None
    assert pump.next_band({15: (3.05e9, 3.10e9)}) is None


def test_band_search_uses_the_measured_step():
    # 20 MHz a band measured between 8 and 11, so 2.96 GHz at band 8 is two bands slow
    curves = {8: (2.94e9, 2.98e9), 11: (2.88e9, 2.92e9)}
    assert pump.next_band(curves) == 6


def test_worst_keeps_the_sign_of_the_largest_magnitude():
    assert pump.worst([3e-12, -5e-12, 4e-12]) == -5e-12
    assert pump.worst([-5e-12, 3e-12]) == -5e-12
    assert pump.worst([5e-12, -3e-12]) == 5e-12
    with pytest.raises(ValueError):
        pump.worst([])


def test_a_gain_outside_the_oscillator_range_is_refused():
    assert pump.plausible_gain(123e6, 6) == 123e6
    with pytest.raises(ValueError, match="1.69 MHz/V"):
        pump.plausible_gain(1.69e6, 11)
    with pytest.raises(ValueError, match="outside"):
        pump.plausible_gain(-120e6, 6)
    with pytest.raises(ValueError, match="outside"):
        pump.plausible_gain(600e6, 6)


# charge per cycle

def pulse_train(amplitude, width, cycles=10, fref=100e6, delay=2e-9):
    t = np.linspace(0, cycles / fref, cycles * 2000 + 1)
    phase = (t - delay) % (1 / fref)
    current = np.where((t >= delay) & (phase < width), amplitude, 0.0)
    ref = np.where(t % (1 / fref) < 0.5 / fref, 1.8, 0.0)
    return t, current, ref


def test_cycle_charges_of_a_known_pulse_train():
    t, current, _ = pulse_train(600e-6, 0.5e-9, delay=2e-9)
    edges = 1.9e-9 + np.arange(5) * 10e-9
    assert pump.cycle_charges(t, current, edges) == pytest.approx(np.full(4, 300e-15), rel=0.01)
    assert pump.cycle_charges(t, -current, edges) == pytest.approx(np.full(4, -300e-15), rel=0.01)


def test_cycle_charges_refuses_edges_outside_the_waveform():
    t, current, _ = pulse_train(600e-6, 0.5e-9)
    with pytest.raises(ValueError, match="outside"):
        pump.cycle_charges(t, current, [1e-9, 200e-9])
    with pytest.raises(ValueError, match="fewer than two"):
        pump.cycle_charges(t, current, [1e-9])




# trim check against the deck's search

def test_checked_trim_follows_the_search_and_picks_the_code():
    search = [(8, 2.905e9, 2.977e9), (6, 2.951e9, 3.027e9)]
    band, gain, code = pump.checked_trim(search, {"band": 6, "code": 14}, 1.8)
    assert band == 6
    assert gain == pytest.approx((3.027e9 - 2.951e9) / (0.34 * 1.8))
    assert code == pump.trim_code(gain) == 14


def test_checked_trim_refuses_a_search_or_code_that_differs():
    search = [(8, 2.905e9, 2.977e9), (6, 2.951e9, 3.027e9)]
    with pytest.raises(ValueError, match="went on to 7"):
        pump.checked_trim([(8, 2.905e9, 2.977e9), (7, 2.93e9, 3.0e9)], {"band": 7, "code": 14}, 1.8)
    with pytest.raises(ValueError, match="band 8"):
        pump.checked_trim(search, {"band": 8, "code": 14}, 1.8)
    with pytest.raises(ValueError, match="code 15"):
        pump.checked_trim(search, {"band": 6, "code": 15}, 1.8)
    with pytest.raises(ValueError, match="no band"):
        pump.checked_trim([], {"band": 6, "code": 14}, 1.8)


def test_search_and_trim_files(tmp_path):
    gain = tmp_path / "gain.txt"
    gain.write_text("band low_hz high_hz\n8 2.90529E+09 2.97739E+09\n6 2.95124E+09 3.0266E+09\n")
    assert pump.read_search(str(gain)) == [(8, 2.90529e9, 2.97739e9), (6, 2.95124e9, 3.0266e9)]
    trim = tmp_path / "trim.txt"
    trim.write_text("kind corner\nband 6\ncode 14\n")
    assert pump.read_trim(str(trim)) == {"kind": "corner", "band": 6, "code": 14}
    trim.write_text("kind sample\ncode 14\n")
    assert pump.read_trim(str(trim)) == {"kind": "sample", "code": 14}


def test_search_and_trim_files_refuse_garbled_or_missing_input(tmp_path):
    gain = tmp_path / "gain.txt"
    gain.write_text("band low_hz high_hz\n8 0 2.97739E+09\n")
    with pytest.raises(ValueError, match="no frequency"):
        pump.read_search(str(gain))
    gain.write_text("band low_hz high_hz\n8.5 2.9E+09 2.97E+09\n")
    with pytest.raises(ValueError, match="no band"):
        pump.read_search(str(gain))
    trim = tmp_path / "trim.txt"
    trim.write_text("kind corner\nband 6\ncode fourteen\n")
    with pytest.raises(ValueError, match="unreadable"):
        pump.read_trim(str(trim))
    trim.write_text("kind corner\nband 6\n")
    with pytest.raises(ValueError, match="needs band, code, kind"):
        pump.read_trim(str(trim))
    with pytest.raises(ValueError, match="no such"):
        pump.read_trim(str(tmp_path / "none.txt"))


def test_trim_file_of_either_kind_refuses_a_wrong_or_missing_kind(tmp_path):
    trim = tmp_path / "trim.txt"
    for text, message in (("band 6\ncode 14\n", "kind must be"),
                          ("kind typical\nband 6\ncode 14\n", "kind must be"),
                          ("kind sample\nband 6\ncode 14\n", "sample run needs code, kind"),
                          ("kind sample\n", "sample run needs code, kind"),
                          ("kind corner\ncode 14\n", "corner run needs band"),
                          ("kind corner\nkind sample\ncode 14\n", "kind given twice"),
                          ("kind sample\ncode 14\ncode 13\n", "code given twice"),
                          ("kind sample code 14\n", "unreadable")):
        trim.write_text(text)
        with pytest.raises(ValueError, match=message):
            pump.read_trim(str(trim))


# kind of run

def test_run_kind_from_the_seed():
    assert pump.run_kind("") == "corner"
    assert pump.run_kind("7") == "sample"
    assert pump.run_kind("30") == "sample"
    with pytest.raises(ValueError, match="not set"):
        pump.run_kind(None)
    with pytest.raises(ValueError, match="no seed"):
        pump.run_kind("tt")
    with pytest.raises(ValueError, match="no seed"):
        pump.run_kind("-1")


def test_checked_sample_needs_the_stated_code_and_no_search(tmp_path):
    assert pump.checked_sample({"kind": "sample", "code": 14}, str(tmp_path)) == 14
    with pytest.raises(ValueError, match="code 13, not at 14"):
        pump.checked_sample({"kind": "sample", "code": 13}, str(tmp_path))
    (tmp_path / "gain.txt").write_text("band low_hz high_hz\n8 2.9E+09 2.97E+09\n")
    with pytest.raises(ValueError, match="searched the bands"):
        pump.checked_sample({"kind": "sample", "code": 14}, str(tmp_path))


# charge balance

ICP = 462e-6


def test_balance_offset_of_a_known_line():
    # 0.46 fC more per ps of div lag, zero at -7.5 ps: bracketed, then extended
    offsets = np.array([-2.5, -12.5, -9.0]) * 1e-12
    charges = 0.46e-3 * (offsets + 7.5e-12)
    error, slope = pump.balance_offset(offsets, charges, ICP)
    assert error == pytest.approx(-7.5e-12)
    assert slope == pytest.approx(460e-6)
    error, _ = pump.balance_offset(offsets[[0, 2]], charges[[0, 2]], ICP)
    assert error == pytest.approx(-7.5e-12)


def test_balance_offset_takes_the_tightest_bracket_in_either_order():
    # a bend: the far run lies off the line, the two near zero give the answer
    offsets = np.array([-2.0, -20.0, -8.0]) * 1e-12
    charges = np.array([3.0, -2.0, -0.5]) * 1e-15
    assert pump.nearest_pair(offsets, charges) == [0, 2]
    error, _ = pump.balance_offset(offsets, charges, ICP)
    assert error == pytest.approx(-2e-12 - 3.0 / 3.5 * 6e-12)
    error_reversed, _ = pump.balance_offset(offsets[::-1], charges[::-1], ICP)
    assert error_reversed == pytest.approx(error)


def test_balance_offset_catches_a_swapped_sign():
    offsets = np.array([-2.5, -12.5]) * 1e-12
    charges = -0.46e-3 * (offsets + 7.5e-12)
    with pytest.raises(ValueError, match="not near the pump"):
        pump.balance_offset(offsets, charges, ICP)
    # three times the pump current is no pump either
    with pytest.raises(ValueError, match="not near the pump"):
        pump.balance_offset(offsets, 3 * 0.46e-3 * (offsets + 7.5e-12), ICP)


def test_balance_offset_refuses_bad_input():
    with pytest.raises(ValueError, match="one charge"):
        pump.balance_offset(np.zeros(3), np.zeros(2), ICP)
    with pytest.raises(ValueError, match="two or more"):
        pump.balance_offset(np.zeros(1), np.zeros(1), ICP)
    with pytest.raises(ValueError, match="same offset"):
        pump.balance_offset(np.array([1e-12, 1e-12]), np.array([1e-15, 2e-15]), ICP)
    with pytest.raises(ValueError, match="not finite"):
        pump.balance_offset(np.array([1e-12, np.nan]), np.array([1e-15, 2e-15]), ICP)
    with pytest.raises(ValueError, match="positive"):
        pump.balance_offset(np.array([1e-12, 2e-12]), np.array([1e-15, 2e-15]), 0.0)


def test_balance_table(tmp_path):
    table = tmp_path / "balance.txt"
    table.write_text("point run offset_ps charge_fc\n0 0 -2.57 1.1\n0 1 -8.21 -0.65\n"
                     "1 0 -2.57 -3.17\n1 1 3.66 0.10\n2 0 -2.57 2.06\n2 1 -8.21 -0.71\n2 2 -6.0 0.2\n")
    runs = pump.read_balance(str(table))
    assert [len(runs[point]) for point in range(3)] == [2, 2, 3]
    assert runs[1][1] == pytest.approx((3.66e-12, 0.10e-15))


def test_balance_table_refuses_missing_or_garbled_runs(tmp_path):
    table = tmp_path / "balance.txt"
    table.write_text("point run offset_ps charge_fc\n0 0 -2.57 1.1\n0 1 -8.21 -0.65\n1 0 -2.57 -3.17\n")
    with pytest.raises(ValueError, match="two or more runs"):
        pump.read_balance(str(table))
    table.write_text("point run offset_ps charge_fc\n0 1 -2.57 1.1\n0 0 -8.21 -0.65\n")
    with pytest.raises(ValueError, match="out of order"):
        pump.read_balance(str(table))
    table.write_text("point run offset_ps charge_fc\n0 0 -2.57 x\n")
    with pytest.raises(ValueError, match="unreadable"):
        pump.read_balance(str(table))


def test_measured_cycles_open_before_the_edges():
    edges = 5.15e-9 + np.arange(4) * 10e-9
    bounds = pump.measured_cycles(edges)
    assert bounds == pytest.approx([23.15e-9, 33.15e-9, 43.15e-9])
    with pytest.raises(ValueError, match="only 3"):
        pump.measured_cycles(edges[:3])


# synthetic runs: ref and div edges, a pump pulse of known charge, switch gates of known overlap

def synthetic_run(offset, charge, overlap=170e-12, ripple=1e-3, drift=0.0, cycles=4, tune=0.9):
    step = 1e-12
    t = np.arange(0, (cycles + 0.45) / FREF, step)
    edges = 5.15e-9 + np.arange(cycles + 1) / FREF

    def square(start):
        phase = (t - start) % (1 / FREF)
        level = np.clip(phase / 50e-12, 0, 1) * (phase < 0.5 / FREF)
        return VDD * np.where(t >= start, level, 0.0)

    ref = square(edges[0] - 25e-12)
    div = square(edges[0] - 25e-12 + offset)
    phase = (t - edges[0]) % (1 / FREF)
    width = 200e-12
    current = np.where((t >= edges[0]) & (phase >= 100e-12) & (phase < 100e-12 + width), charge / width, 0.0)
    on = (t >= edges[0]) & (phase >= 200e-12) & (phase < 200e-12 + overlap)
    upb = np.where(on, 0.0, VDD)
    dn = np.where((t >= edges[0]) & (phase >= 190e-12) & (phase < 210e-12 + overlap), VDD, 0.0)
    tune_v = tune + ripple * np.cos(2 * np.pi * FREF * t) + drift * t
    return {"time": t, "v(ref)": ref, "v(div)": div, "v(tune)": tune_v, "i(vmeter)": current,
            "v(upb)": upb, "v(dn)": dn}


def test_balance_run_gives_the_offset_and_the_charge_per_cycle():
    data = synthetic_run(-8e-12, 1.5e-15)
    offset, charge, bounds = pump.balance_run(data["time"], data["v(ref)"], data["v(div)"], data["i(vmeter)"], VDD)
    assert offset == pytest.approx(-8e-12, abs=0.05e-12)
    assert charge == pytest.approx(1.5e-15, rel=0.01)
    assert bounds.size == pump.CYCLES + 1


def test_overlap_of_known_gate_pulses():
    data = synthetic_run(0.0, 0.0, overlap=170e-12)
    bounds = pump.measured_cycles(5.15e-9 + np.arange(5) / FREF)
    width, low, high = pump.overlap(data["time"], data["v(upb)"], data["v(dn)"], bounds, VDD)
    assert width == pytest.approx(170e-12, abs=2e-12)
    assert low == pytest.approx(0.0)
    assert high == pytest.approx(VDD)
    # up switch never on in a cycle
    upb = data["v(upb)"].copy()
    upb[(data["time"] > bounds[0]) & (data["time"] < bounds[1])] = VDD
    with pytest.raises(ValueError, match="do not pulse once"):
        pump.overlap(data["time"], upb, data["v(dn)"], bounds, VDD)


def test_ripple_of_a_known_tune_wave_without_its_drift():
    data = synthetic_run(0.0, 0.0, ripple=2e-3, drift=2e3)
    bounds = pump.measured_cycles(5.15e-9 + np.arange(5) / FREF)
    phasor = pump.ripple_phasor(data["time"], data["v(tune)"], bounds)
    assert abs(phasor) == pytest.approx(2e-3, rel=0.01)
    # 2 mV at 100 MHz with 120 MHz/V: 20 log10(120e6 * 2e-3 / 2e8) = 1.58 dB
    assert pump.spur_dbc(phasor, 120e6) == pytest.approx(20 * math.log10(120e6 * 2e-3 / 2e8), abs=0.05)
    assert pump.spur_dbc(0j, 120e6) == float("-inf")


def test_ripple_at_the_balance_offset_lies_on_the_line():
    assert pump.at_offset([-10e-12, 10e-12], [1e-3 + 1e-3j, 3e-3 - 1e-3j], 0.0) == pytest.approx(2e-3 + 0j)
    assert pump.at_offset([-10e-12, 10e-12], [1e-3, 3e-3], 20e-12) == pytest.approx(4e-3)
    with pytest.raises(ValueError):
        pump.at_offset([0.0], [1e-3], 0.0)


def test_run_seconds_from_the_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total analysis time (seconds) = 1.2\nTotal elapsed time (seconds) = 118.404 \n")
    assert pump.run_seconds(str(log)) == pytest.approx(118.404)
    log.write_text("no report\n")
    with pytest.raises(ValueError, match="no elapsed"):
        pump.run_seconds(str(log))
    with pytest.raises(ValueError, match="no such"):
        pump.run_seconds(str(tmp_path / "none.log"))


# device stress in the detector

def case_text(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def pfd_devices():
    return pump.pfd_stress_nodes(case_text("pump_stress_cells.spice"), case_text("pump_stress_charge.cir"))


STRESS_UNDERSHOOT = 0.29


def stress_table(undershoot=STRESS_UNDERSHOOT):
    """A reset of the test detector: up and dn high together, the NAND's output rb0 low while both are,
    and its inner node rn pulled below ground by undershoot once both fall."""
    t = np.linspace(0, 10e-9, 1001)
    both = (t > 2e-9) & (t < 2.2e-9)
    up = np.where((t > 1.9e-9) & (t < 2.2e-9), VDD, 0.0)
    dn = np.where(both, VDD, 0.0)
    rb0 = np.where(both, 0.0, VDD)
    rn = np.where(t >= 2.2e-9, -undershoot * np.exp(-(t - 2.2e-9) / 5e-9), 0.0)
    return {"time": t, "xpfd.rb0": rb0, "xpfd.rn": rn, "up": up, "dn": dn,
            "vdd": np.full_like(t, VDD), "vss": np.zeros_like(t)}


def write_stress(path, undershoot=STRESS_UNDERSHOOT, leave_out=None):
    table = stress_table(undershoot)
    names = [name for name in table if name != leave_out]
    np.savetxt(path, np.column_stack([table[name] for name in names]), header=" ".join(names), comments="")


def test_pfd_stress_nodes_follow_the_netlist():
    devices = pfd_devices()
    # the kit's nor2 and the capacitor are no MOS devices of the cell
    assert set(devices) == {"xmr1p", "xmr1n", "xmr2n"}
    assert devices["xmr1n"] == {"drain": "xpfd.rb0", "gate": "up", "source": "xpfd.rn"}
    assert devices["xmr2n"] == {"drain": "xpfd.rn", "gate": "dn", "source": "vss"}
    assert devices["xmr1p"]["source"] == "vdd"
    line = vco_post.save_line(devices)
    assert set(line.split()[1:]) == {f"v({node})" for node in ("xpfd.rb0", "xpfd.rn", "up", "dn", "vdd", "vss")}


def test_pfd_stress_known_answer():
    # rb0 back at 1.8 V over an inner node 0.29 V below ground: 2.09 V across xmr1n. The supply alone, half
    # or the signed value would read 1.8, 1.045 or -2.09.
    volts, name, pair = vco_post.stress(stress_table(), pfd_devices())
    assert volts == pytest.approx(1.8 + STRESS_UNDERSHOOT, abs=2e-3)
    assert (name, pair) == ("xmr1n", "drain-source")
    volts, _, _ = vco_post.stress(stress_table(undershoot=0.0), pfd_devices())
    assert volts == pytest.approx(1.8, abs=2e-3)


def test_pfd_stress_nodes_refuse_broken_netlists():
    charge = case_text("pump_stress_charge.cir")
    with pytest.raises(ValueError, match="no subcircuit pfd"):
        pump.pfd_stress_nodes(case_text("pump_stress_cells.spice").replace(" pfd ", " detector "), charge)
    with pytest.raises(ValueError, match="no xpfd"):
        pump.pfd_stress_nodes(case_text("pump_stress_cells.spice"), "* empty\n.end\n")
    with pytest.raises(ValueError, match="ports"):
        pump.pfd_stress_nodes(case_text("pump_stress_cells.spice"), charge.replace(" wide ", " "))


def test_stress_saves_go_before_the_end(tmp_path):
    circuit = tmp_path / "charge.cir"
    circuit.write_text(case_text("pump_stress_charge.cir"))
    netlist = os.path.join(CASES, "pump_stress_cells.spice")
    pump.add_stress_saves(str(circuit), netlist)
    lines = circuit.read_text().splitlines()
    assert lines[-1] == ".end"
    assert lines[-2] == vco_post.save_line(pfd_devices())
    assert lines[:-2] == case_text("pump_stress_charge.cir").splitlines()[:-1]
    circuit.write_text("* no end\nxpfd ref div enpfd up upb dn dnb wide vdd vss pfd\n")
    with pytest.raises(ValueError, match="does not end"):
        pump.add_stress_saves(str(circuit), netlist)


def test_stress_saves_from_the_command_line(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text(case_text("pump_stress_cells.spice"))
    (tmp_path / "charge.cir").write_text(case_text("pump_stress_charge.cir"))
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setattr(sys, "argv", ["pump.py", "--saves", "charge.cir"])
    pump.main()
    assert (tmp_path / "charge.cir").read_text().splitlines()[-2].startswith(".save ")
    monkeypatch.setattr(sys, "argv", ["pump.py", "--saves"])
    with pytest.raises(ValueError, match="usage"):
        pump.main()


# the post script on a whole synthetic run folder

ZEROS_PS = {0: -6.0, 1: 3.5, 2: -9.0}
SLOPE = 0.4e-3  # C/s: 0.4 fC per ps


def write_folder(folder, zeros_ps=ZEROS_PS, slope=SLOPE, kind="corner"):
    if kind == "corner":
        (folder / "gain.txt").write_text("band low_hz high_hz\n8 2.90529E+09 2.97739E+09\n6 2.95124E+09 3.0266E+09\n")
        (folder / "trim.txt").write_text("kind corner\nband 6\ncode 14\n")
    else:
        (folder / "trim.txt").write_text("kind sample\ncode 14\n")
    (folder / "run.log").write_text("Total elapsed time (seconds) = 120.0\n")
    lines = ["point run offset_ps charge_fc"]
    for point, zero in zeros_ps.items():
        for run, offset_ps in enumerate((-2.5, -2.5 - 10.0 * np.sign(zero + 2.5) or -12.5)):
            offset = offset_ps * 1e-12
            charge = slope * (offset - zero * 1e-12)
            data = synthetic_run(offset, charge, ripple=1e-4 * (1 + point))
            names = ["time", "v(ref)", "v(div)", "v(tune)", "i(vmeter)", "v(upb)", "v(dn)"]
            rows = np.column_stack([data[name] for name in names])[::4]
            np.savetxt(folder / f"balance{point}{run}.txt", rows, header=" ".join(names), comments="")
            lines.append(f"{point} {run} {offset_ps:.3f} {charge * 1e15:.5f}")
    (folder / "balance.txt").write_text("\n".join(lines) + "\n")
    (folder / "cells.spice").write_text(case_text("pump_stress_cells.spice"))
    (folder / "charge.cir").write_text(case_text("pump_stress_charge.cir"))
    for point in zeros_ps:
        for run in range(2):
            write_stress(folder / f"stress{point}{run}.txt", undershoot=STRESS_UNDERSHOOT if (point, run) == (1, 0) else 0.0)


def run_post(folder, monkeypatch, seed=""):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    printed = io.StringIO()
    with redirect_stdout(printed):
        pump.main()
    return {name: float(value) for name, value in
            (line.split(" = ") for line in printed.getvalue().splitlines() if not line.startswith("#"))}


def test_post_finds_the_known_zero_crossings_and_the_worst(tmp_path, monkeypatch):
    write_folder(tmp_path)
    figures = run_post(tmp_path, monkeypatch)
    for point, name in enumerate(pump.TUNES):
        assert figures[f"phase_error_ps_{name}"] == pytest.approx(ZEROS_PS[point], abs=0.1)
    assert figures["phase_error_ps"] == pytest.approx(-9.0, abs=0.1)
    assert figures["trim_code"] == 14
    assert figures["overlap_ps"] == pytest.approx(170, abs=2)
    # largest ripple at hi: 0.3 mV with 123.14 MHz/V
    assert figures["spur_dbc"] == pytest.approx(20 * math.log10(123.14e6 * 3e-4 / 2e8), abs=0.1)
    assert figures["bench_cpu_min"] == pytest.approx(2.0)


def test_post_gives_the_detectors_largest_device_voltage(tmp_path, monkeypatch):
    write_folder(tmp_path)
    figures = run_post(tmp_path, monkeypatch)
    assert figures["pfd_stress_v"] == pytest.approx(1.8 + STRESS_UNDERSHOOT, abs=2e-3)
    printed = io.StringIO()
    with redirect_stdout(printed):
        pump.main()
    assert "# pfd_stress_v set by xmr1n drain-source, tune mid, run 0" in printed.getvalue().splitlines()


def test_post_fails_without_the_stress_of_a_run(tmp_path, monkeypatch):
    write_folder(tmp_path)
    os.remove(tmp_path / "stress21.txt")
    with pytest.raises(ValueError, match="stress21.txt: no such table"):
        run_post(tmp_path, monkeypatch)
    write_folder(tmp_path)
    write_stress(tmp_path / "stress10.txt", leave_out="xpfd.rn")
    with pytest.raises(ValueError, match="xpfd.rn"):
        run_post(tmp_path, monkeypatch)
    write_folder(tmp_path)
    os.remove(tmp_path / "charge.cir")
    with pytest.raises(OSError):
        run_post(tmp_path, monkeypatch)


def test_post_of_a_sample_gives_the_balance_without_search_or_spur(tmp_path, monkeypatch):
    write_folder(tmp_path, kind="sample")
    figures = run_post(tmp_path, monkeypatch, seed="3")
    for point, name in enumerate(pump.TUNES):
        assert figures[f"phase_error_ps_{name}"] == pytest.approx(ZEROS_PS[point], abs=0.1)
        assert figures[f"balance_slope_ua_{name}"] == pytest.approx(SLOPE * 1e6, rel=0.02)
    assert figures["phase_error_ps"] == pytest.approx(-9.0, abs=0.1)
    assert figures["trim_code"] == 14
    assert figures["overlap_ps"] == pytest.approx(170, abs=2)
    assert not any(name.startswith(("spur", "kvco")) for name in figures)


def test_post_fails_when_the_deck_ran_another_kind(tmp_path, monkeypatch):
    (tmp_path / "trim.txt").write_text("kind sample\ncode 14\n")
    with pytest.raises(ValueError, match="ran a sample where signoff ran a corner"):
        run_post(tmp_path, monkeypatch, seed="")
    (tmp_path / "trim.txt").write_text("kind corner\nband 6\ncode 14\n")
    with pytest.raises(ValueError, match="ran a corner where signoff ran a sample"):
        run_post(tmp_path, monkeypatch, seed="3")
    monkeypatch.delenv("SIGNOFF_SEED")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(ValueError, match="not set"):
        pump.main()


def test_post_of_a_sample_fails_on_a_garbled_trim_file_or_a_missing_run(tmp_path, monkeypatch):
    (tmp_path / "trim.txt").write_text("kind sample\ncode 1 4\n")
    with pytest.raises(ValueError, match="unreadable"):
        run_post(tmp_path, monkeypatch, seed="3")
    os.remove(tmp_path / "trim.txt")
    with pytest.raises(ValueError, match="no such file"):
        run_post(tmp_path, monkeypatch, seed="3")
    write_folder(tmp_path, kind="sample")
    os.remove(tmp_path / "balance21.txt")
    with pytest.raises(ValueError, match="no such table"):
        run_post(tmp_path, monkeypatch, seed="3")


def test_post_worst_in_the_other_order(tmp_path, monkeypatch):
    write_folder(tmp_path, zeros_ps={0: 9.0, 1: -3.5, 2: 6.0})
    assert run_post(tmp_path, monkeypatch)["phase_error_ps"] == pytest.approx(9.0, abs=0.1)


def test_post_fails_on_a_swapped_sign_or_a_missing_run(tmp_path, monkeypatch):
    write_folder(tmp_path, slope=-SLOPE)
    with pytest.raises(ValueError, match="not near the pump"):
        run_post(tmp_path, monkeypatch)
    write_folder(tmp_path)
    os.remove(tmp_path / "balance11.txt")
    with pytest.raises(ValueError, match="no such table"):
        run_post(tmp_path, monkeypatch)


def test_post_fails_when_the_deck_and_its_tables_disagree(tmp_path, monkeypatch):
    write_folder(tmp_path)
    text = (tmp_path / "balance.txt").read_text().splitlines()
    point, run, offset, charge = text[1].split()
    text[1] = f"{point} {run} {offset} {float(charge) + 1.0:.5f}"
    (tmp_path / "balance.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError, match="from its table"):
        run_post(tmp_path, monkeypatch)


def test_third_edge_offset_reads_the_third_edge_only():
    data = synthetic_run(-8e-12, 1.5e-15)
    t = data["time"]
    # div's third edge 3 ps later than the rest, ref untouched
    third = 5.15e-9 - 25e-12 + 2 / FREF
    late = pump.third_edge_offset(t, data["v(ref)"], np.where(t >= third - 20e-12, np.interp(t - 3e-12, t, data["v(div)"]),
                                                               data["v(div)"]), VDD)
    assert pump.third_edge_offset(t, data["v(ref)"], data["v(div)"], VDD) == pytest.approx(-8e-12, abs=0.05e-12)
    assert late == pytest.approx(-5e-12, abs=0.05e-12)
    assert pump.third_edge_offset(t, data["v(div)"], data["v(ref)"], VDD) == pytest.approx(8e-12, abs=0.05e-12)


def test_third_edge_offset_needs_three_edges():
    data = synthetic_run(-8e-12, 1.5e-15, cycles=1)
    with pytest.raises(ValueError):
        pump.third_edge_offset(data["time"], data["v(ref)"], data["v(div)"], VDD)
