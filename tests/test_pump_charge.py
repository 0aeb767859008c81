import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import pump  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "pump_charge.sh")
CASES = os.path.join(ROOT, "tests", "cases")


def charge_circuit(folder, run=None, cells=None):
    """Runs the script in folder on the given run.sp and cells.spice text (the test cases by default)."""
    with open(os.path.join(CASES, "pump_charge_run.sp")) as handle:
        run = handle.read() if run is None else run
    with open(os.path.join(CASES, "pump_charge_cells.spice")) as handle:
        cells = handle.read() if cells is None else cells
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(run)
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write(cells)
    return subprocess.run(["sh", SCRIPT, "charge.cir"], cwd=folder, capture_output=True, text=True)


def netlist(folder):
    with open(os.path.join(folder, "charge.cir")) as handle:
        return handle.read().splitlines()


def test_oscillator_left_out(tmp_path):
    assert charge_circuit(tmp_path).returncode == 0
    names = [line.split()[0].lower() for line in netlist(tmp_path) if line.strip()]
    for gone in ("xvco", "xcoil", "vtunevco", "rtunevco", "ikickp", "cw_outp", ".nodeset", ".control", "tran"):
        assert gone not in names
    for kept in ("xbias", "xpump", "cw_ivco", ".options", "vdd"):
        assert kept in names
    # a continuation of a dropped element goes with it
    assert not any(line.startswith("+") for line in netlist(tmp_path))


def test_subcircuit_ports_untouched(tmp_path):
    charge_circuit(tmp_path)
    lines = netlist(tmp_path)
    start = lines.index(".subckt coil outp outn ct")
    assert lines[start + 1:start + 4] == ["lp outp ct 1n", "cp outp 0 60f", ".ends coil"]


def test_tail_diode_of_the_vco_comes_last(tmp_path):
    charge_circuit(tmp_path)
    lines = netlist(tmp_path)
    diode = "xivco ivco ivco vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 m=2"
    assert lines.count(diode) == 1
    last_element = max(index for index, line in enumerate(lines) if line[:1].isalpha())
    assert lines[last_element] == diode
    assert lines[-2:] == [".param vdd=1.8", ".end"]


def test_no_vco_diode_fails(tmp_path):
    result = charge_circuit(tmp_path, cells=".subckt vco tune en ibias vss\n.ends vco\n")
    assert result.returncode != 0 and "xdiode" in result.stderr
    assert not os.path.exists(tmp_path / "charge.cir")


def test_no_oscillator_fails(tmp_path):
    with open(os.path.join(CASES, "pump_charge_run.sp")) as handle:
        run = "".join(line for line in handle if "outp" not in line and "tunevco" not in line)
    result = charge_circuit(tmp_path, run=run)
    assert result.returncode != 0 and "no oscillator" in result.stderr


def test_no_control_section_fails(tmp_path):
    with open(os.path.join(CASES, "pump_charge_run.sp")) as handle:
        run = "".join(line for line in handle if not line.startswith((".control", "tran", ".endc")))
    result = charge_circuit(tmp_path, run=run)
    assert result.returncode != 0 and "control" in result.stderr


def test_missing_run_deck_fails(tmp_path):
    with open(tmp_path / "cells.spice", "w") as handle:
        handle.write(".subckt vco\nxdiode ibias ibias vss vss n w=1 l=1\n.ends\n")
    result = subprocess.run(["sh", SCRIPT, "charge.cir"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0
    assert not os.path.exists(tmp_path / "charge.cir")


def test_tail_diode_line_known_answer():
    with open(os.path.join(CASES, "pump_charge_cells.spice")) as handle:
        assert pump.tail_diode(handle.read()) == "xivco ivco ivco vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 m=2"
    continued = ".subckt vco ibias vss\nxdiode ibias ibias vss vss nfet w=2\n+ l=1\n.ends\n"
    assert pump.tail_diode(continued) == "xivco ivco ivco vss vss nfet w=2 l=1"
    with pytest.raises(ValueError, match="xdiode"):
        pump.tail_diode(".subckt vco ibias vss\n.ends\n")
    with pytest.raises(ValueError, match="no subcircuit vco"):
        pump.tail_diode(".subckt bias ibias vss\nxdiode ibias ibias vss vss nfet\n.ends\n")
