# Run time of the block benches

The block benches (vco, divider, pump with its 30 mismatch samples, pumpdac) run ahead of the fraction bench in the sign-off and delay its start. This note records what each of them spends its time on and what was cut. Every run below is a `signoff sim` of one bench at one corner on the schematic, with `-j 1` on the shared 8-core machine. The machine's load changed the time of the same transient by up to 30 % between runs, so each bench also lists the simulated work, which the load does not change.

## Where the time goes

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

## Divider

Both dividers count right from their first output period at every corner of the last sign-off run, within 0.16 input cycles of N for the first period (ff, N = 16, 5 GHz) and within 0.02 after it. A settling time of one N = 16 period and 8 cycles let that first period into the check at 5 GHz (15.95 cycles at tt), so the bench skips 40 input cycles, which covers the first period of either case. The 29/30 case then needs up to one period to its first edge and four checked periods. At tt every figure that a row reads is unchanged (fmax_ghz 5.000). dwin_periods moved from 3.9096 to 3.9100 and divider_power_mw from 2.748 to 2.761 mW, because their windows now start one N = 30 period earlier.

Since the four runs share one circuit, the deck prints one analysis time after the last of them. With a reset before each run it printed one for each run.

## Residue DAC

The charge of each DAC step is still settling when it is measured (at tt the k = 8 charge grows by 0.5 fC from one cycle to the next, at ss the k = 0 charge by 0.2 fC, 2 % of the DAC unit). Charge windows of one cycle or a shorter start would therefore move the gains by up to 2.5 %, so the bench keeps its two-cycle windows and its settling. Only the tail after the last window was cut. At tt and ss the gains are unchanged (to 1e-6 at ss against the last sign-off run). At ff they are about 2 % lower than in the last sign-off run (k = 1: 1.0257 against 1.0483), because the divider came out of the operating point (found by the transient fallback) with its first edge at 10.27 ns rather than 13.60 ns. dwin then comes 3.3 ns earlier in every cycle, after the code step but before the window, so each window holds the second and third pulse of its code rather than the first and second, and the DAC charge still grows from pulse to pulse. The gains therefore depend on the divider's start phase by about 2 %, well inside the 0.8 to 1.2 rows. A code step placed just after a dwin pulse would remove that dependence. The runs in this note were made with KLU in the pumpdac deck. The deck is back on the sparse solver, with which the divider starts as in the last sign-off run, so the gains at ff are expected back at about 1.048 until the code steps are moved.

## Oscillator

The band runs need every band's two ends (the overlap row reads them all), each from its own operating point, and the two divider runs are sized for eight checked cycles at the slowest corner. One divider run that switches p from N = 16 to N = 30 would save the second operating point and start-up, about 4 % of the bench, and would check N = 30 on a divider that has just changed its modulus. We left the bench as it is. With KLU its figures at tt, ss and ff equal the last sign-off run's to every printed digit.

## Pump

See pump-bench-charge-balance.md for the second circuit, the resets and the node name that the old deck's search read in place of the pump current.

## Solver of the oscillator decks written by vco.py

The band decks that `benches/vco.py` writes for the loop and model benches stay on the sparse solver. With KLU, the
model bench at tt found no operating point for band 0 (the varactor model's cosh overflow, then "timestep too
small" after every entry of the operating-point help), and the loop bench at ss failed the same way on band 1.
The plain oscillator deck `benches/vco.sp` keeps KLU, with which its figures at tt, ss and ff equal the sparse
solver's to every printed digit.
