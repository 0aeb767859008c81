# Model bench: the pump by trim bit

## What was seen

The model bench measured the pump at code 18 (bits 1 and 4) in lone pulses and gave every code step an
equal share of that current, while the loop locks at codes 14 to 17. A slip that leaves one bank bit at the
wrong size was out of its sight. With bank A's bit 3 drawn with bank B's device count
(tests/faults/pump_bank_a_ratio.patch) the down branch carries 72 % of the up current at code 14 on the
transistors, and the model bench at tt read 33.52 uA up and 33.48 uA down a code step with or without it,
because code 18 holds no bit 3.

## Fix

The model takes the up and down current of each trim bit (`pump_bits`) and sums the bits of its code. The
bench measures them on a DC deck of the bias cell and the pump, cp held at vdd/2, one switch pair held on
by fixed gate levels and one trim bit high at a time. It also takes codes 14, 15, 16 and 18 whole, and logs
each of them against the sum of its bits.

DC suits the bits better than lone pulses. The lone-pulse method exists to leave out the switching charge of
the pulse edges (note "Model bench: pump currents from a lone pulse"), and at DC there is none. Five
lone-pulse decks, one a bit, would also have cost one and a half to two CPU minutes a corner at the pace of
the code-18 decks, where the whole DC deck (ten bits, three more codes and the rail sweeps) takes 36 to 50
s. At code 18 the lone pulses read 0.0 to 1.1 % less than DC up and 1.0 to 1.8 % less down over the corners.
Lone-pulse runs at tt outside the bench gave 35.05 and 35.03 uA for bit 0 alone (DC 35.09 and 35.12 uA) and
473.6 and 471.7 uA at code 14 (DC 475.2 and 477.4 uA). The DAC's gain is still referred to the lone-pulse
Icp at code 18, so the model keeps the transistors' ratio of DAC charge to pump current.

## Do the bits add up

Sum of the bits alone against the code whole, schematic, model bench runs build/model-tt, build/model-ss and
build/model-ff:

| corner | code 14 up, down | code 15 up, down | code 18 up, down |
|---|---|---|---|
| tt | +1.81, +1.56 % | +2.15, +1.85 % | +0.87, +0.72 % |
| ss | +2.03, +1.84 % | +2.41, +2.18 % | +0.98, +0.86 % |
| ff | +1.75, +1.46 % | +2.08, +1.72 % | +0.83, +0.66 % |

A bit carries a little less current in company than alone. The bank devices of a branch share one cascode
source node, which sits lower as the code's current rises: at tt, with the down branch on, bank A's node
`na` reads 0.261 V at code 2 and 0.181 V at code 14, so each device of bit 1 sees 80 mV less drain voltage at
code 14. At the codes the integer runs lock at (14 at tt and ff, 16 at ss) the model's Icp is now 0 to 1.7 %
above the DC current of the code whole (code 16 is one bit), where the scaled code-18 current had been 1.1
to 2.1 % below it. At tt that raised Icp at code 14 from 469 to 484 uA and the bandwidth from 2.099 to 2.162
MHz. The loop bench's step comparison (`model_error_pct`, runs build/loop1_tt, build/loop-ss and
build/loop-ff) gave 6.35, 8.16 and 5.33 % at tt, ss and ff, against 7.52, 6.98 and 6.79 % in the sign-off
run of 35b2d41.

## The planted fault

The same fault in one model bench run at tt (schematic, build/fault1_tt), against build/model-tt without
it:

| figure | without | with the fault |
|---|---|---|
| down bit 3 alone (uA) | 275.86 | 139.08 |
| down current at code 14, bits summed (uA) | 484.9 | 348.1 |
| integer and spreading trim code | 14, 14 | 14, 14 |
| `bandwidth_mhz` | 2.162 | 1.879 |
| `phase_margin_deg` | 61.54 | 61.83 |
| `lock_time_us` | 20.275 | 20.295 |
| `ssc_reduction_db` | 16.74 | 16.72 |
| `pattern_jitter_ps` | 96.00 | 96.01 |
| `jitter_ps` | 0.2436 | 0.2456 |
| `static_error_ps` (unbound) | 0.35 | -65.19 |

The bandwidth falls by 13 % and the static offset moves by 65 ps. The bench as it was before, run with the
same fault, read every model row as without it (2.099 MHz, 61.65 deg, 20.325 us, 16.75 dB, 96.0 ps).
No model row fails with it, and the fault stays listed against the pump bench's static phase error.
