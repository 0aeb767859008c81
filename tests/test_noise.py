import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loop_equations  # noqa: E402
import model  # noqa: E402
import noise  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")

LOOP = dict(fref=100e6, modulus=30, icp=462e-6, kvco=124.1e6, r1=7e3, c1=48e-12, c2=1.5e-12, r3=4e3, c3=546e-15)


# integration

def test_white_phase_noise_integrates_to_its_jitter():
    # -120 dBc/Hz from 100 kHz to 50 MHz: 2e-12 rad^2/Hz over 49.9 MHz, 9.99 mrad, 0.530 ps at 3 GHz
    f = noise.offset_grid()
    s_phi = noise.from_dbc(np.full(f.size, -120.0))
    assert noise.integrated_phase(f, s_phi) == pytest.approx(np.sqrt(2e-12 * 49.9e6), rel=1e-9)
    assert noise.jitter_seconds(f, s_phi, 3e9) * 1e12 == pytest.approx(0.52999, rel=1e-4)


def test_dbc_is_half_the_single_sided_psd():
    assert noise.dbc(2e-12) == pytest.approx(-120.0)
    assert noise.from_dbc(-120.0) == pytest.approx(2e-12)


def test_flat_psd_through_a_first_order_low_pass():
    corner, level = 1e6, 1e-10
    f = noise.offset_grid()
    s_phi = level / (1 + (f / corner) ** 2)
    exact = level * corner * (np.arctan(50e6 / corner) - np.arctan(100e3 / corner))
    assert noise.integrated_phase(f, s_phi) ** 2 == pytest.approx(exact, rel=2e-4)


def test_integration_keeps_to_the_band():
    f = np.logspace(4, 8, 2001)
    s_phi = np.where((f >= 100e3) & (f <= 50e6), 1e-12, 1.0)
    assert noise.integrated_phase(f, s_phi) ** 2 == pytest.approx(1e-12 * 49.9e6, rel=1e-2)


@pytest.mark.parametrize("f, s_phi", [
    (np.logspace(5.5, 7.7, 50), np.ones(50)),           # grid short of the band
    (noise.offset_grid(), -np.ones(noise.GRID_POINTS)),  # negative PSD
    (noise.offset_grid(), np.full(noise.GRID_POINTS, np.nan)),
    (noise.offset_grid()[::-1], np.ones(noise.GRID_POINTS)),
    (noise.offset_grid(), np.ones(10)),
])
def test_integration_refuses_bad_input(f, s_phi):
    with pytest.raises(ValueError):
        noise.integrated_phase(f, s_phi)


# impulse sensitivity

def test_sinusoidal_isf_converts_white_and_flicker_noise():
    points, offsets = 64, np.array([1e5, 1e6, 1e7])
    x = 2 * np.pi * np.arange(points) / points
    mean, first = 0.2e12, 1.0e12   # rad/C
    h = mean + first * np.cos(x + 0.3)
    white = 4e-24
    psd = noise.oscillator_psd(h, np.full(points, white), np.full(points, white), offsets)
    expected = (mean ** 2 + first ** 2 / 2) * white / (2 * np.pi * offsets) ** 2
    assert psd == pytest.approx(expected, rel=1e-9)

    # flicker reaches the phase only through the mean
    flicker = white * 1e6 / offsets
    low = np.repeat(flicker[None, :], points, axis=0)
    psd = noise.oscillator_psd(h, low, np.zeros(points), offsets)
    assert psd == pytest.approx(mean ** 2 * flicker / (2 * np.pi * offsets) ** 2, rel=1e-9)
    psd = noise.oscillator_psd(h - mean, low, np.zeros(points), offsets)
    assert np.all(psd < 1e-20 * mean ** 2 * flicker / (2 * np.pi * offsets) ** 2)


def test_cyclostationary_noise_weights_the_isf():
    # noise on for the half cycle where cos x > 0: the effective mean of cos x is 1/pi
    points = 4096
    x = 2 * np.pi * (np.arange(points) + 0.5) / points
    h = np.cos(x)
    gate = (np.cos(x) > 0).astype(float)
    offsets = np.array([1e6])
    low = np.repeat((gate * 1e-22)[:, None], 1, axis=1)
    psd = noise.oscillator_psd(h, low, np.zeros(points), offsets)
    assert psd[0] == pytest.approx((1 / np.pi) ** 2 * 1e-22 / (2 * np.pi * 1e6) ** 2, rel=1e-4)


