# Tuning range at the crossings

The band ends move most at the two crossings. At ff_hot the transistors are fast but the die is hot and the MIM and wire capacitance is high, so the whole range sits low and the top of band 0 set the margin. At ss_cold the capacitance is low, so the range sits high and the bottom of band 15 set it. Before this change the crossing runs read 3.0352 GHz at the top at ff_hot (5 MHz above `vco_high_end`) and 2.936 GHz at the bottom at ss_cold (14 MHz inside `vco_low_end`), and the plate bias of the note Band switch stress took another 8 to 9 MHz off the top. We want 25 MHz past both rows at every corner and crossing, that is f_low at most 2.925 GHz and f_high at least 3.055 GHz.

## Sizing

Both ends have to move outward, so the capacitance ratio between band 15 at 0.4 V and band 0 at vdd - 0.4 V has to grow. The top needs about 1.1 % more frequency at ff_hot, which is about 2.2 % less capacitance in band 0, and the bottom needs about 0.6 % less frequency at ss_cold. We took the first from the fixed capacitor and the second from the bank unit:

| part | was | is |
|---|---|---|
| fixed MIM across the tank | 22.07 x 22.07 um | 21.7 x 21.7 um |
| bank unit | 4.89 x 4.89 um (50 fF) | 5.25 x 5.25 um (57 fF) |
| tail | 64 units, 3.2 mA | 70 units, 3.5 mA |

A larger unit widens the steps between bands (about 21 to 31 MHz now) and so shrinks the overlap, which is smallest between bands 14 and 15 at ss, where the varactors give the least width.

The larger unit also loads the tank more in band 15, where the switches are on. With the new capacitors alone the smallest swing at ff_hot fell from 0.388 to 0.369 V peak differential (band 15 at 0.4 V, `build/quick/vA-ff_hot`, schematic), below the 0.4 V for which the output buffer is specified. The tail mirror now has 70 units instead of 64, which brings it to 0.419 V (`build/quick/vB-ff_hot`). The start-up margin grows with the tail current.

## Results

Figures of the vco bench through `signoff sim` on the final cell (schematic, one corner a run). The band that holds 3.0 GHz with tune at vdd/2 comes from plain ngspice band decks of the same cell with the mmd's input as 34 fF and 30 kohm a side (`build/quick/mid-CORNER`, schematic).

| corner | f_low (GHz) | f_high (GHz) | overlap (MHz) | smallest swing (V) | band at 3.0 GHz, vdd/2 | run |
|---|---|---|---|---|---|---|
| tt | 2.7300 | 3.2337 | 70.06 | 0.584 | 6 (2.993 GHz) | `build/vco-tt` |
| ss | 2.6008 | 3.0845 | 48.50 | 0.459 | 1 (3.011 GHz) | `build/vco-ss` |
| ff | 2.8764 | 3.3860 | 83.37 | 0.749 | 11 (3.008 GHz) | `build/vco-ff` |
| ss_cold | 2.9163 | 3.4039 | 69.20 | 0.809 | 13 (3.008 GHz) | `build/vco-ss_cold` |
| ff_hot | 2.5737 | 3.0673 | 56.35 | 0.418 | 0 (3.008 GHz) | `build/vco-ff_hot` |

The bottom is now 34 MHz inside `vco_low_end` at ss_cold and the top 37 MHz above `vco_high_end` at ff_hot. The smallest overlap is 48.5 MHz, between bands 14 and 15 at ss. The top of band 0 with tune at vdd, which the divider must follow, rose to 3.4327 GHz at ss_cold and 3.4285 GHz at ff, still below the 3.5 GHz of `divider_speed`. At ff_hot the 3.0 GHz target sits in band 0 at mid tune, so the band search has only bands 0 and 1 to choose from there.

## Effect on the loop

The pump bench at tt (`build/pump-tt`, schematic) measured 122.65 MHz/V in band 6 and gave the same figures as before the change: reference spur -77.29 dBc and static phase error +7.4 ps. The integer loop bench at ss (`build/loop-ss`, schematic) picked trim code 15 at 114.17 MHz/V and gave settling 17.6 ps, lock_corners 29.6 ps, model agreement 6.95 % and 14.86 mW, against 17.7 ps, 29.5 ps, 7.26 % and 14.3 mW before. The extra 0.3 mA of tail current and the plate bias divider account for the power.
