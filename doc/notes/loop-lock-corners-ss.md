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

## Attempt 2

### What the transistor run measures

Three things were separated with short decks cut from the sign-off run's ss folders (schematic, ss, tune 0.735 V, pump code 15 unless said).

The pump and filter are linear enough. With the detector, pump and filter of the settling deck and a divider edge from a pulse source through a kit buf_2, the net charge per cycle grows by 417 to 460 uA a second of offset from -200 to +20 ps, against 412 uA in the model. Code 14 and code 15 balance within 0.7 ps of each other, and one reference buffer instead of two moves the balance by 0.8 ps.

The oscillator drifts after start-up. Free-running with the detector held in reset, the transistor oscillator at ss slows by 67 ppm (200 kHz) at constant tune over its first 40 ns, with a time constant near 10 ns, while the varactor gate nodes and ladder taps charge to their settled mean (gp0 +1.3 mV). The integer run lined up on the first divider edge after 12 ns, so this drift fell inside the step response at every corner (70 to 86 ppm from the pre-run's match to the run's end).

The loop on transistors balances at another offset than the settling run. The charge that the filter takes each cycle in the transistor run, against that cycle's offset, gives a zero-charge offset of 36.3 ps at ss (about 20 ps at tt), where the settling run settled at 16.6 ps (7.2 ps at tt). The transistor run starts from the settling run's offset less 200 ps and ends on its own balance, and the model's response, taken from the settling run's offset, cannot follow that move of about 20 ps. This is most of both misses.

### Cause of the 20 ps

The balance depends on the rise time of the divider edge at the detector input. The transistor divider drives div with its own inverter (4/2 um), a 75 ps edge (20 to 80 %), while the reference and the behavioural divider of the settling run arrive through kit buf_2 cells at 118 and about 150 ps. The short deck gave these balance offsets, measured at vdd/2 as the bench does:

| divider driver | div edge (20 to 80 %) | balance offset |
|---|---|---|
| buf_8 | 46 ps | +43.5 ps |
| the divider's output inverter | 59 ps | +39.5 ps |
| buf_2 | 149 ps | +12.3 ps |
| buf_1 | 368 ps | -32.3 ps |

The detector's flop switches some 85 ps after the 50 % point of a fast divider edge and 152 ps after that of the buf_1 edge, against 107 ps after the reference's, so a steeper divider edge is seen earlier and the loop settles with div later. Two equal inverters at each detector input were tried in a copy of the cell. They did not help (+44.5, +9.0 and -42.1 ps for buf_8, buf_2 and buf_1), because the first inverter's delay grows with the input rise time in the same way. That trial was not kept.

The pump bench's three points (+0.7, +6.0 and -8.6 ps at 0.4 V, vdd/2 and vdd - 0.4 V) hide part of this. The same short deck with buf_2 edges gave +5.0, +11.5, +12.3, +9.5, +0.9 and -5.9 ps at 0.4, 0.6, 0.735, 0.855, 1.0 and 1.31 V, so the balance peaks near the tune where the loop runs at ss. At vdd/2 the pump bench's gear method with 0.5 ns steps reads 2.5 ps below trap with 10 ps steps (7.0 against 9.5 ps).

### Change made

The integer transistor run now lines up on the first divider edge after 50 ns (`SETTLED_EDGE` in `benches/loop.py`), once the varactor bias has settled. Its pre-runs run to 62 ns. The fractional run still starts at 12 ns. The figures in brackets are the last sign-off run's.

| corner | lock_error_ps | model_error_pct | peak offset | bench CPU | run folder |
|---|---|---|---|---|---|
| ss | 53.09 (55.67) | 17.69 (20.14) | 71.2 ps (75.8) | 35.3 min | build/loop_ss_a2b |
| tt | 44.24 (44.70) | 16.65 (17.18) | 62.0 ps (63.1) | 39.4 min | build/loop_tt_a2b |
| ff | 37.74 (38.90) | 10.16 (13.27) | 60.2 ps (63.1) | 46.6 min | build/loop_ff_a2b |

