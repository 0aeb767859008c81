# Hold settling

The first hold switch (4 um NMOS, 8 um PMOS) settled 48 pF in 0.58 us. Near 1.1 V the NMOS has almost no gate drive left and the PMOS needs about 1 V, so the cz switch measured 1.5 kohm in the filter bench at tt. An lvt NMOS of 10 um and a 24 um PMOS bring it to about 150 ohm (0.45 us). The rest was the vset buffer, whose x12 output and 4 um input pair left a 70 ns tail after slewing. With a 16 um input pair and x16 mirrors the worst step settles in 0.35 us at tt, 0.39 us at ss and 0.30 us at ff. The cascoded lvt buffer that replaced it for the cold crossing settles the same step in 0.35, 0.41 and 0.29 us, and in 0.53 us at ss_cold (vset buffer at slow and cold).
