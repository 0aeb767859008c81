# Detector: device voltages over 1.95 V

The kit specifies its 1.8 V devices up to 1.95 V across any two terminals. A transient of the pump bench's
detector found outside the benches had the reset NAND's inner node at about -0.29 V, so that xmr1n saw 2.09 V at
tt and 2.20 V at ff, and the evaluate stacks xmu5 and xmd5 2.05 to 2.07 V at ff (signoff/pending,
review_pfd_stress).

## The figure

The pump bench now measures it: `pump.pfd_stress_v`, the largest gate-drain, gate-source or drain-source
voltage of any MOS device of the pfd cell over every charge run (three tune voltages, two or three runs each,
40 ns apiece). The deck has `benches/pump.py --saves charge.cir` write a `.save` of every terminal of the cell's
MOS devices into the charge-run circuit, and each run writes them with `wrdata stress<point><run>.txt all`. The
post script maps the devices to vectors from the netlist and the `xpfd` instance and takes the largest voltage
with `vco_post.stress`, the oscillator bench's function for `vco.stress_v`, printing the device, the pair and
the run beside it. The kit's standard cells inside pfd (the wide flag's nor2, delay cells, latch and flop) are
not among its MOS devices and are left to the kit, as the oscillator's stress figure leaves the divider's and
buffer's cells. The project row is `pfd_stress` (at most 1.95 V) in signoff/pilotspread.toml. Unit tests:
tests/test_pump.py (the device map, a known answer of 2.09 V across an inner node at -0.29 V, the `.save` line,
and the post failing without a stress table, a saved node or the charge-run circuit).

## What it reads

Pump bench without samples, schematic, `signoff sim ... pump --corner X --samples 0` (the crossings through
benches/crossings.toml):

| detector and pump | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| main (496f25d) | 2.106 V, xmr1n | | 2.220 V, xmr1n | | |
| try 5 of pump-mismatch.md, since taken back | 2.071 V, xmr1n | 1.943 V, xmr1n | 2.176 V, xmr1n | 2.034 V, xmr1n | 1.905 V |

Over the 30 mismatch samples at tt the figure reads 2.057 to 2.088 V (xmr1n).

Devices over 1.95 V with try 5: at tt xmr1n (2.071), xmu5 (1.962) and xmd5 (1.956); at ss none; at ss_cold xmr1n;
at ff fifteen: xmr1n 2.176, xmu5 2.088, xmd5 2.078, xmd4 2.019, xmr3n and xmr3p 1.991, xmr1p and xmr2p 1.988,
xmu4 1.975, xmrin2n 1.960, and the x3 and output stages of both drivers (xmui2n, xmui3n, xmdi2n, xmdi3n,
xmdi3p) at 1.950 to 1.951 V. On main at tt xmu5 and xmd5 read 1.998 and 1.984 V; the 8 um evaluate
stacks of pump-mismatch.md's try 4 lowered them.

The row is not met, so signoff/pending keeps `pilotspread:spec:pfd_stress` beside review_pfd_stress.

## Causes, from the saved waveforms

- **rn, the reset NAND's inner node.** At the end of each reset x1u and x1d fall within about 20 ps of each
  other. Both series devices turn off with rn at 0 V, and the two falling gates pull it down through xmr1n's
  gate-source and xmr2n's gate-drain capacitance: -0.26 V at tt, -0.28 V at ff, -0.32 V at ss_cold. It then
  floats there until x1u rises in the next cycle, while rb0 is back at vdd: xmr1n's drain-source.
- **bu and bd, the evaluate stacks' inner nodes.** ref (div) falls in mid-cycle while n1 is low, so xmu5 is
  off and the falling gate of xmu6 pulls bu to -0.14 V at tt and -0.16 to -0.18 V at ff under n2u at vdd:
  xmu5's drain-source.
- **n1u and n1d.** When rst falls at the end of the reset, the reset discharge devices couple n1 down (-0.08 and
  -0.13 V at ff, n1d deeper since xmd3 is 9 um against xmu3's 4), and n1 floats until its clock falls. xmu4 and
  xmd4, PMOS with their gate on n1 and source at vdd, see vdd plus that.
- **rb0.** The NAND's output overshoots to 1.99 V at ff as x1 rises and dips to -0.10 V as x1 falls, through
  the gate-drain capacitance of its 4 um devices: xmr3n, xmr3p, xmr1p, xmr2p.
- **Every fast node at ff.** At 1.89 V the margin to 1.95 V is 60 mV, and the drivers' own outputs overshoot
  their rail by 40 to 60 mV as their inputs switch (x3u and x3d to 1.951 V, refi to 1.960 V).

## Tried and not kept

Each on try 5's circuits at ff, the corner that sets the figure (pump bench, no samples):

| change | pfd_stress_v | worst devices | overlap | lo / mid / hi |
|---|---|---|---|---|
| none (try 5) | 2.176 V | xmr1n, xmu5 2.088, xmd5 2.078 | 120.5 ps | +0.5 / +3.7 / -2.1 ps |
| evaluate stacks turned over, the clock on top and n1 below | 2.224 V | xmrinn (gate-source): ref itself pumped to 2.22 V; xmu2 2.101 (pcu to 2.10 V) | 133.4 ps | -3.6 / +0.3 / -2.4 ps |
| the same, and the NAND's inputs swapped (x1d on top) | 2.224 V | ref as above, xmr1n 2.127 | 133.7 ps | -2.7 / +0.5 / -1.7 ps |
| the same as the first, and a MIM of 3 by 3 um on rn | 2.223 V | ref as above, xmr1n 2.049 | 131.1 ps | -4.4 / +0.3 / -2.1 ps |
| MIM of 3 by 3 um (about 20 fF) on rn, bu and bd | 2.068 V | xmr1n, xmd4 2.023, xmd5 2.017, xmu5 2.006 | 118.8 ps | -0.4 / +3.6 / -3.4 ps |
| MIM of 4 by 4 um (about 35 fF) on rn, bu and bd | 2.041 V | xmr1n, xmd4 2.026, xmd5 2.020, xmu5 1.982, xmr3n 1.981, xmu4 1.976 | 117.0 ps | +0.2 / +4.2 / -4.7 ps |
| MIM of 4 by 4 um on rn alone | 2.088 V | xmu5, xmd5 2.078, xmr1n 2.046 | 117.9 ps | +1.0 / +4.3 / -3.3 ps |

With the clock on top of the evaluate stack bu no longer floats below ground, but n2's restore in each reset
then kicks ref and div through that device's gate-drain capacitance, 0.33 V above the supply: the inputs'
kit buffers cannot hold them. Capacitance on the three floating nodes takes the worst from 2.18 to 2.04 V at
ff with little change to the overlap or the error, but leaves n1d, rb0, refi and the drivers' overshoot between
1.95 and 2.03 V, so the row would stay unmet and every pump row would need its runs again; none of it was kept.

## What a fix needs

A detector within 1.95 V at ff has to hold every node within 60 mV of its rails: the floating inner nodes (rn,
bu and bd, n1 after the reset) need a path to their rail or much more capacitance than 35 fF, and the fast
nodes' Miller overshoot has to come down (slower edges or more load on rb0, x3, refi), all of which lengthens
the reset loop that sets the overlap (150 to 200 ps at tt, design review finding 18) and the error that
pump-mismatch.md centred. That was not done here.

Try 5 of pump-mismatch.md was taken back (the loop bench could not line up with it), so the detector is again
as in 496f25d and the figure is the first row's.
