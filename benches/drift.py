"""The loop's model after lock with the oscillator drifting: the measured temperature drift each way,
and a drift large enough to carry tune past each window comparator."""

import math

import numpy as np

import measure
import model

BANDS = 16

# Frequency at 125 degC minus at -40 degC (MHz) of every band at 0.4 V and vdd - 0.4 V of tune, the
# table's lowest and highest points: make vco-drift at tt (vco bench, schematic, the divider
# extracted). Every corner takes these.
MEASURED_DRIFT_MHZ = (
    (-4.34, -19.84), (-3.89, -18.49), (-3.31, -16.95), (-2.98, -15.76),
    (-2.42, -14.17), (-2.11, -13.17), (-1.78, -12.04), (-1.56, -11.17),
    (-1.13, -9.84), (-0.96, -9.11), (-0.77, -8.31), (-0.67, -7.72),
    (-0.44, -6.93), (-0.33, -6.46), (-0.20, -5.88), (-0.15, -5.46),
)

# The drift grows in steps, each once lock has held for DRIFT_HOLD reference edges in a row. A step of
# the large drift moves a band by up to about 9 MHz, which the loop follows well inside the detector's
# wide window.
DRIFT_STEPS = 8
DRIFT_HOLD = 100
# The large drift adds a shift of every band, the same at every tune, so that the drift at the
# comparator's level is this much more than what takes the locked tune there
LARGE_MARGIN = 1.25
# Time allowed for the first lock and for three re-bands
FIRST_LOCK_US = 40
REBAND_US = 25
REBANDS_ALLOWED = 3

LOWEST_BANDWIDTH, HIGHEST_BANDWIDTH, LEAST_MARGIN = 1.5e6, 3.0e6, 55.0

# The model's keys (model/README.md) with their value counts; a band line has 2 points + 2
VALUE_COUNTS = {"vdd": 1, "filter": 4, "pump_units": 2, "pump_bits": 10, "overlap": 1, "dac_gain": 1, "dwin": 2,
                "wide_window": 1, "vset": 3, "window": 2, "divider_max": 1, "start_delay": 1, "max_step": 1,
                "points": 1, "band": None, "drift": 3, "start": 4}


def read_parameters(text):
    """What the drift cases need from a model parameter file: vdd, the filter, each trim bit's up and down
    current, vset and window shares, and every band's tune points, frequencies and tune port."""
    values, bands, points = {}, {}, 5
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        key = words[0]
        if key not in VALUE_COUNTS:
            raise ValueError(f"read_parameters: line {number}: unknown key '{key}'")
        count = 2 * points + 2 if key == "band" else VALUE_COUNTS[key]
        try:
            numbers = [float(word) for word in words[1:]]
        except ValueError:
            raise ValueError(f"read_parameters: line {number}: '{key}' has a value that is not a number") from None
        if len(numbers) != count or not all(math.isfinite(n) for n in numbers):
            raise ValueError(f"read_parameters: line {number}: '{key}' needs {count} finite values")
        if key == "points":
            points = int(numbers[0])
            if points != numbers[0] or not 2 <= points <= 12 or bands:
                raise ValueError(f"read_parameters: line {number}: points must be 2 to 12, before the bands")
        if key == "band":
            band = int(numbers[0])
            if band != numbers[0] or not 0 <= band < BANDS or band in bands:
                raise ValueError(f"read_parameters: line {number}: band {words[1]} out of range or repeated")
            tunes, freqs = numbers[1:1 + points], numbers[1 + points:1 + 2 * points]
            if np.any(np.diff(tunes) <= 0) or np.any(np.diff(freqs) <= 0):
                raise ValueError(f"read_parameters: line {number}: band {band} does not rise with tune")
            bands[band] = (tunes, freqs, numbers[-1])
        elif key == "drift":
            continue
        elif key in values:
            raise ValueError(f"read_parameters: line {number}: '{key}' given twice")
        else:
            values[key] = numbers
    missing = [key for key in ("vdd", "filter", "vset", "window") if key not in values]
    if missing or len(bands) != BANDS or ("pump_bits" in values) == ("pump_units" in values):
        raise ValueError(f"read_parameters: the file lacks {', '.join(missing) or 'bands or the pump'}")
    if "pump_bits" in values:
        up, down = values["pump_bits"][:5], values["pump_bits"][5:]
    else:
        up = [values["pump_units"][0] * (1 << bit) for bit in range(5)]
        down = [values["pump_units"][1] * (1 << bit) for bit in range(5)]
    r1, c1, c2, r3 = values["filter"]
    return {"vdd": values["vdd"][0], "r1": r1, "c1": c1, "c2": c2, "r3": r3, "up_bits": up, "down_bits": down,
            "vset_mid": values["vset"][0], "window": tuple(values["window"]), "bands": bands}


