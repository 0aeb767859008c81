# Pump: up and down currents mismatched by width

The PMOS diode was first fed by bank B with unit devices of half the width of bank A (W 8 against 16, both L 1). The DC sweep at tt (cp from 0.3 to 1.5 V, code 18, up or dn held on) gave the up current 1.4 % below dn at 0.9 V.

The cause is the narrow-width shift of the threshold between the two widths, which a W ratio does not cancel. Trimming W to 8.15 removed it at tt, but that would not hold at the other corners.

Bank A now uses two bank B devices for each unit, so the 2 : 1 ratio is a device count. The same sweep gives -0.2 % to -0.8 % from 0.4 to 1.3 V at tt, -0.05 % to -1.3 % from 0.5 to 1.3 V at ss and -0.4 % to -1.0 % at ff. At ss the up source starts to lose headroom above 1.3 V, that is vdd - 0.4 V.
