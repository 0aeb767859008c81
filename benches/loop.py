"""Closed loop at one corner: settling run with a behavioural oscillator and divider, then every block on transistors."""

import math
import os
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from behavioural import vcodiv_model  # noqa: E402
from behavioural_fraction import vcodiv_fraction_model  # noqa: E402
from measure import (child_cpu_seconds, clock_misses, crossings, edge_offsets, netlist_origin, ngspice_error, read_table,  # noqa: E402
                     run_ngspice, wire_loads, write_spiceinit)
import measure  # noqa: E402
import model  # noqa: E402
import vco  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

FREF = 100e6
PERIOD = 1 / FREF
R1 = 7e3
C1_FARADS = 48e-12
C2_FARADS = 1.5e-12
UNIT_CURRENT = 33e-6
TARGET_BANDWIDTH = 2.1e6
INTEGER_MODULUS = 30
FRACTION_WORD = 1008
PATTERN = 64
FRACTION_RATIO = 29 + FRACTION_WORD / 1024
# Reference cycles of the fractional transistor run ahead of the pattern it measures. The run starts
# on the settling run's offsets and moves to the transistor loop's own balance within about 15 cycles.
LEAD_CYCLES = 6

# The modulator's reset and run synchronisers take the first four falls of its clock.
SYNC_EDGES = 4

# Settled: the mean offset over a window (20 cycles, or one modulator pattern) moves by less
# than this from the window before. The behavioural divider's edges carry a few ps of step noise.
SETTLED_PS = 5

# ngspice's solver: KLU is the faster, but at ss_cold it once lost a closed transistor run at one of
# its stops (the kit varactor's cosh out of range, then the time step too small) where the default
# solver ran through. transistor_loop() repeats such a run once with the default solver.
SOLVER = "klu"
SOLVER_FAILURES = ("out of range", "timestep too small")

# The settling runs' time step, and the run that finds the behavioural divider's first edge: two
# reference periods hold it at any corner.
SETTLING_STEP = 100e-12
PROBE_SPAN = 2 * PERIOD

CONTROLS = ["en", "en_detect", "hold", "vsel0", "vsel1", "b0", "b1", "b2", "b3", "t0", "t1", "t2", "t3", "t4",
            "r0", "r1", "r2", "r3", "p0", "p1", "p2", "p3"]
PLL_PORTS = ["ref", "clk_out", "div", "wide", "low", "high"] + CONTROLS + ["vdd", "vss"]


class BenchError(RuntimeError):
    pass


# Measurements

def pick_band(curves, tunes, target_hz):
    """Band and tune voltage for target_hz, preferring the band whose tune sits nearest the middle."""
    tunes = np.asarray(tunes, dtype=float)
    if not curves:
        raise ValueError("pick_band: no oscillator curves")
    middle = 0.5 * (tunes[0] + tunes[-1])
    best = None
    for band, freqs in sorted(curves.items()):
        freqs = np.asarray(freqs, dtype=float)
        if freqs.shape != tunes.shape:
            raise ValueError(f"pick_band: band {band} has {freqs.size} points for {tunes.size} tune voltages")
        if np.any(np.diff(freqs) <= 0):
            raise ValueError(f"pick_band: band {band} does not rise with tune")
        if not freqs[0] <= target_hz <= freqs[-1]:
            continue
        tune = float(np.interp(target_hz, freqs, tunes))
        if best is None or abs(tune - middle) < abs(best[1] - middle):
            best = (band, tune)
    if best is None:
        raise ValueError(f"pick_band: no band reaches {target_hz / 1e9:.4f} GHz")
    return best


def secant_gain(tunes, freqs, vdd):
    """Oscillator gain between 0.33 and 0.67 vdd, in Hz/V, as the trim logic counts it."""
    low, high = 0.33 * vdd, 0.67 * vdd
    if low < tunes[0] or high > tunes[-1]:
        raise ValueError("secant_gain: the curve does not span 0.33 to 0.67 vdd")
    return float((np.interp(high, tunes, freqs) - np.interp(low, tunes, freqs)) / (high - low))


def trim_code(gain_hz_per_volt, modulus=INTEGER_MODULUS):
    """Pump code 8..31 whose current gives the nearest bandwidth to 2.1 MHz."""
    if not gain_hz_per_volt > 0:
        raise ValueError(f"trim_code: gain must be positive, not {gain_hz_per_volt}")
    codes = np.arange(8, 32)
    bandwidth = codes * UNIT_CURRENT * R1 * gain_hz_per_volt / (2 * math.pi * modulus)
    return int(codes[np.argmin(np.abs(bandwidth - TARGET_BANDWIDTH))])


def settled_from(offsets, window, tolerance):
    """Cycles until the mean offset over each window stays within tolerance of the window before it."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < 2 * window:
        raise ValueError("settled_from: fewer offsets than two windows")
    means = np.convolve(offsets, np.ones(window) / window, mode="valid")
    moving = np.abs(means[window:] - means[:-window]) > tolerance
    if not moving.any():
        return 2 * window
    return int(np.nonzero(moving)[0][-1]) + 2 * window


def settled_patterns(offsets, pattern, tolerance):
    """Cycles until the mean over each whole pattern stays within tolerance of the pattern before,
    with patterns counted back from the last offset; None while the last two still differ."""
    offsets = np.asarray(offsets, dtype=float)
    count = offsets.size // pattern
    if count < 2:
        raise ValueError("settled_patterns: fewer offsets than two patterns")
    skip = offsets.size - count * pattern
    means = offsets[skip:].reshape(count, pattern).mean(axis=1)
    moving = np.abs(np.diff(means)) > tolerance
    if moving[-1]:
        return None
    first = int(np.nonzero(moving)[0][-1]) + 1 if moving.any() else 0
    return skip + (first + 2) * pattern


def mean_value(times, values):
    """Time-weighted mean of a waveform by the trapezoid rule."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.size < 2 or not times[-1] > times[0]:
        raise ValueError("mean_value: need two or more points over a rising time")
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (times[-1] - times[0]))


def deviation_rms(times, values, start, stop):
    """rms of a waveform about its own mean between start and stop, time-weighted."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape:
        raise ValueError("deviation_rms: time and value differ in length")
    if not stop > start or start < times[0] or stop > times[-1]:
        raise ValueError("deviation_rms: the window is empty or outside the waveform")
    grid = np.linspace(start, stop, 4001)
    sampled = np.interp(grid, times, values)
    return float(np.std(sampled))


def count_frequency(osc_times, start, stop):
    """Oscillator cycles counted between two edges, over the time between them."""
    osc_times = np.asarray(osc_times, dtype=float)
    if not stop > start:
        raise ValueError("count_frequency: the window is empty")
    inside = np.count_nonzero((osc_times >= start) & (osc_times < stop))
    if inside == 0:
        raise ValueError("count_frequency: no oscillator edge in the window")
    return inside / (stop - start)


def cycle_counts(osc_times, div_times):
    """Oscillator edges within each divider cycle."""
    osc_times = np.asarray(osc_times, dtype=float)
    div_times = np.asarray(div_times, dtype=float)
    if div_times.size < 2:
        raise ValueError("cycle_counts: fewer than two divider edges")
    return np.array([np.count_nonzero((osc_times >= a) & (osc_times < b))
                     for a, b in zip(div_times[:-1], div_times[1:])])


def modulus_errors(counts, moduli):
    """Divider cycles whose oscillator count is none of the allowed moduli."""
    counts = np.asarray(counts)
    if counts.size == 0:
        raise ValueError("modulus_errors: no divider cycle to check")
    return int(np.count_nonzero(~np.isin(counts, list(moduli))))


def pattern_count_errors(counts, pattern=PATTERN, short=29, long=30):
    """Divider cycles that break a pattern of one short count every `pattern` cycles, the rest long."""
    counts = np.asarray(counts)
    if counts.size < pattern:
        raise ValueError(f"pattern_count_errors: fewer than {pattern} divider cycles")
    first = np.nonzero(counts[:pattern] == short)[0]
    expected = np.full(counts.size, long)
    if first.size:
        expected[first[0]::pattern] = short
    return int(np.count_nonzero(counts != expected)) + (0 if first.size else 1)


def corrects_toward(offsets, settled):
    """Whether the first cycle after a step moves the offset back toward the settled offset."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < 2:
        raise ValueError("corrects_toward: fewer than two offsets")
    error = offsets[0] - settled
    if error == 0:
        raise ValueError("corrects_toward: the run starts with no phase error")
    return bool((offsets[1] - offsets[0]) * error < 0)


def modulator_updates(clock_falls, release, times):
    """Accumulator updates made before each time: the modulator's clock falls after its reset
    is released, less the four that its reset and run synchronisers take."""
    clock_falls = np.asarray(clock_falls, dtype=float)
    clock_falls = clock_falls[clock_falls > release]
    if clock_falls.size < SYNC_EDGES:
        raise ValueError(f"modulator_updates: {clock_falls.size} clock falls after reset, fewer than the synchronisers take")
    counted = np.searchsorted(clock_falls, np.asarray(times, dtype=float), side="left")
    return np.maximum(counted - SYNC_EDGES, 0)


