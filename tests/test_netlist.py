import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import loop  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402

NETLIST = """* two cells
.SUBCKT Stage in out vdd vss
XM1 out in vss vss sky130_fd_pr__nfet_01v8 w=2
+ l=0.15 $ pull-down
xm2 out in vdd vdd sky130_fd_pr__pfet_01v8 w = 4 l=0.15 ; pull-up
* a comment between lines
cw out vss 3f
.ends Stage
.subckt stage_pair a b vdd vss
x1 a mid vdd vss stage
x2 mid b vdd vss stage
.ends
"""


def read(*parts):
    with open(os.path.join(ROOT, *parts)) as handle:
        return handle.read()


# netlist reading

def test_spice_lines_join_continuations_and_drop_comments():
    lines = measure.spice_lines(NETLIST)
    assert lines[1] == "xm1 out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15"
    assert lines[2] == "xm2 out in vdd vdd sky130_fd_pr__pfet_01v8 w = 4 l=0.15"
    assert not any(line.startswith("*") for line in lines)
    with pytest.raises(ValueError, match="continues"):
        measure.spice_lines("+ w=1\nr1 a b 1k\n")


def test_subcircuit_ports_and_body():
    ports, body = measure.subcircuit(NETLIST, "STAGE")
    assert ports == ["in", "out", "vdd", "vss"]
    assert [line.split()[0] for line in body] == ["xm1", "xm2", "cw"]
    ports, body = measure.subcircuit(NETLIST, "stage_pair")
    assert ports == ["a", "b", "vdd", "vss"] and len(body) == 2


def test_subcircuit_missing_or_unended_fails():
    with pytest.raises(ValueError, match="no subcircuit nokit_vco"):
        measure.subcircuit(NETLIST, "nokit_vco")
    with pytest.raises(ValueError, match="no .ends"):
        measure.subcircuit(".subckt vco a b\nr1 a b 1k\n", "vco")


def test_subcircuit_names():
    assert measure.subcircuit_names(NETLIST) == {"stage", "stage_pair"}
    assert measure.subcircuit_names("r1 a b 1k\n") == set()


def test_subcircuit_text_keeps_the_cell_as_written():
    text = measure.subcircuit_text(NETLIST, "stage")
    assert text.startswith(".SUBCKT Stage in out")
    assert text.endswith(".ends Stage")
    assert "+ l=0.15 $ pull-down" in text and "stage_pair" not in text
    assert measure.subcircuit_text(NETLIST, "stage_pair").splitlines()[-1] == ".ends"
    with pytest.raises(ValueError, match="no subcircuit stag"):
        measure.subcircuit_text(NETLIST, "stag")


def test_device_names_nodes_and_parameters():
    assert measure.device("xm2 out in vdd vdd sky130_fd_pr__pfet_01v8 w = 4 l=0.15") == \
        ("xm2", ["out", "in", "vdd", "vdd", "sky130_fd_pr__pfet_01v8"], {"w": "4", "l": "0.15"})
    assert measure.device("xr1 a b vss sky130_fd_pr__res_high_po w=1.41 l={ 2 * unit }")[2] == \
        {"w": "1.41", "l": "{2*unit}"}
    assert measure.device("cw out vss 3f") == ("cw", ["out", "vss", "3f"], {})


@pytest.mark.parametrize("line", ["", ".param w=1", "+ l=1", "xr1", "xr1 a w=1 b", "xr1 a b w="])
def test_garbled_device_line_fails(line):
    with pytest.raises(ValueError):
        measure.device(line)


def test_devices_pass_over_dot_lines():
    found = measure.devices([".param w=1", "r1 a b 1k", ".include x.spice", "c1 b 0 1p"])
    assert [name for name, _, _ in found] == ["r1", "c1"]


