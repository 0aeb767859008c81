# Operating point of the transistor loop at ff

## What was seen

At ff (1.89 V, -40 C) the free-running pre-run of `benches/loop.py` stopped before its first time step with every rshunt it tries. Dynamic gmin stepping got down to a diagonal gmin of 1.25 pS and stopped, true gmin stepping failed near 3 uS and source stepping stalled at 15.5 % of the supplies. ngspice then fell back to its transient operating point, and in the iterate where that stopped cp was at 1787 V and tune at 499 V, with the varactor gate gn3 near 121 V behind its coupling capacitor. The charge expression of `xpll.xvco.xvar3n` then took cosh of (120.84 - 501.61 - 0.221) / 0.219 = -1741.67, which overflows. The cosh error is a symptom of the fallback, not the fault.

## Cause

While its clock is low, a TSPC flop of the divider holds its output (a, bn or mn) on the node's own capacitance, so at DC only leakage and ngspice's gmin set it. ck1 settles low at DC, so cell 2 always has three free outputs, and the later cells have free nodes too, depending on their clock levels. At -40 C there is little leakage. With `gmin=1e-10` the cell 2 outputs came out at 0.95 V, half of vdd, where the gates they drive have their full gain. In the failing deck every node left unconverged when source stepping stalled was in cell 3. Even at tt a free node of cell 3 sat at 0.13 V, so tt converged with little margin. The oscillator bench's retry options and nodesets on the free divider nodes did not help.

## Fix

The transistor decks hold the nine TSPC flop outputs with `.ic` through the operating point (`DIVIDER_START` in `benches/loop.py`): a1, a2, a3, b1n, b2n and b3n at 0 V, m1n, m2n and m3n at vdd. With b1n and b2n low, ck2 and ck3 are low like ck1, which leaves exactly these nine nodes free. The state is a legal one (div low, no swallow pending), and the divider counts on from it.

| corner | operating point found by | oscillator over 1 to 4 ns | differential swing |
| --- | --- | --- | --- |
| ff | dynamic gmin stepping | 2995.5 MHz | 1.42 V pp |
| tt | source stepping | 2998.2 MHz | 1.32 V pp |
| ss | true gmin stepping | 2995.8 MHz | 1.32 V pp |

These are hand runs of the pre-run deck with rshunt at 10 Tohm. In the whole 36 ns ff pre-run every divider cycle after the first held 30 oscillator cycles. At tt the operating point with and without the start state agrees within 3 uV at every node outside the divider and the detector's div input.

## One start for every deck

The divider's held start is now one list, `measure.DIVIDER_START`, the full state of every flop's inner nodes
that the pumpdac and oscillator decks already used, and the loop's transistor decks write it through
`measure.divider_start_lines`. The short state described above is gone. The loop bench at ff with the full start
(`signoff sim signoff/pilotspread.toml loop --corner ff`, 36e98ee, divider extracted) found its operating points
and met its rows: settling 8.02 ps, lock_corners 20.97 ps, model_agreement 5.01 %.
