# Run time of the loop's model

## The model in Icarus

### What was seen

The first cut of `pll_analog` integrated the filter with RK4 at a fixed 50 ps step and placed the divider's edges by stepping the phase. In Icarus a 20 µs closed-loop run took 61 s of CPU, so the model bench's three runs of about 107 µs each (calibration, lock and two triangle periods) would have needed over 16 minutes a corner against a budget of 8.

### Cause

Between detector events the filter is linear with a constant pump current, yet every 50 ps step paid for four derivative evaluations in Icarus's interpreted real arithmetic. The step was set by the fastest pole (R3 with C2 and the tune port, about 1.5 ns), not by anything the loop does.

### Fix

The filter is now solved exactly between events in its modes. The state matrix has one zero eigenvalue and two real negative ones, which are found once a band (the tune-port capacitance sets the third pole). The integral of the tune voltage is exact too, so the oscillator's phase is exact within one straight piece of the band's table, and Simpson's rule on four pieces covers an interval that crosses a table point. The next divider edge is placed by Newton's method on that exact phase, and every change of pump current wakes the scheduler to place it again. The step is bounded at 2 ns only to keep the window comparators and the pump's fade near the rails current, and near a rail it drops to 20 ps.

The same 20 µs run then took 8.5 s, and a zero residue code no longer makes DAC window events. The step response of the model alone started from lock (tt parameters of the model bench, band 5, code 14) settles as a second-order loop with about 30 % overshoot of the 200 ps step.

## The model bench at a corner

### What was seen

The model bench runs at tt, ss and ff, and the planted fault on the pump's unit reference reruns it at all three. Run alone on the schematic (`signoff sim signoff/pilotspread.toml model --corner X -j 1 --samples 0`), it took 437 s of wall time and 6.8 CPU minutes at tt, 331 s and 5.1 minutes at ss and 329 s and 5.2 minutes at ff. At tt that was about 207 s for the four detector and pump decks, 70 s for the oscillator curves, 69 s for the three model runs and 87 s for the noise budget. The loop bench measures the pump with the same four decks for its step run.

### Cause

Most of it measured more than the rows read.

- The pump decks ran up to eight cycles after a skip of three at a fixed 10 ps step. Past the skip the lone up current moves by under 0.1 % a cycle and the k = 15 charge by up to 0.6 % (ss, the slowest). The early run's lone down current drifts by about 0.1 % a cycle through the eighth, so more cycles do not settle it either.
- The fixed step was the wrong way to hold the detector's timing. Against a fixed 5 ps step at ff, the 10 ps step read the overlap 0.5 ps and the wide window 5 ps long, and a fixed 20 ps step 4 and 19 ps long.
- The integer run went on for two triangle periods after lock like the spreading run, but it only serves the lock time, the locked state and the unspread carrier's peak. At tt its phase error moves by under 0.01 ps within any µs from 2 µs after the flag on, and its peak share is 1.0000000 over 10 µs, 20 µs and one or two triangle periods.
- The spreading run with the DAC's gain at 0 gives `ssc_reduction_dac_off_db`, which no row reads.
- In the noise budget the kicks were 9.8 oscillator periods apart and read from 1.8 ns after each. The phase a kick leaves is steady within 10 fs (of 200 to 650 fs) from 0.6 ns after it (tt).

### Fix

- Pump decks: two cycles after the skip (three cycles in all for the late run, four for the early run and five for the aligned runs), the step free to grow to 100 ps where nothing switches and the truncation-error limit at trtol = 0.5, which keeps the step short at the edges. At ff this reads the overlap within 0.1 ps and the wide window within 3 ps of a fixed 5 ps step. The four decks now take 7943 time points at tt, against 36034.
- The integer run ends 1300 reference edges after the lock flag (2 µs, a 10 µs record and 1 µs), and its peak is taken over those 10 µs, the shortest record that resolves 100 kHz.
- The DAC-off run moved to `make model-dac-off` (benches/model_dac_off.toml).
- Noise budget: the kicks are 6.8 periods apart and read from 1.2 ns on. The kick run ends a whole spacing after its last kick, so every kick is read over about six crossings. It is 78 ns long, against 108 ns.

Nothing was cut from the oscillator curves. The model's tune swings from 0.1 to 1.27 V during acquisition, so every band needs its five tune points, and the band nearest each target is measured because its local gain sets the bandwidth and margin.

### Result

Same command and schematic. The machine's speed changed by up to three times over the day (the same noise deck took 38 s in one run and 104 s in another), so the before and after runs at tt were also made side by side, twice.

| run | wall (s) | CPU (min) |
|---|---|---|
| tt before, alone | 437 | 6.84 |
| ss before, alone | 331 | 5.13 |
| ff before, alone | 329 | 5.16 |
| tt before and after, side by side, first pair | 526 and 351 | 8.53 and 5.64 |
| tt before and after, side by side, second pair | 340 and 197 | 5.6 and 3.24 |
| ss after | 130 | 2.16 |
| ff after | 152 | 2.53 |

In the second pair at tt the pump decks took 147 s and then 62 s, the oscillator curves 48 s in both, the model runs 50 s and then 23 s, and the noise budget 96 s and then 63 s. At tt the oscillator curves and the noise budget are now over half the bench, so tt stays near 60 % of its old time, while ss and ff come to about 40 and 46 %. The loop bench takes the same four pump decks for its step run and gains the same 85 s or so a corner.

Figures before and after:

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| bandwidth_mhz | 2.074 | 2.077 | 1.974 | 1.976 | 1.864 | 1.866 |
| phase_margin_deg | 61.61 | 61.61 | 63.01 | 63.01 | 58.69 | 58.69 |
| jitter_ps | 0.2522 | 0.2515 | | | | |
| lock_time_us | 20.315 | 20.315 | 20.105 | 20.105 | 20.715 | 20.715 |
| ssc_reduction_db | 16.72 | 16.72 | 16.84 | 16.85 | 16.67 | 16.68 |
| ssc_unlocks | 0 | 0 | 0 | 0 | 0 | 0 |
| pattern_jitter_ps | 95.96 | 95.96 | 96.25 | 96.26 | 96.12 | 96.12 |
| overlap_ps | 167.4 | 167.1 | 217.1 | 216.6 | 118.8 | 118.2 |
| wide_window_ps | 1306.8 | 1307.8 | 1910.3 | 1917.4 | 947.1 | 944.4 |
| dac_gain | 1.062 | 1.061 | 1.042 | 1.039 | 1.077 | 1.075 |

The unit currents come out 0.1 % higher, which is the bandwidth's 0.1 %. With the planted fault on the pump's unit reference the bench gave 1.217 MHz at tt, outside 1.5 to 3.0 MHz. The loop bench's step run, repeated from its tt run with the new pump figures in its parameter file, gave a model_error_pct of 6.49 % against 6.56 % and moved no offset by more than 0.2 ps. The run of `make model-dac-off` at ss gave 8.92 dB of reduction with the DAC off, against 8.93 dB in the bench before.
