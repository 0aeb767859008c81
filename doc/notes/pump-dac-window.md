# Pump: the residue DAC on the divider's window

## Design

Each divider edge comes acc/1024 of an oscillator period early, and the detector answers with extra down charge, Icp x acc/1024 x Tvco. The DAC cancels it with sourced charge, k/16 x Icp x Tvco with k = r = acc[9:6], in the window `dwin` that the divider makes after each rising edge of div. dwin is four oscillator periods long, counted by the divider's own clock (mmd-dwin.md), so each unit is Icp/64:

| part | size | reason |
|---|---|---|
| unit source | 10/1 um PMOS on vbp, 5/0.5 um cascode on vbpc | the up mirror's diode is 320/1 um for Icp/2, so a unit is Icp/64 and follows the trim |
| bits | 1, 2, 4 and 8 units | binary, k = 0 to 15 |
| steering | NAND of dwin and r<i> to the cp switch, its inverse to the vb switch, one 1/0.15 um PMOS pair a unit | cp and vb sit at the same voltage, so the cascode drain hardly moves as a unit is steered |
| return sink | 15 units of 2/1 um NMOS from a one-unit diode, cascoded by vbnc | takes the units that run into vb back out, so the buffer carries no DAC current between windows |

The sources run all the time. A code change only moves the NAND outputs, so r may change on every divider cycle with nothing to settle. With k = 0 no switch on cp moves.

## Why the window moved

The first DAC sank k units from cp during the detector's reset overlap, with r = 15 - acc[9:6]. Its gain followed the overlap, 1.31 to 1.60 of ideal at ss and 0.75 at k = 15 at ff (pump-dac-corners.md), and the complement code left a fixed lag of 15/16 of a period and a DAC pulse of nearly full scale every cycle. The window now comes from the divider and the DAC sources, so the code is acc[9:6], k = 0 puts no charge on cp, and the gain depends on the width of dwin in oscillator periods and on the unit's share of Icp only.

## Bench

`benches/pumpdac.sp` drives an mmd at N = 30 from a 3 GHz stand-in of the oscillator, as the divider bench does, and its dwin times the pump's DAC. The detector gets its reference and div from pulse sources through the same kit cells, with cp held at vdd/2 and pump code 18. r steps through k = 0, 1, 8 and 15, three reference cycles each, and the charge into cp is taken over two whole cycles of each. Three more cycles with div 2 ns late give Icp. The gain is (Q_k - Q_0) / (k/16 x Icp x Tvco) with Tvco = 1/3 GHz. The post script checks that the divider counted 30 in every cycle with one dwin pulse each, and prints the window's width. A short first run lines the detector's edges up with div, so dwin falls where the locked loop puts it (pump-dac-bench-start.md).

## Results

Schematic with estimated wire loads, `signoff sim` of the pumpdac bench, one run a corner:

| corner | Icp (uA) | gain k = 1 | gain k = 8 | gain k = 15 | dwin (periods) |
|---|---|---|---|---|---|
| tt | 592.1 | 1.025 | 1.015 | 1.024 | 3.909 |
| ss | 484.3 | 0.996 | 0.984 | 1.002 | 3.908 |
| ff | 723.8 | 1.059 | 1.049 | 1.054 | 3.918 |

Every gain lies within 6 % of ideal at all three corners, against 0.75 to 1.60 with the overlap as the window, and k = 1, 8 and 15 agree within 2 % at each corner. dwin is about 0.09 of a period short of four, because the window flop's output rises more slowly than it falls, and the units come out a few percent above Icp/64. The two nearly cancel at tt and ss. Each run took 8.5 to 10 minutes of ngspice CPU.
