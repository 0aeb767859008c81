# Trapezoidal ringing in the bias bench

With plain trap integration the mirror currents in the bias bench alternated between two values from one time step to the next (ivco 100.7 and 101.8 uA), and any figure taken at one instant depended on which step it fell on. Gear integration gave a steady 101.27 uA, the mean of the two. The decks now set `xmu=0.49`, which keeps the trapezoidal method but damps this mode, and the currents come out steady at 101.27 uA.
