"""Waveform measurements shared by the benches."""

import os
import re
import resource
import subprocess

import numpy as np


def header_vdd(header):
    """The supply that the corner's header sets."""
    with open(header) as handle:
        found = re.findall(r"(?im)^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)", handle.read())
    if not found:
        raise ValueError(f"{header}: sets no vdd parameter")
    return float(found[-1])


def child_cpu_seconds():
    """CPU time of the finished child processes (the ngspice runs) so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def cell_library_include(header):
    """An .include of the kit's standard-cell library, or None where the corner's header holds it already."""
    with open(header) as handle:
        if "sky130_fd_sc_hd.spice" in handle.read():
            return None
    library = f'{os.environ.get("PDK_ROOT", "/opt/pdk")}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice'
    return f'.include "{library}"'


def defined_cells(netlist):
    with open(netlist) as handle:
        return subcircuit_names(handle.read())


def bench_netlist(folder):
    """The cells that a deck ran: signoff's netlist where it names one, else the run folder's own."""
    return os.environ.get("SIGNOFF_NETLIST") or os.path.join(folder, "cells.spice")


def netlist_origin(netlist, cells):
    """One line naming which of the cells come from a layout's extraction and which from their schematics,
    read from the comment that the sign-off writes before each cell of the netlist it hands a bench."""
    with open(netlist) as handle:
        text = handle.read()
    defined = subcircuit_names(text)
    missing = [cell for cell in cells if cell.lower() not in defined]
    if missing:
        raise ValueError(f"{netlist}: no subcircuit {', '.join(missing)}")
    extracted = {name.lower() for name in re.findall(r"(?im)^\*\s*(\S+), extracted by ", text)}
    drawn = [cell for cell in cells if cell.lower() in extracted]
    others = [cell for cell in cells if cell.lower() not in extracted]
    parts = []
    if drawn:
        parts.append(f"{', '.join(drawn)} extracted from the layout")
    if others:
        parts.append(f"{', '.join(others)} from the schematic")
    return "netlists: " + "; ".join(parts)


# netlist reading

def spice_lines(text):
    """Logical lines of a netlist in lower case: continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("a netlist continues a line that is not there")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit_names(text):
    """Names of the subcircuits that a netlist defines, in lower case."""
    return {words[1] for words in map(str.split, spice_lines(text)) if words[0] == ".subckt" and len(words) > 1}


def subcircuit(text, name):
    """Ports and body lines of one .subckt, as logical lines in lower case."""
    name = name.lower()
    lines = spice_lines(text)
    for start, line in enumerate(lines):
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            ports = [word for word in words[2:] if "=" not in word]
            for end in range(start + 1, len(lines)):
                if lines[end].split()[0] == ".ends":
                    return ports, lines[start + 1:end]
            raise ValueError(f"subcircuit {name} has no .ends")
    raise ValueError(f"the netlist defines no subcircuit {name}")


def subcircuit_text(text, name):
    """One .subckt as written, from its .subckt line to the end of its .ends line."""
    found = re.search(rf"(?ims)^[ \t]*\.subckt[ \t]+{re.escape(name)}\s.*?^[ \t]*\.ends\b[^\n]*", text)
    if not found:
        raise ValueError(f"the netlist defines no subcircuit {name}")
    return found.group(0)


def device(line):
    """Name, nodes and parameters of one device line. The nodes are the words ahead of the first
    name=value, so an instance's model or cell comes last among them."""
    line = re.sub(r"\{[^}]*\}", lambda braces: braces.group(0).replace(" ", ""), line)
    words = re.sub(r"\s*=\s*", "=", line.strip()).split()
    if not words or words[0].startswith((".", "+", "*")):
        raise ValueError(f"not a device line: {line!r}")
    nodes = [word for word in words[1:] if "=" not in word]
    parameters = [word.split("=", 1) for word in words[1:] if "=" in word]
    if not nodes or words[1:len(nodes) + 1] != nodes or any(not key or not value for key, value in parameters):
        raise ValueError(f"garbled device line: {line!r}")
    return words[0], nodes, dict(parameters)


