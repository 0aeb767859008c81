# LC oscillator (vco)

The oscillator is an NMOS lvt cross-coupled pair on a 2 nH centre-tapped coil, with a 3.5 mA tail. The tank capacitance is a fixed MIM, four groups of AC-coupled accumulation varactors and a 4-bit binary MIM bank. Band code 0 is the fastest band and 15 the slowest. The coil is not part of the cell: `circuits/coil.spice` holds its pi model (two uncoupled 1 nH halves with 1.885 ohm each, so Q = 10 at 3 GHz, and 60 fF to ground at each end), and the level above ties its centre tap to vdd.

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
| tail mirror | nfet 2 / 0.25 um, 2 for the diode and 70 for the tail | 35 x 100 uA, for 0.4 V of swing in band 15 at ff_hot; short L keeps the gate quick to charge |
| fixed capacitor | 21.7 x 21.7 um MIM across the tank | puts band 0 above 3.055 GHz with tune at vdd - 0.4 V at ff_hot |
| varactor branch | 360 fF MIM coupling cap, six 4.35 / 0.5 um cap_var_lvt fingers, 8 kohm to its tap | coupling cap at 3 x the varactor maximum; narrow fingers keep the gate resistance low |
| varactor taps | 0.45, 0.6, 0.75, 0.9 vdd from a 10 kohm res_high_po ladder | staggered so the gain stays flat over the control range; low ladder impedance for quick settling |
| bank unit | 2 x 5.25 um MIM (57 fF) per side, 12 / 0.15 um nfet switch | 21 to 31 MHz a step; switch Q near 60 |
| bank plates | 20 kohm to a plate bias node, which a 0.5 / 0.15 um nfet ties to pbias while the bit is low and another to vss while it is high | off plates near 0.44 vdd keep the switch within 1.95 V and its junctions reverse biased (see Band switch stress) |
| plate bias | 50 and 40 kohm res_high_po from vdd to vss, 20 uA | a divider of its own, so the bank stays off the varactor ladder |

The tank holds about 2.42 pF per side at band 0 and 3.40 pF at band 15 (from the band ends at tt and 1 nH a side). The varactors change it by about 200 fF over the control range and one bank unit by about 52 fF, so the bands overlap by more than two steps. The core draws 3.5 mA, the ladder 180 uA and the plate bias 20 uA, about 6.7 mW at tt by design (the bench does not print the supply current).

## Tuning at the three corners

Figures from an earlier run of the five-point bench (`python3 benches/vco.py`, schematic, with the bias, mmd and outbuf cells) on the cell before the plate bias and the range change (see Band switch stress and Tuning range at the crossings). They have not been taken again since, so they show the shape of the curves, not the present band ends, which are under The bench. Tune points are 0.4 V, 0.33, 0.5 and 0.67 vdd, and vdd - 0.4 V.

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

The tuning curves at tt are in `doc/plots/tuning_tt.png`, drawn by `make tuning-curves` on the present cell (schematic, tt, folder `build/tuning`). That run gave Kvco from 99.4 to 141.1 MHz/V, the local gain within 2.1 % of the secant, a tune-port capacitance of 537 to 550 fF, a smallest swing of 0.584 V and the same band ends as the sign-off deck (2.7300 and 3.2338 GHz, overlap 70.07 MHz), in 5.2 CPU minutes.

## The bench

The sign-off bench (`benches/vco.sp`, vco-bench-deck.md) measures what the rows need: every band at 0.4 V and vdd - 0.4 V, and the divider at band 0 with tune at vdd. Each tune level is its own transient from the operating point, kicked at 0.3 ns, and the frequency is the mean over whole cycles from 7 to 10 ns. Stepping tune inside one run would need tens of ns of settling for each step (see the tune-settling note). The band runs carry the mmd as its small-signal input load (about 34 fF and 30 kohm a side at tt), measured by an AC run of the mmd cell at the same corner, because the mmd's devices triple the cost of a band run. That load reads band 0 about 3 to 4 MHz lower and band 15 about 1 to 2 MHz lower than the cell itself at tt. The divider runs use the mmd cell itself at N = 16 (p = 0000) and N = 30 (p = 1110) and count the oscillator cycles between rising edges of div. The outbuf and bias cells and the top level's wire loads on outp and outn are in every run.

Figures of the deck through `signoff sim` at each corner and crossing (schematic, runs `build/vco-CORNER`), with ngspice's analysis time:

| figure | tt | ss | ff | ss_cold | ff_hot | row |
|---|---|---|---|---|---|---|
| f_low_ghz (band 15, 0.4 V) | 2.7300 | 2.6008 | 2.8764 | 2.9163 | 2.5737 | 2.95 or less |
| f_high_ghz (band 0, vdd - 0.4 V) | 3.2337 | 3.0845 | 3.3860 | 3.4039 | 3.0673 | 3.03 or more |
| overlap_mhz | 70.06 | 48.50 | 83.37 | 69.20 | 56.35 | 40 or more |
| divider_slips (N = 16 and 30) | 0 | 0 | 0 | 0 | 0 | 0 |
| stress_v | 1.829 | 1.740 | 1.918 | 1.747 | 1.733 | 1.95 or less |
| f_top_vdd_ghz (band 0, tune at vdd, mmd cell) | 3.2612 | 3.1005 | 3.4285 | 3.4327 | 3.0954 | below 3.5 planned |
| smallest differential swing of the band runs (V) | 0.584 | 0.459 | 0.749 | 0.809 | 0.418 | |
| mmd input capacitance (fF) | 34.0 | 34.3 | 33.9 | 33.4 | 34.6 | |
| CPU minutes | 3.61 | 3.53 | 3.79 | 3.88 | 4.21 | |

The divider runs take about 2.5 of those minutes and the 32 band runs about 1.2 (tt). They are 45 and 78 ns with four checked periods each (see Run time of the block benches).

The five-point curves, the gain, the tune-port capacitance and the swing of every band come from `make tuning-curves` (`python3 benches/vco.py` through signoff at tt), which also draws `doc/plots/tuning_tt.png`. The tune-port capacitance comes from a 50 mV step at 0.5 vdd with the oscillator running: the charge that the tune source delivers is averaged over whole oscillator cycles, and the last part of the settling is fitted as an exponential. This is the capacitance that the loop sees below about 20 MHz. `benches/vco.py` also offers `measure_curves` and `tune_capacitance` to the loop and pump benches. Both take the corner's header and netlist and build the same decks.
