# Bias cell

The core is an NMOS beta multiplier (K = 4, 8.5 kohm res_high_po in the source of the wide device) with cascoded PMOS mirrors. It runs 10 uA a branch, and every output is a whole number of 8/2 PMOS units, each with an 8/0.5 cascode. The cascode gate comes from a quarter-size PMOS diode, which leaves about 0.37 V across the mirror devices. The start-up device pulls the PMOS gate and the cascode gate down until the core sinks current.

The pump reference does not come from the core. An OTA forces the 0.5 vdd ladder tap across an 81.8 kohm res_high_po, and the loop's PMOS gate feeds a 1:3 mirror, so Icp = 1.5 vdd / Rref. Icp x R1 then follows vdd and not the resistor corner (icp_r1_per_vdd is 0.125 to 0.131 over the three corners, while Icp itself moves by -19 to +22 %).

The ladder is 12 units of 15 kohm from a PMOS header to vss. The vset multiplexer is three transmission gates decoded by kit gates, and the vset buffer is a symmetrical OTA in unity gain with an lvt NMOS pair, cascoded lvt PMOS and NMOS mirrors and a x16 output stage (160 uA of slew, 80 uA quiescent). The PMOS cascode gate comes from its own 5 uA branch, the NMOS one from the 0.5 vdd tap, and 12 pF of its own on vset keep it stable when hold is low. The standard PMOS loads of the first version left the pair no headroom at ss and -40 C (vset buffer at slow and cold).

| port | direction | function |
|---|---|---|
| en | in | high enables; low turns every output current off |
| ivco, idiv, ibuf | out | 100, 50, 50 uA from vdd into the consumer's NMOS diode |
| icp | out | 33 uA at tt, 1.5 vdd / Rref, into the pump's NMOS diode |
| vsel1, vsel0 | in | 00 and 11 give vset = 0.50 vdd, 01 gives 0.33 vdd, 10 gives 0.67 vdd |
| vset | out | buffered ladder tap |
| vwlo, vwhi | out | 0.35 vdd and 2/3 vdd (vwhi is also the vset tap at 2/3), unbuffered ladder taps for the comparator gates only |

With en low the core, the reference loop and the buffer are off, the ladder header opens so vwlo and vwhi fall to vss, and an NMOS pulls vset to vss. If hold is high at that time, the filter is discharged to vss with it.

## Results

Bench `bias` (`benches/bias.sp`, with `benches/blocks.py bias` as its post script for the start-up time), schematic. Currents are into NMOS diodes like the consumers' own, vset is read at the end of each code window, and a second copy of the cell with its outputs held at 0.5 V and 0.9 V gives the compliance. The deck gave the same figures as the Python bench before it at every corner. The figures below are from the runs in `build/bias-tt`, `build/bias-ss` and `build/bias-ff`.

| figure | tt | ss | ff |
|---|---|---|---|
| ivco (uA) | 101.3 | 104.5 | 104.0 |
| idiv, ibuf (uA) | 50.6 | 52.2 | 52.0 |
| icp (uA) | 32.9 | 26.8 | 40.3 |
| Icp x R1 / vdd | 0.128 | 0.131 | 0.125 |
| vset 00 / 01 / 10 error (mV) | -1.9 / -0.8 / -3.3 | -1.8 / -0.7 / -4.0 | -2.0 / -0.9 / -3.3 |
| vwlo / vwhi error (mV), taps then at 0.25 and 0.75 vdd | -0.8 / -2.4 | -0.6 / -2.5 | -1.0 / -2.3 |
| output change from 0.5 V to 0.9 V load (%) | 0.04 | 0.03 | 0.06 |
| start-up to 2 % (us) | 1.10 | 1.26 | 0.94 |
| supply power, output currents included (mW) | 0.71 | 0.67 | 0.78 |

The window taps later moved to 0.35 and 2/3 of vdd (doc/notes/loop-gain-window.md). The bias bench at tt on
616e66e read them 1.2 mV and 2.1 mV low, the currents as in the table and vset within 0.1 mV of it.

Three rows of the sign-off hold these figures at every corner: ivco within 10 % of 100 uA (bias_oscillator_tail), icp inside the 19.4 to 75 uA over which the trim codes 8 to 31 still reach 600 uA (bias_pump_unit), and Icp x R1 / vdd within 15 % of its design value of 0.128 (bias_pump_tracking).
