# mmd: CML-to-CMOS stage at the cold corners

The first converter was an lvt pair with a PMOS mirror load (150 uA) followed by two inverters. It worked at tt, ss and ff up to about 4 GHz, but the ff search (1.89 V, -40 C) stopped at 4.10 GHz. There the 29/30 pattern read 30/31: after each swallow the converter's low pulses on ck1 reached only 0.6 to 0.8 V for a few cycles, so the second cell missed a clock edge. At ss and -40 C (1.71 V, a crossing outside the three corners) the divider did not run at all at 3.5 GHz, because the mirror's output rose to only 1.2 V and the inverters never switched. The PMOS mirror is slow where the PMOS threshold is highest, which is cold.

The converter is now an AC-coupled inverter (100 fF from b_n, 6/2 um) followed by a 4/2 um driver, the same scheme as the output buffer's. Biasing that inverter at its own trip point through a feedback resistor made the DC operating point fail at ff: ck1 sat half-way, and with it every TSPC loop, so gmin and source stepping both failed and the transient op ran for more than 10 minutes. A replica inverter at a third of the size, with its NMOS 1.8 times stronger, now sets the bias through a res_high_po. The input then sits a little under the trip point, ck1 settles low at DC, and the operating point converges in a few seconds at tt, ss, ff and both crossings. The bias below the trip point also widens ck1's low pulses, which is the phase the TSPC flops need for precharge.

That resistor was 50 kohm at first, a 5 ns time constant with the coupling capacitor. At ss and -40 C the CML latch of b starts from a latched DC state, so when it begins to toggle the mean of b_n drops by about 0.25 V, and the inverter's input followed it below the trip point. ck1 then did not toggle for the first 9 ns and the first div edge came 66 input cycles after the start, too late for the bench's settling window. With 12 kohm (1.2 ns, still long against the 0.3 to 0.7 ns high and low times of b) the first div edge comes after 46 cycles and the periods are exactly 16 from the first.

With the 50 kohm bias the 29/30 pattern counted right at ff, 4.3 GHz, and at ss and -40 C, 3.5 GHz. With 12 kohm it counts right at ff, 5.0 GHz, and N = 16 counts right at ss and -40 C, 3.5 GHz (one run each with the divider bench's deck).
