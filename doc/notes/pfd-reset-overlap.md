# Detector: reset overlap first came out at 1.3 ns

The first detector run at tt (ref and div through kit buffers, outputs loaded with 150 fF) gave up and dn both high for 1.31 ns each cycle, against the 0.3 to 0.5 ns that was meant. The delay chain alone took 755 ps and the clock to output 400 ps.

Two things caused it. The four delay inverters had L = 0.5 um, which costs about the square of the length in delay. The first output inverter (1.5/0.75 um) drove the keeper, the second inverter and, through the always-on transmission gate, the 18 um of the upb driver.

The delay inverters now have L = 0.18 um (213 ps at tt), the output chain is sized 6/3, 6/3, 12/6, and the reset NAND takes x1 (two stages before up) rather than up itself. The overlap is now 461 ps at tt, of which 213 ps is the delay.

The wide window was then checked the same way. With two delay cells a 0.89 ns pulse already set wide, so a third, short delay cell was added. At tt a 0.99 ns pulse now leaves wide low and a 1.09 ns pulse sets it, for ref or div first.

## Second cut: the overlap bounded to 150 to 200 ps

With 460 ps of overlap every percent of mismatch between the up and down currents costs 4.6 ps of static phase error, and the worst of the three tune voltages under mismatch reached -79 ps at 3 sigma. The bound is now 150 to 200 ps at tt and 300 ps at any corner, measured at the pump's switch gates (upb below and dn above vdd/2, both at once). Measured that way the first cut gave 530 ps at tt in the charge-balance bench.

Removing the four delay inverters left 328 ps, since the reset loop itself (two NANDs, the reset discharge of n1, the restore of n2 and the x1 inverter) was slow. Each stage was widened: the NANDs to 4 and 6 um, the n1 discharge from 0.84 to 4 (up) and 6 um (dn), the n2 restore from 3 to 14 um and the x1 inverter to 14/7. That gave 179 ps at tt, but at ff the dn line then peaked at 1.68 V of 1.89 V before the reset, so the output inverters went from 12/6 to 20/10 and the x3 and upb stages to 10/5.

The pass gate that delayed up's reset was sized for the long overlap. With the wider n1 discharge behind it, it held up on about 30 ps longer than dn, and the static phase error went to -23 to -39 ps at tt. Without it the error came out at -2 to -8 fC at -2.6 ps (about +5 to +20 ps). The pass gate is gone, and up's n1 discharge is narrower than dn's instead (4 against 6 um), which puts the error at -6.1, +3.5 and -6.8 ps at tt.

| corner | overlap at the switch gates | lowest upb, highest dn |
|---|---|---|
| tt | 160.5 ps | -0.013 V, 1.817 V |
| ss | 210.3 ps | -0.008 V, 1.730 V |
| ff | 115.6 ps | -0.015 V, 1.871 V |

These are the pump bench's figures (schematic, mean over the measured cycles of every charge run). The residue DAC still steers during the overlap, so its charge is now about a third of what its unit current was sized for, until the DAC gets its own window.