def band_frequency(tunes, freqs, volts):
    """A band's frequency at volts, straight between points and beyond the ends, as pll_vco has it."""
    piece = int(np.clip(np.searchsorted(tunes, volts) - 1, 0, len(tunes) - 2))
    slope = (freqs[piece + 1] - freqs[piece]) / (tunes[piece + 1] - tunes[piece])
    return float(freqs[piece] + (volts - tunes[piece]) * slope)


def drifted(tunes, freqs, offsets):
    """A band's frequencies with its drift: offsets at the lowest and highest point, straight between."""
    low, high = offsets
    tunes = np.asarray(tunes, dtype=float)
    return list(np.asarray(freqs, dtype=float) + low + (high - low) * (tunes - tunes[0]) / (tunes[-1] - tunes[0]))


def measured_drift():
    return {band: (low * 1e6, high * 1e6) for band, (low, high) in enumerate(MEASURED_DRIFT_MHZ)}


def search_band(params, target=model.TARGET_HZ):
    """The band nearest the target at the search's tune (vset), which the band search picks."""
    middle = params["vset_mid"] * params["vdd"]
    return min(range(BANDS), key=lambda band: abs(band_frequency(*params["bands"][band][:2], middle) - target))


def offset_at(offsets, tunes, volts):
    low, high = offsets
    return low + (high - low) * (volts - tunes[0]) / (tunes[-1] - tunes[0])


def large_shift(params, offsets, toward, margin=LARGE_MARGIN, target=model.TARGET_HZ):
    """The shift (Hz, signed, the same at every tune) that, added to offsets, carries tune past the comparator
    toward 'high' or 'low': in the band the search picks, the drift at the comparator's level comes to margin
    times what moves the target there."""
    band = search_band(params, target)
    tunes, freqs, _ = params["bands"][band]
    level = params["window"][1 if toward == "high" else 0] * params["vdd"]
    return margin * (target - band_frequency(tunes, freqs, level)) - offset_at(offsets[band], tunes, level)


def mean_offset(params, offsets):
    """Mean drift over the bands at the search's tune (vset)."""
    middle = params["vset_mid"] * params["vdd"]
    return float(np.mean([offset_at(offsets[band], params["bands"][band][0], middle) for band in range(BANDS)]))


def cases(params, measured):
    """{name: offsets by band}: the measured drift locked cold and warmed (hot), locked hot and cooled (cold),
    and each of them with a shift that carries tune past the comparator it moves toward."""
    heating = dict(measured)
    cooling = {band: (-low, -high) for band, (low, high) in measured.items()}
    found = {"hot": heating, "cold": cooling}
    for name, offsets in (("hot", heating), ("cold", cooling)):
        toward = "high" if mean_offset(params, offsets) < 0 else "low"
        shift = large_shift(params, offsets, toward)
        found[f"past_{toward}"] = {band: (low + shift, high + shift) for band, (low, high) in offsets.items()}
    if set(found) != {"hot", "cold", "past_high", "past_low"}:
        raise ValueError("cases: the measured drift moves tune the same way both ways")
    return found


def reachable(params, offsets, target=model.TARGET_HZ):
    """True when some band, drifted by its offsets, makes the target between the window comparators' levels,
    where the logic can hold lock."""
    low, high = (share * params["vdd"] for share in params["window"])
    for band in range(BANDS):
        tunes, freqs, _ = params["bands"][band]
        curve = drifted(tunes, freqs, offsets[band])
        if band_frequency(tunes, curve, low) <= target <= band_frequency(tunes, curve, high):
            return True
    return False


def drift_lines(offsets):
    return [f"drift {band} {offsets[band][0]:.6e} {offsets[band][1]:.6e}" for band in range(BANDS)]


def stop_us(steps=DRIFT_STEPS, hold=DRIFT_HOLD):
    return FIRST_LOCK_US + (steps + 1) * hold * model.PERIOD * 1e6 + REBANDS_ALLOWED * REBAND_US


