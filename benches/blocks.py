#!/usr/bin/env python3
"""Post scripts of the bias, filter and outbuf decks: python3 benches/blocks.py bias|filter|outbuf"""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

PORTS = ("ivco", "idiv", "ibuf", "icp")
BIAS_EN = 1e-6
BIAS_SETTLED = (3.3e-6, 3.8e-6)
BIAS_CODE_START = 4e-6

HOLD_ON = 1.5e-6
HOLD_CODE_TIMES = (3.5e-6, 5.5e-6)
HOLD_STOP = 7.5e-6
SETTLE_SHARE = 0.01

F_OUT = 3e9
AMPLITUDES = ("0.4", "0.8", "1.0", "1.2")
OUT_SETTLE = 3e-9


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


# tables and figures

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


def supply():
    """The corner's vdd, as signoff hands it to a post script."""
    text = os.environ.get("SIGNOFF_VDD", "")
    try:
        vdd = float(text)
    except ValueError:
        raise ValueError(f"SIGNOFF_VDD is {text!r}, not a supply voltage") from None
    if not 0.5 < vdd < 5:
        raise ValueError(f"SIGNOFF_VDD of {vdd:g} V is not a plausible supply")
    return vdd


def cpu_minutes(folder):
    """ngspice's analysis time from the deck's log, summed over the circuits of the deck (rusage time)."""
    with open(os.path.join(folder, "run.log")) as handle:
        found = re.findall(r"(?m)^Total analysis time \(seconds\) = ([0-9.eE+-]+)", handle.read())
    if not found:
        raise ValueError("the run log gives no analysis time")
    return sum(map(float, found)) / 60


def table(folder, name):
    return measure.read_table(os.path.join(folder, name))


# bias: start-up, the rest is measured in the deck

def post_bias(folder, vdd):
    run = table(folder, "bias_run")
    starts = []
    for port in PORTS:
        name = f"i(vm_{port})"
        final = mean_over(run, name, *BIAS_SETTLED)
        starts.append(settle_time(run["time"], run[name], BIAS_EN, final, 0.02 * abs(final), BIAS_CODE_START))
    emit("start_us", max(starts) * 1e6)


# filter: zero and poles, hold settling, comparator thresholds

def post_filter(folder, vdd):
    ac = table(folder, "filter_ac")
    zero, poles, capacitance = filter_roots(ac["fr"], ac["zr"] + 1j * ac["zi"])
    emit("zero_khz", zero / 1e3)
    emit("pole2_mhz", poles[0] / 1e6)
    emit("pole3_mhz", poles[1] / 1e6)
    emit("c_total_pf", capacitance * 1e12)
    emit("r1c1_ns", 1e9 / (2 * np.pi * zero))

    # first hold from 0.4 V, then vset 0.50 -> 0.33 -> 0.67 vdd, to 1 % of each step on cp and C1
    hold = table(folder, "filter_hold")
    starts = (HOLD_ON,) + HOLD_CODE_TIMES
    stops = HOLD_CODE_TIMES + (HOLD_STOP,)
    worst = 0.0
    for name, start, stop in zip(("first", "down", "up"), starts, stops):
        final = value_at(hold, "v(vseth)", stop - 20e-9)
        tolerance = SETTLE_SHARE * abs(final - value_at(hold, "v(cph)", start))
        times = [settle_time(hold["time"], hold[node], start, final, tolerance, stop) for node in ("v(cph)", "v(xhold.cz)")]
        emit(f"hold_settle_{name}_us", max(times) * 1e6)
        worst = max(worst, *times)
    emit("hold_settle_us", worst * 1e6)

    # low asserts on the way down and releases on the way up; high the other way round
    ramp = table(folder, "filter_ramp")
    low_rise, low_fall = switch_points(ramp["time"], ramp["v(tuner)"], ramp["v(lowr)"], vdd / 2)
    high_rise, high_fall = switch_points(ramp["time"], ramp["v(tuner)"], ramp["v(highr)"], vdd / 2)
    if not (low_rise.size == low_fall.size == high_rise.size == high_fall.size == 1):
        raise ValueError("filter: a window flag switched more than once each way on the triangle")
    vwlo = value_at(ramp, "v(vwlor)", 1e-6)
    vwhi = value_at(ramp, "v(vwhir)", 1e-6)
    emit("low_assert_v", low_rise[0])
    emit("low_release_v", low_fall[0])
    emit("high_assert_v", high_rise[0])
    emit("high_release_v", high_fall[0])
    emit("low_offset_mv", 1e3 * ((low_rise[0] + low_fall[0]) / 2 - vwlo), 3)
    emit("high_offset_mv", 1e3 * ((high_rise[0] + high_fall[0]) / 2 - vwhi), 3)
    emit("low_hysteresis_mv", 1e3 * (low_fall[0] - low_rise[0]), 3)
    emit("high_hysteresis_mv", 1e3 * (high_rise[0] - high_fall[0]), 3)


# outbuf: duty cycle, swing and power over whole output cycles at each input amplitude

def post_outbuf(folder, vdd):
    duties, highs, lows = [], [], []
    for amplitude in AMPLITUDES:
        run = table(folder, f"outbuf_{amplitude}")
        t, out = run["time"], run["v(out)"]
        frequency = measure.frequency(t, out, vdd / 2, t_start=OUT_SETTLE)
        if abs(frequency / F_OUT - 1) > 0.01:
            raise ValueError(f"outbuf: output at {frequency / 1e9:.4f} GHz for {amplitude} V in, not {F_OUT / 1e9:g}")
        rises = measure.crossings(t, out, vdd / 2, "rise")
        rises = rises[rises >= OUT_SETTLE]
        tag = f"a{amplitude.replace('.', '')}"
        duty = 100 * duty_cycle(t, out, vdd / 2, t_start=OUT_SETTLE)
        keep = t >= OUT_SETTLE
        emit(f"duty_pct_{tag}", duty)
        emit(f"power_mw_{tag}", -vdd * mean_over(run, "i(vbuf)", rises[0], rises[-1]) * 1e3)
        emit(f"out_high_v_{tag}", float(np.max(out[keep])))
        emit(f"out_low_v_{tag}", float(np.min(out[keep])), 3)
        duties.append(duty)
        highs.append(float(np.max(out[keep])))
        lows.append(float(np.min(out[keep])))
    emit("duty_error_pct", worst_deviation(duties, 50.0), 3)
    emit("swing_pct", 100 * (min(highs) - max(lows)) / vdd)


POSTS = {"bias": post_bias, "filter": post_filter, "outbuf": post_outbuf}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in POSTS:
        sys.exit(f"usage: {sys.argv[0]} {'|'.join(POSTS)}")
    bench = sys.argv[1]
    folder = os.environ.get("SIGNOFF_DIR", "")
    try:
        if not os.path.isdir(folder):
            raise ValueError(f"SIGNOFF_DIR {folder!r} is no run folder")
        POSTS[bench](folder, supply())
        emit("cpu_min", cpu_minutes(folder), 3)
    except (ValueError, OSError) as problem:
        sys.exit(f"{bench}: {problem}")


if __name__ == "__main__":
    main()
