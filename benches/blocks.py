#!/usr/bin/env python3
"""Block benches for the bias cell, the loop filter and the output buffer: python3 benches/blocks.py bias|filter|outbuf"""

import os
import re
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from measure import header_vdd  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# consumer stand-ins: NMOS diodes near the consumers' own
DIODES = {"ivco": "w=10 l=0.5", "idiv": "w=5 l=0.5", "ibuf": "w=5 l=0.5", "icp": "w=2 l=1"}
NOMINAL_UA = {"ivco": 100.0, "idiv": 50.0, "ibuf": 50.0, "icp": 33.0}
COMPLIANCE_V = (0.5, 0.9)

# vset codes (vsel1, vsel0) and their share of vdd
CODES = {"00": 0.50, "01": 1 / 3, "10": 2 / 3, "11": 0.50}

# filter as designed, for the printed ratios
R1_OHM = 7e3
TUNE_PORT_F = 0.5e-12
SETTLE_SHARE = 0.01

# oscillator output at the buffer input
F_OUT = 3e9
AMPLITUDES = (0.8, 1.0, 1.2)
SOURCE_OHM = 100.0
LOAD_F = 100e-15
STEPS_PER_CYCLE = 50


# measurements

def settle_time(t, v, t_start, final, tolerance, t_stop=None):
    """Time from t_start after which v stays within tolerance of final, up to t_stop."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise ValueError("settle_time: time and value must be equal arrays of two or more points")
    keep = t >= t_start
    if t_stop is not None:
        keep &= t <= t_stop
    if not np.any(keep):
        raise ValueError(f"settle_time: no data after {t_start:g} s")
    tw, vw = t[keep], v[keep]
    outside = np.abs(vw - final) > tolerance
    if outside[-1]:
        raise ValueError(f"settle_time: never within {tolerance:g} of {final:g} (ends at {vw[-1]:g})")
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(tw[last + 1] - t_start)


def duty_cycle(t, v, level, t_start=None):
    """Mean high share of the whole cycles (rising edge to rising edge) after t_start."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    if t_start is not None:
        rises = rises[rises >= t_start]
    if rises.size < 2:
        raise ValueError("duty_cycle: fewer than two rising edges in the window")
    shares = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise ValueError(f"duty_cycle: {inside.size} falling edges in the cycle at {start:g} s")
        shares.append((inside[0] - start) / (stop - start))
    return float(np.mean(shares))


def switch_points(t, x, y, level):
    """x where y rises through level and where it falls, as two arrays."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    rises = measure.crossings(t, y, level, "rise")
    falls = measure.crossings(t, y, level, "fall")
    return np.interp(rises, t, x), np.interp(falls, t, x)


def filter_roots(frequency, impedance):
    """Zero, poles and total capacitance of Z = (b0 + b1 s) / (s (1 + a1 s + a2 s^2)).

    Z is v(tune) for a unit current into cp. The fit is linear in the coefficients, each
    point weighted by its own size, and the two poles must come out real."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.shape != impedance.shape or frequency.size < 8:
        raise ValueError("filter_roots: need eight or more frequency points with an impedance each")
    if not np.all(np.isfinite(impedance)) or np.any(impedance == 0) or np.any(frequency <= 0):
        raise ValueError("filter_roots: impedance must be finite and non-zero at positive frequencies")

    # s scaled to 1 MHz for conditioning
    scale = 2 * np.pi * 1e6
    s = 2j * np.pi * frequency / scale
    weight = 1 / np.abs(impedance * s)
    columns = np.stack([impedance * s ** 2, impedance * s ** 3, -np.ones_like(s), -s], axis=1) * weight[:, None]
    target = -impedance * s * weight
    matrix = np.concatenate([columns.real, columns.imag])
    rhs = np.concatenate([target.real, target.imag])
    (a1, a2, b0, b1), *_ = np.linalg.lstsq(matrix, rhs, rcond=None)
    if b0 <= 0 or b1 <= 0 or a2 <= 0:
        raise ValueError("filter_roots: fit has no zero and two poles in the left half-plane")

    poles = np.roots([a2, a1, 1.0])
    if np.any(np.abs(poles.imag) > 1e-6 * np.abs(poles)) or np.any(poles.real >= 0):
        raise ValueError(f"filter_roots: poles {poles * scale / (2 * np.pi)} are not real and stable")
    pole_hz = np.sort(-poles.real) * scale / (2 * np.pi)
    zero_hz = b0 / b1 * scale / (2 * np.pi)
    capacitance = 1 / (b0 * scale)
    return float(zero_hz), [float(p) for p in pole_hz], float(capacitance)


