# Operating point of the transistor loop

## What was seen

The transistor run of `benches/loop.py` needs an operating point of the whole loop before its first time step. With every block real, ngspice's gmin stepping and source stepping failed, and the pseudo-transient step that followed ended in "timestep too small" after a string of "out of range for cosh" errors from the varactor model (tt, pre-run `lock_start`). With the divider or the oscillator replaced by a stand-in, the same deck converged.

A 1 Gohm shunt on every node (`.options rshunt=1e9`) with outp and outn nodeset at vdd got the operating point through, but the oscillator then ran at 3114 MHz where the oscillator bench gives 2998 MHz. In that run the detector also came out of the operating point with up set, and tune ran to 1.7 V in the first 10 ns.

## Cause

The varactor model (`sky130_fd_pr__cap_var_lvt`) describes its gate charge with `q=`. ngspice builds that from a B source that drives the charge as a current into an inner node, a 1 H inductor from that node to ground and a controlled source that feeds the inductor's voltage (dq/dt) back into the gate. A shunt on the inner node bleeds the inductor. At 3 GHz the 1 H inductor is 19 Gohm, so a 1 Gohm shunt carries most of the current and the varactor no longer acts as a capacitor. That is the 4 % detune.

The same construction rules out a start with `uic` from node voltages solved elsewhere. The inductor's current (the charge) starts at zero, so in the first time step every varactor takes its whole charge from gp, gn and tune. In a trial from a merged operating point, tune jumped from 0.937 V to 1.4 V in 5 ps.

## Fix

The transistor decks use a shunt of 10 Tohm (`.options rshunt=1e13`), 500 times the inductor's reactance, with outp and outn nodeset at vdd. The varactors then lose less than 0.2 % of their Q to the shunt. The full loop's operating point converges in gmin stepping, and the oscillator runs at 2997 MHz at tune 0.937 V (band 6, tt), which matches the oscillator bench. The convergence still depends on the deck: at 100 Tohm the integer deck converged and the fractional deck (with the modulator and the kit muxes it had then) did not, while 10 Tohm and 1 Tohm converged the fractional deck. The free-running pre-run therefore tries 10, 1 and 100 Tohm in turn, and the run that closes the loop uses the value that worked, so that both start from the same operating point.

The top level has a second enable, `en_detect`, for the detector alone. It is held low through the operating point, so the detector starts in reset. The bench releases it 1.5 ns before the divider edge that the run is lined up on, or at 300 ps if that edge comes sooner. The free-running pre-runs keep it low, so the loop stays open while they measure the oscillator and find that edge.

The tank starts with outp and outn 20 mV apart by `.ic`. Across the coil's 3.8 ohm this sets about 5 mA of unequal coil current in the operating point, which starts the oscillator at about 0.8 V peak to peak, and it reaches full swing within 1 ns. The filter nodes (cp, tune and cz) are also set by `.ic` from the settling run's end state.

With the detector held, tune still moves by about 10 mV over the first 25 ns, because the varactors' mean charge changes as the swing builds up. The frequency measured in the free-running run includes that, and the filter state is moved once by the difference before the run closes the loop.
