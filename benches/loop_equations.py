"""Linear equations of the loop: filter impedance, open-loop gain, unity-gain crossing and phase margin."""

import math

import numpy as np


def tune_impedance(s, r1, c1, c2, r3, c3):
    """Tune voltage over pump current: C2 beside R1 + C1 and beside R3 + C3, then R3 and C3 as a divider."""
    admittance = s * c2 + 1 / (r1 + 1 / (s * c1)) + s * c3 / (1 + s * r3 * c3)
    return 1 / admittance / (1 + s * r3 * c3)


def open_loop(f, icp, kvco, modulus, r1, c1, c2, r3, c3, delay):
    """Open-loop gain at frequencies f (Hz): detector Icp/2pi, filter, oscillator 2pi Kvco/s, 1/N,
    and the detector's sampling delay (s)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return icp * kvco * tune_impedance(s, r1, c1, c2, r3, c3) / (modulus * s) * np.exp(-s * delay)


def loop_figures(icp, kvco, modulus, r1, c1, c2, r3, c3, delay):
    """(unity-gain frequency in Hz, phase margin in degrees). C2, R3, C3 and the delay may be zero,
    which leaves their poles out."""
    values = [icp, kvco, modulus, r1, c1, c2, r3, c3, delay]
    if not all(isinstance(v, (int, float, np.number)) and not isinstance(v, bool) and math.isfinite(v)
               for v in values):
        raise ValueError("loop_figures: loop values must be finite numbers")
    if min(icp, kvco, modulus, r1, c1) <= 0 or min(c2, r3, c3, delay) < 0:
        raise ValueError("loop_figures: loop values must be positive")

    # first point below unity on a grid, then bisection in log f
    f = np.logspace(3, 9, 6001)
    gain = open_loop(f, icp, kvco, modulus, r1, c1, c2, r3, c3, delay)
    magnitude = np.abs(gain)
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or magnitude[0] < 1:
        raise ValueError("loop_figures: the open-loop gain does not cross unity between 1 kHz and 1 GHz")
    index = below[0]
    low, high = f[index - 1], f[index]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(open_loop(middle, icp, kvco, modulus, r1, c1, c2, r3, c3, delay)) > 1:
            low = middle
        else:
            high = middle
    crossing = math.sqrt(low * high)

    phase = np.unwrap(np.angle(open_loop(np.append(f[:index], crossing), icp, kvco, modulus, r1, c1, c2, r3, c3,
                                         delay)))
    margin = 180 + math.degrees(phase[-1])
    # the low-frequency phase of a type-II loop is -180 degrees, which fixes the branch
    margin -= 360 * round((math.degrees(phase[0]) + 180) / 360)
    return crossing, margin