def matching_edge(div_times, updates, wanted, pattern, latest):
    """Index of the last divider edge before latest whose update count equals wanted in the pattern."""
    div_times = np.asarray(div_times, dtype=float)
    updates = np.asarray(updates)
    if div_times.shape != updates.shape:
        raise ValueError("matching_edge: edges and update counts differ in length")
    found = np.nonzero((div_times < latest) & (updates % pattern == wanted % pattern))[0]
    if found.size == 0:
        raise ValueError(f"matching_edge: no divider edge at pattern point {wanted % pattern}")
    return int(found[-1])


def short_points(div_times, updates, pattern=PATTERN):
    """Pattern points (update counts at the cycle's first edge, modulo the pattern) of the divider
    cycles that count 29, told by their length."""
    div_times = np.asarray(div_times, dtype=float)
    updates = np.asarray(updates)
    if div_times.size < 2 or div_times.shape != updates.shape:
        raise ValueError("short_points: need two or more edges, each with its update count")
    short = np.diff(div_times) < 29.5 / FRACTION_RATIO * PERIOD
    return sorted({int(point) % pattern for point in updates[:-1][short]})


def nearest_offset(ref_times, time):
    """A divider edge's offset from the nearest reference edge."""
    ref_times = np.asarray(ref_times, dtype=float)
    if ref_times.size == 0:
        raise ValueError("nearest_offset: no reference edge")
    return float(time - ref_times[np.argmin(np.abs(ref_times - time))])


def pattern_stats(offsets):
    """rms about the mean and peak-to-peak of an offset pattern."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < 2:
        raise ValueError("pattern_stats: fewer than two offsets")
    return float(np.std(offsets)), float(np.ptp(offsets))


def edge_residues(updates, word=FRACTION_WORD):
    """How early each divider edge is, in oscillator periods, from the modulator's update count at
    that edge: the accumulator before the last update, over 1024. The residue code that reaches the
    DAC at the edge holds that value's top four bits."""
    updates = np.asarray(updates)
    if updates.size == 0 or np.any(updates < 1):
        raise ValueError("edge_residues: every edge needs one or more modulator updates before it")
    return ((updates - 1) * word % 1024) / 1024


def filter_charge(times, volts, farads, at):
    """Charge held by the filter's capacitors at the given times, from their node voltages."""
    if set(volts) != set(farads) or not volts:
        raise ValueError("filter_charge: needs one capacitance for each node")
    times = np.asarray(times, dtype=float)
    at = np.asarray(at, dtype=float)
    if at.size == 0 or at.min() < times[0] or at.max() > times[-1]:
        raise ValueError("filter_charge: a time lies outside the waveform")
    return sum(farads[node] * np.interp(at, times, np.asarray(volts[node], dtype=float)) for node in volts)


def residue_slope(charges, residues):
    """Least-squares slope of each cycle's net pump charge (in Icp Tvco) against the residue it should
    cancel (in oscillator periods): 0 with the DAC cancelling, -1 with no DAC."""
    charges = np.asarray(charges, dtype=float)
    residues = np.asarray(residues, dtype=float)
    if charges.shape != residues.shape or charges.ndim != 1:
        raise ValueError("residue_slope: needs one charge for each residue")
    if charges.size < 8:
        raise ValueError(f"residue_slope: {charges.size} cycles are too few")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(residues))):
        raise ValueError("residue_slope: a value is not finite")
    spread = residues - residues.mean()
    if not np.any(np.abs(spread) > 1e-9):
        raise ValueError("residue_slope: the residue does not change")
    return float(np.sum(spread * (charges - charges.mean())) / np.sum(spread ** 2))


def cycle_slope(ref_times, div_times, updates, times, volts, farads, icp, cycles):
    """Slope of the net pump charge against the residue over the last `cycles` reference cycles.
    Each cycle's charge is taken between the quiet points half a period before two reference edges,
    so it holds the pump pulse at that edge and the DAC window after it."""
    ref_times = np.asarray(ref_times, dtype=float)
    if ref_times.size < cycles + 1:
        raise ValueError(f"cycle_slope: {ref_times.size} reference edges for {cycles} cycles")
    starts = ref_times[-cycles - 1:] - 0.5 * PERIOD
    held = filter_charge(times, volts, farads, starts)
    charges = np.diff(held) / (icp * PERIOD / FRACTION_RATIO)
    div_times = np.asarray(div_times, dtype=float)
    nearest = np.array([np.argmin(np.abs(div_times - edge)) for edge in ref_times[-cycles - 1:-1]])
    if np.any(np.abs(div_times[nearest] - ref_times[-cycles - 1:-1]) > 0.25 * PERIOD):
        raise ValueError("cycle_slope: a reference edge has no divider edge near it")
    return residue_slope(charges, edge_residues(np.asarray(updates)[nearest]))


def capacitor_nodes(netlist_text, cell):
    """Inner nodes of a cell that touch a MIM capacitor (the filter's capacitor tops)."""
    ports, body = measure.subcircuit(netlist_text, cell)
    nodes = []
    for _, plain, _ in measure.devices(body):
        if plain[-1] == "sky130_fd_pr__cap_mim_m3_1":
            for node in plain[:-1]:
                if node not in ports and node not in ("0", "vss") and node not in nodes:
                    nodes.append(node)
    return nodes


# Oscillator curves

def oscillator_curves(header, netlist, workdir, bands, tunes):
    """{band: frequencies at tunes} from the oscillator bench, two bands at a time."""
    curves = {}
    for first in range(0, len(bands), 2):
        pair = bands[first:first + 2]
        found = vco.measure_curves(header, netlist, os.path.join(workdir, "_".join(map(str, pair))), pair, tunes)
        for band in pair:
            curves[band] = [found[band, tune] for tune in tunes]
    return curves


def find_band(header, netlist, workdir, target_hz, vdd, log):
    """Band and tune for target_hz: both end bands at mid tune give a guess, then bands are
    stepped through until the tune sits inside 0.33 to 0.67 vdd."""
    middle = 0.5 * vdd
    ends = oscillator_curves(header, netlist, os.path.join(workdir, "ends"), [0, 15], [middle])
    fastest, slowest = ends[0][0], ends[15][0]
    log(f"band 0 {fastest / 1e6:.1f} MHz, band 15 {slowest / 1e6:.1f} MHz at {middle:.3f} V")
    guess = min(15.0, max(0.0, 15 * (fastest - target_hz) / (fastest - slowest)))
    nearest = int(round(guess))
    wanted = sorted({nearest, min(15, nearest + 1) if guess > nearest else max(0, nearest - 1)})

    tunes = vco.standard_tunes(vdd)
    curves = {}
    picked = None
    while wanted:
        curves.update(oscillator_curves(header, netlist, os.path.join(workdir, "curves"), wanted, tunes))
        for band in wanted:
            log(f"band {band}: " + " ".join(f"{f / 1e6:.1f}" for f in curves[band]) + " MHz at "
                + " ".join(f"{t:.3f}" for t in tunes) + " V")
        try:
            picked = pick_band(curves, tunes, target_hz)
        except ValueError:
            picked = None
        if picked is not None and 0.33 * vdd <= picked[1] <= 0.67 * vdd:
            break

        # A band that reaches the target at low tune is too fast, so look one band slower.
        if picked is not None:
            step = 1 if picked[1] < 0.5 * vdd else -1
            following = picked[0] + step
        else:
            low, high = min(curves), max(curves)
            following = high + 1 if curves[high][0] > target_hz else low - 1
        wanted = [following] if 0 <= following <= 15 and following not in curves else []
    if picked is None:
        raise BenchError(f"no band reaches {target_hz / 1e6:.1f} MHz")
    return picked + (tunes, curves)


# Deck pieces

def levels(vdd):
    """Bench supply and the two static control levels, each from a kit buffer."""
    return f"""\
vbench vddb 0 {vdd}
vhigh_src high_src 0 {vdd}
xhigh high_src 0 0 vddb vddb hi sky130_fd_sc_hd__buf_4
xlow 0 0 0 vddb vddb lo sky130_fd_sc_hd__buf_4
"""


def reference(delay, vdd, name="ref"):
    """100 MHz from a pulse source, 50 ohm and two kit buffers."""
    return f"""\
v{name}_src {name}_src 0 pulse(0 {vdd} {delay:.6e} 40p 40p 4.96n 10n)
r{name}_src {name}_src {name}_drive 50
x{name}_buf1 {name}_drive 0 0 vddb vddb {name}_mid sky130_fd_sc_hd__buf_2
x{name}_buf2 {name}_mid 0 0 vddb vddb {name} sky130_fd_sc_hd__buf_2
"""


def control_levels(band, code, modulus, residue=0):
    """Static level of every digital control: hi or lo."""
    value = {"en": 1, "en_detect": 1, "hold": 0, "vsel0": 0, "vsel1": 0}
    for bit in range(4):
        value[f"b{bit}"] = band >> bit & 1
        value[f"r{bit}"] = residue >> bit & 1
        value[f"p{bit}"] = (modulus - 16) >> bit & 1
    for bit in range(5):
        value[f"t{bit}"] = code >> bit & 1
    return {name: "hi" if value[name] else "lo" for name in CONTROLS}


