# Charge pump

The pump steers two cascoded currents. The up source (PMOS, 1 : 2 from a PMOS diode) and the down sink (NMOS bank A) run all the time, and each reaches cp only while its switch is on. Otherwise it flows into vb, which a unity-gain buffer holds at cp, so the switch and cascode nodes stay near the cp voltage when a branch turns on. The buffer is slow against a switch edge, though, so vb and cp still differ by tens of millivolts during the pulse unless the switches' gate charge is taken back (see below).

## Currents and trim

The bias cell sources 33 uA into a low-voltage cascode diode at iref. The trim bits select binary groups of 1, 2, 4, 8 and 16 units in two NMOS banks that share their gate switches. Bank A carries code x 33 uA to the down switch. Bank B carries half of that into the PMOS diode, which the up source mirrors 1 : 2. Bank A uses two bank B devices for each unit, so the 2 : 1 ratio is a device count and survives the corners.

| code | Icp |
|---|---|
| 8 | 264 uA |
| 18 (nominal) | 594 uA (605 uA up, 609 uA down measured at tt) |
| 31 | 1.02 mA |

The bank units are 16/2 um and the PMOS mirror has L = 1 um, with W chosen for about 0.12 V of saturation voltage, so both branches work from cp = 0.4 V to vdd - 0.4 V. Every array carries mult = m, so the mismatch model draws each device on its own (pump-mismatch.md). At tt the up current is within 0.8 % of dn over that range (0.4 to 1.3 V; at 1.4 V it is 1.05 % low).

## Buffer

The buffer is a folded cascode with both NMOS (lvt) and PMOS input pairs, because cp spans 0.4 V to vdd - 0.4 V and neither pair alone covers it with the kit's thresholds. A PMOS output stage sources the DAC's off current, up to about 1 mA. Miller compensation of 2 pF with a nulling resistor and 2 pF on vb give 16 to 20 MHz of unity-gain frequency and 77 to 79 degrees of margin over the whole cp range at tt.

## Residue DAC

The DAC sources k/16 x Icp x Tvco into cp each reference cycle, with k = r = acc[9:6]. Its window is `dwin` from the divider, four oscillator periods long and counted by the divider's own clock, so the charge follows the oscillator period. Each of the 15 units is Icp/64, a 10 um copy of the up source's L = 1 mirror, so the gain follows the trim. The units run all the time. A unit reaches cp only while dwin and its bit are high, and otherwise goes into vb, from which a fixed sink of 15 units takes it back out, so the buffer carries no DAC current between windows. The window and its measurements are in pump-dac-window.md.

## Switches and load symmetry

The dn switches are lvt NMOS of 24 um, the up switches 65 um PMOS (80 um until the mismatch work of pump-mismatch.md, try 5, whose width levels the error over the control range). Every switch on cp and on vb has a half-size dummy with both ends on that node, driven by the complementary line, so the gate charge of a switch edge is taken back on the same edge (see pump-switch-charge.md). Every line from the detector (up, upb, dn and dnb) drives the same gates, one switch-width and one half-width PMOS and one 24 um and one 12 um lvt NMOS, partly as switches and partly as dummies with their channels at vb or cp. Without the load dummies up ran 35 ps behind dn.

## Bench

The pump bench (pump-bench-charge-balance.md) measures the oscillator's gain at the band nearest 3.000 GHz, picks the trim code from it, and finds the offset at which the net pump charge per reference cycle is zero, with tune held by the filter at 0.4 V, vdd/2 and vdd - 0.4 V. That offset is the static phase error, and the tune ripple there gives the spur.

## Budget

The pump, buffer, DAC reference and biases draw 1.34 mA from vdd with both branches off at code 18 (2.4 mW at 1.8 V). The detector adds little at 100 MHz. The total is inside the 3.4 mW allowed for detector, pump, buffer and DAC.
