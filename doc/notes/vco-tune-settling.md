# Tune steps and the varactor bias ladder

The varactor gates are AC-coupled and biased from ladder taps through 8 kohm. After a tune step the gates carry the charge that the varactors took, and they hand it to the taps. All eight gate pairs move the same way, so the whole ladder moves with them. With a 100 kohm ladder and 0.5 pF decoupling per tap, the tt bench (a staircase of tune steps in one transient) showed the frequency creeping by 2 to 4 MHz for more than 30 ns after each 0.3 V step, and the tune port kept drawing current with a time constant near 14 ns.

Forcing the taps with ideal sources in a trial run removed the creep (4 ns gate time constant only), which put the cause on the ladder. The ladder is now 10 kohm with no decoupling caps (180 uA). A step still settles in two parts, most of it within 3 ns and about a fifth with a time constant near 8 ns (about 20 MHz). At the 2 MHz loop bandwidth that costs about 1 degree of phase, so the loop can use the settled tuning curve.

For the same reason the bench does not step tune inside a run. Each tune level is its own transient from the operating point, where the gates and taps are already settled, and the tune-port capacitance comes from one 50 mV step whose remaining tail is fitted as an exponential.