def devices(lines):
    """device() of every line that is not a dot line (.param, .include, ...)."""
    return [device(line) for line in lines if not line.startswith(".")]


# Divider start, in units of vdd: each flop's first-stage node, second-stage node and output. The
# dynamic nodes float at DC, and at the cold corners the operating point had no solution to find, so
# every deck with a divider holds this state. Each level holds with its flop's clock at the DC level:
# the second cell clocked low with a = 1, the other cells and the window flops clocked high with a = 0
# and div high.
DIVIDER_START = {
    "a1_x": 0, "a1_y": 1, "a1": 1,
    "b1_x": 0, "b1_y": 1, "b1n": 1,
    "m1_x": 1, "m1_y": 1, "m1n": 1,
    "a2_x": 0, "a2_y": 1, "a2": 0,
    "b2_x": 1, "b2_y": 0, "b2n": 1,
    "m2_x": 1, "m2_y": 0, "m2n": 1,
    "a3_x": 0, "a3_y": 1, "a3": 0,
    "b3_x": 1, "b3_y": 0, "b3n": 1,
    "m3_x": 1, "m3_y": 0, "m3n": 1,
    "wd_x": 1, "wd_y": 0, "wd": 1,
    "wo_x": 0, "wo_y": 1, "wo": 0,
}


def divider_start_lines(instance, vdd="{vdd}"):
    """.ic lines holding the divider start on one instance, a flop a line. vdd is a number or a deck
    expression such as {vdd}."""
    if isinstance(vdd, str):
        high, low = vdd, "0"
    else:
        high, low = f"{vdd:.4f}", f"{0:.4f}"
    nodes = list(DIVIDER_START.items())
    return [".ic " + " ".join(f"v({instance}.{node})={high if level else low}" for node, level in nodes[first:first + 3])
            for first in range(0, len(nodes), 3)]


# res_high_po of the kit at its typical values: one head and the body, with the model's width and
# length offsets
HEAD_OHM_UM = 345.8312
SHEET_OHM = 325.0


def res_high_po_ohms(width, length):
    effective = width - 0.001
    return HEAD_OHM_UM / (effective + 0.1558) + SHEET_OHM * (length + 0.247) / effective


def varactor_taps(netlist_text):
    """Bias of each varactor group (vb0, vb1, ...) as a share of vdd, from the oscillator's ladder
    xlad0, xlad1, ... between vdd and vss at the typical sheet values."""
    _, body = subcircuit(netlist_text, "vco")
    ladder = []
    for name, nodes, parameters in devices(body):
        if not name.startswith("xlad"):
            continue
        if len(nodes) != 4 or nodes[3] != "sky130_fd_pr__res_high_po":
            raise ValueError(f"varactor_taps: {name} is not a kit res_high_po")
        try:
            ohms = res_high_po_ohms(float(parameters["w"]), float(parameters["l"]))
        except (KeyError, ValueError):
            raise ValueError(f"varactor_taps: {name} has no plain w and l") from None
        ladder.append((nodes[0], nodes[1], ohms))
    if not ladder:
        raise ValueError("varactor_taps: the vco cell has no ladder xlad")

    # walk down from vdd
    node, drops, left = "vdd", [], list(ladder)
    while node != "vss":
        step = [resistor for resistor in left if node in resistor[:2]]
        if len(step) != 1:
            raise ValueError(f"varactor_taps: the ladder does not run from vdd to vss (at {node})")
        left.remove(step[0])
        top, bottom, ohms = step[0]
        node = bottom if node == top else top
        drops.append((node, ohms))
    if left:
        raise ValueError(f"varactor_taps: {len(left)} ladder resistors off the chain from vdd to vss")
    total = sum(ohms for _, ohms in drops)
    shares, below = {}, total
    for tap, ohms in drops[:-1]:
        below -= ohms
        shares[tap] = below / total
    names = [f"vb{group}" for group in range(len(shares))]
    if sorted(shares) != sorted(names):
        raise ValueError(f"varactor_taps: the ladder's taps are {', '.join(shares)}, not vb0 to vb{len(shares) - 1}")
    return tuple(shares[name] for name in names)


