# vset buffer at slow and cold

The vset buffer is a symmetrical OTA in unity gain. An lvt NMOS pair (16/0.5, 10 uA tail) drives lvt PMOS mirrors, and the x16 output stage (80 uA quiescent, 160 uA of slew) charges C1 through the hold switch. Every mirror is cascoded, the PMOS ones from a gate one lvt diode drop and 0.25 to 0.45 V below vdd (5 uA through a 70 kohm res_high_po), the NMOS ones from the 0.5 vdd ladder tap. Each diode takes its gate from the drain of its cascode, so the references sit at the same drain voltages as the output devices, whatever vset is. 12 pF of MIM on vset keeps the loop stable with hold low.

## What went wrong

The first buffer had standard PMOS diode loads and uncascoded x16 mirrors. At the ss_cold crossing (ss, 1.71 V, -40 C, resistors and capacitors low) it ended 25.0 mV low at code 10 (0.67 vdd), and the step from 0.33 to 0.67 vdd onto C1 took 0.92 us on vset itself, so the filter's hold settling read 1.021 us against the 0.8 us of its row (runs `build/bias-ss_cold-before` and `build/filter-ss_cold-before`, schematic).

The inner nodes show why (our own decks under `build/vset`, ss_cold, schematic). A standard PMOS diode of 2/0.5 drops 1.24 V at 5 uA at ss and -40 C, so with vset at 1.14 V the pair's drains sat at 0.46 V and its common source at 0.45 V. The pair had 13 mV across it and almost no gain, and when slewing it could not pull the PMOS gate further down, so the output current fell short as well. An lvt PMOS of the same size drops 0.70 V there.

With lvt PMOS alone the step took 0.52 us at ss_cold, but vset still ended 9 to 11 mV low at code 10 at every corner, because the output devices saw other drain voltages than their diodes and the loop gain was only about 33 dB. Cascoding the NMOS side from the 0.5 vdd tap and the PMOS side from the new cascode gate cuts the buffer's own error at 0.67 vdd from 6 to 9 mV to about 1 mV (our deck, tt, ss_cold and ff). Long-channel mirrors were tried as well. They raised the gain but put the mirror pole too close to the unity-gain frequency with hold low.

## Results

Bench `bias` and bench `filter`, schematic with estimated wire loads, one run at a time (`signoff sim ... --corner CORNER -j 1 --samples 0`). The run folders are `build/bias-CORNER` and `build/filter-CORNER`. The vset errors include the ladder's own (up to -3.0 mV at the 0.67 vdd tap at ss_cold).

| figure | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| hold settling (us) | 0.349 | 0.406 | 0.285 | 0.529 | 0.381 |
| vset error at 0.33 vdd (mV) | -0.8 | -0.7 | -0.9 | -1.2 | -0.5 |
| vset error at 0.50 vdd (mV) | -1.9 | -1.8 | -2.0 | -2.2 | -1.6 |
| vset error at 0.67 vdd (mV) | -3.3 | -4.0 | -3.3 | -4.0 | -4.1 |
| ivco (uA) | 101.3 | 104.5 | 104.0 | 106.4 | 98.9 |
| icp (uA) | 32.9 | 26.8 | 40.3 | 38.9 | 25.0 |
| Icp x R1 / vdd | 0.128 | 0.131 | 0.125 | 0.131 | 0.124 |
| start-up to 2 % (us) | 1.10 | 1.26 | 0.94 | 1.29 | 1.12 |

The slowest step is still the one from 0.33 to 0.67 vdd. Before the change it took 0.35, 0.39 and 0.30 us at tt, ss and ff, 1.021 us at ss_cold and 0.369 us at ff_hot, and vset ended 8.0, 6.6, 9.8, 25.0 and 7.2 mV low at 0.67 vdd (the Bias cell and Hold settling notes, Corner crossings, and the runs named above, all schematic).

The loop gain was checked in the same decks with the feedback gate broken by a 1 kH inductor and driven through 1 F, at codes 00, 01 and 10 and at all five corners. With hold low the phase margin is 55 to 74 degrees (lowest at ss_cold, code 00) and with hold high 88 degrees or more. A code step with hold low overshoots by 20 mV at most at tt, ff and ss_cold.

The cell draws 391.8 uA at tt with the output currents included, against 384.9 uA before (`build/bias-tt-before`). Of the 7 uA more, 5 uA is the PMOS cascode bias. The vset steps now kick icp by 0.54 % at most at tt (0.81 % before, both in the bias bench), although the NMOS cascode gates hang on the 0.5 vdd tap. Every node stays between vss and vdd, so no device sees more than the 1.89 V of the ff corner.

One weak point is left. At code 01 the 10 uA tail device has only 40 mV across it at ss_cold (0.12 V at tt), so the pair runs on part of its current. The step to that code settles within 0.36 us at every corner and ends 1.2 mV low or better, so it was left as it is.
