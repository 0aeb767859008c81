# Loop model

`pll_analog` holds the loop's analog cells as real-number blocks, and `pll_model` closes the RTL top
`pilotspread_logic` around them. The model runs in Icarus (`iverilog -g2012`) and lints in Verilator 5
(`--timing`). Every figure it uses comes from a parameter file (`+params=FILE`), which the model bench
writes from the blocks it has just measured at that corner.

## Cells

`pll_analog` holds one module a cell, named and wired as in the `pll` cell (instances `bias`, `pfd`,
`pump`, `filter`, `vco` and `mmd`). It reads the parameter file once into each block's own parameters and
then runs each block's range checks. The ports follow the cells' ports. A node that is analog in the cell
is `real` (volts). vss is the zero of every real node and is left out, as is the detector's vdd, and a bus
stands for a cell's numbered pins (`t` for t4 to t0).

The filter's state and the oscillator's phase are one exact solution, which `pll_analog.advance()` brings
up to the present time in steps of at most `max_step`. Each block calls it before one of its own events
changes what the solution depends on, and then triggers `pll_analog.replan`, on which the divider plans
its next edge again. The ports carry the nodes as they were at the last event, and a real port follows its
driver a delta cycle late, so between events a block asks the block that drives it through a function:

| function | called by | gives |
|---|---|---|
| `pump.current(volts)` | filter | current into cp at a cp voltage, with the pump's inputs as at the last event |
| `filter.look_ahead(h, ...)` | oscillator, `pll_analog` | cp and tune h seconds ahead and the integral of tune, without moving the state |
| `vco.cycles_after(h, ...)` | divider, `pll_analog` | oscillator cycles over the next h seconds, and tune then |
| `vco.set_drift(share)` | `model_tb` | moves the drift of every band to `share` of the parameter file's drift lines |
| `vco.load()` | filter | the tune port's capacitance at the present band (C3) |
| `vco.frequency_now()` | divider | oscillator frequency at the present tune |