def test_defined_cells_of_a_file(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    assert measure.defined_cells(str(netlist)) == {"stage", "stage_pair"}


# divider start

def ic_terms(text, instance):
    """{node: value} of every .ic term on one instance's nodes in a deck."""
    terms = {}
    for line in measure.spice_lines(text):
        if line.split()[0] != ".ic":
            continue
        for node, value in re.findall(r"v\(([^)]+)\)\s*=\s*(\S+)", line):
            if node.startswith(instance + "."):
                terms[node[len(instance) + 1:]] = value
    return terms


def expected_start(high="{vdd}", low="0"):
    return {node: high if level else low for node, level in measure.DIVIDER_START.items()}


def test_divider_start_known_levels():
    start = measure.DIVIDER_START
    assert len(start) == 33 and set(start.values()) == {0, 1}
    assert (start["a1"], start["b1n"], start["m1n"]) == (1, 1, 1)
    assert (start["a2_x"], start["a2_y"], start["a2"]) == (0, 1, 0)
    assert (start["wd"], start["wo"]) == (1, 0)


def test_divider_start_lines_a_flop_a_line():
    lines = measure.divider_start_lines("xmmd")
    assert len(lines) == 11 and all(line.startswith(".ic ") for line in lines)
    assert lines[0] == ".ic v(xmmd.a1_x)=0 v(xmmd.a1_y)={vdd} v(xmmd.a1)={vdd}"
    assert ic_terms("\n".join(lines), "xmmd") == expected_start()
    numeric = measure.divider_start_lines("xpll.xmmd", 1.8)
    assert numeric[-1] == ".ic v(xpll.xmmd.wo_x)=0.0000 v(xpll.xmmd.wo_y)=1.8000 v(xpll.xmmd.wo)=0.0000"
    assert ic_terms("\n".join(numeric), "xpll.xmmd") == expected_start("1.8000", "0.0000")


@pytest.mark.parametrize("deck, instances", [("divider.sp", ["xdut_a", "xdut_b"]),
                                             ("mmd_alone.sp", ["xdut_a", "xdut_b"]),
                                             ("pumpdac.sp", ["xmmd"]),
                                             ("vco.sp", ["xmmd"])])
def test_decks_hold_the_divider_start(deck, instances):
    text = read("benches", deck)
    for instance in instances:
        assert ic_terms(text, instance) == expected_start(), f"{deck}: {instance}"


def test_a_deck_with_another_start_is_caught():
    text = "\n".join(measure.divider_start_lines("xmmd")).replace("v(xmmd.a1)={vdd}", "v(xmmd.a1)=0")
    assert ic_terms(text, "xmmd") != expected_start()
    assert ic_terms("\n".join(measure.divider_start_lines("xmmd")[1:]), "xmmd") != expected_start()


def test_python_decks_hold_the_divider_start(tmp_path):
    bench = {"vdd": 1.8, "header": "h.spice", "netlist": "n.spice", "filter_nodes": ["cz"]}
    deck = loop.transistor_deck(bench, 6, 14, {"cp": 0.9, "tune": 0.91, "cz": 0.92}, 1.0, 20e-9, "integer", "/tmp")
    assert ic_terms(deck, "xpll.xmmd") == expected_start("1.8000", "0.0000")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    assert ic_terms(model.dwin_deck(str(header), "cells.spice", 20e-9), "xmmd") == expected_start()


# varactor taps

def ladder(*lengths, taps=None):
    nodes = ["vdd"] + (taps or [f"vb{index}" for index in reversed(range(len(lengths) - 1))]) + ["vss"]
    lines = [f"xlad{index} {nodes[index]} {nodes[index + 1]} vss sky130_fd_pr__res_high_po w=1.41 l={length}"
             for index, length in enumerate(lengths)]
    return ".subckt vco tune vdd vss\n" + "\n".join(lines) + "\nxrb0 gp0 vb0 vss sky130_fd_pr__res_high_po w=0.35 l=8\n.ends\n"


def test_res_high_po_values_of_the_ladder():
    # the ladder's own notes: 1 kohm at 3.13 um and 4.5 kohm at 18.3 um, 1.41 um wide
    assert measure.res_high_po_ohms(1.41, 3.13) == pytest.approx(1000, abs=5)
    assert measure.res_high_po_ohms(1.41, 18.3) == pytest.approx(4500, abs=10)


def test_taps_of_an_even_ladder():
    assert measure.varactor_taps(ladder(5, 5, 5)) == pytest.approx((1 / 3, 2 / 3))


def test_taps_follow_the_longer_resistor_either_way():
    low, = measure.varactor_taps(ladder(5, 15))
    high, = measure.varactor_taps(ladder(15, 5))
    assert low > 0.5 > high
    assert low == pytest.approx(1 - high)
    bottom = measure.res_high_po_ohms(1.41, 15)
    assert low == pytest.approx(bottom / (bottom + measure.res_high_po_ohms(1.41, 5)))


def test_taps_of_the_oscillator_cell():
    taps = measure.varactor_taps(read("circuits", "vco.spice"))
    assert taps == pytest.approx((0.45, 0.6, 0.75, 0.9), abs=1e-3)


@pytest.mark.parametrize("netlist, message", [
    (".subckt bias vdd vss\n.ends\n", "no subcircuit vco"),
    (".subckt vco vdd vss\nr1 vdd vss 1k\n.ends\n", "no ladder"),
    (ladder(5, 5).replace("xlad1 vb0 vss", "xlad1 vb0 open"), "does not run"),
    (ladder(5, 5).replace("l=5\nxlad1", "l=five\nxlad1"), "plain w and l"),
    (ladder(5, 5).replace("xlad1 vb0 vss vss sky130_fd_pr__res_high_po", "xlad1 vb0 vss vss sky130_fd_pr__res_xhigh_po"),
     "not a kit res_high_po"),
    (ladder(5, 5, taps=["tap"]), "not vb0"),
    (ladder(5, 5).replace(".ends", "xlad9 vdd vss2 vss sky130_fd_pr__res_high_po w=1.41 l=5\n.ends"), "does not run"),
    (ladder(5, 5).replace(".ends", "xlad9 x y vss sky130_fd_pr__res_high_po w=1.41 l=5\n.ends"), "off the chain"),
])
def test_broken_ladders_fail(netlist, message):
    with pytest.raises(ValueError, match=message):
        measure.varactor_taps(netlist)


def gate_shares(text, command):
    """{group: share of vdd} of the varactor gates that a deck sets with .ic or .nodeset."""
    shares = {}
    for line in measure.spice_lines(text):
        if line.split()[0] == command:
            for side, group, share in re.findall(r"v\(xdut\.g([pn])(\d)\)=\{([0-9.]+)\*vdd\}", line):
                shares.setdefault(int(group), set()).add(float(share))
    return shares


@pytest.mark.parametrize("deck, command", [("vco.sp", ".ic"), ("vco_bands.cir", ".nodeset")])
def test_decks_start_the_varactor_gates_at_the_cell_taps(deck, command):
    taps = measure.varactor_taps(read("circuits", "vco.spice"))
    shares = gate_shares(read("benches", deck), command)
    assert sorted(shares) == list(range(len(taps)))
    for group, tap in enumerate(taps):
        assert len(shares[group]) == 1 and shares[group].pop() == pytest.approx(tap, abs=1e-3), f"{deck}: group {group}"