def outcome(run, params, offsets, limit_us, hold=DRIFT_HOLD):
    """Whether a drift run ended in lock (the flag high for the last hold edges, no cal_fail, before its time
    limit), the re-bands it took (lock falls after the first lock), and the band, trim code and tune it
    ended at with the loop's bandwidth and margin there on the drifted band."""
    rises, falls = model.lock_rises(run["flags"])
    last = run["flags"][-1] if run["flags"] else (0.0, 0, 0, 0)
    if not rises:
        return {"locked": False, "cal_fail": last[3] == 1, "rebands": 0, "band": None, "trim": None, "tune": None,
                "bandwidth": None, "margin": None}
    locked = (last[1] == 1 and last[3] == 0 and run["end"] < limit_us * 1e-6 - 0.05e-6
              and rises[-1] <= run["end"] - hold * model.PERIOD)
    band, code, tune = model.locked_state(run)
    tunes, freqs, port = params["bands"][band]
    kvco = model.local_gain(tunes, drifted(tunes, freqs, offsets[band]), tune)
    icp = 0.5 * (model.code_current(params["up_bits"], code) + model.code_current(params["down_bits"], code))
    bandwidth, margin = model.loop_figures(icp, kvco, model.MODULUS, params["r1"], params["c1"], params["c2"],
                                           params["r3"], port)
    return {"locked": locked, "cal_fail": last[3] == 1, "rebands": len([fall for fall in falls if fall > rises[0]]),
            "band": band,
            "trim": code, "tune": tune, "kvco": kvco, "bandwidth": bandwidth, "margin": margin}


def failed(result, must_reband, reach=True):
    """A case fails unless it ended in lock within the bandwidth and margin rows; a large drift must also
    have taken a re-band, or it has not carried tune past the comparator. Where no band can hold the target
    inside the window after the drift (reach false, the oscillator's range left behind), the case must end
    in cal_fail without lock instead."""
    if not reach:
        return result["locked"] or not result["cal_fail"]
    if not result["locked"] or (must_reband and result["rebands"] == 0):
        return True
    return not (LOWEST_BANDWIDTH <= result["bandwidth"] <= HIGHEST_BANDWIDTH and result["margin"] >= LEAST_MARGIN)


def run_drift(binary, workdir, name, parameters, limit_us, log, steps=DRIFT_STEPS, hold=DRIFT_HOLD):
    """One drift run of model_tb in integer mode with re-band on, through the model bench's own runner."""
    return model.run_model(binary, workdir, name, parameters, "integer", limit_us, log,
                           plusargs=("+reband", f"+drift_steps={steps}", f"+drift_hold={hold}"))


def run_cases(binary, workdir, parameters, log):
    """Every drift case from reset in integer mode with re-band on, and its outcome."""
    params = read_parameters(parameters)
    limit = round(stop_us(), 3)
    results = {}
    for name, offsets in cases(params, measured_drift()).items():
        text = parameters + "\n".join(drift_lines(offsets)) + "\n"
        started = measure.child_cpu_seconds()
        run = run_drift(binary, workdir, f"drift_{name}", text, limit, log)
        results[name] = outcome(run, params, offsets, limit)
        results[name]["reach"] = reachable(params, offsets)
        log(f"drift {name}: {DRIFT_STEPS} steps to {offsets[0][0] / 1e6:+.2f} MHz at {params['bands'][0][0][0]:.3f} V "
            f"and {offsets[0][1] / 1e6:+.2f} MHz at {params['bands'][0][0][-1]:.3f} V in band 0, "
            f"{measure.child_cpu_seconds() - started:.1f} s of CPU")
    return results


def report(results):
    """The printed figures of every case, and drift_failures."""
    lines = []
    for name, result in results.items():
        lines.append(f"drift_{name}_locked = {int(result['locked'])}")
        lines.append(f"drift_{name}_reachable = {int(result.get('reach', True))}")
        lines.append(f"drift_{name}_rebands = {result['rebands']}")
        if result["band"] is not None:
            lines.append(f"drift_{name}_band = {result['band']}")
            lines.append(f"drift_{name}_tune_v = {result['tune']:.3f}")
            lines.append(f"drift_{name}_bandwidth_mhz = {result['bandwidth'] / 1e6:.3f}")
            lines.append(f"drift_{name}_margin_deg = {result['margin']:.2f}")
    count = sum(failed(result, name.startswith("past_"), result.get("reach", True)) for name, result in results.items())
    lines.append(f"drift_failures = {count}")
    return lines


def bench(binary, workdir, parameters, log):
    """The drift cases on the model bench's own build and parameter file, printed."""
    results = run_cases(binary, workdir, parameters, log)
    for name, result in results.items():
        if not result.get("reach", True):
            log(f"drift {name}: no band holds the target inside the window after this drift; "
                f"{'cal_fail' if result['cal_fail'] else 'no cal_fail'}, {'lock' if result['locked'] else 'no lock'} at the end")
        if result["band"] is None:
            log(f"drift {name}: never locked")
            continue
        log(f"drift {name}: {'ended in lock' if result['locked'] else 'did not end in lock'} after "
            f"{result['rebands']} re-bands, band {result['band']}, trim {result['trim']}, tune {result['tune']:.3f} V, "
            f"Kvco {result['kvco'] / 1e6:.1f} MHz/V, bandwidth {result['bandwidth'] / 1e6:.3f} MHz, "
            f"margin {result['margin']:.1f} deg")
    for line in report(results):
        print(line)
