# Detector: unequal loads gave 51 ps of static phase error

With ref and div aligned and cp held at 0.9 V, the pump sank 30 fC more than it sourced each cycle, so the loop would have to lock with div 51 ps late. The closed loop at tt agreed (55 ps).

dn rose 35 ps before up. Two loads were unequal. The up and upb lines drive the 80 um PMOS switches, while dn and dnb drive 12 um NMOS switches. The ref input also drove the wide-flag logic (a kit buffer and the flop's clock), which div did not.

The pump now hangs a dummy gate of the other kind on each of the four lines, so every line sees one 80 um PMOS gate and one 12 um NMOS gate. Inside the detector, ref and div each drive one small inverter, and only the ref copy feeds the flag logic. The same run now has up and dn within 2 ps of each other, and the imbalance fell to 11 fC, which means 19 ps at 0.9 V, 21 ps at 0.4 V and 32 ps at 1.4 V. What remains comes from the switch transients (break-before-make of both pairs and channel charge), in about equal parts at turn-on and turn-off.

The pump later gained half-size dummies against switch charge, and each line now carries one more PMOS and one more NMOS gate (pump-switch-charge.md).
