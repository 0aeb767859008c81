# Bias start-up and pump reference

The first cut used 6 kohm in the core and gave 18.7 uA a branch instead of 10 uA. The PMOS of this process needs about 1.3 V of gate drive at 10 uA in an 8/2 device, and with the larger current the cascode gate fell to 0.15 V. The source resistor was raised to 8.5 kohm, which gives 10.1 uA and 0.37 V across the mirror devices (bias bench, tt).

The pump reference then took 3 us to reach its current after en, because its OTA had a 2.5 uA tail and had to pull 4.5 pF of compensation down by 1.3 V. A 5 uA tail and 3 pF bring start-up to 1.1 us at tt. The same bench showed icp jumping by 2.5 % for a moment at each vset code change, since the 0.5 vdd tap is both a multiplexer input and the reference. A 1 pF MIM on that tap keeps the jump below 1 %.
