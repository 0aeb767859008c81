# Detector: reset overlap first came out at 1.3 ns

The first detector run at tt (ref and div through kit buffers, outputs loaded with 150 fF) gave up and dn both high for 1.31 ns each cycle, against the 0.3 to 0.5 ns that was meant. The delay chain alone took 755 ps and the clock to output 400 ps.

Two things caused it. The four delay inverters had L = 0.5 um, which costs about the square of the length in delay. The first output inverter (1.5/0.75 um) drove the keeper, the second inverter and, through the always-on transmission gate, the 18 um of the upb driver.

The delay inverters now have L = 0.18 um (213 ps at tt), the output chain is sized 6/3, 6/3, 12/6, and the reset NAND takes x1 (two stages before up) rather than up itself. The overlap is now 461 ps at tt, of which 213 ps is the delay.

The wide window was then checked the same way. With two delay cells a 0.89 ns pulse already set wide, so a third, short delay cell was added. At tt a 0.99 ns pulse now leaves wide low and a 1.09 ns pulse sets it, for ref or div first.
