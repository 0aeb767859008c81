import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import blocks  # noqa: E402

def square(duty, frequency=1e9, cycles=10, points=400):
    t = np.linspace(0, cycles / frequency, cycles * points + 1)
    phase = (t * frequency) % 1.0
    return t, np.where((phase > 0.05) & (phase < 0.05 + duty), 1.8, 0.0)


def filter_impedance(frequency, r1=7e3, c1=48e-12, c2=1.5e-12, r3=4e3, c3=0.5e-12):
    s = 2j * np.pi * np.asarray(frequency)
    admittance = s * c2 + s * c1 / (1 + s * r1 * c1) + s * c3 / (1 + s * r3 * c3)
    return 1 / admittance / (1 + s * r3 * c3)


# settling

def test_settle_time_of_an_exponential():
    tau = 50e-9
    t = np.linspace(0, 2e-6, 200001)
    v = 0.6 + 0.6 * (1 - np.exp(-np.clip(t - 1e-7, 0, None) / tau))
    settled = blocks.settle_time(t, v, 1e-7, 1.2, 0.006)
    assert settled == pytest.approx(tau * np.log(100), rel=1e-3)


def test_settle_time_stops_at_the_window_end():
    t = np.linspace(0, 2e-6, 2001)
    v = np.where(t < 1e-6, 1.0, 0.0)
    assert blocks.settle_time(t, v, 0.0, 1.0, 0.01, t_stop=0.9e-6) == 0.0
    with pytest.raises(ValueError):
        blocks.settle_time(t, v, 0.0, 1.0, 0.01)


def test_settle_time_refuses_bad_input():
    with pytest.raises(ValueError):
        blocks.settle_time([0, 1, 2], [0, 1], 0, 1, 0.1)
    with pytest.raises(ValueError):
        blocks.settle_time([0, 1], [0, 1], 5, 1, 0.1)


# duty cycle and switch points

@pytest.mark.parametrize("duty", [0.3, 0.7])
def test_duty_cycle_tells_high_from_low(duty):
    t, v = square(duty)
    assert blocks.duty_cycle(t, v, 0.9) == pytest.approx(duty, abs=0.005)


def test_duty_cycle_needs_two_rising_edges():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        blocks.duty_cycle(t, np.zeros_like(t), 0.9)


def test_switch_points_keep_the_hysteresis_sign():
    t = np.linspace(0, 2, 20001)
    x = np.where(t < 1, t, 2 - t) * 2
    y = np.zeros_like(t)
    state = False
    for index, value in enumerate(x):
        state = value > 1.0 if not state else value > 0.9
        y[index] = 1.8 if state else 0.0
    rising, falling = blocks.switch_points(t, x, y, 0.9)
    assert rising[0] == pytest.approx(1.0, abs=1e-3)
    assert falling[0] == pytest.approx(0.9, abs=1e-3)


# filter fit

def test_filter_roots_of_the_loop_filter():
    frequency = np.logspace(4, 9, 201)
    zero, poles, capacitance = blocks.filter_roots(frequency, filter_impedance(frequency))
    r1, c1, c2, r3, c3 = 7e3, 48e-12, 1.5e-12, 4e3, 0.5e-12
    total = c1 + c2 + c3
    a1 = (c2 * r1 * c1 + c2 * r3 * c3 + c1 * r3 * c3 + c3 * r1 * c1) / total
    a2 = c2 * r1 * c1 * r3 * c3 / total
    expected = np.sort(-np.roots([a2, a1, 1]).real) / (2 * np.pi)
    assert zero == pytest.approx(1 / (2 * np.pi * r1 * c1), rel=1e-4)
    assert poles == pytest.approx(list(expected), rel=1e-4)
    assert capacitance == pytest.approx(total, rel=1e-4)


def test_filter_roots_follow_r1():
    frequency = np.logspace(4, 9, 201)
    zero, _, _ = blocks.filter_roots(frequency, filter_impedance(frequency, r1=14e3))
    assert zero == pytest.approx(1 / (2 * np.pi * 14e3 * 48e-12), rel=1e-4)


def test_filter_roots_refuse_garbled_input():
    frequency = np.logspace(4, 9, 201)
    impedance = filter_impedance(frequency)
    impedance[10] = np.nan
    with pytest.raises(ValueError):
        blocks.filter_roots(frequency, impedance)
    with pytest.raises(ValueError):
        blocks.filter_roots(frequency[:4], filter_impedance(frequency[:4]))
    with pytest.raises(ValueError):
        blocks.filter_roots(frequency, np.ones_like(frequency))


# worst of several

def test_worst_deviation_in_both_orders():
    assert blocks.worst_deviation([47.0, 51.0], 50.0) == pytest.approx(3.0)
    assert blocks.worst_deviation([51.0, 47.0], 50.0) == pytest.approx(3.0)
    assert blocks.worst_deviation([53.0, 49.0], 50.0) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        blocks.worst_deviation([], 50.0)


# inputs

def test_supply_from_the_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    assert blocks.supply() == pytest.approx(1.71)


@pytest.mark.parametrize("text", ["", "vdd", "0", "18"])
def test_supply_refuses_a_missing_or_garbled_value(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_VDD", text)
    with pytest.raises(ValueError):
        blocks.supply()


def test_cpu_minutes_from_the_run_log(tmp_path):
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 30\nTotal elapsed time (seconds) = 99\nTotal analysis time (seconds) = 60.000 \n")
    assert blocks.cpu_minutes(str(tmp_path)) == pytest.approx(1.5)
    (tmp_path / "run.log").write_text("Total elapsed time (seconds) = 80\n")
    with pytest.raises(ValueError):
        blocks.cpu_minutes(str(tmp_path))
