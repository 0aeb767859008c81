# Pump: static phase error at the top of the control range

## What was seen

At tt the closed loop settled at -33 ps with tune at 1.4 V, against +1.9 ps at 0.9 V and -11.9 ps at 0.4 V (code 19). With the measured oscillator gain the trim code fell to 14 and the error at 1.4 V grew to about -55 ps. With cp held by a source at 1.4 V, the same detector and pump gave only -6 ps, and the DC sweep of the two currents predicted -3 ps. The up source's headroom was therefore not the cause, and the sign says that up delivered more charge than dn, not less.

## Cause

In the loop, cp dipped by about 20 mV when the switches turned on and jumped back by 30 mV when they turned off. The 80 um PMOS switch couples its gate edge into cp, and the load-balancing dummies put their gate charge on vb, which moved by 25 to 40 mV against cp during the pulse. The buffer (16 to 20 MHz) cannot follow that, so each time a branch is steered, the switch and cascode nodes take charge from cp at one voltage and give it back at another. The share of that charge is not the same for both branches. At 1.4 V the dn switch works in saturation with its source pinned near 0.8 V, while the up switch is in triode and its source follows cp, and at 0.4 V it is the other way round. A held cp hides all of it.

## Fix

- Each switch on cp and on vb has a half-size dummy with both ends on the same node, driven by the complementary line, so the gate charge of the switch is taken back on the same edge. The DAC window switches get the same.
- The load-balancing dummies were extended so that up, upb, dn and dnb each still see the same gates (one 80 um and one 40 um PMOS, one 24 um and one 12 um lvt NMOS).
- The dn switches are lvt and 24 um wide, so at 1.4 V they turn on nearer mid-swing.
- The pass gate that delays up's reset is twice as wide (n 2 um, p 4 um), which moves the offset by about +10 ps and centres it over the control range.

## Result

Settling runs at tt, code 14, 123.6 MHz/V, default time-step control:

| tune | dummies | dummies, lvt dn switches, wider pass gate |
|---|---|---|
| 0.4 V | -19.5 ps | -12.0 ps |
| 0.9 V | | +3.7 ps |
| 1.4 V | -27.8 ps | -10.8 ps |

Before the change the same code gave -53 and -57 ps at 1.4 V in probe runs and -62 ps in a run with the coarser time step. The dummies also cut the ripple on tune, and the spur at 1.4 V went from -60 dBc to -76 dBc in those coarse-step runs.