def worst_deviation(values, target):
    """Largest distance of any value from target."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("worst_deviation: need one or more finite values")
    return float(np.max(np.abs(values - target)))


# decks

def deck_head(title, header, netlist):
    with open(header) as handle:
        has_logic = "sky130_fd_sc_hd.spice" in handle.read()
    lines = [f"* {title}", f'.include "{header}"']
    if not has_logic:
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        lines.append(f'.include "{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"')
    # xmu below 0.5 damps the sample-to-sample ringing that plain trap leaves on the mirror currents
    lines += [f'.include "{netlist}"', ".option method=trap xmu=0.49", ""]
    return lines


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def logic_input(name, node, points):
    """A control edge list reaching node through a kit buffer, 100 ps edges at the source."""
    source = f"{points[0][1]:.6g}" if len(points) == 1 else pwl(points)
    return [f"v{name} {name}_src 0 {source}",
            f"xbuf_{name} {name}_src 0 0 vdd vdd {node} sky130_fd_sc_hd__buf_2"]


def steps(times, levels, vdd, edge=100e-12):
    """Logic levels (0/1) switching at the given times."""
    points = [(0.0, levels[0] * vdd)]
    for when, before, after in zip(times, levels[:-1], levels[1:]):
        points += [(when, before * vdd), (when + edge, after * vdd)]
    return points


def transient(lines, vectors, stop, step, table="run.txt"):
    names = " ".join(vectors)
    return lines + [".control", "set wr_singlescale", "set wr_vecnames", f"save {names}",
                    f"tran {step:.4g} {stop:.6g} 0 {step:.4g}", f"wrdata {table} {names}", ".endc", ".end", ""]


def value_at(table, name, when):
    t = table["time"]
    if when < t[0] or when > t[-1]:
        raise ValueError(f"{name}: {when:g} s lies outside the run")
    return float(np.interp(when, t, table[name]))


def mean_over(table, name, start, stop):
    t = table["time"]
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"{name}: no samples between {start:g} and {stop:g} s")
    return float(np.trapezoid(table[name][keep], t[keep]) / (t[keep][-1] - t[keep][0]))


def emit(name, value, digits=4):
    if not np.isfinite(value):
        raise ValueError(f"{name}: not a finite value")
    print(f"{name} = {value:.{digits}g}")


# bias bench

BIAS_EN = 1e-6
BIAS_CODE_TIMES = (4e-6, 6e-6, 8e-6)
BIAS_STOP = 10e-6


def bias_deck(header, netlist, vdd):
    lines = deck_head("bias bench", header, netlist)
    lines += ["vsup vdd 0 {vdd}", "vcell vddc 0 {vdd}", ""]
    lines += logic_input("en", "en", steps([BIAS_EN], [0, 1], vdd))
    levels1 = [int(code[0]) for code in ("00", "01", "10", "11")]
    levels0 = [int(code[1]) for code in ("00", "01", "10", "11")]
    lines += logic_input("s1", "vsel1", steps(BIAS_CODE_TIMES, levels1, vdd))
    lines += logic_input("s0", "vsel0", steps(BIAS_CODE_TIMES, levels0, vdd))
    lines += ["xdut en ivco idiv ibuf icp vsel0 vsel1 vset vwlo vwhi vddc 0 bias", ""]
    for port, size in DIODES.items():
        lines += [f"vm_{port} {port} d_{port} 0",
                  f"xd_{port} d_{port} d_{port} 0 0 sky130_fd_pr__nfet_01v8 {size}"]
    # hold switch drains and comparator gates
    lines += ["cvset vset 0 30f", "cvwlo vwlo 0 5f", "cvwhi vwhi 0 5f", ""]
    vectors = ["v(vset)", "v(vwlo)", "v(vwhi)", "i(vcell)"] + [f"i(vm_{port})" for port in DIODES]
    return transient(lines, vectors, BIAS_STOP, 5e-9)


def compliance_deck(header, netlist, level):
    """Operating point with every output held at one voltage, and a copy of R1."""
    lines = deck_head(f"bias compliance at {level} V", header, netlist)
    lines += ["vsup vdd 0 {vdd}", "ven en_src 0 {vdd}", "xbuf_en en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2",
              "vs0 vsel0 0 0", "vs1 vsel1 0 0",
              "xdut en ivco idiv ibuf icp vsel0 vsel1 vset vwlo vwhi vdd 0 bias"]
    lines += [f"vl_{port} {port} 0 {level}" for port in DIODES]
    lines += ["vr1 r1a 0 1", "xr1 r1a 0 0 sky130_fd_pr__res_high_po w=1.41 l=29.19", ""]
    lines += [".control", "op"] + [f"print -i(vl_{port})" for port in DIODES] + ["print -i(vr1)", ".endc", ".end", ""]
    return lines


def printed(log, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"the log holds {len(found)} values of {name}")
    return float(found[0])


def run_bias(header, netlist, workdir, vdd):
    lines = bias_deck(header, netlist, vdd)
    measure.run_ngspice("\n".join(lines), workdir, "bias", outputs=("run.txt",))
    table = measure.read_table(os.path.join(workdir, "run.txt"))

    # currents with code 00, before the first code change
    settled = BIAS_CODE_TIMES[0] - 0.2e-6
    currents = {port: mean_over(table, f"i(vm_{port})", settled - 0.5e-6, settled) * 1e6 for port in DIODES}
    for port, current in currents.items():
        emit(f"{port}_ua", current)
        emit(f"{port}_err_pct", 100 * (current / NOMINAL_UA[port] - 1), 3)

    # disabled
    off = max(abs(mean_over(table, f"i(vm_{port})", 0.5e-6, BIAS_EN)) for port in DIODES) * 1e6
    emit("off_max_ua", off)
    emit("vset_off_v", value_at(table, "v(vset)", BIAS_EN))

    # start-up: every output within 2 % of its settled value
    t = table["time"]
    starts = []
    for port, current in currents.items():
        starts.append(settle_time(t, table[f"i(vm_{port})"] * 1e6, BIAS_EN, current, 0.02 * current,
                                  BIAS_CODE_TIMES[0]))
    emit("start_us", max(starts) * 1e6)

    # vset at each code, window thresholds and power
    ends = list(BIAS_CODE_TIMES) + [BIAS_STOP]
    for code, end in zip(CODES, ends):
        value = value_at(table, "v(vset)", end - 0.1e-6)
        emit(f"vset_{code}_v", value)
        emit(f"vset_{code}_err_mv", 1e3 * (value - CODES[code] * vdd), 3)
    emit("vwlo_v", value_at(table, "v(vwlo)", settled))
    emit("vwhi_v", value_at(table, "v(vwhi)", settled))
    emit("vwlo_err_mv", 1e3 * (value_at(table, "v(vwlo)", settled) - 0.25 * vdd), 3)
    emit("vwhi_err_mv", 1e3 * (value_at(table, "v(vwhi)", settled) - 0.75 * vdd), 3)
    emit("power_mw", -vdd * mean_over(table, "i(vcell)", settled - 0.5e-6, settled) * 1e3)

    # compliance over the consumers' diode range, and Icp x R1
    held = {}
    for level in COMPLIANCE_V:
        name = f"compliance_{int(level * 10)}"
        log = measure.run_ngspice("\n".join(compliance_deck(header, netlist, level)), workdir, name)
        held[level] = {port: printed(log, f"-i(vl_{port})") * 1e6 for port in DIODES}
        r1 = 1 / printed(log, "-i(vr1)")
    low, high = COMPLIANCE_V
    spread = max(abs(held[high][port] / held[low][port] - 1) for port in DIODES)
    emit("compliance_pct", 100 * spread, 3)
    emit("r1_kohm", r1 / 1e3)
    emit("icp_r1_v", currents["icp"] * 1e-6 * r1)
    emit("icp_r1_per_vdd", currents["icp"] * 1e-6 * r1 / vdd)
    return BIAS_STOP


# filter bench

HOLD_ON = 1.5e-6
HOLD_CODE_TIMES = (3.5e-6, 5.5e-6)
HOLD_STOP = 7.5e-6
CP_START = 0.4
RAMP_LOW, RAMP_HIGH, RAMP_TIME = 0.3, 1.5, 20e-6


def filter_ac_deck(header, netlist):
    lines = deck_head("filter small signal", header, netlist)
    lines += ["vsup vdd 0 {vdd}", "vlo vwlo 0 {0.25*vdd}", "vhi vwhi 0 {0.75*vdd}", "vset vset 0 {0.5*vdd}",
              "vhold hold 0 0",
              "xdut cp tune hold vset vwlo vwhi low high vdd 0 filter",
              # a DC path for the floating capacitor node, 3 Hz with 50 pF
              "rdc cp vmid 1e9", "vmid vmid 0 {0.5*vdd}",
              "iin 0 cp dc 0 ac 1",
              f"ctune tune 0 {TUNE_PORT_F:g}",
              "cl1 low 0 5f", "cl2 high 0 5f", ""]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "ac dec 40 10k 1g",
              "let fr = real(frequency)", "let zr = real(v(tune))", "let zi = imag(v(tune))",
              "wrdata ac.txt fr zr zi", ".endc", ".end", ""]
    return lines


def filter_hold_deck(header, netlist, vdd):
    lines = deck_head("filter hold settling", header, netlist)
    lines += ["vsup vdd 0 {vdd}", "vfil vddf 0 {vdd}", ""]
    lines += logic_input("en", "en", [(0, vdd)])
    lines += logic_input("s1", "vsel1", steps(HOLD_CODE_TIMES, [0, 0, 1], vdd))
    lines += logic_input("s0", "vsel0", steps(HOLD_CODE_TIMES, [0, 1, 0], vdd))
    lines += logic_input("hold", "hold", steps([HOLD_ON], [0, 1], vdd))
    lines += ["xbias en ivco idiv ibuf icp vsel0 vsel1 vset vwlo vwhi vdd 0 bias",
              "xdut cp tune hold vset vwlo vwhi low high vddf 0 filter",
              f"ctune tune 0 {TUNE_PORT_F:g}", "cl1 low 0 5f", "cl2 high 0 5f"]
    for port, size in DIODES.items():
        lines.append(f"xd_{port} {port} {port} 0 0 sky130_fd_pr__nfet_01v8 {size}")
    lines += [f".ic v(cp)={CP_START} v(xdut.cz)={CP_START} v(tune)={CP_START}", ""]
    vectors = ["v(cp)", "v(xdut.cz)", "v(vset)", "i(vfil)"]
    return transient(lines, vectors, HOLD_STOP, 2e-9, table="hold.txt")


def filter_ramp_deck(header, netlist, vdd):
    lines = deck_head("filter window comparators", header, netlist)
    lines += ["vsup vdd 0 {vdd}", ""]
    lines += logic_input("en", "en", [(0, vdd)])
    lines += logic_input("hold", "hold", [(0, 0)])
    lines += ["vs0 vsel0 0 0", "vs1 vsel1 0 0",
              "xbias en ivco idiv ibuf icp vsel0 vsel1 vset vwlo vwhi vdd 0 bias",
              "xdut cp tune hold vset vwlo vwhi low high vdd 0 filter",
              f"ctune tune 0 {TUNE_PORT_F:g}", "cl1 low 0 5f", "cl2 high 0 5f",
              # the pump stand-in drives cp through 1 kohm
              f"vramp ramp 0 {pwl([(0, RAMP_LOW), (1e-6, RAMP_LOW), (1e-6 + RAMP_TIME, RAMP_HIGH), (1e-6 + 2 * RAMP_TIME, RAMP_LOW)])}",
              "rramp ramp cp 1k"]
    for port, size in DIODES.items():
        lines.append(f"xd_{port} {port} {port} 0 0 sky130_fd_pr__nfet_01v8 {size}")
    lines.append("")
    vectors = ["v(tune)", "v(low)", "v(high)", "v(vwlo)", "v(vwhi)"]
    return transient(lines, vectors, 1e-6 + 2 * RAMP_TIME, 10e-9, table="ramp.txt")


def run_filter(header, netlist, workdir, vdd):
    # zero and poles
    measure.run_ngspice("\n".join(filter_ac_deck(header, netlist)), workdir, "ac", outputs=("ac.txt",))
    table = measure.read_table(os.path.join(workdir, "ac.txt"))
    zero, poles, capacitance = filter_roots(table["fr"], table["zr"] + 1j * table["zi"])
    emit("zero_khz", zero / 1e3)
    emit("pole2_mhz", poles[0] / 1e6)
    emit("pole3_mhz", poles[1] / 1e6)
    emit("c_total_pf", capacitance * 1e12)
    emit("r1c1_zero_ratio", poles[0] / zero)

    # hold settling: first hold from CP_START, then vset 0.50 -> 0.33 -> 0.67 vdd
    measure.run_ngspice("\n".join(filter_hold_deck(header, netlist, vdd)), workdir, "hold", outputs=("hold.txt",))
    table = measure.read_table(os.path.join(workdir, "hold.txt"))
    t = table["time"]
    starts = (HOLD_ON,) + HOLD_CODE_TIMES
    stops = HOLD_CODE_TIMES + (HOLD_STOP,)
    names = ("first", "down", "up")
    worst = 0.0
    for name, start, stop in zip(names, starts, stops):
        final = value_at(table, "v(vset)", stop - 20e-9)
        before = value_at(table, "v(cp)", start)
        tolerance = SETTLE_SHARE * abs(final - before)
        times = [settle_time(t, table[node], start, final, tolerance, stop) for node in ("v(cp)", "v(xdut.cz)")]
        emit(f"hold_settle_{name}_us", max(times) * 1e6)
        worst = max(worst, max(times))
    emit("hold_settle_us", worst * 1e6)
    emit("hold_error_mv", 1e3 * abs(value_at(table, "v(cp)", HOLD_STOP - 20e-9)
                                    - value_at(table, "v(vset)", HOLD_STOP - 20e-9)), 3)
    emit("comparator_power_uw", -vdd * mean_over(table, "i(vfil)", HOLD_STOP - 1e-6, HOLD_STOP) * 1e6)

    # window comparators on a slow triangle: 0.06 mV/ns
    measure.run_ngspice("\n".join(filter_ramp_deck(header, netlist, vdd)), workdir, "ramp", outputs=("ramp.txt",))
    table = measure.read_table(os.path.join(workdir, "ramp.txt"))
    t = table["time"]
    low_rise, low_fall = switch_points(t, table["v(tune)"], table["v(low)"], vdd / 2)
    high_rise, high_fall = switch_points(t, table["v(tune)"], table["v(high)"], vdd / 2)
    if not (low_rise.size == low_fall.size == high_rise.size == high_fall.size == 1):
        raise ValueError("filter: a window flag switched more than once each way on the triangle")
    vwlo = value_at(table, "v(vwlo)", 1e-6)
    vwhi = value_at(table, "v(vwhi)", 1e-6)
    # low asserts on the way down and releases on the way up; high the other way round
    emit("low_assert_v", low_rise[0])
    emit("low_release_v", low_fall[0])
    emit("high_assert_v", high_rise[0])
    emit("high_release_v", high_fall[0])
    emit("low_offset_mv", 1e3 * ((low_rise[0] + low_fall[0]) / 2 - vwlo), 3)
    emit("high_offset_mv", 1e3 * ((high_rise[0] + high_fall[0]) / 2 - vwhi), 3)
    emit("low_hysteresis_mv", 1e3 * (low_fall[0] - low_rise[0]), 3)
    emit("high_hysteresis_mv", 1e3 * (high_rise[0] - high_fall[0]), 3)
    return HOLD_STOP + 2 * RAMP_TIME


# output buffer bench

OUT_SETTLE = 3e-9
OUT_STOP = 9e-9


def outbuf_deck(header, netlist, amplitude, vdd):
    """Oscillator outputs around vdd through the tank's source impedance, amplitude peak differential."""
    side = amplitude / 2
    lines = deck_head(f"outbuf at {amplitude} V peak differential", header, netlist)
    lines += ["vsup vdd 0 {vdd}", "vbuf vddb 0 {vdd}",
              f"vp sp 0 sin({{vdd}} {side} {F_OUT:g} 0 0 0)",
              f"vn sn 0 sin({{vdd}} {side} {F_OUT:g} 0 0 180)",
              f"rp sp inp {SOURCE_OHM:g}", f"rn sn inn {SOURCE_OHM:g}",
              "ibias vdd ibuf 50u"]
    lines += logic_input("en", "en", [(0, vdd)])
    lines += ["xdut inp inn en ibuf out vddb 0 outbuf", f"cload out 0 {LOAD_F:g}", ""]
    step = 1 / (F_OUT * STEPS_PER_CYCLE)
    return transient(lines, ["v(out)", "i(vbuf)"], OUT_STOP, step)


