# Operating point of the transistor loop

## What was seen

The transistor run of `benches/loop.py` needs an operating point of the whole loop before its first time step. With every block real, ngspice's gmin stepping and source stepping fail, and the pseudo-transient step that follows ends in "timestep too small" after a string of "out of range for cosh" errors from the varactor model (tt, pre-run `lock_start`). It failed with the filter nodes, the detector's outputs and a tank kick forced by `.ic`, with the filter nodes alone, and with nothing forced at all. Two of the variants converged once and failed on a second state, so the result depends on where the search starts.

## Cause, as far as it is known

The oscillator and the divider together are the hard part. With the divider replaced by a behavioural stand-in, the same deck reaches its operating point, and the same holds with the oscillator replaced and the real divider in. Forcing the detector's outputs made it worse. A 1 Gohm shunt on every node (`rshunt`) got the operating point through once but detuned the varactor model (the oscillator ran at 3114 MHz whatever the tune voltage, against 2998 MHz from the oscillator bench), so it is not used.

## Present state

The transistor run forces the filter nodes (cp, tune and the C1 node) and a 50 mV kick across the tank by `.ic`, and leaves the detector free. That deck still fails at the operating point with the real oscillator and divider, so the transistor runs have not been completed. Starting with `uic` from a free operating point, with only the filter nodes moved, was tried and dropped: the varactor model keeps internal nodes that then start at the old tune voltage.

The recipe of the oscillator bench (`rshunt=1e9` and a `.nodeset` of outp and outn at vdd, in place of the kick) reached the operating point of the integer transistor deck at once. In that run the oscillator started from rounding noise and reached full swing only after about 12 ns, and tune climbed from 0.93 V to 1.7 V in the first 10 ns, because the detector came out of the operating point with up set. The loop has one en for every block, so the detector cannot be reset alone as in the settling run. The next step is a kick that does not upset the operating point and a defined detector state at the start.
