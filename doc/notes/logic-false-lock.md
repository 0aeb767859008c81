# False lock of a railed loop

## What was seen

With band 7 of the model held 400 ppm below 3.000 GHz at any tune, band and trim overridden, the logic declared lock again and again although tune ran to a rail. cal_fail never rose, because every loss of lock sent the sequencer back to acquisition, without limit. On the parameter files from the sign-off run of 35b2d41 the same happened with band 7 held 1667 ppm low.

## Cause

Lock needed 128 cycles with `wide` low and no change of the div-minus-ref count. At 400 ppm the loop slips one cycle every 2500 reference cycles, so most runs of 128 cycles see no slip, and `wide` rises only once the phase error passes the wide window less the reset overlap, about 1.1 ns at tt. The sequencer counted nothing, so lock and loss could alternate for ever.

A first fix that only cleared the clean count while a window flag was up was not enough. As the railed loop's phase wraps, tune sweeps from one rail to the other, and in the logic bench's drift group the 400 ppm loop read lock once while tune crossed the window, after 811 cycles in a row with a flag up. Barring lock for good after any flag did not work either: closing the loop kicks cp by about a volt through C2 for a few cycles, and every calibration then timed out.

## Fix

A window flag held for 128 cycles in a row now bars lock until the next acquisition, and lock also needs the flags low through its 128 clean cycles. In the calibrations of the corner, settings and drift groups the flags were up for at most 41 cycles in a row before lock, and the railed loops for 559 to 902. The sequencer ends in FAILED at the fourth loss in a row, where losses are in a row unless lock was held for 16384 reference cycles between them. A window exit while locked drops lock only through the re-band path. With re-band off the loop stays locked and STATUS shows the exit.

The logic bench's railed cases at 1667 ppm and 400 ppm, and at 400 ppm from four start phases, now never lock and end in cal_fail. On the RTL before the fix, with the same bench and files, the 1667 ppm and 400 ppm cases locked (up to six lock rises) and raised no cal_fail within the case's 15 us, and so did three of the four start phases. A locked spreading loop kept tune between 0.85 and 0.96 V at tt, 0.93 and 1.05 V at ss and 0.97 and 1.08 V at ff over a triangle period, far from the window's edges at 0.25 and 0.75 vdd.
