# lock_corners at ss after the short reset and the dwin DAC

In the sign-off run after the detector's reset was shortened (460 to 161 ps at tt) and the residue DAC
moved onto `dwin`, the integer loop bench gave lock_error_ps of 44.7, 55.7 and 38.9 ps at tt, ss and ff
against 41.8, 39.4 and 41.2 before, so ss now misses the 50 ps of lock_corners. model_error_pct was 17.18 %
at tt and 20.14 % at ss.

The transistor run at ss starts 183.5 ps early (the 200 ps step from the settled state), crosses zero at
cycle 10, peaks at 75.8 ps at cycle 20 and then falls by only about 0.5 ps a cycle, to 51.5 ps at cycle 50.
Two things add up in the last ten cycles:

- The tail. The filter's zero sits at 352 kHz at ss (R1 C1 = 452 ns, res and cap high), so the
  overshoot of the step decays with a time constant of about 45 reference cycles, and 40 cycles after the
  step about 35 ps of it are left.
- The settled offset. The settling run at ss settled at 17.7 ps, against 10.4 ps before the change, and
  the transistor run returns toward that offset, not toward zero.

The model overshoots less than the transistors (hence 20.14 % at ss), so the loop on transistors has less
damping than its linear equations give at ss. One cause is ruled out. The sign-off run's ss settling deck, rerun by hand with the pump's `dwin` tied low,
gave the same offsets to 0.01 ps (mean 16.11 ps over the last 40 cycles, 3.06 ps mean change from one cycle
to the next), so neither the DAC's window nor its steering pairs move the settled offset. Not yet
separated: whether it comes from the pump's currents at ss with the short reset (the pump bench's charge
balance gives -8.6 ps at ss at vdd/2, with the real filter and no oscillator) or from the loop's settling run
itself, whose offsets change by about 3 ps from cycle to cycle at ss and ff.
