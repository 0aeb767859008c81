# Pump: off-branch buffer oscillated

The first closed-loop run at tt showed the buffer output (vb) swinging between 0.56 V and 1.75 V with a period near 10 ns, and the loop walked away from lock. A loop-gain run of the buffer alone (feedback input broken with a large inductor, cp held at 0.4, 0.9 and 1.4 V) gave a unity-gain frequency of 250 to 400 MHz with a phase margin of about -54 degrees.

The cause was the compensation and hold capacitors. Their MIM sides had been computed from the value in pF as if it were fF, so Cc and Cdec came out near 2 fF each instead of 0.5 pF and 2 pF.

The MIM sides now follow 2 fF/um2, and Cc was raised to 2 pF with a nulling resistor near 1/gm of the output device (res_high_po, w 1.41, l 2.5). The same loop-gain run then gave 16 to 20 MHz and 77 to 79 degrees over cp from 0.4 to 1.4 V, with 57 to 64 dB of DC gain.

## Buffer sized for matching (pump-mismatch.md, tries 3 and 4)

The loop-gain run was rebuilt the same way: the buffer's inverting inputs (the gates of xmi2n and xmi2p) moved
to a node tied to vb through 1 MH and driven through 1 F by the AC source, the bias and the pump at code 14
with both switches into vb, cp held by a source; phase margin is 180 degrees plus the phase of -v(vb)/v(fb) at
unity gain. The corner headers are signoff's (tt 27 C 1.8 V; ss 125 C 1.71 V, high passives; ff -40 C 1.89 V,
low passives).

| buffer | corner | cp 0.4 V | cp 0.9 V | cp 1.4 V |
|---|---|---|---|---|
| main | tt | 15.2 MHz, 61 deg | 14.5 MHz, 66 deg | 14.3 MHz, 65 deg |
| main | ss | 10.5 MHz, 51 deg | 9.8 MHz, 57 deg | 7.6 MHz, 66 deg |
| main | ff | 21.8 MHz, 68 deg | 21.4 MHz, 71 deg | 22.4 MHz, 71 deg |
| try 3 (Cc 2 pF) | tt | 16.7 MHz, 50 deg | 23.7 MHz, 35 deg | 23.3 MHz, 35 deg |
| try 3 (Cc 2 pF) | ss | 12.1 MHz, 35 deg | 15.6 MHz, 25 deg | 12.9 MHz, 40 deg |
| try 3 (Cc 2 pF) | ff | 23.2 MHz, 58 deg | 35.3 MHz, 40 deg | 36.5 MHz, 40 deg |
| try 4 on (Cc 5 pF, Rz 5 um) | tt | 7.2 MHz, 77 deg | 10.8 MHz, 72 deg | 10.8 MHz, 73 deg |
| try 4 on (Cc 5 pF, Rz 5 um) | ss | 5.4 MHz, 65 deg | 7.2 MHz, 61 deg | 5.9 MHz, 70 deg |
| try 4 on (Cc 5 pF, Rz 5 um) | ff | 9.8 MHz, 83 deg | 16.2 MHz, 79 deg | 17.1 MHz, 79 deg |

DC gain of try 4's buffer: 58 to 82 dB (50 to 62 dB on main). Try 5's pump (narrower up switches on vb) gives
the same margins within 0.5 degrees: 61.4 degrees at ss and vdd/2 is the lowest. The figures for main differ from the 77 to 79
degrees above, which were taken before the residue DAC and its return sink were on vb.