def run_outbuf(header, netlist, workdir, vdd):
    duties, powers = [], []
    for amplitude in AMPLITUDES:
        name = f"outbuf_{int(amplitude * 10)}"
        measure.run_ngspice("\n".join(outbuf_deck(header, netlist, amplitude, vdd)), workdir, name, outputs=("run.txt",))
        table = measure.read_table(os.path.join(workdir, "run.txt"))
        t, out = table["time"], table["v(out)"]
        frequency = measure.frequency(t, out, vdd / 2, t_start=OUT_SETTLE)
        if abs(frequency / F_OUT - 1) > 0.01:
            raise ValueError(f"outbuf: output at {frequency / 1e9:.4f} GHz, not the input's {F_OUT / 1e9:g}")
        duty = 100 * duty_cycle(t, out, vdd / 2, t_start=OUT_SETTLE)
        # power over whole cycles
        rises = measure.crossings(t, out, vdd / 2, "rise")
        rises = rises[rises >= OUT_SETTLE]
        power = -vdd * mean_over(table, "i(vbuf)", rises[0], rises[-1]) * 1e3
        keep = t >= OUT_SETTLE
        tag = f"{int(round(amplitude * 10)):02d}"
        emit(f"duty_pct_a{tag}", duty)
        emit(f"power_mw_a{tag}", power)
        emit(f"out_high_v_a{tag}", float(np.max(out[keep])))
        emit(f"out_low_v_a{tag}", float(np.min(out[keep])), 3)
        duties.append(duty)
        powers.append(power)
    emit("duty_pct", duties[AMPLITUDES.index(1.0)])
    emit("duty_error_pct", worst_deviation(duties, 50.0), 3)
    emit("power_mw", powers[AMPLITUDES.index(1.0)])
    return OUT_STOP * len(AMPLITUDES)


BENCHES = {"bias": run_bias, "filter": run_filter, "outbuf": run_outbuf}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: {sys.argv[0]} {'|'.join(BENCHES)}")
    bench = sys.argv[1]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", bench))
    vdd = header_vdd(header)
    started = time.time()
    try:
        BENCHES[bench](header, netlist, workdir, vdd)
    except (ValueError, RuntimeError) as problem:
        sys.exit(f"{bench}: {problem}")
    print(f"wall_s = {time.time() - started:.1f}")


if __name__ == "__main__":
    main()
