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
        return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", handle.read())}


def bench_netlist(folder):
    """The cells that a deck ran: signoff's netlist where it names one, else the run folder's own."""
    return os.environ.get("SIGNOFF_NETLIST") or os.path.join(folder, "cells.spice")


def netlist_origin(netlist, cells):
    """One line naming which of the cells come from a layout's extraction and which from their schematics,
    read from the comment that the sign-off writes before each cell of the netlist it hands a bench."""
    with open(netlist) as handle:
        text = handle.read()
    defined = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}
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


def wire_loads(nets):
    """The top level's estimated wire loads on the given nets, to ground."""
    lines = []
    with open(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "circuits", "pll.spice")) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 4 and words[0].lower().startswith("cw_") and words[1] in nets:
                lines.append(f"{words[0]} {words[1]} 0 {words[3]}")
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
