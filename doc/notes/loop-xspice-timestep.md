# Time step of the settling run

## What was seen

The integer settling run, with the behavioural oscillator and divider, took 0.28 s of ngspice time a simulated ns at tt with a 20 ps step limit, so 2 us of settling would have taken ten minutes on its own.

## Cause

ngspice lowers the truncation-error tolerance trtol from 7 to 1 as soon as a deck holds an XSPICE device (the log says "Reducing trtol to 1 for xspice 'A' devices"). The analog blocks are then stepped seven times tighter than usual between the reference edges, and the 20 ps limit forced 500 steps a reference cycle on top of that.

## Fix

Every deck of the loop bench sets `.options xtrtol=7`, which restores the usual tolerance for the analog part, and the settling run's step limit is 100 ps. The same 150 ns then took 16 s instead of 38 s. The edge offsets of the two runs agree within 12 ps over the first 15 reference cycles, when the phase error is still large. d_osc integrates its phase to first order at each analog step, so part of that difference is the coarser step.
