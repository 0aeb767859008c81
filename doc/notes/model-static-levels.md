# Model bench: vset, the window comparators, dwin and the pump's rails

## Design

The model bench used to type four sets of levels into the parameter file: vset at 0.50, 0.33 and 0.67 of
vdd, the window comparators at 0.25 and 0.75 of vdd, and a DAC window from 3 to 7 oscillator periods after
div. It now measures them at the corner. vset, the ladder's taps and the comparator thresholds come from a
DC deck of the bias cell and the filter cell, `dwin` from a transient deck of the divider cell at N = 30 and
3 GHz, and the rail fade from the pump's DC deck (see the note "Model bench: the pump by trim bit").

## Run time of the DC sweeps

### What was seen

The first form of the DC deck swept tune over the whole supply in 2 mV steps and cp from rail to rail in
5 mV steps, with the bias cell, pump and filter in one deck. At tt it had not finished after 10 CPU minutes,
when it was stopped. The tune sweep alone had taken about 7 minutes.

### Cause

Every point of a DC sweep on these cells goes through gmin stepping, so a point costs about as much as an
operating point (0.09 s with the bias cell alone, also when the swept source drives nothing). Raising itl2,
abstol, vntol or rshunt did not change that.

### Fix

The sweeps stay where the answer is: tune 60 mV either side of each tap in 2 mV steps, and cp over the last
0.5 V to each rail in 10 mV steps. The comparators and the pump are in decks of their own. The two decks now
take 12 to 17 s and 36 to 50 s of ngspice a corner, and the divider deck 24 to 27 s.

## Results

Schematic, model bench runs build/model-tt, build/model-ss and build/model-ff
(`signoff sim signoff/pilotspread.toml model --corner X -j 1 --samples 0`):

| figure | tt | ss | ff |
|---|---|---|---|
| vset at vsel 00, 01, 10 (share of vdd) | 0.4990, 0.3329, 0.6648 | 0.4990, 0.3330, 0.6643 | 0.4990, 0.3329, 0.6649 |
| `tune_low` threshold, its tap | 0.2501, 0.2496 | 0.2491, 0.2497 | 0.2500, 0.2495 |
| `tune_high` threshold, its tap | 0.7359, 0.7486 | 0.7456, 0.7485 | 0.7271, 0.7488 |
| dwin after div, width (oscillator periods) | 3.082, 3.911 | 2.771, 3.910 | 3.275, 3.917 |
| DAC gain at k = 15 (was, with the typed window) | 1.036 (1.061) | 1.016 (1.042) | 1.052 (1.077) |
| up branch at 90 % and 50 % (V from vdd, code 16) | 0.196, 0.078 | 0.209, 0.083 | 0.188, 0.076 |
| down branch at 90 % and 50 % (V from ground) | 0.156, 0.061 | 0.186, 0.073 | 0.137, 0.053 |

The vset span from vsel 01 to 10 is 0.3313 to 0.3320 of vdd, 2.3 to 2.6 % narrower than the 0.34 that was
typed. The trim reads the oscillator's gain over that span, so it now sees a little less gain. At ss and ff
the spreading run's trim came out one code higher than before (17 and 15). At ss a spreading run of the model
with the typed vset and every other parameter as measured trimmed to 16 again, so the span is what moved it.

The low comparator switches within 1 mV of its tap at every corner. The high one switches 23 mV below its
tap at tt, 5 mV at ss and 41 mV at ff, so `tune_high` is flagged at 0.727 to 0.746 of vdd.

`dwin`'s width agrees with the divider bench (3.910, 3.908 and 3.917 periods in the note "mmd: the residue
DAC window"). Its start is taken from div at the detector, behind the kit buffer, where the divider bench
takes it from the divider's own output, so ours reads 0.28 to 0.44 periods less, the delay of that buffer.
The narrower window takes about 2.4 % off the DAC's charge, which the measured gain now carries.

The rail fade goes into the parameter file as a comment line only, because the model has no key for it. The
model's linear fade over 0.3 V reaches 90 % at 0.27 V and 50 % at 0.15 V, about twice as wide as the
transistors. It only acts with cp within 0.3 V of a rail, and in the model's locked runs at these corners
tune, and with it cp, sits between 0.76 and 1.05 V.
