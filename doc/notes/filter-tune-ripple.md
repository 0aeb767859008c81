# Second harmonic on the tune node

The eight varactors of the oscillator meet at the tune node. Their fundamental currents cancel there, because
each group has one varactor on each side of the tank, but their second-harmonic currents add, so tune carries a
ripple at twice the oscillator frequency. In the integer loop bench's transistor run at tt, tune carries 45 mV
at 6 GHz against 1.25 mV at 100 MHz. At 6 GHz the node is held by the varactors' own path and its wire (about 40
ohm), not by R3 and C2, so the ripple stays whatever the loop does.

We checked whether the ripple costs margin, and it does not, so the filter is unchanged.

## What was run

`make tune-ripple` (`benches/tune_ripple.py`) runs the oscillator at band 6 with its bias cell, the filter cell
with `cp` held near the locked 0.9376 V, the coil, the output buffer with 100 fF, the divider's input load and
the top level's wire loads, all schematic at tt. For each variant of the filter it measures the frequency and
the 2f0 component on tune at three tune voltages, and then injects a 20 µA tone at 2f0 + 250 MHz into tune of
one of two identical copies. The phase modulation that the tone leaves at 250 MHz gives the conversion from tune
voltage near 2f0 to frequency, and the tone's voltage gives the tune node's impedance at 2f0. The thermal noise
of that impedance (4kT Re Z, both sidebands) through that conversion gives the phase noise that the 2f0 path adds
to the free-running oscillator. The variants add a MIM square at the tune port and shorten R3 so that R3 with the
whole port (546 fF measured plus the MIM) keeps its pole at 80 MHz. Bandwidth and phase margin come from the
loop's equations with the last sign-off run's locked values (124.1 MHz/V, 462 µA). The run took 2.0 CPU minutes.

| filter | R3 (ohm) | 2f0 on tune at lock (mV) | f at 0.938 V (MHz) | gain (MHz/V) | 2f0 conversion (MHz/V) | tune at 2f0, abs / real (ohm) | 2f0 path at 1 MHz (dBc/Hz) | bandwidth (MHz) | phase margin (°) |
|---|---|---|---|---|---|---|---|---|---|
| as built | 4000 | 34.2 | 2993.37 | 128.8 | 166 | 40.5 / 33.4 | -138.2 | 2.06 | 61.7 |
| 0.5 pF MIM | 1902 | 20.7 | 2991.39 | 126.9 | 167 | 25.0 / 12.9 | -142.2 | 2.03 | 59.7 |
| 1 pF MIM | 1287 | 14.3 | 2990.35 | 127.3 | 170 | 17.2 / 6.2 | -145.3 | 1.99 | 57.6 |

The ripple grows with tune (30.8, 34.2 and 39.0 mV at 0.838, 0.938 and 1.038 V as built). This bench gives
34 mV at the locked tune voltage, less than the 45 mV of the loop run. We did not rerun the loop to find out
why. The loop run drives tune through the real pump, and its figure may not be the 2f0 component alone.

## Why no fix

- Frequency. A 1 pF MIM moves the oscillator by 3 MHz, 0.1 %, against 75 MHz of band overlap at tt.
- Gain. The gain changes by 1.2 to 1.5 %, and the pump trim counts the gain that is there.
- Noise. The 2f0 path adds -138 dBc/Hz at 1 MHz to a free-running oscillator of -106.5 dBc/Hz (noise budget,
  `make phase-noise`), so it is 32 dB down and does not move the jitter estimate.
- Cost. Decoupling takes phase margin. With R3 rescaled for 80 MHz, the larger port capacitance loads C2 at
  loop frequencies, and the margin falls by 2 ° with 0.5 pF and by 4 ° with 1 pF at tt, from a row of 55 °.
  Taking C2 down by the MIM's value would restore it, but C2 is a single MIM unit of C1/32.

The filter and oscillator cells are unchanged, so the vco bench was not rerun.
