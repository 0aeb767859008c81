# Output buffer at slow and cold

At the ss_cold crossing (ss, 1.71 V, -40 C, resistors and capacitors low) the buffer with standard converter inverters put out no edge at 3 GHz for any input from 0.4 to 1.2 V peak differential (outbuf bench through `benches/crossings.toml`, run folder `build/outbuf-ss_cold-before`, schematic). The converter now uses lvt devices and holds both outbuf rows at every sign-off corner and at both crossings.

## Cause

The converter's inverters sit at their own trip point, and a standard inverter there is nearly off when cold. Both thresholds rise when cold, and at 1.71 V the pair has little overdrive left. The PMOS limits it most, since an lvt NMOS alone barely doubles the current. An operating-point deck of one inverter with its gate tied to its drain (run folder `build/loop`, schematic) gives the current at the trip point:

| inverter, nfet / pfet (um) | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| standard, 2/0.15 and 4/0.15 (uA) | 53 | 50 | 77 | 5.3 | 102 |
| lvt nfet only (uA) | 81 | 67 | 127 | 9.7 | 149 |
| lvt pfet only, 4/0.35 (uA) | 100 | 74 | 150 | 38 | 123 |
| lvt both, pfet 4/0.35 (uA) | 130 | 91 | 203 | 54 | 164 |

With 5.3 uA the first inverter's gain at 3 GHz is about one. The second inverter is DC-coupled and sits at the same trip point, so it loses the rest. A copy of the bench that saves the inner nodes shows this at 1.0 V peak differential (run folders `build/loop/runs/orig.spice_ss` and `orig.spice_ss_cold`, schematic):

| node, peak to peak over 6 to 9 ns | ss | ss_cold |
|---|---|---|
| CML output oa (V) | 0.63 | 0.49 |
| first inverter input ia (V) | 0.58 | 0.45 |
| first inverter output xa (V) | 1.31 | 0.54 |
| second inverter output ya (V) | 1.58 | 0.47 |
| NAND output za (V) | 1.54 | 0.26 |

## Fix

Both converter inverters are now lvt, nfet_01v8_lvt 2/0.15 um with pfet_01v8_lvt 4/0.35 um (the shortest lvt PMOS). The second inverter uses the same devices at the same ratio, 3/0.15 and 6/0.35 um, so its trip point follows the first one's over process and temperature. It is 1.5 times the first because it drives the NAND's gates. With the lvt front end and the old 24 um driver PMOS the duty cycle ran from 50.0 % at ss to 55.3 % at ff (0.4 V in). The driver's PMOS went to 20 um, which lowers it by 2 to 5 points and centres that spread on 50 %. The input network, the CML stage and the NAND are as they were.

Other converters were run in the same design-loop decks (`build/loop`, schematic) and were dropped:

| variant | result |
|---|---|
| lvt first inverter, standard second inverter | at ss_cold the second inverter's trip point is 63 mV below the first one's, and out stays low |
| lvt first inverter, standard second inverter AC-coupled and self-biased like the first | at ss_cold no edge at 0.4 V in and extra edges (3.28 to 3.45 GHz out) above, at ss the duty cycle is up to 59.8 % |
| lvt, both inverters 2/4 um, driver 24 um | duty error 9.3 % at ss and 0.4 V in |
| lvt, 2/4 and 3/6 um, driver 24 um | duty error 5.3 % at ff and 0.4 V in |
| lvt, 2/4 and 3/6 um, NAND PMOS 8 um | duty error 6.0 % at ss, and out overshoots to 1.951 V at ff |

At ss_cold the chain now reaches the rails (1.0 V peak differential, run folders `build/loop/runs/cand.spice_ss` and `cand.spice_ss_cold`, schematic):

| node, peak to peak over 6 to 9 ns | ss | ss_cold |
|---|---|---|
| CML output oa (V) | 0.62 | 0.48 |
| first inverter input ia (V) | 0.55 | 0.42 |
| first inverter output xa (V) | 0.88 | 0.78 |
| second inverter output ya (V) | 1.52 | 1.56 |
| NAND output za (V) | 1.57 | 1.54 |

The first inverter swings less at ss than before, because the lvt second inverter loads it more. That is intended, as every stage now has gain at every corner.

## Results

The outbuf bench, one `signoff sim` run at each corner with `-j 1 --samples 0`, schematic:

| figure | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| run folder under build/ | outbuf-tt | outbuf-ss | outbuf-ff | outbuf-ss_cold | outbuf-ff_hot |
| duty cycle at 0.4 / 1.2 V (%) | 50.93 / 49.70 | 46.38 / 47.27 | 53.06 / 52.15 | 48.12 / 47.87 | 50.58 / 49.43 |
| worst duty error (%), 5 or less | 0.93 | 3.62 | 3.06 | 2.13 | 0.58 |
| swing over vdd (%), 80 or more | 103.8 | 99.8 | 104.1 | 101.5 | 102.4 |
| supply power at 1.0 V (mW) | 3.72 | 3.16 | 4.38 | 2.91 | 3.67 |

At tt and 1.0 V peak differential the cell's supply current rose from 1.87 mA (3.37 mW, run folder `build/base-tt`) to 2.07 mA (3.72 mW). With no input and en high the four inverters idle at their trip points, and the static current at tt rose from 0.81 to 1.54 mA (operating point in `build/loop`). The 50 uA into ibuf is unchanged.

The largest voltage across any two terminals of a device, over the four inputs in the design-loop decks, is 1.947 V at ff (the driver's NMOS, from the output's overshoot above vdd, the same as before the change), 1.864 V at tt, and below 1.78 V at ss, ss_cold and ff_hot. Every device stays within the 1.95 V up to which the kit specifies its 1.8 V devices.

The oscillator's load is unchanged. An AC deck at tt with both inputs at vdd and no signal (`build/loop/cin_orig.sp` and `cin_cand.sp`, schematic) gives 16.65 fF per input at 3 GHz before the change and 16.57 fF after.

The second inverter is DC-coupled to the first, so it relies on the two trip points matching. The outbuf bench
with 30 fixed-seed mismatch samples at tt (`signoff sim signoff/pilotspread.toml outbuf --corner tt --samples 30`,
folder `build/outbuf-mc-tt`, schematic) gives a worst duty error of 0.51 to 3.71 % over the samples (sigma 0.76 %)
and a swing of 103.7 to 104.1 % of vdd, inside both rows in every sample. The outbuf rows bind no samples, and no
mismatch run was made at the other corners.
