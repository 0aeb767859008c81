# Phase-frequency detector

The detector is the usual tri-state pair of flip-flops, here dynamic ones with D tied high. A rising edge of ref (or div) discharges n2 through the clocked stack, and up (or dn) goes high three inverters later. When both are high, a NAND of their early copies starts the reset through a second NAND that also takes en, so en low holds both outputs low. There is no delay chain (pfd-reset-overlap.md). Each n2 node has a weak keeper, because during acquisition one output can stay high for many reference cycles.

Both pump branches are on together for about 160 ps every cycle at tt (210 ps at ss, 116 ps at ff), measured at the pump's switch gates. That is long enough for the switch gates to reach the rails at every corner, so there is no dead zone. The pump still uses the same window for its residue DAC.

| output | meaning |
|---|---|
| up, upb | ref edge came first, until the reset; upb is its complement through a transmission gate matched to an inverter |
| dn, dnb | the same for div |
| wide | high for the reference cycle after up or dn stayed high longer than about 1 ns |

## Symmetry

The static phase error depends on the two halves being alike, so ref and div each drive exactly one flip-flop and one small inverter. Only the ref copy feeds the flag logic, and the div copy is a dummy. The pump puts the same gate load on all four outputs (see pump-design.md).

The up flip-flop's reset discharge is narrower than dn's (4 against 9 um), which holds up high a few picoseconds longer than dn. That width, with the up switches' width, centres the static phase error over the control range. In the pump bench at tt (code 14, schematic) the charge balances at -1.26, +5.17 and +4.60 ps with tune at 0.4, 0.9 and 1.4 V (pump-mismatch.md, try 5; it was -6.1, +3.5 and -6.8 ps with dn's at 6 um, 80 um up switches and 3 um evaluate stacks).

## Wide flag

up or dn (a NOR) is delayed by seven kit delay cells (six dlygate4sd2_1 and one dlygate4sd1_1, see pfd-ss-delay-cells.md), about 1 ns. When the pulse and its delayed copy are high together, the pulse has outlasted the window, and this sets a set-dominant NAND latch. A kit flip-flop samples the latch on the next ref rising edge and holds wide for that cycle. A short pulse about 0.4 ns after the ref edge clears the latch, late enough to keep the flop's hold time. A latch that is set throughout the clear (up stuck high when the loop is far off) stays set.

At tt, with a reset overlap of 0.49 ns in that test (the first cut) and the earlier dlygate4sd3_1 cells, a phase offset of 0.5 ns (a 0.99 ns pulse) left wide low and 0.6 ns (1.09 ns) set it, in either direction. With the present cells the window is about 50 ps longer. With the overlap now about 0.3 ns shorter, the offset at which wide sets is about 0.3 ns larger; this has not been measured again.