All three are from the loop bench (`python3 benches/loop.py integer`, schematic), run from a copy of commit c3198a2 in which `benches/vco.py` builds its band decks without KLU, as in the last sign-off run. With KLU the band run for band 1 at ss failed its operating point with the varactor model's cosh overflow after every entry of OP_HELP (build/loop_ss_a2). After the change the transistor oscillator at ss stays within 5 ppm of the behavioural one from the middle of the run to its end. lock_corners at ss is still missed. Its best figure is 53.09 ps.

### What is left

With a balance of 36 ps at ss and the tail of the filter's zero (the model still carries 14 to 18 ps of the step over the last ten cycles), the row cannot be met by the bench. The divider edge at the detector must be matched to the reference's, either in the divider's output stage or by a buffer like the reference's between divider and detector. The behavioural divider of the settling run should then drive div through the same stage, so that the settling run settles where the transistor loop does. Both are outside the detector, pump, filter and bias, and were not tried here.

## Attempt 3

### Change made

div now leaves the divider through a kit buf_2 in circuits/pll.spice (`xdivbuf`, divider output `divm`
with 2 fF of wire), the cell that drives the reference in the loop bench and that drives div in the
settling run's behavioural divider. The detector and the logic both take div from that buffer, so the
detector's two inputs arrive with one edge shape, and the transistor loop balances where the settling
run did. The divider cell itself, its `dwin` and the divider bench are unchanged. The buffer adds one buf_2
delay between the divider's edge and the modulator's clock, out of the 2.7 ns that the divider gives the
p hand-off. It was not measured alone; the loop bench's reference chain, two buf_2 and the source's own
40 ps edge, reads 199, 261 and 166 ps at tt, ss and ff.

### Result

Loop bench (`signoff sim signoff/pilotspread.toml loop --corner C -j 1 --samples 0`, schematic, run
folders build/loop_C_a3); attempt 2's figures in brackets:

| corner | lock_error_ps | model_error_pct | peak offset | last offset | settled (settling run) | power | bench CPU |
|---|---|---|---|---|---|---|---|
| tt | 23.48 (44.24) | 6.57 (16.65) | 39.8 ps (62.0) | 18.4 ps | 7.17 ps | 15.66 mW | 38.8 min |
| ss | 27.92 (53.09) | 8.15 (17.69) | 44.4 ps (71.2) | 24.8 ps | 16.57 ps | 14.28 mW | 34.9 min |
| ff | 19.56 (37.74) | 4.54 (10.16) | 40.7 ps (60.2) | 12.5 ps | 8.09 ps | 18.08 mW | 38.7 min |

Every transistor cycle counted 30 at all three corners. The transistor runs now fall back toward the
settling runs' settled offsets (18.4, 24.8 and 12.5 ps at the last cycle, against 7.2, 16.6 and 8.1 ps)
along the tail of the filter's zero, and the model, whose response starts from the same settled offset,
follows them to within 8.2 % of the step. lock_corners is met at every corner with 22 ps of margin at ss.
The settling runs are unchanged to the printed digit, as they do not use circuits/pll.spice.

The fraction bench at tt with the same change (`signoff sim signoff/pilotspread.toml fraction --corner tt
-j 1 --samples 0`, build/fraction_tt_a3) read vco_error_ppm -16.39 (2998.3884 MHz) against -22.92
before, every cycle 29 or 30 with the short cycle at the settling run's pattern point, a charge slope of
0.050 on transistors (0.023 before) and 42.8 CPU-minutes (49.7 before). Its settling run is unchanged.

Later, `SETTLED_EDGE` was removed: the runs start the slow nodes behind the tank's coupling capacitors settled and line up after 16 ns, and lock_corners at ss read 29.50 ps in the sign-off run of d9db89c (doc/notes/loop-run-time.md).