def test_isf_fit_recovers_its_coefficients():
    phases = np.sort(np.random.default_rng(1).uniform(0, 2 * np.pi, 12))
    values = 0.5 - 2.0 * np.cos(phases) + 0.7 * np.sin(2 * phases)
    coefficients = noise.fit_isf(phases, values)
    assert coefficients[:5] == pytest.approx([0.5, -2.0, 0.0, 0.0, 0.7], abs=1e-9)
    assert noise.isf_value(coefficients, np.array([0.0]))[0] == pytest.approx(-1.5)
    with pytest.raises(ValueError):
        noise.fit_isf(phases[:5], values[:5])


def kicked_pair(shifts, kick_phases, frequency=3e9, spacing_cycles=10):
    """A free sine and a copy whose phase steps by each shift at a kick, kicks at the given phases."""
    period = 1 / frequency
    kicks = noise.START + 2e-9 + np.arange(len(shifts)) * spacing_cycles * period \
        + np.asarray(kick_phases) / (2 * np.pi) * period
    t = np.arange(0, kicks[-1] + spacing_cycles * period, period / 200)
    phase = np.zeros_like(t)
    for kick, shift in zip(kicks, shifts):
        phase = phase + shift * (t > kick)
    return t, np.sin(2 * np.pi * frequency * t + phase), np.sin(2 * np.pi * frequency * t), kicks, period


def test_kick_shifts_keep_their_size_and_sign():
    shifts = [0.01, -0.02, 0.005, -0.004]
    phases = [0.5, 2.0, 4.0, 5.5]
    t, kicked, free, kicks, period = kicked_pair(shifts, phases, spacing_cycles=10)
    found, at = noise.kick_phases(t, kicked, free, kicks, period)
    # a phase advance is positive: the kicked copy crosses zero earlier
    assert found == pytest.approx(shifts, abs=2e-5)
    assert at == pytest.approx(phases, abs=1e-3)


def test_bench_timing_reads_every_kick():
    period = 1 / 3e9
    kicks = noise.kick_times(len(noise.KICK_NODES) * noise.KICKS_PER_NODE, period, noise.START + 2e-9)
    t = np.arange(0, noise.kicks_end(kicks, period), period / 100)
    shifts = 0.01 * np.sin(np.arange(kicks.size) + 0.3)
    phase = sum(shift * (t > kick) for shift, kick in zip(shifts, kicks))
    found, _ = noise.kick_phases(t, np.sin(2 * np.pi * t / period + phase), np.sin(2 * np.pi * t / period), kicks,
                                 period)
    assert found == pytest.approx(shifts, abs=2e-5)


