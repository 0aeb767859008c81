# mmd: the CML-to-CMOS converter against the drawn clock wire and the cold crossing

All runs in this note are of the extracted divider: layout/mmd.py, then `signoff sim signoff/mmd.toml
divider --corner C` (tt, ss, ff) or `signoff sim benches/crossings.toml divider --corner C -j 1` (ss_cold,
ff_hot), at 3.5 GHz, each in a copy of the project with one change; the copies were not kept.

## First failure: one driver stage

Once drawn, ck1 (the converter's output, the clock of the second cell) carries 25 fF of wire across the
cell on top of its 12 clock gates; the schematic had estimated 4 fF. With the schematic's converter (a 6/2
um gain inverter into one 4/2 um driver, the replica 2/1.2 um) the 29/30 pattern read 29.98 and 37.02 at tt,
and at ss the divider gave fewer than two div edges after the settling time.

One driver stage cannot both stay small, for the gain inverter that the AC coupling biases at its trip
point, and drive about 60 fF of gates and wire at 3.5 GHz. The gain inverter now drives a taper of three
inverters (3/1.5, 6/3 and 12/6 um); with four inversions ck1 is still not b. With that taper and a replica
of 2/0.7 um the divider counted right at tt, ss and ff.

## Second failure: the taper at ss_cold

At ss_cold (ss, 1.71 V, -40 C) div did not move at all. Saving the converter's nodes (replica 6/2.2 um, an
operating-point check below) showed the chain losing its swing stage by stage, from 7 to 17 ns:

| node | low (V) | mean (V) | high (V) |
|---|---|---|---|
| cv_i, gain inverter's input | 0.59 | 0.74 | 0.85 |
| cv_x | 0.25 | 0.65 | 1.02 |
| cv_y | 0.43 | 1.04 | 1.69 |
| cv_z | -0.03 | 0.20 | 0.74 |
| ck1 | 1.60 | 1.70 | 1.75 |

The first two stages see less than rail-to-rail swing, and a standard PMOS at an inverter's trip point is
nearly off at ss_cold, as the output buffer's converter showed (outbuf-cold-corner.md). cv_x cannot pull up
within half a period of ck1, its mean falls under the next stage's trip point, and the duty collapses
through the taper until cv_z no longer reaches the driver's trip point.

Also found on the way: the 2/0.7 um replica did not sit under the gain inverter's trip point as its comment
said, but 12 to 27 mV above it over the corners (an operating-point deck of the two inverters alone), because a
narrow lvt NMOS has a higher threshold.

Tried and dropped, each failing at ss_cold and at ss:

| change | ss | ss_cold |
|---|---|---|
| replica at the inverter's widths, 6/2.2 um | 29/30 read 29.03, 31.97 | div still |
| replica NMOS 2.6 um | 31.91, 41.05 | div still |
| replica NMOS 3.0 um | div still | div still |
| a 12 kohm feedback resistor from cv_x to cv_i in place of the replica | 29.01, 31.99 | div still; cv_x centred (0.43 to 1.01 V) but cv_y 0.04 to 0.87 V |
| the same with 40 kohm | 31.99, 32.01 | div still |

## Fix

The first two stages and the replica have lvt PMOS at the shortest length the kit allows for them: gain
inverter 4/0.35 um over 2/0.15 um, second stage 3/0.35 over 1.5/0.15, replica 4/0.35 over 2.2/0.15. The
replica has the gain inverter's widths with its NMOS 1.1 times wider, and sits 7 to 13 mV under the trip
point at tt, ss, ff and both crossings (the operating-point deck: 6.6 mV at ss_cold, 13.2 mV at ff_hot), so
ck1 still settles low at DC. With the swallow fix of mmd-layout-swallow-ss.md the divider counts 16 and
29/30 right at 3.5 GHz at tt, ss, ff, ss_cold and ff_hot. The same converter with the 40 kohm feedback
resistor in place of the replica miscounted at ss_cold (31, 30), so the replica stays.
