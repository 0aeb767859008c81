# Time step of the transistor loop runs

## What was seen

With a 20 ps step limit, the transistor run of the integer loop at tt moved the filter state by 254 mV before it closed the loop and then locked at tune 1.19 V, where the settling run had settled at 0.94 V. At ss the oscillator started 1600 ppm low after the move, the loop was still pulling it in at the end of the run, and `lock_error_ps` read 202 ps. The fractional run at tt read 72.2 ppm against 30, because the loop had not absorbed the start before the pattern window opened.

## Cause

Trap integration runs an LC tank slow by about (2πf·h)²/12. At 20 ps that is 1.2 % at 3 GHz, while the behavioural oscillator of the settling run was fitted to the oscillator bench, which runs at 6.6 ps (0.13 %). The two runs therefore disagreed by about 1 % in frequency, and every hand-off began with a large move of the filter state.

## Fix

The transistor runs now take the oscillator bench's own step and method (`vco.STEP`, trap), so the behavioural oscillator is fitted at exactly the step that the transistor run uses. A trial of the integer deck at tt cost 3.4 s of ngspice a simulated ns at 6.6 ps (240 s for 70 ns), so the 50-cycle run took about 30 minutes and the 74-cycle fractional run about 50. With the fractional bench the longest of the sign-off and starting only after the pump's mismatch samples, the step of both benches is now 8 ps, where trap runs a 3 GHz tank 0.19 % slow, inside the 0.2 % we allow, for about a sixth less time.

What remained between the two was the top level's loading. In the first pre-run at tt the transistor oscillator ran 1041 ppm below the behavioural one at the same tune, because the oscillator bench left out the 12 fF of estimated wire on each of outp and outn, which alone is worth about 2300 ppm. The oscillator bench now carries the same wire loads as `circuits/pll.spice`, and the first fractional pre-run at tt then found the transistor oscillator 1229 ppm above the behavioural one. That rest comes from the divider's input, which the oscillator bench takes as its small-signal equivalent at 3 GHz. The pre-runs measure it and move the filter state by about 30 mV, and the second pre-run came within 100 ppm.
