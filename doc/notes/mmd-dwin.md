# mmd: the residue DAC window (dwin)

The pump's residue DAC needs a window whose width is a whole number of oscillator periods, so that its charge follows the period at every corner. The divider has such a clock already. Its third cell is clocked by ck2 = not b1, which rises once every four input cycles while the first two cells divide by 2, and those two cells swallow only late in each divider cycle (p1 and p0 are taken 12 input cycles after div rises). We clock two more TSPC flops from a copy of ck2 (ckw, its own inverter on b1, so cell 3's clock keeps its load):

| flop | next value | meaning |
|---|---|---|
| D | wd = not b3 | div, one ckw edge late |
| W | wo = not (b3 or wd) | high for the one ckw period in which div has risen and wd has not yet |

dwin is wo through two inverters. Both of its edges are clock-to-output edges of the same flop on consecutive ckw edges, so the width is four input cycles less the difference between the flop's rising and falling delays. Flop W is the cells' own flop A (NOR first stage, clocked PMOS next to x), and flop D their flop B.

## Timing

div rises about 300 ps after a ck2 edge (cell 3 flop, the ck3 inverter, cell 4 flop and the output inverter). The next ckw edge sets dwin, about 3.4 input cycles after div at 3 GHz, and the one after clears it. At N = 16 div is high for 8 input cycles, two ckw periods, so wd still sees div high at the second edge. The modulator's r changes on the falling edge of div, 21 or 22 input cycles after the rise at N = 29 or 30, well after the window.

## Results

Schematic with estimated wire loads, `benches/divider.sp` through `signoff sim`, one run a corner:

| corner | dwin_periods (n29_30, 3 GHz) | start after div, input cycles | fmax_ghz |
|---|---|---|---|
| tt | 3.910 | 3.42 | 5.0 (top of the sweep) |
| ss | 3.908 | 3.21 | 4.0 (29, 30 read 32, 29 at 5.0 GHz) |
| ff | 3.917 | 3.56 | 5.0 (top of the sweep) |

The width falls short of four by 0.08 to 0.09 of a period at every corner, the flop's delay difference: its output rises through y and the output PMOS, but falls through the clocked NMOS directly. Over the checked cycles of one run it moves by less than 0.003 of a period, with N = 16 and with 29, 30 alike. Each run took 7.6 to 10.7 minutes of ngspice CPU, the tt run with the first form of the deck, which logged no time (wall time 10.8 minutes).

## Start state

While ckw is low, wd and wo hold their level on their own capacitance, like the cells' flop outputs. The transistor loop decks' `.ic` therefore sets both low, with the divider's other floating outputs, which is the state with div low.
