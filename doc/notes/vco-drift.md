# Oscillator drift over temperature

Once the loop has locked, the band is fixed and only tune follows the oscillator. Temperature moves every band's curve, so tune moves with it, toward one of the window comparators. We measured how far each band moves between -40 and 125 degC at a fixed tune, so that the model bench can apply the same drift after lock (the drift cases of the model bench, `drift_*` figures).

`make vco-drift` runs the vco bench at tt at -40 and 125 degC (`signoff sim signoff/pilotspread.toml vco --corner tt -j 1 --at temp=-40,125 --out build/vco-drift`). The bench takes every band at 0.4 V and vdd - 0.4 V of tune, and `benches/vco_drift.py` writes the frequency at 125 degC minus that at -40 degC for every band and both tune ends to build/vco-drift/drift.txt, with the largest of each end. The oscillator, bias and output buffer are schematics and the divider is the extracted layout.

## Results

Run at tt on the circuits of commit 616e66e, schematic with the divider extracted. The two temperature runs took 3.54 and 3.31 minutes of ngspice analysis, about 7 minutes of wall time one after the other.

| band | 0.4 V (MHz) | vdd - 0.4 V (MHz) | band | 0.4 V (MHz) | vdd - 0.4 V (MHz) |
|---|---|---|---|---|---|
| 0 | -4.34 | -19.84 | 8 | -1.13 | -9.84 |
| 1 | -3.89 | -18.49 | 9 | -0.96 | -9.11 |
| 2 | -3.31 | -16.95 | 10 | -0.77 | -8.31 |
| 3 | -2.98 | -15.76 | 11 | -0.67 | -7.72 |
| 4 | -2.42 | -14.17 | 12 | -0.44 | -6.93 |
| 5 | -2.11 | -13.17 | 13 | -0.33 | -6.46 |
| 6 | -1.78 | -12.04 | 14 | -0.20 | -5.88 |
| 7 | -1.56 | -11.17 | 15 | -0.15 | -5.46 |

Every band runs slower when hot. The drift is largest in band 0 (-4.34 MHz at 0.4 V, -19.84 MHz at vdd - 0.4 V) and grows with tune in every band. Band 5, where the integer loop locks at tt, moves 2.11 to 13.17 MHz. At the oscillator's local gain of about 125 MHz/V near the middle of the range that is up to about 0.1 V of tune, against about 0.3 V from vset to either comparator.

The vco bench's rows held at both temperatures in the same run: the lowest band end 2.7221 GHz (at most 2.95), the highest 3.2084 GHz at 125 degC (at least 3.03), overlap 66.06 MHz at 125 degC (at least 40), no divider slips and a largest device voltage of 1.83 V (at most 1.95).

The model bench takes these figures for every corner (the table in `benches/drift.py`), since the vco bench was not run over temperature at ss or ff.

## A drift past the oscillator's range

The model bench's drift cases also carry tune past each window comparator with a shift of every band. In the
crossings configuration's first CI run (110b47b, ff_hot) the case toward the high comparator did not end in
lock, and the row crossing_drift_relock failed. At ff_hot the search picks band 0, the fastest, because the
oscillator is at its slowest there. A further 33 to 49 MHz of slowing leaves no band that makes 3.0 GHz
between the comparators, so the re-band searched again, found band 0, could not lock inside the window and
ended in cal_fail, as the logic should. A part at 125 degC cannot be slowed further by temperature, so the
case asks more than the product meets, but it is kept: where no band holds the target inside the window after
the drift (`drift.reachable`), the case now passes only if it ends in cal_fail without lock, and
`drift_NAME_reachable` is printed. On the same run's ff_hot parameter file the four cases then gave
drift_failures = 0 (hot and cold held lock in band 0 without a re-band, past_low re-banded to band 1 and locked).
