# Varactor finger width

The first cut with wider varactors (one 28 um by 0.5 um cap_var_lvt per branch) gave only 116 fF of tank tuning per side over 0.4 to 1.4 V, although the device alone swings from 19 to 107 fF and four branches should give about 210 fF through the coupling caps. A small-signal AC run of the tank with the pair off showed the same 110 fF and a parallel resistance that fell from 362 to 238 ohm as tune went low.

The kit model puts the gate poly resistance in series with the varactor, and it grows with W/L. At 28 um it is about 280 ohm, so at 3 GHz the accumulation capacitance sees omega R C near 0.6: a Q below 2 and roughly a quarter of the capacitance lost. Splitting each branch into six 4.35 um fingers (m = 6) keeps omega R C near 0.02. The same AC run then gave 200 fF of tuning and 320 to 386 ohm, and the tt bench went from 75 to 127 MHz of width in band 0.