def modulator_instance(workdir, clock, moduli, residues):
    """The modulator through d_cosim, compiled into the run folder, and the mode levels it needs."""
    vvp = os.path.join(os.path.abspath(workdir), "modulator.vvp")
    if not os.path.isfile(vvp):
        os.makedirs(workdir, exist_ok=True)
        status = os.system(f"iverilog -g2012 -o {vvp} {ROOT}/rtl/modulator.sv {ROOT}/rtl/modulator_cosim.sv")
        if status != 0 or not os.path.isfile(vvp):
            raise BenchError("iverilog could not compile the modulator")
    with open(os.path.join(ROOT, "benches", "cosim", "modulator_cosim.spice")) as handle:
        wrapper = handle.read()
    if "$ROOT/build/cosim/modulator.vvp" not in wrapper:
        raise BenchError("modulator_cosim.spice no longer names $ROOT/build/cosim/modulator.vvp")
    wrapper = wrapper.replace("$ROOT/build/cosim/modulator.vvp", vvp).replace("$ROOT", ROOT)

    # Six quick clocks flush the modulator's reset and run synchronisers before the
    # divider first takes p, so the loop never sees the N = 16 of the stopped state.
    # They are XOR'ed with div, because div may start high or low.
    return wrapper + f"""
vrst_src rst_src 0 pwl(0 0 50p 0 90p {{vdd}})
xrst rst_src 0 0 vddb vddb rst_n sky130_fd_sc_hd__buf_2
vflush_src flush_src 0 pulse(0 {{vdd}} 200p 40p 40p 150p 350p 6)
xflush flush_src 0 0 vddb vddb flush sky130_fd_sc_hd__buf_2
xclock {clock} flush 0 0 vddb vddb clk_mod sky130_fd_sc_hd__xor2_1
xmod clk_mod rst_n hi hi lo lo {' '.join(moduli)} {' '.join(residues)} vddb 0 modulator_cosim frac_word={FRACTION_WORD} mod_word=104
"""


def tran(stop, step, outputs, file, uic=False):
    return f"""\
.options method=trap xtrtol=7 {SOLVER}
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran {step:.4e} {stop:.6e} 0 {step:.4e}{" uic" if uic else ""}
wrdata {file} {' '.join(outputs)}
rusage all
.endc
.end
"""


def session_end():
    """Options and end of a deck that a Session runs."""
    return f".options method=trap xtrtol=7 {SOLVER}\n.end\n"


