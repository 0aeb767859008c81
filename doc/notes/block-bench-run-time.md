# Run time of the block benches

The block benches (vco, divider, pump with its 30 mismatch samples, pumpdac) run ahead of the fraction bench in the sign-off and delay its start. This note records what each of them spends its time on and what was cut. Every run below is a `signoff sim` of one bench at one corner on the schematic, with `-j 1` on the shared 8-core machine. The machine's load changed the time of the same transient by up to 30 % between runs, so each bench also lists the simulated work, which the load does not change.

## Where the time goes

ngspice expands the netlist again at every `reset` (4 s for the pump deck, about 8 s for the divider deck), and every transient starts from its own operating point. Apart from that, a run costs in proportion to its timepoints, which the step limits set (6.667 ps for the divider and pumpdac, 5.5 ps and 8 ps for the oscillator runs). The cuts are therefore fewer resets and no settling time beyond what a figure needs. No step limit or tolerance was changed.

| bench | change | work before | work after |
|---|---|---|---|
| divider | 40 input cycles of settling in place of 68 for the 29/30 case (195 in place of 223 cycles a run); the sine sources are altered between runs instead of a reset | 35791 timepoints, 5 netlist expansions | 31301 timepoints, 1 expansion |
| pumpdac | the transient stops at 190 ns, just after the last charge window, in place of 195 ns | 29732 timepoints | see the table below |
| pump | charge runs on a second circuit without the oscillator; sources altered in place of 13 to 18 resets | 13 expansions at tt, charge run 9.3 s without KLU | 3 expansions, charge run 6.6 s with KLU |
| vco | none | | |

## Divider

Both dividers count right from their first output period at every corner of the last sign-off run, within 0.16 input cycles of N for the first period (ff, N = 16, 5 GHz) and within 0.02 after it. A settling time of one N = 16 period and 8 cycles let that first period into the check at 5 GHz (15.95 cycles at tt), so the bench skips 40 input cycles, which covers the first period of either case. The 29/30 case then needs up to one period to its first edge and four checked periods. At tt every figure that a row reads is unchanged (fmax_ghz 5.000). dwin_periods moved from 3.9096 to 3.9100 and divider_power_mw from 2.748 to 2.761 mW, because their windows now start one N = 30 period earlier.

Since the four runs share one circuit, the deck prints one analysis time after the last of them. With a reset before each run it printed one for each run.

## Residue DAC

The charge of each DAC step is still settling when it is measured (at tt the k = 8 charge grows by 0.5 fC from one cycle to the next, at ss the k = 0 charge by 0.2 fC, 2 % of the DAC unit). Charge windows of one cycle or a shorter start would therefore move the gains by up to 2.5 %, so the bench keeps its two-cycle windows and its settling. Only the tail after the last window was cut.

## Oscillator

The band runs need every band's two ends (the overlap row reads them all), each from its own operating point, and the two divider runs are sized for eight checked cycles at the slowest corner. One divider run that switches p from N = 16 to N = 30 would save the second operating point and start-up, about 4 % of the bench, and would check N = 30 on a divider that has just changed its modulus. We left the bench as it is. Its time at tt with KLU was 5.9 minutes, against 9.8 minutes in the last sign-off run without KLU.

## Pump

See pump-bench-charge-balance.md for the second circuit, the resets and the node name that the old deck's search read in place of the pump current.
