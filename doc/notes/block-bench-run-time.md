# Run time of the block benches

The block benches (vco, divider, pump with its 30 mismatch samples, pumpdac) share the sign-off's cores with the transistor loop's benches, so every minute they spend counts against the CI budget. Each of them measures what its rows need and nothing more. Sweeps that serve the design notes run outside CI from make targets. Every run below is a `signoff sim` of one bench at one corner on the schematic, with `-j 1 --samples 0` on the shared 8-core machine. The machine's load changed the time of the same transient by up to a factor of two between runs, so each bench also lists the simulated work, which the load does not change.

## What each bench runs

| bench | rows | sign-off runs | outside CI |
|---|---|---|---|
| divider | divider_speed | both cases at 3.5 GHz, 195 input cycles | `make divider-sweep`: 3.0, 3.5, 4.0 and 5.0 GHz at tt, ss and ff, with dwin and the divider's power at 3.0 GHz |
| vco | vco_low_end, vco_high_end, vco_band_overlap, divider_follows_vco | every band at 0.4 V and vdd - 0.4 V, 10 ns each; the divider at band 0, tune at vdd, 45 ns at N = 16 and 78 ns at N = 30 | `make tuning-curves` |
| pumpdac | dac_gain_k1, k8, k15 | one transient of 180 ns | |

CPU minutes of the whole `signoff sim` run (user and system time of signoff, ngspice and the post script), with its wall time. The runs before the change are of the same decks before the cuts below. At ss and ff only the changed benches were run. The last sign-off run's figures for those corners are ngspice's analysis time as the benches printed it, with every bench running side by side.

| bench | corner | before | after | work before | work after |
|---|---|---|---|---|---|
| divider | tt | 6.92 (7.25 wall) | 2.05 (2.34 wall) | 4 runs, 208 ns | 1 run, 55.7 ns |
| divider | ss | 8.7 in the last sign-off run | 1.69 (1.69 wall) | | |
| divider | ff | 10.0 in the last sign-off run | 1.97 (1.96 wall) | | |
| vco | tt | 5.17 (5.45 wall) | 3.57 (3.61 wall) | 33252 divider timepoints | 22406 divider timepoints |
| vco | ss | 5.5 in the last sign-off run | 5.20 (5.35 wall), and 2.98 (3.08 wall) in a second run | | |
| vco | ff | 7.8 in the last sign-off run | 6.24 (6.37 wall), and 3.49 (3.49 wall) in a second run | | |
| pumpdac | tt | 7.61 (7.93 wall) | 7.22 (7.27 wall) | 28970 timepoints | 27446 timepoints |
| pumpdac | ss | 8.6 in the last sign-off run | 5.22 (5.22 wall) | | |
| pumpdac | ff | 10.0 in the last sign-off run | 6.39 (6.38 wall) | | |

The band runs are the same before and after (61 to 104 s of analysis in these runs). The two vco runs at ss, and the two at ff, differ only in the machine's load: the same 22406 divider timepoints took 210.6 s of analysis in the first run at ss and 118.9 s in the second, and 277.8 s and 127.8 s at ff.

Figures that the rows read, before and after. At ss and ff the earlier figures are the last sign-off run's.

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| divider.fmax_ghz | 5.000 | 3.500 | 4.0 | 3.500 | 5.0 | 3.500 |
| vco.f_low_ghz | 2.7495 | 2.7495 | 2.6203 | 2.6203 | 2.8961 | 2.8961 |
| vco.f_high_ghz | 3.2039 | 3.2039 | 3.0553 | 3.0553 | 3.3565 | 3.3565 |
| vco.overlap_mhz | 75.10 | 75.10 | 52.70 | 52.70 | 89.00 | 89.00 |
| vco.divider_slips | 0 | 0 | 0 | 0 | 0 | 0 |
| pumpdac.gain_k1 | 1.0176 | 1.0167 | 0.969 | 0.9657 | 1.048 | 1.0485 |
| pumpdac.gain_k8 | 1.0077 | 1.0068 | 0.964 | 0.9608 | 1.039 | 1.0392 |
| pumpdac.gain_k15 | 1.0209 | 1.0200 | 0.988 | 0.9855 | 1.045 | 1.0449 |

## Divider

The row asks for a right count at 3.5 GHz and above the oscillator's highest frequency at any corner. That frequency is band 0 with tune at vdd, which the vco bench prints as f_top_vdd_ghz: 3.2303, 3.0699 and 3.3981 GHz at tt, ss and ff. The sign-off therefore runs 3.5 GHz alone. fmax_ghz is the highest frequency run at which both cases counted right, so it reads 3.500 at every corner, and the post script prints that the runs stop there. The 3.5 GHz run starts from the same operating point as before, so its counts and dwin widths at tt equal the old run's to every printed digit.

No row and no other bench reads the divider bench's dwin figures or its power. The model takes a fixed window of four periods three periods after div, and the pumpdac bench prints the width of its own divider's dwin at 3 GHz in every sign-off run (3.9093, 3.9081 and 3.9183 periods at tt, ss and ff). The 3.0 GHz run went with the sweep.