class Session:
    """ngspice in pipe mode on one deck: the transient is stopped at chosen times, read, changed with
    alter and resumed, so a run can end as soon as it has shown what it is for."""

    def __init__(self, deck_text, workdir, name, step, stop):
        os.makedirs(workdir, exist_ok=True)
        self.workdir, self.name = workdir, name
        self.log_path = os.path.join(workdir, f"{name}.log")
        with open(os.path.join(workdir, f"{name}.sp"), "w") as handle:
            handle.write(deck_text)
        write_spiceinit(workdir)
        self.tran = f"tran {step:.4e} {stop:.6e} 0 {step:.4e}"
        self.last = stop
        self.started = False
        self.marks = 0
        self.log = open(self.log_path, "w")
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=workdir, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.command("set wr_singlescale\nset wr_vecnames\nset numdgt=12")

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.log.close()

    def command(self, text):
        """Send commands and wait until ngspice has done them; fail on an error line."""
        self.marks += 1
        mark = f"@@{self.name}:{self.marks}@@"
        try:
            self.process.stdin.write(f"{text}\necho {mark}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise RuntimeError(f"ngspice {self.name} has ended; see {self.log_path}") from None
        lines = []
        for line in self.process.stdout:
            if line.strip() == mark:
                break
            lines.append(line)
        else:
            self.log.write("".join(lines))
            raise RuntimeError(f"ngspice {self.name} ended before it had done '{text.splitlines()[0]}'; "
                               f"see {self.log_path}")
        output = "".join(lines)
        self.log.write(output)
        self.log.flush()
        found = ngspice_error(output)
        if found:
            line = output[output.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0]
            raise RuntimeError(f"ngspice {self.name}: '{line.strip()}'; see {self.log_path}")
        return output

    def run_to(self, time_point):
        """Run on until just past time_point, or to the end of the transient."""
        go = "resume" if self.started else self.tran
        self.started = True
        if time_point >= self.last:
            return self.command(f"delete all\n{go}")
        return self.command(f"delete all\nstop when time > {time_point:.6e}\n{go}")

    def table(self, outputs, file):
        self.command(f"wrdata {file} {' '.join(outputs)}")
        path = os.path.join(self.workdir, file)
        if not os.path.isfile(path):
            raise RuntimeError(f"ngspice {self.name} wrote no {file}; see {self.log_path}")
        return read_table(path)

    def finish(self):
        """Stop ngspice and give its analysis time."""
        text = self.command("rusage all")
        self.process.stdin.write("quit\n")
        self.process.stdin.flush()
        self.process.wait()
        return analysis_seconds(text)


def analysis_seconds(log):
    found = re.findall(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", log)
    if not found:
        raise BenchError("ngspice printed no analysis time")
    return float(found[-1])


def edges(table, name, vdd, edge="rise"):
    if name not in table:
        raise BenchError(f"no vector {name} in the run's table")
    return crossings(table["time"], table[name], 0.5 * vdd, edge)


# Settling run

def settling_deck(bench, tune, band, code, delay, stop, mode, workdir, dac_on=True, session=False):
    vdd = bench["vdd"]
    lines = [f"* loop settling run, {mode}", f".include {bench['header']}", f".include {bench['netlist']}"]
    tunes, freqs = bench["curve"]
    if mode == "integer":
        lines.append(vcodiv_model("oscdiv", tunes, freqs, INTEGER_MODULUS))
        oscillator = "xoscdiv tune div dwin vdd 0 oscdiv"
        modulus = INTEGER_MODULUS
    else:
        lines.append(vcodiv_fraction_model("oscdiv", tunes, freqs, workdir))
        oscillator = "xoscdiv tune p0 p1 p2 p3 div dwin vdd 0 oscdiv"
        modulus = 30
    wiring = control_levels(band, code, modulus)
    if mode == "fraction":
        for name in ["p0", "p1", "p2", "p3"] + (["r0", "r1", "r2", "r3"] if dac_on else []):
            wiring[name] = name

    def wired(text):
        return " ".join(wiring.get(word, word) for word in text.split())

    lines += [f"vsupply vdd 0 {vdd}", levels(vdd), reference(delay, vdd)]
    lines.append(wired("xbias en ivco idiv ibuf icp vsel0 vsel1 vset vwlo vwhi vdd 0 bias"))
    lines.append(wired("xpfd ref div en_pfd up upb dn dnb wide vdd 0 pfd"))
    lines.append(wired("xpump up upb dn dnb en t0 t1 t2 t3 t4 r0 r1 r2 r3 dwin icp cp vdd 0 pump"))
    lines.append(wired("xfilter cp tune hold vset vwlo vwhi low high vdd 0 filter"))
    lines.append(wired(oscillator))
    lines.append(f"ctune_port tune 0 {bench['tune_farads']:.4e}")

    # unused bias outputs into diodes like their blocks' own
    for net in ("ivco", "idiv", "ibuf"):
        lines.append(f"xload_{net} {net} {net} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1")
    lines.append(wire_loads({"up", "upb", "dn", "dnb", "cp", "tune", "ivco", "idiv", "ibuf", "icp",
                             "vset", "vwlo", "vwhi", "ref", "div", "dwin", "wide", "low", "high"}))

    if mode == "fraction":
        lines.append(modulator_instance(workdir, "div", ["p0", "p1", "p2", "p3"],
                                        ["r0", "r1", "r2", "r3"] if dac_on else ["rm0", "rm1", "rm2", "rm3"]))

    # The detector's flip-flops come out of the operating point in any state, so it is
    # held in reset for the first 300 ps.
    lines.append(f"ven_pfd_src en_pfd_src 0 pwl(0 0 300p 0 340p {vdd})")
    lines.append("xen_pfd en_pfd_src 0 0 vddb vddb en_pfd sky130_fd_sc_hd__buf_2")
    ic = [f"v(cp)={tune:.6f}", f"v(tune)={tune:.6f}"]
    ic += [f"v(xfilter.{node})={tune:.6f}" for node in bench["filter_nodes"]]
    lines.append(".ic " + " ".join(ic))
    lines.append(session_end() if session else tran(stop, SETTLING_STEP, settling_outputs(bench, mode), "settle.txt"))
    return "\n".join(lines)


def settling_outputs(bench, mode):
    outputs = ["v(ref)", "v(div)"] + list(filter_columns(bench, "").values())
    if mode == "fraction":
        outputs += ["v(clk_mod)", "v(rst_n)"]
    return outputs


def first_edge(deck, workdir, name, output, vdd):
    """Time of the divider's first rising edge in a run whose reference is held low."""
    run_ngspice(deck, workdir, name, outputs=(output,))
    found = edges(read_table(os.path.join(workdir, output)), "v(div)", vdd)
    if found.size == 0:
        raise BenchError(f"the divider makes no rising edge in the run {name}")
    return float(found[0])


def chain_delay(bench, workdir):
    """From the start of the reference source's edge to its crossing at the pfd input, through the
    source's own rise, the bench's buffers and the pfd's input load. A reference whose source starts
    at delay crosses at delay plus this."""
    vdd = bench["vdd"]
    deck = "\n".join([
        "* reference chain", f".include {bench['header']}", f".include {bench['netlist']}",
        f"vsupply vdd 0 {vdd}", levels(vdd), reference(1e-9, vdd),
        "xpfd ref lo hi up upb dn dnb wide vdd 0 pfd", wire_loads({"ref"}),
        tran(4e-9, 2e-12, ["v(ref)"], "chain.txt")])
    run_ngspice(deck, workdir, "chain", outputs=("chain.txt",))
    table = read_table(os.path.join(workdir, "chain.txt"))
    return float(edges(table, "v(ref)", vdd)[0]) - 1e-9


def fraction_settled(offsets):
    """Whether the last two whole-pattern means of a fractional settling run agree."""
    return offsets.size >= 2 * PATTERN and settled_patterns(offsets, PATTERN, SETTLED_PS * 1e-12) is not None


def settle(bench, mode, band, tune, code, error, cycles, workdir, dac_on=True, settled=None, first=None, every=None):
    """Settling run of `cycles` reference cycles. Given a test of its offsets, it is read from `first`
    cycles on every `every` cycles and ends as soon as they pass, within `cycles` at most."""
    vdd = bench["vdd"]
    probe = settling_deck(bench, tune, band, code, 1.0, PROBE_SPAN, mode, workdir, dac_on)
    start = first_edge(probe, workdir, "settle_start", "settle.txt", vdd)
    delay = start + error - bench["chain_delay"]
    if delay < 0:
        delay += PERIOD
    limit = (cycles + 0.5) * PERIOD + delay
    deck = settling_deck(bench, tune, band, code, delay, limit, mode, workdir, dac_on, session=True)
    with Session(deck, workdir, "settle", SETTLING_STEP, limit) as session:
        checked = cycles if settled is None else min(first, cycles)
        while True:
            session.run_to((checked + 0.5) * PERIOD + delay)
            if checked >= cycles:
                break
            table = session.table(["v(ref)", "v(div)"], "check.txt")
            if settled(edge_offsets(edges(table, "v(ref)", vdd), edges(table, "v(div)", vdd))):
                break
            checked = min(cycles, checked + every)
        table = session.table(settling_outputs(bench, mode), "settle.txt")
        cpu = session.finish()
    run = {"ref": edges(table, "v(ref)", vdd), "div": edges(table, "v(div)", vdd), "table": table,
           "cpu": cpu, "stop": table["time"][-1]}
    run["offsets"] = edge_offsets(run["ref"], run["div"])
    if mode == "fraction":
        release = float(edges(table, "v(rst_n)", vdd)[0])
        run["updates"] = modulator_updates(edges(table, "v(clk_mod)", vdd, "fall"), release, run["div"])
        last = run["div"] >= run["div"][-1] - PATTERN * PERIOD - 0.5 * PERIOD
        run["short_points"] = short_points(run["div"][last], run["updates"][last])
    else:
        run["updates"] = np.zeros(run["div"].size, dtype=int)
    return run


def handoff(bench, run, mode, point, lead):
    """Filter state of a settling run lead before its last divider edge at the given point of the
    modulator's pattern (any edge in integer mode), with that edge's offset."""
    pattern = PATTERN if mode == "fraction" else 1
    index = matching_edge(run["div"], run["updates"], point, pattern, run["ref"][-1] + 0.25 * PERIOD)
    edge = run["div"][index]
    table = run["table"]
    state = {"offset": nearest_offset(run["ref"], edge), "edge": float(edge)}
    for node, column in filter_columns(bench, "").items():
        state[node] = float(np.interp(edge - lead, table["time"], table[column]))
    return state


def filter_farads(bench):
    """Capacitance at each filter state node, wires included, for the charge it holds."""
    return {"cp": C2_FARADS + 15e-15, "tune": bench["tune_farads"] + 15e-15, "cz": C1_FARADS + 20e-15}


def filter_columns(bench, prefix):
    """The filter's state nodes and their vectors, with the instance prefix of the deck."""
    columns = {"cp": f"v({prefix}cp)", "tune": f"v({prefix}tune)"}
    columns.update({node: f"v({prefix}xfilter.{node})" for node in bench["filter_nodes"]})
    return columns


# Transistor run

# The tank starts 2 x KICK apart, which puts coil currents near their steady swing (about 17 mA at tt)
# into the operating point, so the oscillation starts at about its full amplitude.
KICK = 0.03

# The transistor runs take the oscillator bench's step and method (trap, 8 ps), so the behavioural
# oscillator, fitted to that bench's curves, runs where the transistor tank does.
TRANSISTOR_STEP = vco.STEP

# rshunt values tried in turn until the operating point converges
SHUNTS = (1e13, 1e12, 1e14)

# Start-up. The nodes behind the coupling capacitors of the cells on the tank (varactor gates, band
# plates, the divider's and the output buffer's inputs) leave the operating point with the charge of a
# still tank. Their mean steps when the swing sets in and then creeps back through the bias resistors,
# and the free-running oscillator drifts by 70 to 90 ppm over its first 40 ns. The first pre-run measures
# that creep, and every later run starts these nodes moved by it, so their means start settled.
PRESET_CELLS = ("vco", "mmd", "outbuf")
EARLY_WINDOW = (0.5e-9, 1.5e-9)
LATE_WINDOW = 4e-9
# A node whose 1 ns means still differ by this over the late window follows the divider's states.
PRESET_RIPPLE = 5e-3

# The loop is closed on the first divider edge after EARLIEST_EDGE. The pre-runs match the filter
# state LEAD before that edge to the settling run's, and compare the oscillator with the behavioural
# one over FREE_WINDOW before it. The first pre-run goes on for FIRST_SPAN after EARLIEST_EDGE, which
# holds one divider cycle, and measures the frequency over its last FREE_WINDOW, where its drift is
# least.
EARLIEST_EDGE = 16e-9
FIRST_SPAN = 12e-9
LEAD = 2e-9
FREE_WINDOW = 8e-9
HELD_WINDOW = 1e-9
# Every run after the first is lined up from the start: it is read LEAD before its edge and goes on
# into the closed loop when it matches, or when it is the last. A frequency count over FREE_WINDOW is
# good to about 50 ppm. C2 runs into C1 within 10 ns, so cp may miss by more than cz.
ATTEMPTS = 4
MATCHED_PPM = 50
MATCHED_VOLTS = {"cp": 2e-3, "cz": 0.5e-3}
# The reference is placed on the divider edge predicted LEAD before it. The edge must then come this
# close to the prediction. A run whose divider edge before it lies further than PLAN_TOLERANCE from the
# plan's has started its divider differently and is read past its own edge instead.
EDGE_TOLERANCE = 2e-12
PLAN_TOLERANCE = 0.1e-9
# a source time beyond any run
NEVER = 1e-3

# clk_out is checked over the closed loop, but not before CLOCK_ALLOWANCE into the run. The output
# buffer's coupling networks (200 fF into 20 kohm, 100 fF into 50 kohm) start from the first pre-run's
# presets, or from the operating point where a node was left out of them, and five of the slower 5 ns
# time constants leave under 1 % of that start error. The window must hold the oscillator cycles of 45
# of the run's 50 reference cycles.
CLOCK_ALLOWANCE = 25e-9
CLOCK_LEAST = 45 * INTEGER_MODULUS


def transistor_deck(bench, band, code, state, delay, stop, mode, workdir, dac_on=True, release=NEVER,
                    shunt=SHUNTS[0], presets=None, session=False):
    vdd = bench["vdd"]
    modulus = INTEGER_MODULUS
    wiring = control_levels(band, code, modulus)
    ports = dict((name, name) for name in PLL_PORTS)
    ports["vss"] = "0"
    driven = {"en_detect"}
    if mode == "fraction":
        driven |= {"p0", "p1", "p2", "p3"} | ({"r0", "r1", "r2", "r3"} if dac_on else set())
    for name in CONTROLS:
        if name not in driven:
            ports[name] = wiring[name]
    lines = [f"* loop on transistors, {mode}", f".include {bench['header']}", f".include {bench['netlist']}",
             f".include {ROOT}/circuits/pll.spice",
             f"vsupply vdd 0 {vdd}", levels(vdd), reference(delay, vdd),
             "xpll " + " ".join(ports[name] for name in PLL_PORTS) + " pll",
             "cload clk_out 0 100f"]
    if mode == "fraction":
        # The divider may count its first cycles at N = 16 before the modulator is out of its
        # flush. They fall in the free-running start, long before the loop closes.
        lines.append(modulator_instance(workdir, "div", ["p0", "p1", "p2", "p3"],
                                        ["rq0", "rq1", "rq2", "rq3"] if dac_on else ["rm0", "rm1", "rm2", "rm3"]))
        # The residue DAC is held off with the detector. Running in the open loop, it raised cp by
        # about 30 mV a cycle, so the pre-runs started cp 150 mV low, the pump's off-branch buffer
        # trailed cp by 70 mV at the release, and the first pump pulses put a charge into the loop
        # that it took 40 cycles to work off.
        if dac_on:
            lines += [f"xdac_hold{bit} rq{bit} en_detect 0 0 vddb vddb r{bit} sky130_fd_sc_hd__and2_1" for bit in range(4)]

    # The detector stays in reset through its own enable until shortly before the divider edge
    # that the run is lined up on, so it starts with up and dn low. Released at NEVER the loop stays
    # open, which gives the free-running oscillator.
    lines.append(f"ven_detect_src en_detect_src 0 {release_source(release, vdd)}")
    lines.append("xen_detect en_detect_src 0 0 vddb vddb en_detect sky130_fd_sc_hd__buf_2")

    # ngspice finds the operating point of the oscillator and the divider together only with
    # a shunt on every node and the tank nodeset at vdd. The shunt stays far above the
    # varactor model's 1 H charge inductor (19 Gohm at 3 GHz); 1 Gohm detuned the tank by 4 %.
    lines.append(f".options rshunt={shunt:.0e}")
    lines.append(f".nodeset v(xpll.outp)={vdd} v(xpll.outn)={vdd}")
    ic = [f"v(xpll.cp)={state['cp']:.6f}", f"v(xpll.tune)={state['tune']:.6f}",
          f"v(xpll.outp)={vdd + KICK:.4f}", f"v(xpll.outn)={vdd - KICK:.4f}"]
    ic += [f"v(xpll.xfilter.{node})={state[node]:.6f}" for node in bench["filter_nodes"]]
    ic += [f"v({node})={value:.6f}" for node, value in sorted((presets or {}).items())]
    lines.append(".ic " + " ".join(ic))
    lines += measure.divider_start_lines("xpll.xmmd", vdd)
    lines.append(session_end() if session else tran(stop, TRANSISTOR_STEP, transistor_outputs(bench, mode), "lock.txt"))
    return "\n".join(lines)


def release_source(release, vdd):
    return f"pwl(0 0 {release:.12g} 0 {release + 40e-12:.12g} {vdd})"


def transistor_outputs(bench, mode, extra=()):
    outputs = ["v(ref)", "v(div)", "v(xpll.outp)", "v(xpll.outn)", "i(vsupply)"]
    outputs += list(filter_columns(bench, "xpll.").values())
    if mode == "integer":
        outputs.append("v(clk_out)")
    if mode == "fraction":
        outputs += ["v(clk_mod)", "v(rst_n)"]
    return outputs + [f"v({node})" for node in extra]


def preset_nodes(netlist_text, cells=PRESET_CELLS):
    """The nodes behind the coupling and decoupling capacitors of the cells on the tank, as
    instance paths of the top level."""
    return [f"xpll.x{cell}.{node}" for cell in cells for node in capacitor_nodes(netlist_text, cell)]


def window_mean(times, values, start, stop):
    inside = (times >= start) & (times <= stop)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"no points between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return mean_value(times[inside], values[inside])


def preset_values(times, columns, end):
    """Start values for a run's slow nodes from a run that started them at its operating point:
    each moved by its mean over the late window less its mean just after the swing set in. A node
    whose 1 ns means still move over the late window is left out."""
    times = np.asarray(times, dtype=float)
    if not columns:
        raise BenchError("no nodes to start settled")
    if times[0] != 0 or end - LATE_WINDOW < EARLY_WINDOW[1] or end > times[-1]:
        raise BenchError("the run for the start values does not span both windows from time 0")
    values = {}
    for node, column in columns.items():
        column = np.asarray(column, dtype=float)
        means = [window_mean(times, column, end - LATE_WINDOW + offset * 1e-9, end - LATE_WINDOW + (offset + 1) * 1e-9)
                 for offset in range(int(round(LATE_WINDOW / 1e-9)))]
        if np.ptp(means) > PRESET_RIPPLE:
            continue
        late = window_mean(times, column, end - LATE_WINDOW, end)
        values[node] = float(column[0] + late - window_mean(times, column, *EARLY_WINDOW))
    return values


def oscillator_edges(table):
    return crossings(table["time"], table["v(xpll.outp)"] - table["v(xpll.outn)"], 0.0, "rise")


def edge_plan(osc_times, div_times, start):
    """How a lined-up divider edge follows the divider edge before it: the oscillator edges from the
    last oscillator edge before that one to the last before start, and the lag of start after that
    last oscillator edge."""
    osc_times = np.asarray(osc_times, dtype=float)
    div_times = np.asarray(div_times, dtype=float)
    earlier = div_times[div_times < start - 0.25 * PERIOD]
    if earlier.size == 0:
        raise BenchError("no divider edge before the lined-up one")
    first = np.searchsorted(osc_times, earlier[-1], side="right") - 1
    last = np.searchsorted(osc_times, start, side="right") - 1
    if first < 0 or last <= first:
        raise BenchError("no oscillator edge before a divider edge")
    return {"before": float(earlier[-1]), "cycles": int(last - first), "lag": float(start - osc_times[last])}


def predicted_edge(osc_times, div_times, plan, upto):
    """The lined-up divider edge of a run read up to upto, from the plan of an earlier run: the
    same count of oscillator edges after the divider edge before it, the last few periods carried on."""
    osc_times = np.asarray(osc_times, dtype=float)
    div_times = np.asarray(div_times, dtype=float)
    earlier = div_times[(div_times < upto) & (np.abs(div_times - plan["before"]) < 0.25 * PERIOD)]
    if earlier.size != 1:
        raise BenchError(f"no divider edge near {plan['before'] * 1e9:.3f} ns to line up from")
    osc_times = osc_times[osc_times <= upto]
    first = np.searchsorted(osc_times, earlier[0], side="right") - 1
    target = first + plan["cycles"]
    if first < 0 or osc_times.size < 8 or target <= osc_times.size - 1:
        raise BenchError("the run was read too late or too early to predict its lined-up edge")
    period = (osc_times[-1] - osc_times[-7]) / 6
    return float(osc_times[-1] + (target - (osc_times.size - 1)) * period + plan["lag"])


def lined_up(bench, table, start, mode, moved, window_end=None):
    """The pre-run's figures at the edge that the run lines up on: the filter state LEAD before it,
    the oscillator's frequency over FREE_WINDOW (before the LEAD point, or up to window_end) against the
    behavioural one's along the same tune less the move, and the modulator's updates at that edge."""
    vdd = bench["vdd"]
    times = table["time"]
    stop = start - LEAD if window_end is None else window_end
    osc = oscillator_edges(table)
    osc = osc[(osc >= stop - FREE_WINDOW) & (osc <= stop)]
    if osc.size < 10:
        raise BenchError(f"the oscillator makes {osc.size} cycles in the free-running window")
    measured = (osc.size - 1) / (osc[-1] - osc[0])
    inside = (times >= osc[0]) & (times <= osc[-1])
    tunes, freqs = bench["curve"]
    behavioural = mean_value(times[inside], np.interp(table["v(xpll.tune)"][inside] - moved, tunes, freqs))
    # tune carries the varactors' ripple at twice the oscillator frequency, so the state is a mean
    held = {node: window_mean(times, table[column], start - LEAD - HELD_WINDOW, start - LEAD)
            for node, column in filter_columns(bench, "xpll.").items()}
    updates = None
    if mode == "fraction":
        release = float(edges(table, "v(rst_n)", vdd)[0])
        updates = int(modulator_updates(edges(table, "v(clk_mod)", vdd, "fall"), release, [start])[0])
    return {"start": start, "held": held, "measured": measured, "behavioural": behavioural, "updates": updates}


def difference_decay(start, tune_farads):
    """How much of a cp to cz difference set at the start is left LEAD before the lined-up edge:
    C2 and the tune port discharge into C1 through R1."""
    near = C2_FARADS + tune_farads
    return math.exp(-(start - LEAD) / (R1 * C1_FARADS * near / (C1_FARADS + near)))


def measured_decay(before, after, held_before, held_after):
    """The decay of the cp to cz difference seen between two pre-runs, or None where the start
    difference hardly moved or the answer is not a decay."""
    moved = (after["cp"] - after["cz"]) - (before["cp"] - before["cz"])
    if abs(moved) < 1e-3:
        return None
    decay = ((held_after["cp"] - held_after["cz"]) - (held_before["cp"] - held_before["cz"])) / moved
    return decay if 0.02 < decay < 1 else None


def initial_state(state, target, held, decay):
    """Next initial filter state from a pre-run that held `held` where `target` was wanted: the
    charge is moved by what the pre-run missed, and the cp to cz difference too, scaled up by its
    decay over the pre-run."""
    total = C1_FARADS + C2_FARADS
    error = {node: target[node] - held[node] for node in ("cp", "cz")}
    common = (C2_FARADS * error["cp"] + C1_FARADS * error["cz"]) / total
    difference = (error["cp"] - error["cz"]) / decay
    moved = dict(state)
    moved["cz"] = state["cz"] + common - C2_FARADS / total * difference
    moved["cp"] = state["cp"] + common + C1_FARADS / total * difference
    moved["tune"] = moved["cp"]
    return moved


def tuning_slope(shifts, errors, fallback):
    """Oscillator gain for the next move of the filter state: the secant through the last two
    pre-runs' frequency errors where they moved the state far enough, else the fallback."""
    if len(shifts) >= 2 and abs(shifts[-1] - shifts[-2]) > 1e-3:
        secant = -(errors[-1] - errors[-2]) / (shifts[-1] - shifts[-2])
        if 0.5 * fallback < secant < 2 * fallback:
            return secant
    return fallback


def open_run(bench, band, code, state, mode, workdir, dac_on, shunt, presets, stop, first_stop, extra=()):
    """A session on the transistor deck, run to first_stop. The rshunt that converged last is tried
    first and the others after it, because a run that starts its slow nodes preset can need another."""
    order = [shunt] + [value for value in SHUNTS if value != shunt] if shunt else list(SHUNTS)
    for tried in order:
        deck = transistor_deck(bench, band, code, state, NEVER, stop, mode, workdir, dac_on, NEVER, tried,
                               presets, session=True)
        session = Session(deck, workdir, "lock", TRANSISTOR_STEP, stop)
        try:
            session.run_to(first_stop)
            table = session.table(transistor_outputs(bench, mode, extra), "lock.txt")
        except RuntimeError:
            session.__exit__()
            if tried == order[-1]:
                raise
            continue
        return session, table, tried


def first_edge_after(table, earliest, vdd):
    found = edges(table, "v(div)", vdd)
    found = found[found >= earliest]
    return float(found[0]) if found.size else None


def next_run(bench, band, code, state, mode, workdir, dac_on, shunt, presets, plan, shift, last_start, length):
    """One run after the first. With a plan whose divider edge before the lined-up one holds, the run
    is read past that edge and again LEAD before its predicted edge, and is left open to go on into
    the closed loop. Without one it runs past its own edge, which gives the plan for the next runs."""
    vdd = bench["vdd"]
    first_stop = plan["before"] + 0.25 * PERIOD if plan else last_start + 1e-9
    session, table, shunt = open_run(bench, band, code, state, mode, workdir, dac_on, shunt, presets,
                                     last_start + length, first_stop)
    try:
        div_times = edges(table, "v(div)", vdd)
        if plan and np.min(np.abs(div_times - plan["before"])) <= PLAN_TOLERANCE:
            start = predicted_edge(oscillator_edges(table), div_times, plan, table["time"][-1])
            session.run_to(start - LEAD + 0.1e-9)
            table = session.table(transistor_outputs(bench, mode), "lock.txt")
            start = predicted_edge(oscillator_edges(table), edges(table, "v(div)", vdd), plan, table["time"][-1])
            if table["time"][-1] > start - 1.5e-9:
                raise BenchError(f"the run was read at {table['time'][-1] * 1e9:.3f} ns, after its release for "
                                 f"the edge at {start * 1e9:.3f} ns")
            return session, lined_up(bench, table, start, mode, shift), plan, shunt
        start = first_edge_after(table, EARLIEST_EDGE, vdd)
        if start is None:
            session.run_to(EARLIEST_EDGE + FIRST_SPAN)
            table = session.table(transistor_outputs(bench, mode), "lock.txt")
            start = first_edge_after(table, EARLIEST_EDGE, vdd)
        if start is None:
            raise BenchError(f"the divider makes no edge between {EARLIEST_EDGE * 1e9:.0f} and "
                             f"{(EARLIEST_EDGE + FIRST_SPAN) * 1e9:.0f} ns")
        pre = lined_up(bench, table, start, mode, shift)
        session.finish()
    except BaseException:
        session.__exit__()
        raise
    session.__exit__()
    return None, pre, edge_plan(oscillator_edges(table), edges(table, "v(div)", vdd), start), shunt


def run_transistors(bench, mode, band, code, settling, step, cycles, workdir, log, dac_on=True):
    vdd = bench["vdd"]
    tunes, freqs = bench["curve"]
    gain = np.gradient(freqs, tunes)
    length = (cycles + 2) * PERIOD

    # First pre-run, free running from the settling run's state. It gives the start values of the
    # slow nodes and the first move: the oscillator bench's loads differ a little from the top
    # level's, so the filter state is moved by the frequency difference to the behavioural
    # oscillator, and the start state is set so that the state LEAD before the lined-up edge is the
    # settling run's.
    state = handoff(bench, settling, mode, 0, LEAD)
    end = EARLIEST_EDGE + FIRST_SPAN
    session, table, shunt = open_run(bench, band, code, state, mode, workdir, dac_on, None, None, end + PERIOD, end,
                                     bench["preset_nodes"])
    with session:
        session.finish()
    start = first_edge_after(table, EARLIEST_EDGE, vdd)
    if start is None:
        raise BenchError(f"the divider makes no edge between {EARLIEST_EDGE * 1e9:.0f} and {end * 1e9:.0f} ns")
    pre = lined_up(bench, table, start, mode, 0.0, window_end=end)
    presets = preset_values(table["time"], {node: table[f"v({node})"] for node in bench["preset_nodes"]}, end)
    log(f"first pre-run: {len(presets)} of {len(bench['preset_nodes'])} nodes behind the tank's coupling "
        f"capacitors start settled in the runs after it")

    # The runs after it start those nodes settled, which can move the divider's first cycles, so
    # they are compared only with each other, and the second run gives the plan for lining up.
    shift, previous, plan, session = 0.0, None, None, None
    shifts, errors = [], []
    for attempt in range(1, ATTEMPTS + 3):
        if attempt > 1:
            session, pre, plan, shunt = next_run(bench, band, code, state, mode, workdir, dac_on, shunt, presets, plan,
                                                 shift, pre["start"], length)
        start = pre["start"]
        target = handoff(bench, settling, mode, pre["updates"] or 0, LEAD)
        error = pre["behavioural"] - pre["measured"]
        if attempt > 1:
            shifts.append(shift)
            errors.append(error)
        slope = tuning_slope(shifts, errors, float(np.interp(target["tune"], tunes, gain)))
        shift += error / slope
        wanted = {node: target[node] + shift for node in pre["held"]}
        ppm = (pre["measured"] / pre["behavioural"] - 1) * 1e6
        misses = {node: pre["held"][node] - wanted[node] for node in MATCHED_VOLTS}
        log(f"pre-run {attempt}: oscillator {pre['measured'] / 1e6:.2f} MHz against {pre['behavioural'] / 1e6:.2f} MHz "
            f"behavioural ({ppm:+.0f} ppm), edge at {start * 1e9:.3f} ns"
            + (f" after {pre['updates']} modulator updates" if mode == "fraction" else "")
            + ", held " + " ".join(f"{node} {pre['held'][node]:.5f}" for node in wanted)
            + " V against " + " ".join(f"{wanted[node]:.5f}" for node in wanted)
            + f" V, total move {shift * 1e3:.2f} mV, gain {slope / 1e6:.1f} MHz/V, rshunt {shunt:.0e} ohm"
            + ("" if session else ", read past its edge"))
        matched = abs(ppm) <= MATCHED_PPM and all(abs(misses[node]) <= MATCHED_VOLTS[node] for node in misses)
        if session and (matched or attempt >= ATTEMPTS + 1):
            if not matched:
                log(f"note: the pre-runs left the start {ppm:+.0f} ppm from the behavioural oscillator, "
                    + ", ".join(f"{node} {misses[node] * 1e3:+.2f} mV" for node in misses) + " from the settled state")
            break
        if session:
            with session:
                session.finish()
            session = None
        # The first pre-run starts the slow nodes at their operating point, so only the runs after
        # it are compared with each other.
        decay = difference_decay(start, bench["tune_farads"])
        if previous:
            decay = measured_decay(previous[0], state, previous[1], pre["held"]) or decay
        if attempt > 1:
            previous = (state, pre["held"])
        state = initial_state(state, wanted, pre["held"], decay)
    if session is None:
        raise BenchError(f"no run could be lined up in {ATTEMPTS + 2} pre-runs")

    # the same run goes on into the closed loop
    delay = start - target["offset"] + step - bench["chain_delay"]
    stop = delay + bench["chain_delay"] + (cycles + 0.5) * PERIOD
    release = start - 1.5e-9
    with session:
        session.command(f"alter @vref_src[pulse] = [ 0 {vdd} {delay:.12g} 40p 40p 4.96n 10n ]\n"
                        f"alter @ven_detect_src[pwl] = [ 0 0 {release:.12g} 0 {release + 40e-12:.12g} {vdd} ]")
        session.run_to(stop)
        table = session.table(transistor_outputs(bench, mode), "lock.txt")
        cpu = session.finish()
    ref_times = edges(table, "v(ref)", vdd)
    div_times = edges(table, "v(div)", vdd)
    div_times = div_times[div_times >= start - 0.5 * PERIOD]
    log(f"lined-up divider edge {(div_times[0] - start) * 1e12:+.3f} ps from its prediction")
    if abs(div_times[0] - start) > EDGE_TOLERANCE:
        raise BenchError(f"the closed run's first divider edge came at {div_times[0] * 1e9:.4f} ns, "
                         f"not at the predicted {start * 1e9:.4f} ns")
    if mode == "fraction":
        release = float(edges(table, "v(rst_n)", vdd)[0])
        updates = int(modulator_updates(edges(table, "v(clk_mod)", vdd, "fall"), release, [start])[0])
        if updates != pre["updates"]:
            raise BenchError(f"the modulator had made {updates} updates at the lined-up edge, "
                             f"not the pre-run's {pre['updates']}")
    osc_times = oscillator_edges(table)
    return {"ref": ref_times, "div": div_times, "osc": osc_times, "offsets": edge_offsets(ref_times, div_times),
            "settled": target["offset"], "updates": pre["updates"], "table": table, "cpu": cpu,
            "stop": float(table["time"][-1])}


def solver_failure(error):
    """True for an ngspice failure that the other solver may run through."""
    text = str(error).lower()
    return any(words in text for words in SOLVER_FAILURES)


def transistor_loop(bench, mode, band, code, settling, step, cycles, rundir, log):
    """run_transistors with KLU, and once more with ngspice's default solver if KLU's run fails on a
    device model's range or its time step; any other failure, or a second one, stands."""
    global SOLVER
    try:
        return run_transistors(bench, mode, band, code, settling, step, cycles, os.path.join(rundir, "lock"), log)
    except RuntimeError as error:
        if SOLVER != "klu" or not solver_failure(error):
            raise
        log(f"note: the transistor run failed with KLU ({error}); it is made again with the default solver")
    SOLVER = ""
    try:
        return run_transistors(bench, mode, band, code, settling, step, cycles,
                               os.path.join(rundir, "lock_default_solver"), log)
    finally:
        SOLVER = "klu"


# Bench

def write_trace(path, run, tune="v(tune)"):
    table = run["table"]
    if tune not in table:
        raise BenchError(f"no vector {tune} to write to {path}_tune.txt")
    keep = slice(None, None, max(1, table["time"].size // 4000))
    with open(path + "_tune.txt", "w") as handle:
        handle.write("time tune\n")
        for t, v in zip(table["time"][keep], table[tune][keep]):
            handle.write(f"{t:.6e} {v:.6f}\n")
    with open(path + "_offset.txt", "w") as handle:
        handle.write("time offset\n")
        for t, v in zip(run["ref"], run["offsets"]):
            handle.write(f"{t:.6e} {v:.6e}\n")


def prepare(target_hz, log):
    bench = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
             "vdd": float(os.environ["SIGNOFF_VDD"])}
    rundir = os.environ["SIGNOFF_DIR"]
    vdd = bench["vdd"]
    with open(bench["netlist"]) as handle:
        netlist_text = handle.read()
    log(netlist_origin(bench["netlist"], ["pfd", "pump", "filter", "vco", "mmd", "bias", "outbuf"]))
    bench["filter_nodes"] = capacitor_nodes(netlist_text, "filter")
    bench["preset_nodes"] = preset_nodes(netlist_text)
    if bench["filter_nodes"] != ["cz"]:
        raise BenchError(f"the filter's inner capacitor nodes are {bench['filter_nodes']}; the bench moves C1 at cz")

    # band, tune and pump code for the target
    band, tune, tunes, curves = find_band(bench["header"], bench["netlist"], os.path.join(rundir, "vco"),
                                          target_hz, vdd, log)
    bench["curve"] = (tunes, curves[band])
    bench["tune_farads"] = vco.tune_capacitance(bench["header"], bench["netlist"],
                                                os.path.join(rundir, "vco", "port"), [band])[band]
    gain = secant_gain(tunes, curves[band], vdd)
    code = trim_code(gain)
    log(f"band {band}, tune {tune:.4f} V for {target_hz / 1e6:.4f} MHz, gain {gain / 1e6:.2f} MHz/V, "
        f"pump code {code} ({code * UNIT_CURRENT * 1e6:.0f} uA), tune port {bench['tune_farads'] * 1e15:.0f} fF")
    bench["chain_delay"] = chain_delay(bench, os.path.join(rundir, "chain"))
    log(f"reference chain delay {bench['chain_delay'] * 1e12:.1f} ps")
    return bench, band, tune, code, gain


def integer(log):
    rundir = os.environ["SIGNOFF_DIR"]
    bench, band, tune, code, gain = prepare(INTEGER_MODULUS * FREF, log)
    print(f"trim_code = {code}")
    print(f"kvco_mhz_v = {gain / 1e6:.3f}")

    # settling run
    limit = 200
    # The run keeps its whole length after it has settled. At ss its offset still creeps down by about
    # 3 ps over the last 50 cycles on the filter zero's tail, and the transistor run starts from its end.
    settling = settle(bench, "integer", band, tune, code, 1e-9, limit, os.path.join(rundir, "settle"))
    offsets = settling["offsets"]
    log(f"settling run: first offset {offsets[0] * 1e12:.1f} ps, {offsets.size} reference edges, "
        f"ngspice {settling['cpu']:.1f} s for {settling['stop'] * 1e9:.0f} ns")
    since = settled_from(offsets, 20, SETTLED_PS * 1e-12)
    write_trace(os.path.join(rundir, "settle"), settling)
    unsettled = since > offsets.size - 20
    if unsettled:
        log(f"failed: the settling run has not settled within {limit} reference cycles; "
            f"the transistor run still starts from its end state")
    else:
        print(f"settle_cycles = {since}")
        print(f"settle_error_ps = {np.max(np.abs(offsets[-20:])) * 1e12:.2f}")
    log("settling run offsets (ps): " + " ".join(f"{v * 1e12:.1f}" for v in offsets))

    # transistor run from lock, the reference 200 ps late
    lock = transistor_loop(bench, "integer", band, code, settling, 200e-12, 50, rundir, log)
    offsets = lock["offsets"]
    if offsets.size < 50:
        raise BenchError(f"the transistor run holds {offsets.size} reference edges, not 50")
    counts = cycle_counts(lock["osc"], lock["div"])
    log("transistor run offsets (ps): " + " ".join(f"{v * 1e12:.1f}" for v in offsets))
    log("oscillator cycles a divider cycle: " + " ".join(str(c) for c in counts))
    table = lock["table"]
    last = table["time"] >= lock["ref"][-11]
    if np.count_nonzero(last) < 100:
        raise BenchError("the transistor run holds too few points over its last 10 cycles for the power")
    power = -mean_value(table["time"][last], table["i(vsupply)"][last]) * bench["vdd"]
    log(f"transistor run: ngspice {lock['cpu']:.0f} s for {lock['stop'] * 1e9:.0f} ns, "
        f"{lock['cpu'] / (lock['stop'] * 1e9):.2f} s a simulated ns")
    errors = modulus_errors(counts, [INTEGER_MODULUS])
    print(f"count_errors = {errors}")
    print(f"lock_error_ps = {np.max(np.abs(offsets[-10:])) * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")

    # output clock against the tank, one rising edge per cycle
    first = max(float(lock["div"][0]), CLOCK_ALLOWANCE)
    misses, cycles = clock_misses(table, "v(clk_out)", "v(xpll.outp)", "v(xpll.outn)", 0.5 * bench["vdd"],
                                  first, lock["stop"], CLOCK_LEAST)
    log(f"clk_out checked from {first * 1e9:.3f} to {lock['stop'] * 1e9:.3f} ns (closed loop from the lined-up "
        f"divider edge, {CLOCK_ALLOWANCE * 1e9:.0f} ns into the run at the earliest): {cycles} oscillator cycles, "
        f"{misses} not followed by exactly one rising edge at vdd/2")
    print(f"clk_out_misses = {misses}")
    print(f"clk_out_cycles = {cycles}")

    write_trace(os.path.join(rundir, "lock"), lock, "v(xpll.tune)")

    # the model after the same step from the settled state the transistor run began at
    state = handoff(bench, settling, "integer", 0, 0.0)
    start = (state["cp"], state["cz"], state["tune"], 5e-9)
    parameters = model.step_parameters(bench["header"], bench["netlist"], os.path.join(rundir, "model"), bench["vdd"],
                                       tunes=bench["curve"][0], freqs=bench["curve"][1],
                                       tune_farads=bench["tune_farads"], start=start, log=log)
    # Both responses are taken from their own settled offsets, so the comparison is of the
    # loop's dynamics and not of the static offset, which the pump bench holds to its own rows.
    response = model.step_response(parameters, band, code, lock["settled"], 200e-12, 50,
                                   os.path.join(rundir, "model"), log)
    print(f"model_error_pct = {100 * model.agreement(response, offsets[:50] - lock['settled'], 200e-12):.2f}")
    failures = []
    if errors:
        failures.append(f"{errors} divider cycles of the transistor run did not count {INTEGER_MODULUS}")
    if not corrects_toward(offsets, lock["settled"]):
        failures.append(f"the first correction moved the offset from {offsets[0] * 1e12:.1f} to {offsets[1] * 1e12:.1f} ps, "
                        f"away from the settled {lock['settled'] * 1e12:.1f} ps")
    if unsettled:
        failures.append("the settling run did not settle")
    if failures:
        raise BenchError("; ".join(failures))


def fraction(log, settling_only=False):
    rundir = os.environ["SIGNOFF_DIR"]
    target = FRACTION_RATIO * FREF
    bench, band, tune, code, gain = prepare(target, log)
    print(f"trim_code = {code}")
    print(f"kvco_mhz_v = {gain / 1e6:.3f}")

    # settling runs, residue DAC on, and off as well when only the settling runs are asked for
    # The DAC-on run sets the state the transistor run starts from. Every divider edge comes early
    # by its own residue and the DAC makes up the charge, so that run starts with the edges early
    # by the mean residue over a pattern, about half an oscillator period. The DAC-off run shows
    # what the DAC removes, and is left out of the sign-off run for its 12 minutes. It starts with
    # the edges on the reference edges, and its pattern means still move by about 5 ps after
    # three patterns, so it is given four.
    limits = {"on": 3 * PATTERN, "off": 4 * PATTERN} if settling_only else {"on": 3 * PATTERN}
    early = {"on": float(np.mean(edge_residues(np.arange(1, PATTERN + 1)))) * PERIOD / FRACTION_RATIO, "off": 0.0}
    settling = {dac: settle(bench, "fraction", band, tune, code, early[dac], limit,
                            os.path.join(rundir, f"settle_dac_{dac}"), dac == "on", fraction_settled, 2 * PATTERN, 8)
                for dac, limit in limits.items()}
    # The DAC cancels the pump charge of each cycle, not the edge timing, so the offsets of a
    # settled run still carry the pattern's sawtooth. Settling is judged on whole-pattern means,
    # and the tune voltage's ripple over the last pattern shows the cancellation.
    unsettled = []
    for dac, run in settling.items():
        offsets = run["offsets"]
        since = settled_patterns(offsets, PATTERN, SETTLED_PS * 1e-12)
        log(f"settling run, DAC {dac}, offsets (ps): " + " ".join(f"{v * 1e12:.1f}" for v in offsets))
        means = [np.mean(offsets[first:first + PATTERN]) * 1e12
                 for first in range(offsets.size % PATTERN, offsets.size, PATTERN)]
        log(f"settling run, DAC {dac}, pattern means (ps): " + " ".join(f"{v:.1f}" for v in means))
        rms, spread = pattern_stats(offsets[-PATTERN:])
        ripple = deviation_rms(run["table"]["time"], run["table"]["v(tune)"], run["ref"][-PATTERN - 1], run["ref"][-1])
        log(f"settling run, DAC {dac}: last pattern {rms * 1e12:.1f} ps rms, {spread * 1e12:.1f} ps peak to peak, "
            f"mean {means[-1]:.1f} ps, tune {ripple * 1e3:.2f} mV rms (behavioural oscillator and divider)")
        slope = cycle_slope(run["ref"], run["div"], run["updates"], run["table"]["time"],
                            {node: run["table"][column] for node, column in filter_columns(bench, "").items()},
                            filter_farads(bench), code * UNIT_CURRENT, 2 * PATTERN)
        log(f"settling run, DAC {dac}: net pump charge against the residue, slope {slope:.3f} over the last two patterns")
        print(f"dac_slope_{dac} = {slope:.3f}")
        if since is None and dac == "off":
            log(f"note: the settling run with the DAC off has not settled within {limits[dac]} reference cycles, "
                "so its pattern figures are not printed; no row reads them")
            continue
        if since is None:
            log(f"failed: the settling run with the DAC on has not settled within {limits[dac]} reference cycles")
            unsettled.append(dac)
            continue
        log(f"settling run, DAC {dac}: settled at cycle {since}")
        print(f"pattern_{dac}_behavioural_rms_ps = {rms * 1e12:.2f}")
        print(f"pattern_{dac}_behavioural_pp_ps = {spread * 1e12:.2f}")
        print(f"pattern_{dac}_behavioural_mean_ps = {means[-1]:.2f}")
        print(f"pattern_{dac}_behavioural_tune_rms_mv = {ripple * 1e3:.3f}")
    write_trace(os.path.join(rundir, "settle"), settling["on"])
    if settling_only:
        if unsettled:
            raise BenchError("the settling run with the DAC on did not settle")
        return

    # transistor run over one pattern, DAC on, continuing the settling run's pattern
    cycles = LEAD_CYCLES + PATTERN
    lock = transistor_loop(bench, "fraction", band, code, settling["on"], 0.0, cycles, rundir, log)
    div_times = lock["div"]
    if div_times.size < cycles + 1:
        raise BenchError(f"the transistor run holds {div_times.size} divider edges, not {cycles + 1}")
    start, stop = div_times[-PATTERN - 1], div_times[-1]
    measured = count_frequency(lock["osc"], start, stop)
    counts = cycle_counts(lock["osc"], div_times)
    log("transistor run offsets (ps): " + " ".join(f"{v * 1e12:.1f}" for v in lock["offsets"]))
    log("oscillator cycles a divider cycle: " + " ".join(str(c) for c in counts))
    log(f"transistor run: ngspice {lock['cpu']:.0f} s for {lock['stop'] * 1e9:.0f} ns, "
        f"{lock['cpu'] / (lock['stop'] * 1e9):.2f} s a simulated ns")
    rms, spread = pattern_stats(lock["offsets"][-PATTERN:])
    table = lock["table"]
    ripple = deviation_rms(table["time"], table["v(xpll.tune)"], start, stop)
    errors = pattern_count_errors(counts)
    print(f"count_errors = {errors}")
    transistor_points = sorted({int(lock["updates"] + cycle) % PATTERN for cycle in np.nonzero(counts == 29)[0]})
    log(f"short cycles at pattern points {transistor_points} on transistors, {settling['on']['short_points']} "
        "in the settling run")
    print(f"pattern_on_rms_ps = {rms * 1e12:.2f}")
    print(f"pattern_on_tune_rms_mv = {ripple * 1e3:.3f}")
    print(f"pattern_on_pp_ps = {spread * 1e12:.2f}")
    print(f"vco_mhz = {measured / 1e6:.4f}")
    print(f"vco_error_ppm = {(measured / target - 1) * 1e6:.2f}")
    try:
        release = float(edges(table, "v(rst_n)", bench["vdd"])[0])
        updates = modulator_updates(edges(table, "v(clk_mod)", bench["vdd"], "fall"), release, div_times)
        slope = cycle_slope(lock["ref"], div_times, updates, table["time"],
                            {node: table[column] for node, column in filter_columns(bench, "xpll.").items()},
                            filter_farads(bench), code * UNIT_CURRENT, PATTERN)
        log(f"transistor run: net pump charge against the residue, slope {slope:.3f} over the last pattern")
        print(f"dac_slope_transistor = {slope:.3f}")
    except (BenchError, ValueError) as error:
        log(f"note: no charge slope from the transistor run: {error}")
    failures = []
    if errors:
        failures.append(f"{errors} divider cycles of the transistor run broke the pattern of one 29 in {PATTERN}")
    if transistor_points != settling["on"]["short_points"]:
        failures.append("the transistor divider counts 29 at another point of the pattern than the behavioural one")
    if unsettled:
        failures.append("the settling run with the DAC on did not settle")
    if failures:
        raise BenchError("; ".join(failures))


def main():
    if sys.argv[1:] not in (["integer"], ["fraction"], ["fraction", "settling"], ["model"]):
        sys.exit("usage: loop.py integer|fraction [settling]|model")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if name not in os.environ:
            sys.exit(f"loop.py: {name} is not set")
    started = time.time()
    with open(os.path.join(os.environ["SIGNOFF_DIR"], f"loop_{sys.argv[1]}.log"), "w") as handle:
        def log(text):
            handle.write(text + "\n")
            handle.flush()
            print(f"# {text}", flush=True)
        try:
            if sys.argv[1] == "integer":
                integer(log)
            elif sys.argv[1] == "model":
                model.bench(log)
            else:
                fraction(log, settling_only=sys.argv[2:] == ["settling"])
        except (BenchError, RuntimeError, ValueError) as error:
            log(f"failed: {error}")
            sys.exit(1)
        log(f"wall time {time.time() - started:.0f} s, CPU of ngspice and the model {child_cpu_seconds() / 60:.1f} minutes")


if __name__ == "__main__":
    main()
