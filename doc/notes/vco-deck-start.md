# Starting the divider runs

The divider circuit of the vco bench (the first two transients of `benches/vco.sp`) found no operating point at ss_cold. Gmin and source stepping failed and ngspice's transient fallback had not finished after 8 CPU minutes (Corner crossings, What failed). At ff it reached its operating point only through that fallback, after gmin and source stepping had failed.

## Cause

At DC the oscillator does not run, so the divider's clocks sit at their bias levels. The dynamic nodes of the TSPC flops then have no path to either rail: a flop whose clock is low leaves its output floating, and one whose clock is high leaves its first-stage node and often its second floating. The first cell's CML latches sit at their balanced point, and at ss_cold the CML-to-CMOS stage settles ck1 at 0.82 V, half way, so the second cell is half clocked as well. Newton then has dozens of nodes held only by gmin, and the cold corner's low leakage leaves nothing to pull them anywhere.

## Fix

The deck gives the divider the state it has in a running block, as `.ic` lines on each flop's first-stage node, second-stage node and output. Every value is one that holds with that flop's clock at its DC level (the second cell clocked low with a = 1, the other cells and the window flops clocked high with a = 0 and div high), so nothing jumps when the conditions are released at the first time step. The tank starts at vdd (`.nodeset`) and the varactor gates at their taps (`.ic`), because otherwise Newton's first steps can throw a varactor gate far enough for the kit model's cosh to overflow.

With these lines the op was still lost at the first time step at some corners when the deck used KLU, with the same cosh overflow. Which corner failed changed with the chosen divider state (tt and ss_cold with one, ff at N = 30 with another), which points at the solver rather than the circuit. Plain ngspice decks of the divider circuit with the default sparse solver started at tt, ff and ss_cold with the same state (`build/quick/div/hs_*`, schematic), so the vco deck no longer sets KLU. The divider runs took 147 s of analysis at tt without KLU (`build/vco-tt`) against 118 s with it on the old deck (`build/vco-tt-before`), both schematic.

The band runs (`benches/vco_bands.cir`) had started cleanly with the old cell. With the plate bias first taken from the varactor ladder (note Band switch stress), Newton overflowed the varactor's cosh in the first iteration of every band run at tt, ss, ff and ff_hot before gmin stepping recovered, and signoff voids a run on any ngspice error. The plate bias now has a divider of its own, which removed the errors, and the band circuit also sets the varactor gates to their taps with `.nodeset`.

## Result

Figures of the vco bench through `signoff sim` (schematic). No run used ngspice's transient operating point, and no run printed an error.

| corner | divider runs reach their operating point by | divider slips | run |
|---|---|---|---|
| tt | dynamic gmin stepping | 0 | `build/vco-tt` |
| ss | dynamic gmin stepping | 0 | `build/vco-ss` |
| ff | dynamic gmin stepping | 0 | `build/vco-ff` |
| ss_cold | source stepping | 0 | `build/vco-ss_cold` |
| ff_hot | dynamic gmin stepping | 0 | `build/vco-ff_hot` |

At ss_cold the divider follows band 0 with tune at vdd at 3.4327 GHz with N = 16 and N = 30, five checked periods each.
