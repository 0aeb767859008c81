# Band switch stress

An off bank unit is two 57 fF MIM plates in series with the tank and an open switch between them. The plates follow about 85 % of the tank swing, because the switch's junction and overlap capacitance to ground is small next to the MIM. In the first cut the plates were tied to the bit inverter's output through 20 kohm, so an off plate sat at vdd and swung above it. With the switch's gate at 0 V the gate-to-drain voltage then reached vdd plus 85 % of the single-ended swing. The kit specifies its 1.8 V devices for VDS and VGS up to 1.95 V (SKY130 PDK documentation, device details, "1.8V NMOS FET").

A band run of the old cell at tt (plain ngspice deck in `build/quick/old-tt`, schematic) gave:

| band, tune | largest stress | device |
|---|---|---|
| 0, vdd - 0.4 V | 2.157 V | xsw3, gate to source |
| 6, 0.938 V | 2.082 V | xsw3, gate to source |
| 15, 0.4 V | 1.817 V | enable inverter at vdd (every switch on) |

Every band but 15 has some unit off, so every band but 15 overstressed the switch oxide.

## Fix

The off plates are now biased near 0.44 vdd from a divider of their own (about 50 and 40 kohm of res_high_po, 20 uA). Each bit has two small NMOS devices on its plate bias node pb: a pass device from that divider, gated by the bit inverter's output, and a pull-down to vss gated by the bit itself. With the bit low the plates sit at 0.44 vdd, and with the bit high they are pulled to vss, so the switch is fully on as before. The pass devices carry only junction leakage.

We first took the bias from the varactor ladder's lowest tap (0.45 vdd). That worked in the vco bench, but the first Newton iterations of the operating point then threw the varactor gates far enough for the kit model's cosh to overflow ("out of range for cosh") in every band run at tt, ss, ff and ff_hot, and in the pump bench at tt, which voids those runs. Gmin stepping recovered each time, but signoff counts any ngspice error. A 20 kohm resistor between the tap and the pass devices did not help, a long pass device (0.42 / 4 um) helped everywhere but ss, and a divider of its own removed the errors at all five corners (plain ngspice band decks in `build/quick/vd_*`, schematic).

At 0.44 vdd the plates of band 0 swing from 0.39 to 1.21 V at tt and from 0.25 to 1.26 V at ss_cold with tune at vdd - 0.4 V (`build/quick/vd_g-tt` and `vd_g-ss_cold`, schematic). The junctions stay reverse biased, and the off switch's gate stays well inside the limit. The largest stress in the cell is now set by devices whose gate or drain sits at a rail: the logic inverters and the on switch, whose plates dip a few tens of mV below vss while its gate is at vdd. The vco bench prints it as `stress_v` and names the device on a comment line of its post log.

| corner | stress_v (V) | set by | run |
|---|---|---|---|
| tt | 1.829 | xsw0, gate to source, band 1 at vdd - 0.4 V | `build/vco-tt` |
| ss | 1.740 | xsw0, gate to drain, band 1 at vdd - 0.4 V | `build/vco-ss` |
| ff | 1.918 | xsw0, gate to drain, band 1 at vdd - 0.4 V | `build/vco-ff` |
| ss_cold | 1.747 | xbi2n, gate to source, band 4 at vdd - 0.4 V | `build/vco-ss_cold` |
| ff_hot | 1.733 | xsw0, gate to source, band 1 at vdd - 0.4 V | `build/vco-ff_hot` |

All figures are from the schematic. The largest, 1.918 V at ff, is the on switch of bit 0 with its gate at the 1.89 V supply and a plate 28 mV below vss. The rail itself leaves that device 60 mV, so the margin there is the supply's, not the tank's.

The off plates now see a smaller reverse bias, so their junction capacitance rose. With the old sizes, band 0 at tt dropped from 3.2039 to 3.1951 GHz (`build/quick/new-tt`, schematic). The bank and the fixed capacitor were resized for this (see the note Tuning range at the crossings).