| cell | module | ports | model |
|---|---|---|---|
| bias | `pll_bias` | in: `en`, `vsel`, `vdd`; out: `vset`, `vwlo`, `vwhi` (real), `ivco`, `idiv`, `ibuf`, `icp` | vset is the `vset` share of vdd picked by vsel (00, 01, 10; 11 gives the level of 00). vwlo and vwhi are the `window` shares of vdd. The currents are part of the measured figures of the blocks they feed, so each output only says whether it flows (while `en` is high). |
| pfd | `pll_pfd` | in: `clk_ref` (the cell's `ref`, a keyword in SystemVerilog), `div`, `en`; out: `up`, `upb`, `dn`, `dnb`, `wide` | Tri-state. Up rises on `clk_ref`, down on `div`, and both fall the measured reset overlap after the later one. `wide` is set for the next reference cycle when up or down stays high longer than `wide_window`. `en` is `en_detect`. |
| pump | `pll_pump` | in: `up`, `upb`, `dn`, `dnb`, `en`, `t`, `r`, `dwin`, `iref`, `cp` and `vdd` (real) | Measured up and down currents of each trim bit, summed over the bits of the code. Each branch fades linearly over its last 0.3 V to the rail, which is an assumption: at code 16 the transistor branches keep 90 % of their current to 0.14 to 0.21 V from their rail and half of it to 0.05 to 0.08 V (model bench at tt, ss and ff, schematic), where the model's fade gives 0.27 and 0.15 V. The fade only acts with cp within 0.3 V of a rail, where the locked loop never is. During `dwin` the residue DAC carries (gain) k/16 Icp Tvco with k = r, spread evenly over the window. The gain is signed and measured (the DAC sources, so it is positive). The current is read through `current()`, and `cp` is the node's voltage. |
| filter | `pll_filter` | in: `hold`, `vset`, `vwlo`, `vwhi`, `vdd` (real but for `hold`); out: `cp`, `tune` (real), `low`, `high` | C2 at cp, R1 in series with C1, R3 into the oscillator's tune port (C3). Solved exactly between events in its modes. `hold` ties cp and C1 to vset. The comparators set `low` below vwlo and `high` above vwhi at every update, the levels where the transistor comparators switch as the model bench measures them. |
| vco | `pll_vco` | in: `tune` (real), `b`, `en`, `ibias`, `vdd`; out: `cycles` (real) | A phase accumulator. `cycles` stands for outp and outn: it is the count of cycles since time zero, because no oscillator-rate events are made. Each band is a table of frequency against tune at five points (0.4 V, 0.33, 0.5 and 0.67 vdd, vdd - 0.4 V) or at the `points` given (up to 12), straight between points and beyond the ends, with the band's tune-port capacitance. A drift adds to each band an offset straight in tune between its values at the table's lowest and highest points, times a share that a bench moves (0 unless it does). Within a piece the frequency stays straight in tune, so the phase is still integrated exactly. It starts `start_delay` after `en` rises. |
| mmd | `pll_mmd` | in: `cycles` (real, for inp and inn), `p`, `ibias`, `no_residue`, `vdd`; out: `div`, `dwin` | N = 16 + p, taken at each rising edge of `div` and counted from there, so the modulus launched by the modulator on a falling edge takes effect one count later, as in the transistor divider. `div` is high for 8 oscillator cycles (a square wave at N = 16). Each edge is placed where the accumulated phase crosses the count, by Newton on the exact phase. `dwin` opens `dwin` periods after `div` rises. `no_residue` is the model's own input (r = 0): that window carries no charge, so it is skipped to save events. |

Each block checks its own ranges. A parameter out of range is fatal at the start. A state or control out
of range is printed as an error and counted.

| module | fatal at the start | counted |
|---|---|---|
| `pll_analog` | vdd outside 1.0 to 2.5 V, `max_step` outside 1 ps to 5 ns; a missing, garbled or doubled key | a control unknown after start; a trim code below 8 when `en_detect` rises |
| `pll_bias` | window shares not 0 < low < high < 1 | vsel = 11 |
| `pll_pfd` | overlap outside 0 to 1 ns | |
| `pll_pump` | a bit's current outside 5 to 100 µA times its weight; DAC gain outside ±3 | |
| `pll_filter` | R1, C1, C2 or R3 not positive; modes not real | tune or cp more than 50 mV outside the supply |
| `pll_vco` | a band's tune port outside 0 to 5 pF, a curve that does not rise, or frequencies outside 1 to 5 GHz | a drifted piece that does not rise |
| `pll_mmd` | `dwin` not within 16 periods | an unknown p at a wrap; the oscillator above `divider_max` (3.5 GHz) |

`pll_analog` prints `pll_analog: N range failures` at the end, N summed over the blocks, and the benches
fail on any N other than 0. The files are listed once for each language: `MODEL_SOURCES` in
benches/model.py (the model bench, the loop bench's step run and tests/test_model_sv.py) and `MODEL` in
tests/rtl/run_logic.sh.

## Parameter file

One key a line, values in SI units, each key once. A line that starts with `#` is a comment.

| key | block | values |
|---|---|---|
| `vdd` | all | supply (V) |
| `filter` | filter | R1, C1, C2, R3 |
| `pump_units` | pump | up and down current of one trim unit (A), every bit its binary weight of it |
| `pump_bits` | pump | instead of `pump_units`: the up current of each trim bit alone, bit 0 first, then the down currents (A) |
| `overlap` | pfd | detector reset overlap (s) |
| `dac_gain` | pump | residue DAC charge over k/16 Icp Tvco, signed |
| `dwin` | mmd, pump | oscillator periods (real) from `div` rising to the window, and its width in periods |
| `wide_window` | pfd | detector's wide window (s) |
| `vset` | bias | vset for vsel 00, 01 and 10, as shares of vdd |
| `window` | bias | comparator thresholds as shares of vdd |
| `divider_max` | mmd | highest oscillator frequency the divider must follow (Hz) |
| `start_delay` | vco | oscillator start after `en` (s) |
| `max_step` | `pll_analog` | longest interval between state updates (s) |
| `points` | vco | optional, before the band lines: tune points of every band line (2 to 12, default 5) |
| `band` | vco | band number, the tune voltages, the frequencies at them, tune-port capacitance (16 lines) |
| `drift` | vco | optional, all 16 bands or none: band number, the drift's offsets (Hz) at the band's lowest and highest tune point |
| `start` | filter, mmd | optional: cp, C1 and tune voltages and the time of the first divider edge, for a run that starts in lock |

## Benches

`python3 benches/loop.py model` (bench `model`) measures at the corner, through `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST`:

- the filter's R1, C1, C2 and R3, each kit device alone with the geometry of its instance in the filter cell;
- vset and the window comparators on a DC deck of the bias cell and the filter cell (hold low): vset at vsel
  00, 01 and 10 and the ladder's window taps from operating points, then tune swept in 2 mV steps over 60 mV
  either side of each tap. Each threshold is where `low` or `high` crosses vdd/2, so it carries the
  comparator's own offset. A DC sweep point costs about as much as an operating point on these cells (each
  one goes through gmin stepping), which is why the sweeps stay near the taps;
- `dwin` on a deck of the divider cell at N = 30 (p = 14, the integer lock), driven as in the divider bench
  by a 3 GHz stand-in of the oscillator through 200 Ω a side, its state nodes held at the start, with the
  bias cell, the kit buffer that takes div to the detector, the detector and the divider bench's stand-in
  for the DAC's load on dwin. After 40 input cycles it takes, over three divider cycles, the delay from div
  at the detector rising to dwin rising and the width of dwin, both in input periods at vdd/2, and fails
  unless every cycle counts 30 and holds one window;
- the pump's trim bits on a DC deck of the bias cell and the pump, cp held at vdd/2 and one switch pair held
  on by static gate levels: the up and the down current of each bit alone, and of codes 14, 15, 16 and 18
  whole. The log shows each of these codes' bit sums against its whole current. At DC there is no switching
  charge to leave out, which is what the lone-pulse method below is for. At code 18 the lone pulses read 0.0
  to 1.1 % less than DC up and 1.0 to 1.8 % less down over tt, ss and ff. The same deck sweeps cp over the
  last 0.5 V to each branch's rail at code 16, in 10 mV steps, for the rail fade;
- the bias cell, detector and pump on a transient deck of their own (code 18, cp held at vdd/2, the pulse
  that stands in for `dwin` placed and sized as measured above): div 2 ns late and 2 ns early for the
  lone-pulse up and down currents, each the mean current while its branch is on alone (note "Model bench:
  pump currents from a lone pulse"), aligned for the overlap at the switch gates, and k = 15 against k = 0
  for the DAC's gain, which is referred to the lone-pulse Icp at code 18. Each run skips the first three
  reference cycles and measures two pulses or two cycles after them. Its step grows to 100 ps where nothing
  switches and is held short at the detector's edges by a tight truncation-error limit (trtol = 0.5);
- the oscillator bench's curves for bands 0 and 15 and the band nearest 3.000 GHz and 2992.6 MHz, the other
  bands interpolated linearly in 1/f² at each tune point (the bank is binary), and the tune-port
  capacitance of the band nearest 3.000 GHz, used for every band.

The parameter file takes `pump_bits`, `vset`, `window` and `dwin` from these decks, and the loop figures
below take Icp at a code as the mean of its up and down bit sums, as the model does. The bench prints the
measured levels as unbound figures: `vset_mid`, `vset_low`, `vset_high`, `window_low`, `window_high` (shares
of vdd), `dwin_delay_periods`, `dwin_periods`, `pump_bits_sum_error_pct` (the largest difference of a bit
sum from its whole code) and `fade_up_90_v`, `fade_up_50_v`, `fade_down_90_v`, `fade_down_50_v` (the
distance from its rail at which a branch is down to 90 % and 50 % of its current at vdd/2).

It then runs `model/model_tb.sv` twice from reset, in integer mode and spreading (CTRL = 7). The spreading
run ends 6956 reference edges after the lock flag first rises (2 µs, two triangle periods and 1 µs more) and
the integer run 1300 edges after it (2 µs, 10 µs of record and 1 µs more), or each at 40 µs plus that count
if the flag has not risen by then. At tt the noise budget follows (benches/noise.py). Its figures:

| figure | from |
|---|---|
| `bandwidth_mhz`, `phase_margin_deg` | the loop's linear equations at the band, trim code and mean tune that each run locked at, the tune port as C3, the oscillator's local gain there and half a reference period of delay; the bandwidth furthest toward an end of 1.5 to 3.0 MHz and the lower margin of the two modes |
| `lock_time_us` | reset release to the lock flag, the later of the two modes; the flag must not fall, the phase error must stay inside 1 ns with no cycle slip after it, and in integer mode the last µs must be within 5 ps |
| `ssc_reduction_db` | peak power in any 100 kHz band (rectangular) from 2 µs after lock, the integer run's over 10 µs (an unspread carrier fills one band in any record of 1/RBW or longer) against the spreading run's over two whole triangle periods |
| `ssc_reduction_dac_off_db` | the same with the DAC's gain set to 0 in a third run, unbound; printed by `make model-dac-off` only |
| `ssc_unlocks` | cycle slips of the phase error (divider count against reference count) and lock-flag drops over those two periods |
| `pattern_jitter_ps` | rms of the divider-to-reference offsets over those two periods, unbound |

Last, the bench runs the drift cases of `benches/drift.py` on the same build and parameter file. Each
locks from reset in integer mode with re-band on (CTRL = 0x41) and then lets the oscillator drift in eight
steps, the next each time lock has held for 100 reference edges in a row (`model_tb`'s `+drift_steps`,
`+drift_hold` and `+reband`). The run ends once lock has held that long after the last step, or at 124 µs.
The drift is the vco bench's measured one at tt from -40 to 125 degC (note "Oscillator drift over
temperature"), which every band keeps at 0.4 V and vdd - 0.4 V of tune, so that tune moves toward one
comparator:

| case | drift |
|---|---|
| `hot` | locked at -40 degC, warmed to 125 degC: the measured drift |
| `cold` | locked at 125 degC, cooled to -40 degC: the measured drift, sign reversed |
| `past_high`, `past_low` | the case that moves tune toward that comparator, plus one shift of every band at every tune, sized so that in the band the search picks (nearest 3.0 GHz at vset) the drift at the comparator's level is 1.25 times what takes the locked frequency there |

For each case it prints `drift_CASE_locked` (lock held for the last 100 edges without cal_fail, before the
time limit), `drift_CASE_rebands` (lock flag falls after the first lock), `drift_CASE_band`,
`drift_CASE_tune_v` (mean of the last 20 edges), and `drift_CASE_bandwidth_mhz` and `drift_CASE_margin_deg`
from the loop's equations at the final band, code and tune with the local gain of the drifted table there.
`drift_failures` counts the cases that did not end in lock within 1.5 to 3.0 MHz and 55 deg, and the two
large cases that ended in lock without a re-band, because they did not carry tune past the comparator.

`python3 benches/loop.py integer` (bench `loop`) goes on after its transistor run. It measures the filter,
vset, the window comparators, `dwin` and the pump as above, writes a parameter file whose every band holds the loop bench's own curve of the
locked band, starts `model/step_tb.sv` from the settling run's filter state at its hand-off edge with the
same 200 ps step, and prints `model_error_pct`, the largest difference of the two phase-error responses
over the 50 cycles as a share of the step.

## Results

From the sign-off run of commit c9390ca recorded in README.md (`.ci/run`, `signoff run`, schematic with
estimated wire loads; model figures with the parameters measured on transistors at that corner by the same
bench).

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| bandwidth after trim (MHz) | 1.5 to 3.0 | 2.162 | 1.936 | 1.914 |
| phase margin (deg) | ≥ 55 | 61.54 | 61.66 | 58.85 |
| lock time (µs) | ≤ 30 | 20.285 | 20.245 | 20.275 |
| spectral reduction (dB) | ≥ 15 | 16.74 | 16.86 | 16.64 |
| slips and lock drops, two triangle periods | 0 | 0 | 0 | 0 |
| pattern jitter (ps rms) | unbound | 96.0 | 96.42 | 95.8 |
| static offset, integer mode (ps) | unbound | +0.35 | +0.82 | +0.33 |
| band and trim code, integer mode | | 6, 14 | 1, 16 | 11, 14 |
| band and trim code, spreading | | 6, 14 | 2, 16 | 12, 14 |
| DAC gain at k = 15 | | 1.036 | 1.016 | 1.052 |
| detector overlap, wide window (ps) | | 167, 1308 | 217, 1916 | 118, 946 |
| vset at vsel 01 and 10 (share of vdd) | | 0.3329, 0.6648 | 0.3330, 0.6643 | 0.3329, 0.6649 |
| window comparators switch at (share of vdd), taps then at 0.25 and 0.75 | | 0.2501, 0.7359 | 0.2491, 0.7456 | 0.2500, 0.7271 |
| `dwin` after div, and its width (oscillator periods) | | 3.082, 3.911 | 2.771, 3.910 | 3.275, 3.917 |
| largest bit sum against its code whole (%) | | +2.15 | +2.41 | +2.08 |
| integrated jitter, 100 kHz to 50 MHz (ps rms, estimate) | ≤ 1.5 | 0.2436 | | |
| model_error_pct, loop bench (%) | ≤ 20 | 6.35 | 8.16 | 5.33 |
| CPU minutes, model bench | | 4.1 | 3.2 | 3.9 |

With the taps moved to 0.35 and 2/3 of vdd the comparators switch at 0.3472 and 0.6639, 0.3480 and 0.6637, and
0.3519 and 0.6640 of vdd at tt, ss and ff (sign-off run of 279a28e), and the loop at those levels in the locked
band and code keeps 1.900 and 2.042, 2.253 and 1.577, and 1.592 and 2.245 MHz, with at least 57.6 deg
(README, Results).

The same rows before the pump was taken by trim bit and vset, the window levels and `dwin` were measured
(sign-off run of 35b2d41): bandwidth 2.099, 1.918 and 1.850 MHz, margin 61.65, 61.76 and 58.68 deg, lock time
20.325, 20.255 and 20.655 µs, spectral reduction 16.75, 16.87 and 16.65 dB, pattern jitter 96.0, 96.32 and
95.85 ps, jitter 0.2441 ps, model_error_pct 7.52, 6.98 and 6.79 %. The bandwidth rose because the bits alone
add up to a little more than their code measured whole (doc/notes/model-pump-bits.md). The model builds in
Verilator 5 (`--binary --timing`), where `step_tb` gave the same trace as Icarus and `model_tb` the same
divider edges.

The planted fault `tests/faults/model_pump_unit_halved.patch` halves every trim unit's current, which the
model bench measures, so the bandwidth after trim falls below 1.5 MHz (1.279 MHz at tt in a model bench run
of eebe006 with the patch applied, and the sign-off's fault run catches it). The planted pump-bank fault moves
the model's bandwidth at tt from 2.162 to 1.879 MHz and its static offset by 65 ps, and fails no model row
(doc/notes/model-pump-bits.md).

The drift cases were not part of that run. At tt they come from the model bench on this branch
(`signoff sim signoff/pilotspread.toml model --corner tt -j 1`, commit 05c06b0, parameters measured on the
schematic). At ss and ff they come from `benches/drift.py` run on its own, with the model built from the same
sources, on the parameter files that the model bench of commit 616e66e wrote at those corners. In every case
the loop ended in lock, and `drift_failures` was 0 at each corner.

| case | tt | ss | ff |
|---|---|---|---|
| `hot`: re-bands, band, tune | 0, 5, 0.876 V | 0, 1, 0.970 V | 0, 11, 0.996 V |
| `hot`: bandwidth, margin | 1.981 MHz, 61.79 deg | 1.720 MHz, 63.7 deg | 2.143 MHz, 59.2 deg |
| `cold`: re-bands, band, tune | 0, 5, 0.767 V | 0, 1, 0.769 V | 0, 11, 0.925 V |
| `cold`: bandwidth, margin | 2.335 MHz, 61.18 deg | 2.569 MHz, 60.4 deg | 2.093 MHz, 59.2 deg |
| `past_high`: re-bands, band, tune | 1, 4, 1.059 V | 1, 0, 0.871 V | 1, 9, 0.942 V |
| `past_high`: bandwidth, margin | 2.197 MHz, 61.48 deg | 1.942 MHz, 63.1 deg | 2.063 MHz, 59.1 deg |
| `past_low`: re-bands, band, tune | 1, 6, 0.788 V | 1, 2, 0.771 V | 1, 12, 0.801 V |
| `past_low`: bandwidth, margin | 2.124 MHz, 61.61 deg | 2.403 MHz, 61.2 deg | 2.050 MHz, 59.1 deg |
| CPU seconds of the four runs | 30.4 | 28 | 32 |

The loop locked in band 5 at tt, 1 at ss and 11 at ff before the drift. The lowest bandwidth is the `hot` case
at ss (1.720 MHz), where the measured drift both moves tune up and lowers the band's local gain by about
15 MHz/V. At tt the large shifts were -48.7 MHz (`past_high`) and +24.8 MHz (`past_low`) on top of the measured
drift, so band 0, for example, moved by -53.0 and -68.5 MHz at 0.4 and 1.4 V in `past_high`. A first sizing
of the large shifts, from the largest span of any band rather than from the band that the search picks, asked
for -57.2 MHz at ss, which with the measured drift moved band 0 by -77.0 MHz at vdd - 0.4 V. Band 0 at ss
makes at most 3.074 GHz there, so no band reached 3.0 GHz any more and that case did not end in lock. It was a case out of proportion to the drift, not a
failure of the design, and the sizing was changed before any of the runs above.