def wire_loads(nets):
    """The top level's estimated wire loads on the given nets, to ground."""
    lines = []
    with open(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "circuits", "pll.spice")) as handle:
        _, body = subcircuit(handle.read(), "pll")
    for name, nodes, _ in devices(body):
        if len(nodes) == 3 and name.startswith("cw_") and nodes[0] in nets:
            lines.append(f"{name} {nodes[0]} 0 {nodes[2]}")
    missing = set(nets) - {line.split()[1] for line in lines}
    if missing:
        raise ValueError(f"pll.spice gives no wire load for {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def read_table(path):
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such table")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header or not rows:
        raise ValueError(f"{path}: empty table")
    if any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path}: rows do not match the {len(header)} names of its header")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable number ({error})") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: holds a value that is not finite")
    return {name: data[:, column] for column, name in enumerate(header)}


def crossings(t, v, level, edge, none_ok=False):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise ValueError("crossings: time and value must be equal arrays of two or more points")
    above = v > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"crossings: edge must be 'rise' or 'fall', not {edge!r}")
    if index.size == 0 and not none_ok:
        raise ValueError(f"crossings: no {edge} through {level}")

    # linear interpolation between the two samples
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def cumulative_charge(t, current):
    """Running integral of a current over time by trapezoids, zero at the first sample."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.shape != current.shape or t.ndim != 1 or t.size < 2:
        raise ValueError("cumulative_charge: time and current must be equal arrays of two or more points")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(current)):
        raise ValueError("cumulative_charge: a time or current is not finite")
    if np.any(np.diff(t) < 0):
        raise ValueError("cumulative_charge: time runs backwards")
    return np.concatenate(([0.0], np.cumsum(np.diff(t) * (current[1:] + current[:-1]) / 2)))


def _window(times, t_start, t_stop):
    keep = np.ones(times.shape, dtype=bool)
    if t_start is not None:
        keep &= times >= t_start
    if t_stop is not None:
        keep &= times <= t_stop
    return times[keep]


def frequency(t, v, level, t_start=None, t_stop=None):
    edges = _window(crossings(t, v, level, "rise"), t_start, t_stop)
    if edges.size < 2:
        raise ValueError("frequency: fewer than two rising edges in the window")
    return (edges.size - 1) / (edges[-1] - edges[0])


def edge_offsets(ref_times, div_times):
    ref_times = np.asarray(ref_times, dtype=float)
    div_times = np.asarray(div_times, dtype=float)
    if ref_times.size == 0 or div_times.size == 0:
        raise ValueError("edge_offsets: an edge list is empty")
    position = np.clip(np.searchsorted(div_times, ref_times), 1, div_times.size - 1) if div_times.size > 1 \
        else np.zeros(ref_times.size, dtype=int)
    if div_times.size == 1:
        return div_times[0] - ref_times
    before = div_times[position - 1] - ref_times
    after = div_times[position] - ref_times
    return np.where(np.abs(before) <= np.abs(after), before, after)


def follow_misses(osc_times, out_times, start, stop):
    """Oscillator cycles between start and stop that are not followed by exactly one output edge,
    and the number of cycles checked. The buffer's delay can be any part of a period, so each
    cycle's slot is centred on the output edges' mean lag within their cycles, and no slot border
    falls where the edges sit."""
    osc_times = np.asarray(osc_times, dtype=float)
    out_times = np.asarray(out_times, dtype=float)
    if not stop > start:
        raise ValueError("follow_misses: the window is empty")
    if not (np.all(np.isfinite(osc_times)) and np.all(np.isfinite(out_times))):
        raise ValueError("follow_misses: an edge time is not finite")
    if np.any(np.diff(osc_times) <= 0) or np.any(np.diff(out_times) < 0):
        raise ValueError("follow_misses: edge times are out of order")
    osc = osc_times[(osc_times >= start) & (osc_times <= stop)]
    if osc.size < 3:
        raise ValueError(f"follow_misses: {osc.size} oscillator edges in the window, too few for a cycle")
    periods = np.diff(osc)

    # mean lag of the output edges, as a fraction of their own cycle
    inside = out_times[(out_times >= osc[0]) & (out_times < osc[-1])]
    cycle = np.searchsorted(osc, inside, side="right") - 1
    fraction = (inside - osc[cycle]) / periods[cycle]
    lag = np.angle(np.mean(np.exp(2j * np.pi * fraction))) / (2 * np.pi) if inside.size else 0.0

    # slots half a period either side of the lag, one per cycle
    borders = osc[:-1] + (lag + 0.5) % 1.0 * periods
    counts = np.diff(np.searchsorted(out_times, borders, side="left"))
    return int(np.count_nonzero(counts != 1)), int(counts.size)


def clock_misses(table, clock, positive, negative, level, start, stop, least):
    """follow_misses of a clock's rising edges through level against a differential oscillator's
    rising zero crossings, from a run's table. A window with fewer than `least` cycles fails."""
    for name in ("time", clock, positive, negative):
        if name not in table:
            raise ValueError(f"clock_misses: no column {name}")
    times = table["time"]
    osc_times = crossings(times, np.asarray(table[positive]) - np.asarray(table[negative]), 0.0, "rise")
    out_times = crossings(times, table[clock], level, "rise", none_ok=True)
    misses, cycles = follow_misses(osc_times, out_times, start, stop)
    if cycles < least:
        raise ValueError(f"clock_misses: {cycles} oscillator cycles in the window, fewer than {least}")
    return misses, cycles


