# Loop filter

C1 is 32 MIM units of 27.24 um square (1.5 pF each at 2 fF/um2), C2 is one such unit, and R1 (7.0 kohm) and R3 (4.0 kohm) are 1.41 um wide res_high_po. C1 sits at the vss end of the R1 branch, and its top node (cz) is the second node that the hold switch ties to vset.

The hold switch on cz carries the whole of C1, so it is an lvt NMOS of 10 um with a 24 um PMOS, about 150 ohm anywhere in the control range. The PMOS of this process needs about 1 V of gate drive, so a plain NMOS would leave the switch weak near 1.2 V. The switch on cp only meets C2 and is a fifth of that size.

Two comparators watch tune. The low one has a PMOS pair because vwlo is at 0.45 V, and the high one an NMOS pair because vwhi is at 1.35 V. Each pair is 1/0.5 um, a few fF on tune against the 0.5 pF of the oscillator's port. Their 5 uA bias comes from a 250 kohm res_high_po into an NMOS diode inside the cell, so the ports are unchanged. The comparators are always on, and they have no designed hysteresis.

| port | direction | function |
|---|---|---|
| cp | in | pump output |
| tune | out | to the oscillator, through R3 |
| hold, vset | in | hold high ties cp and cz to vset |
| vwlo, vwhi | in | window thresholds from the bias cell |
| low, high | out | tune below vwlo, tune above vwhi, CMOS |

## Results

Bench `filter` (`benches/filter.sp`, with `benches/blocks.py filter` as its post script for the fit, the settling times and the thresholds), filter and bias on transistors, a 0.5 pF capacitor standing in for the tune port. The deck holds three copies of the filter, one for each test, because a netlist `.if` breaks the kit's models (vco-bench-deck.md). It gave the same figures as the Python bench before it at every corner. The zero and poles come from a fit of v(tune) for a unit current into cp. Settling is to 1 % of the step on cp and cz together, through the bias cell's buffer. Comparator thresholds are taken on a triangle of 0.06 mV/ns, so the spread between the two directions includes the comparator delay.

| figure | tt | ss | ff |
|---|---|---|---|
| zero (kHz) | 472.5 | 351.7 | 639.7 |
| second pole (MHz) | 11.3 | 8.7 | 14.7 |
| third pole (MHz) | 109.2 | 88.3 | 135.8 |
| total capacitance (pF) | 50.1 | 56.2 | 44.3 |
| hold settling, worst of first hold, 0.50 to 0.33 and 0.33 to 0.67 vdd (us) | 0.35 | 0.39 | 0.30 |
| low threshold offset from vwlo (mV) | -1.3 | -1.3 | -0.9 |
| high threshold offset from vwhi (mV) | -22.4 | -5.8 | -40.8 |
| low / high spread between directions (mV) | 12.4 / 2.8 | 14.1 / 4.5 | 10.4 / 2.4 |
| comparator supply power (uW) | 35 | 27 | 46 |

The high comparator's offset of up to -41 mV at ff is systematic (second-stage current ratio) and not yet trimmed. The row filter_hold_settling holds the hold settling to the 0.8 us that the lock-time budget gives each gain count.
