# vset buffer at slow and cold

At the ss_cold crossing (ss, 1.71 V, -40 C, resistors and capacitors low) the bias cell's vset buffer ends 25.0 mV low at code 10 (0.67 vdd, bias bench), against 6.6 to 9.8 mV at the sign-off corners. In the filter bench the step from 0.33 to 0.67 vdd onto C1 through the hold switch then takes 0.92 us on vset itself, with a slow tail (1.089 V at 0.5 us after the step, 1.1146 V at 1.5 us, 1.140 V wanted), and cp and C1 follow it, so the filter misses its 0.8 us hold-settling row at 1.021 us. At ss_hot, tt and ff the same step settles in 0.30 to 0.39 us.

The buffer is a symmetrical OTA in unity gain with an lvt NMOS input pair under PMOS diode loads. The likely cause, not yet checked on the inner nodes, is that at 1.14 V in the pair's drains, one cold PMOS diode drop below 1.71 V, leave it too little headroom, so the loop gain falls just where both the error and the slow tail show. Not fixed yet; the case stands in `signoff/pending` as `crossing_bias`.
