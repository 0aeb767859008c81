# LC oscillator (vco)

The oscillator is an NMOS lvt cross-coupled pair on a 2 nH centre-tapped coil, with a 3.2 mA tail. The tank capacitance is a fixed MIM, four groups of AC-coupled accumulation varactors and a 4-bit binary MIM bank. Band code 0 is the fastest band and 15 the slowest. The coil is not part of the cell: `circuits/coil.spice` holds its pi model (two uncoupled 1 nH halves with 1.885 ohm each, so Q = 10 at 3 GHz, and 60 fF to ground at each end), and the level above ties its centre tap to vdd.

## Ports

| port | direction | meaning |
|---|---|---|
| tune | in | control voltage, 0.4 V to vdd - 0.4 V in the loop |
| b0 .. b3 | in | band code, CMOS levels; a set bit switches 2^k bank units in |
| en | in | high runs the tail; low holds the tail gate at vss |
| ibias | in | 100 uA sourced into the tail mirror's diode |
| outp, outn | out | tank nodes, swinging around vdd; the coil connects here |
| vdd, vss | supply | |

## Sizes

| part | size | why |
|---|---|---|
| pair | lvt, 12 x 4 / 0.15 um each side | start-up margin in band 15 at ss, where the tank falls to about 240 ohm differential |
| tail mirror | nfet 2 / 0.25 um, 2 for the diode and 64 for the tail | 32 x 100 uA; short L keeps the gate quick to charge |
| fixed capacitor | 22 x 22 um MIM across the tank | puts band 0 at 3.21 GHz with tune at vdd - 0.4 V |
| varactor branch | 360 fF MIM coupling cap, six 4.35 / 0.5 um cap_var_lvt fingers, 8 kohm to its tap | coupling cap at 3 x the varactor maximum; narrow fingers keep the gate resistance low |
| varactor taps | 0.45, 0.6, 0.75, 0.9 vdd from a 10 kohm res_high_po ladder | staggered so the gain stays flat over the control range; low ladder impedance for quick settling |
| bank unit | 2 x 4.89 um MIM (50 fF) per side, 12 / 0.15 um nfet switch | about 25 MHz a step; switch Q near 60 |
| bank plates | 20 kohm to the inverted bit | plates sit at vdd when off, so the switch stays reverse biased |

The tank holds about 2.45 pF per side at band 0 and 3.3 pF at band 15. The varactors change it by about 200 fF over the control range and one bank unit by about 44 fF, so the bands overlap by more than two steps. The core draws 3.2 mA and the ladder 180 uA, about 6.1 mW at tt by design (the bench does not print the supply current).

## Tuning at the three corners

Figures from an earlier run of the five-point bench (`python3 benches/vco.py`, schematic, with the bias, mmd and outbuf cells). Tune points are 0.4 V, 0.33, 0.5 and 0.67 vdd, and vdd - 0.4 V. The sign-off deck's own figures are under The bench.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| f_low_ghz (band 15, 0.4 V) | 2.756 | 2.626 | 2.904 | 2.95 or less |
| f_high_ghz (band 0, vdd - 0.4 V) | 3.214 | 3.064 | 3.368 | 3.03 or more |
| overlap_mhz | 75.6 | 53.0 | 89.7 | 40 or more |
| divider_slips (N = 16 and 30) | 0 | 0 | 0 | 0 |
| f_top_vdd_ghz (band 0, tune at vdd, mmd cell) | 3.239 | 3.077 | 3.408 | below 3.5 planned |
| Kvco, 0.33 to 0.67 vdd secant (MHz/V) | 103 to 142 | 85 to 118 | 111 to 148 | 60 to 150 planned |
| local gain against the secant | within 2.1 % | within 7.7 % | within 9.6 % | within 10 % planned |
| tune-port capacitance (fF) | 542 to 552 | 423 to 424 | 673 to 684 | about 500 planned |
| smallest differential swing (V) | 0.55 | 0.43 | 0.69 | |

The tuning curves at tt are in `doc/plots/tuning_tt.png`, drawn from the last run of `make tuning-curves` (schematic, tt). That run gave Kvco from 102.0 to 140.5 MHz/V, the local gain within 2.1 % of the secant, a tune-port capacitance of 541 to 552 fF, a smallest swing of 0.544 V and the same band ends as the sign-off deck (2.7494 and 3.2037 GHz, overlap 75.08 MHz), in 6.4 CPU minutes.

## The bench

The sign-off bench (`benches/vco.sp`, vco-bench-deck.md) measures what the rows need: every band at 0.4 V and vdd - 0.4 V, and the divider at band 0 with tune at vdd. Each tune level is its own transient from the operating point, kicked at 0.3 ns, and the frequency is the mean over whole cycles from 7 to 10 ns. Stepping tune inside one run would need tens of ns of settling for each step (see the tune-settling note). The band runs carry the mmd as its small-signal input load (about 34 fF and 30 kohm a side at tt), measured by an AC run of the mmd cell at the same corner, because the mmd's devices triple the cost of a band run. That load reads band 0 about 3 to 4 MHz lower and band 15 about 1 to 2 MHz lower than the cell itself at tt. The divider runs use the mmd cell itself at N = 16 (p = 0000) and N = 30 (p = 1110) and count the oscillator cycles between rising edges of div. The outbuf and bias cells and the top level's wire loads on outp and outn are in every run.

Figures of the deck through `signoff sim` at each corner (schematic), with ngspice's analysis time:

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| f_low_ghz (band 15, 0.4 V) | 2.7494 | 2.6203 | 2.8961 | 2.95 or less |
| f_high_ghz (band 0, vdd - 0.4 V) | 3.2037 | 3.0553 | 3.3565 | 3.03 or more |
| overlap_mhz | 75.08 | 52.70 | 89.00 | 40 or more |
| divider_slips (N = 16 and 30) | 0 | 0 | 0 | 0 |
| f_top_vdd_ghz (band 0, tune at vdd, mmd cell) | 3.2303 | 3.0699 | 3.3981 | below 3.5 planned |
| smallest differential swing of the band runs (V) | 0.544 | 0.428 | 0.695 | |
| mmd input capacitance (fF) | 34.3 | 34.3 | 33.9 | |
| CPU minutes | 6.98 | 5.46 | 6.17 | |

The coverage and divider figures equal those of the last sign-off run of the Python bench. At the time the divider runs took about 5 of those minutes at tt, because the mmd's devices ran at 5.5 ps for 183 ns; the 32 band runs take about 2 (tt). The divider runs are now 45 and 78 ns with four checked periods each (doc/notes/block-bench-run-time.md).

The five-point curves, the gain, the tune-port capacitance and the swing of every band come from `make tuning-curves` (`python3 benches/vco.py` through signoff at tt), which also draws `doc/plots/tuning_tt.png`. The tune-port capacitance comes from a 50 mV step at 0.5 vdd with the oscillator running: the charge that the tune source delivers is averaged over whole oscillator cycles, and the last part of the settling is fitted as an exponential. This is the capacitance that the loop sees below about 20 MHz. `benches/vco.py` also offers `measure_curves` and `tune_capacitance` to the loop and pump benches. Both take the corner's header and netlist and build the same decks.