`make divider-sweep` runs the deck with its parameter sweep set to 1 (`signoff sim ... divider --at sweep=1`), which the deck reads through `.csparam` and the post script through SIGNOFF_SWEEP. It made these figures (schematic, 18.4 CPU minutes for the three corners, ngspice's analysis 6.2, 5.4 and 6.8 minutes at tt, ss and ff):

| corner | fmax_ghz | limited by | dwin_periods (n29_30, 3 GHz) | dwin start, input cycles | divider_power_mw at 3 GHz |
|---|---|---|---|---|---|
| tt | 5.000 (top of the sweep) | neither case failed | 3.9100 | 3.415 | 2.761 |
| ss | 4.000 | 29, 30 read 29.03, 31.98 at 5.0 GHz | 3.9083 | 3.210 | 2.570 |
| ff | 5.000 (top of the sweep) | neither case failed | 3.9174 | 3.560 | 3.152 |

At tt every figure equals the old sign-off deck's.

## Oscillator

The divider runs held 9 and 8 checked periods at tt, for eight at the slowest corner. The post script's own floor was already four whole periods. Each run now holds 7 ns of start, the first div edge after it and two skipped periods (as before), then four checked periods for any top-band frequency down to 3.0 GHz: 45 ns at N = 16 and 78 ns at N = 30 in place of 65.7 and 117 ns. The runs counted 4 and 4 periods at tt, 5 and 5 at ss and ff, all right.

The band runs stay at 10 ns with the frequency taken from 7 to 10 ns, because the frequency is still settling before 7 ns. Against the 7 to 10 ns window, the largest change over the 32 runs of each corner was:

| window | tt | ss | ff |
|---|---|---|---|
| 6 to 9 ns | 0.06 MHz | 0.38 MHz | 0.11 MHz |
| 5 to 8 ns | 0.11 MHz | 1.01 MHz | 0.21 MHz |
| 4 to 7 ns | 0.49 MHz | 2.26 MHz | 0.37 MHz |

The tt figures come from the bench's own run, the ss and ff ones from the same band runs alone through signoff (schematic). A 9 ns run would save about 8 s a corner for 0.38 MHz at ss, so we kept 10 ns.

One divider run that switches p from N = 16 to N = 30 would save the second operating point and 7 ns of start. At ff that operating point takes ngspice's transient fallback, about 10 s in a separate trial, so the saving is about 20 s a corner. We kept two runs, so that N = 30 is checked on a divider that started at that modulus as before.

## Residue DAC

The charge of each code is still settling, so the two-cycle windows stay, each in the same place after its code step. Charge a reference cycle, in fC (tt before the change, ss after it; up to 152.5 ns the two decks are the same):

| cycle | 1 | 2 | 3 | 4 | 5 | 6, 7 (k = 1) | 9, 10 (k = 8) | 12, 13 (k = 15) |
|---|---|---|---|---|---|---|---|---|
| tt | -14.13 | -14.33 | -14.36 | -14.34 | -14.33 | -1.69, -1.65 | 85.86, 86.40 | 176.16, 176.89 |
| ss | -12.54 | -12.81 | -13.12 | -13.31 | -13.34 | -3.23, -3.39 | 66.16, 65.04 | 138.42, 138.32 |

At ss the k = 0 charge still grows by 0.2 to 0.3 fC a cycle through cycle 4, so a k = 0 window one cycle earlier would move gain_k1 by up to 0.024. The start therefore stays as it is.

Only the late-div segment was cut. sel now picks the late div at 14.8 cycles, one cycle after the code returns to 0 (at 14.5 cycles), in place of 15.8, and qlag is taken from 159.5 to 179.5 ns. The window holds the second and third late edges, as before, and the run ends at 180 ns. The late charge a cycle moved from 1180.57 and 1183.94 fC to 1182.35 and 1184.25 fC at tt, so Icp rose by 0.09 % (598.32 to 598.84 uA) and each gain fell by 0.0009. At ss the gains are 0.0025 to 0.0033 below the last sign-off run's, and at ff within 0.0005 of it.

Measuring Icp over one late cycle would save another 10 ns. We did not try it at ss and ff.

## First round: resets and settling

Before the cuts above, a first round removed resets and settling time that no figure needed.

ngspice expands the netlist again at every `reset` (4 s for the pump deck, about 8 s for the divider deck), and every transient starts from its own operating point. Apart from that, a run costs in proportion to its timepoints, which the step limits set (6.667 ps for the divider and pumpdac, 5.5 ps and 8 ps for the oscillator runs). The cuts are therefore fewer resets and no settling time beyond what a figure needs. No step limit or tolerance was changed.

| bench | change | work before | work after |
|---|---|---|---|
| divider | 40 input cycles of settling in place of 68 for the 29/30 case (195 in place of 223 cycles a run); the sine sources are altered between runs instead of a reset | 35791 timepoints, 5 netlist expansions | 31301 timepoints, 1 expansion |
| pumpdac | the transient stops at 190 ns, just after the last charge window, in place of 195 ns | 29732 timepoints | 28970 timepoints |
| pump | charge runs on a second circuit without the oscillator; sources altered in place of a reset before each of its 13 to 18 runs | 13 expansions at tt, 9.3 s a charge run (sparse solver) | 3 expansions, 6.1 s a charge run |
| vco | none | | |

Minutes of each bench, schematic. The earlier figures are what the benches printed in the last sign-off run (sparse solver): ngspice's analysis time for the divider and pumpdac, its elapsed time for the pump. Where marked, they come from this branch with KLU in every deck, before the changes. The later ones are the CPU time of the ngspice process in one `signoff sim` run of the changed bench.

| bench | corner | before | after |
|---|---|---|---|
| divider | tt | 7.94 (KLU) | 8.23 |
| divider | ss | 10.99 | 7.49 |
| divider | ff | 13.67 | 7.79 |
| pumpdac | tt | 7.36 (KLU) | 7.16 |
| pumpdac | ss | 10.12 | 6.34 |
| pumpdac | ff | 11.07 | 7.19 |
| pump | tt | 3.48, and with KLU the first charge run had not finished after 5 minutes | 2.85 |
| pump | ss | 3.14 | 2.14 |
| pump | ff | 5.16 | 5.00 |
| pump, mismatch samples 1 and 2 | tt | 4.00 and 3.26 | 2.78 and 2.02 |
| vco | tt, ss, ff | 9.83, 8.89, 11.27 | unchanged deck with KLU: 5.96, 5.67, 7.45 |

The divider at tt ran 15.5 ms a timepoint after the change and 13.3 ms before it, because the machine was busier. At equal load the change saves about 18 % (12.5 % of the timepoints and four expansions of about 8 s). The pump's runs at tt and for the samples were made beside other jobs, and the same deck with KLU in its oscillator runs took 1.9 minutes at tt in a quieter hour. At ff the pump saves little: with the sparse solver the operating point of every oscillator run there fails both gmin methods and is found by source stepping, which takes about half of the bench's time there. KLU finds it by gmin stepping, but fails in the varactor model at tt in mismatch sample 1 (see pump-bench-charge-balance.md).

### Divider

Both dividers count right from their first output period at every corner of the last sign-off run, within 0.16 input cycles of N for the first period (ff, N = 16, 5 GHz) and within 0.02 after it. A settling time of one N = 16 period and 8 cycles let that first period into the check at 5 GHz (15.95 cycles at tt), so the bench skips 40 input cycles, which covers the first period of either case. The 29/30 case then needs up to one period to its first edge and four checked periods. At tt every figure that a row reads is unchanged (fmax_ghz 5.000). dwin_periods moved from 3.9096 to 3.9100 and divider_power_mw from 2.748 to 2.761 mW, because their windows now start one N = 30 period earlier.

Since the four runs share one circuit, the deck prints one analysis time after the last of them. With a reset before each run it printed one for each run.

### Residue DAC

The charge of each DAC step is still settling when it is measured (at tt the k = 8 charge grows by 0.5 fC from one cycle to the next, at ss the k = 0 charge by 0.2 fC, 2 % of the DAC unit). Charge windows of one cycle or a shorter start would therefore move the gains by up to 2.5 %, so the bench keeps its two-cycle windows and its settling. Only the tail after the last window was cut. At tt and ss the gains are unchanged (to 1e-6 at ss against the last sign-off run). At ff they are about 2 % lower than in the last sign-off run (k = 1: 1.0257 against 1.0483), because the divider came out of the operating point (found by the transient fallback) with its first edge at 10.27 ns rather than 13.60 ns. dwin then comes 3.3 ns earlier in every cycle, after the code step but before the window, so each window holds the second and third pulse of its code rather than the first and second, and the DAC charge still grows from pulse to pulse. The gains therefore depend on the divider's start phase by about 2 %, well inside the 0.8 to 1.2 rows. A code step placed just after a dwin pulse would remove that dependence. The runs in this note were made with KLU in the pumpdac deck. The deck is back on the sparse solver, with which the divider starts as in the last sign-off run, so the gains at ff are expected back at about 1.048 until the code steps are moved.

### Oscillator

The band runs need every band's two ends (the overlap row reads them all), each from its own operating point, and the two divider runs are sized for eight checked cycles at the slowest corner. One divider run that switches p from N = 16 to N = 30 would save the second operating point and start-up, about 4 % of the bench, and would check N = 30 on a divider that has just changed its modulus. We left the bench as it is. With KLU its figures at tt, ss and ff equal the last sign-off run's to every printed digit.

### Pump

See pump-bench-charge-balance.md for the second circuit, the resets and the node name that the old deck's search read in place of the pump current.

### Solver of the oscillator decks written by vco.py

The band decks that `benches/vco.py` writes for the loop and model benches stay on the sparse solver. With KLU, the
model bench at tt found no operating point for band 0 (the varactor model's cosh overflow, then "timestep too
small" after every entry of the operating-point help), and the loop bench at ss failed the same way on band 1.
The plain oscillator deck `benches/vco.sp` keeps KLU, with which its figures at tt, ss and ff equal the sparse
solver's to every printed digit.