def spur_dbc(t, v, fref, kvco_hz_per_v, t_start, t_stop):
    """Reference spur from the ripple on the control voltage (narrow-band FM)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise ValueError("spur_dbc: time and value must be equal arrays of two or more points")
    periods = int(np.floor((t_stop - t_start) * fref + 1e-9))
    if periods < 1 or t_start < t[0] or t_start + periods / fref > t[-1] * (1 + 1e-12):
        raise ValueError("spur_dbc: the window holds no whole reference period of data")
    stop = t_start + periods / fref

    # resample evenly, then take the fref component over whole periods
    points = 256 * periods
    grid = t_start + np.arange(points) * (stop - t_start) / points
    samples = np.interp(grid, t, v)
    phase = 2 * np.pi * fref * (grid - t_start)
    component = 2 * np.mean(samples * np.exp(-1j * phase))
    amplitude = abs(component)
    if amplitude == 0:
        return float("-inf")
    return 20 * np.log10(kvco_hz_per_v * amplitude / (2 * fref))


_ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|could not find a valid modelname|unknown subckt|"
                         r"no such vector|timestep too small|simulation\(s\) aborted|measure .*failed",
                         re.IGNORECASE | re.MULTILINE)


def write_spiceinit(workdir):
    """ngspice's start-up file for our own runs in workdir: one thread, HSPICE model syntax."""
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ngbehavior=hsa\n")


def ngspice_error(text):
    """The first match in ngspice's output of a line that reports an error, or None."""
    return _ERROR_LINE.search(text)


def run_ngspice(deck_text, workdir, name, outputs=()):
    os.makedirs(workdir, exist_ok=True)
    deck = os.path.join(workdir, f"{name}.sp")
    log = os.path.join(workdir, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(deck_text)
    write_spiceinit(workdir)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    with open(log, "w") as handle:
        handle.write(text)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice {deck} exited {result.returncode}; see {log}")
    found = ngspice_error(text)
    if found:
        raise RuntimeError(f"ngspice {deck}: '{found.group(0).strip()}'; see {log}")
    for output in outputs:
        if not os.path.isfile(os.path.join(workdir, output)):
            raise RuntimeError(f"ngspice {deck} wrote no {output}; see {log}")
    return text