def test_kick_phases_refuse_copies_that_part():
    t, kicked, free, kicks, period = kicked_pair([2.0], [1.0])
    with pytest.raises(ValueError):
        noise.kick_phases(t, kicked, free, kicks, period)
    t, kicked, free, kicks, period = kicked_pair([0.01, 0.01], [1.0, 1.0])
    with pytest.raises(ValueError):
        noise.kick_phases(t, kicked[: t.size // 2], free[: t.size // 2], kicks, period)


def test_ripple_amplitude_at_twice_the_carrier():
    t = np.arange(0, 5e-9, 1e-12)
    v = 0.9 + 0.045 * np.sin(2 * np.pi * 6e9 * t + 0.4) + 0.01 * np.sin(2 * np.pi * 3e9 * t)
    assert noise.ripple(t, v, 6e9, 1e-9, 4e-9) == pytest.approx(0.045, rel=1e-3)
    assert noise.ripple(t, v, 3e9, 1e-9, 4e-9) == pytest.approx(0.010, rel=1e-3)


# loop shaping

def test_transfers_at_their_ends():
    f = np.array([1e3, 1e9])
    shape = noise.transfers(LOOP, f)
    assert shape["detector"][0] == pytest.approx(30 ** 2, rel=1e-3)
    assert shape["detector"][1] < 1e-3 * 30 ** 2
    assert shape["oscillator"][0] < 1e-6
    assert shape["oscillator"][1] == pytest.approx(1.0, rel=1e-2)
    assert shape["pump"][0] == pytest.approx((2 * np.pi / LOOP["icp"] * 30) ** 2, rel=1e-3)


def test_loop_without_its_small_poles_is_second_order():
    # C2, R3 and the delay made negligible: A = Icp Kvco (1 + s R1 C1) / (N s^2 C1)
    loop = dict(LOOP, c2=1e-18, r3=1e-3, c3=1e-18, fref=1e15)
    f = np.array([1e5, 1e6, 1e7])
    s = 2j * np.pi * f
    expected = loop["icp"] * loop["kvco"] * (1 + s * loop["r1"] * loop["c1"]) / (loop["modulus"] * s ** 2 * loop["c1"])
    assert loop_equations.open_loop(f, *noise.loop_arguments(loop)) == pytest.approx(expected, rel=1e-4)


def test_single_pole_loop_crossing_doubles_with_the_pump():
    # C1 so large that the filter is R1 alone: A = Icp Kvco R1 / (N s), crossing at Icp Kvco R1 / (2 pi N)
    loop = dict(LOOP, c1=1.0, c2=1e-18, r3=1e-3, c3=1e-18, fref=1e15)
    unity, margin = noise.bandwidth(loop)
    assert unity == pytest.approx(LOOP["icp"] * LOOP["kvco"] * LOOP["r1"] / (2 * np.pi * 30), rel=1e-6)
    assert margin == pytest.approx(90.0, abs=0.01)
    double, _ = noise.bandwidth(dict(loop, icp=2 * LOOP["icp"]))
    assert double / unity == pytest.approx(2.0, rel=1e-6)
    # the detector transfer is N inside the loop, and falls as 1/f^2 outside
    shape = noise.transfers(loop, np.array([unity / 1e3, unity * 1e3]))
    assert shape["detector"][0] == pytest.approx(30 ** 2, rel=1e-5)
    assert shape["detector"][1] == pytest.approx(30 ** 2 / 1e6, rel=1e-5)


def test_noise_and_model_bench_share_the_loop():
    unity, margin = noise.bandwidth(LOOP)
    want = model.loop_figures(LOOP["icp"], LOOP["kvco"], LOOP["modulus"], LOOP["r1"], LOOP["c1"], LOOP["c2"],
                              LOOP["r3"], LOOP["c3"])
    assert (unity, margin) == want


def test_nominal_loop_bandwidth_and_margin():
    unity, margin = noise.bandwidth(LOOP)
    # Icp Kvco R1 / (2 pi N) = 2.13 MHz, the R1 branch's zero well below and C2's pole above
    assert 1.9e6 < unity < 2.4e6
    assert 45 < margin < 70


def test_gated_white_noise_keeps_the_duty_share():
    f = np.logspace(3, 11, 801)
    offsets = noise.offset_grid(21)
    total = noise.gated_psd(np.full(f.size, 1e-22), f, 0.046, 100e6, offsets)
    assert total == pytest.approx(np.full(offsets.size, 0.046e-22), rel=0.03)


def test_gated_flicker_takes_the_square_of_the_duty():
    f = np.logspace(3, 11, 801)
    offsets = np.array([1e5, 1e6])
    on = 1e-22 * (1 + 1e9 / f)
    total = noise.gated_psd(on, f, 0.046, 100e6, offsets)
    flicker_part = total - noise.gated_psd(np.full(f.size, 1e-22), f, 0.046, 100e6, offsets)
    assert flicker_part == pytest.approx(0.046 ** 2 * 1e-22 * 1e9 / offsets, rel=1e-2)


# inputs

@pytest.mark.parametrize("change", [{"icp": None}, {"kvco": -1.0}, {"r3": float("nan")}, {"c1": "48p"},
                                    {"modulus": 0.0}])
def test_loop_refuses_a_garbled_or_missing_value(change):
    loop = dict(LOOP)
    for key, value in change.items():
        if value is None:
            del loop[key]
        else:
            loop[key] = value
    with pytest.raises(ValueError):
        noise.check_loop(loop)
    with pytest.raises(ValueError):
        noise.bandwidth(loop)


def test_budget_needs_the_locked_setting(tmp_path):
    with pytest.raises(ValueError, match="band"):
        noise.budget(str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"), str(tmp_path),
                     dict(LOOP, tune=0.94))


def test_noise_sweep_files_must_be_whole(tmp_path):
    with pytest.raises(RuntimeError):
        noise.read_psd(str(tmp_path / "absent.txt"))
    with pytest.raises(RuntimeError):
        noise.read_psd(os.path.join(CASES, "noise_garbled.txt"))
    frequencies, psd = noise.read_psd(os.path.join(CASES, "noise_sweep.txt"))
    assert frequencies[0] == pytest.approx(1e3) and psd[0] == pytest.approx(4.0e-18)


def test_netlist_pieces_fail_on_a_missing_cell():
    with pytest.raises(ValueError, match="no subcircuit nokit_vco"):
        noise.instance(".subckt pump a b\n.ends\n", "nokit_vco", "osc", {"a": "a", "b": "b"})
    with pytest.raises(ValueError, match="port"):
        noise.instance(".subckt vco tune outp outn\n.ends\n", "vco", "osc", {"tune": "t", "outp": "p"})
    with pytest.raises(ValueError):
        noise.with_tail_port(".subckt vco tune outp outn\nxm1 outp outn s vss m\n.ends\n")


def test_coil_halves_are_read():
    series, inductance = noise.coil_series()
    assert series == pytest.approx(1.885)
    assert inductance == pytest.approx(1e-9)


def test_coil_without_its_halves_fails(tmp_path):
    coil = tmp_path / "coil.spice"
    coil.write_text(".subckt coil outp outn ct\nlp outp xp 1u\nrp xp ct 1.885\n.ends\n")
    with pytest.raises(ValueError, match="no lp and rp"):
        noise.coil_series(str(coil))
    coil.write_text(".subckt tank outp outn ct\nlp outp xp 1n\nrp xp ct 1.885\n.ends\n")
    with pytest.raises(ValueError, match="no subcircuit coil"):
        noise.coil_series(str(coil))


def test_pushing_takes_frequency_over_current_with_its_sign():
    t = np.arange(0, 20e-9, 1e-12)
    fast = np.sin(2 * np.pi * 3.0003e9 * t)
    slow = np.sin(2 * np.pi * 3.0e9 * t)
    more, less = np.full(t.size, 3.3e-3), np.full(t.size, 3.2e-3)
    assert noise.pushing(t, fast, slow, more, less, 8e-9, 20e-9) == pytest.approx(3e9, rel=1e-3)
    assert noise.pushing(t, slow, fast, more, less, 8e-9, 20e-9) == pytest.approx(-3e9, rel=1e-3)
    with pytest.raises(ValueError):
        noise.pushing(t, fast, slow, more, more, 8e-9, 20e-9)


# tune node at twice the carrier

def test_beat_response_gives_the_frequency_deviation():
    import tune_ripple
    carrier, beat, peak = 3e9, 250e6, 0.004
    t = np.arange(0, 20e-9, 0.5e-12)
    free = np.sin(2 * np.pi * carrier * t)
    pushed = np.sin(2 * np.pi * carrier * t + peak * np.sin(2 * np.pi * beat * t))
    found = tune_ripple.beat_response(t, free, pushed, 2 * carrier + beat, 8e-9, 20e-9)
    assert found[0] == pytest.approx(carrier, rel=1e-6)
    assert found[1] == pytest.approx(beat, rel=1e-3)
    assert found[2] == pytest.approx(peak * beat, rel=1e-2)
    with pytest.raises(ValueError):
        tune_ripple.beat_response(t, free, pushed, 1.5 * carrier, 8e-9, 20e-9)


def test_tone_component_keeps_amplitude_and_phase():
    import tune_ripple
    tone = 6.25e9
    t = np.arange(0, 10e-9, 0.5e-12)
    v = 0.002 * np.sin(2 * np.pi * tone * (t - 1e-9) + 0.3)
    component = tune_ripple.tone_component(t, v, tone, 2e-9, 8e-9, 1e-9)
    impedance = component / (20e-6 * np.exp(-0.5j * np.pi))
    assert abs(impedance) == pytest.approx(100.0, rel=1e-3)
    assert impedance.real == pytest.approx(100.0 * np.cos(0.3), rel=1e-3)


def fake_run_deck(failing):
    calls = []

    def run_deck(build, folder, name, outputs):
        deck = build(None)
        calls.append((name, deck))
        if failing(deck):
            raise RuntimeError(f"{name}: no operating point")
        return deck

    return run_deck, calls


def build(options, klu):
    return ".option method=trap" + (" klu" if klu else "")


def test_transient_runs_under_klu(monkeypatch, tmp_path):
    run_deck, calls = fake_run_deck(lambda deck: False)
    monkeypatch.setattr(noise.vco, "run_deck", run_deck)
    assert noise.run_transient(build, str(tmp_path), "oscillator", ("oscillator.txt",)) == ".option method=trap klu"
    assert [name for name, _ in calls] == ["oscillator"]


def test_transient_falls_back_to_the_sparse_solver(monkeypatch, tmp_path):
    run_deck, calls = fake_run_deck(lambda deck: "klu" in deck)
    monkeypatch.setattr(noise.vco, "run_deck", run_deck)
    (tmp_path / "oscillator.txt").write_text("time v(outpa)\n0 1\n")
    assert noise.run_transient(build, str(tmp_path), "oscillator", ("oscillator.txt",)) == ".option method=trap"
    assert [name for name, _ in calls] == ["oscillator", "oscillator_sparse"]
    assert not (tmp_path / "oscillator.txt").exists()


def test_transient_fails_when_both_solvers_fail(monkeypatch, tmp_path):
    run_deck, _ = fake_run_deck(lambda deck: True)
    monkeypatch.setattr(noise.vco, "run_deck", run_deck)
    with pytest.raises(RuntimeError, match="oscillator_sparse"):
        noise.run_transient(build, str(tmp_path), "oscillator", ("oscillator.txt",))
