# Hand-off from the settling run to the transistor run

The transistor run starts from the settling run's filter state, lined up on its own first divider edge after 12 ns with the settling run's offset plus the step. Free-running pre-runs with the detector held in reset move the filter state until the oscillator matches the behavioural one and the state 2 ns before that edge matches the settling run's. Four faults in the first version of this scheme were met and mended.

## The move did not converge

Each pre-run moved the filter state by another 28 mV, and the frequency difference to the behavioural oscillator stayed near -1100 ppm (integer loop, tt). The bench compared the transistor oscillator with the behavioural one at the moved tune, which had moved with it. The comparison now takes the behavioural oscillator along the pre-run's tune less the move made so far, and the second pre-run came within 50 ppm.

## tune read 14 mV above cp

A single sample of tune 2 ns before the edge read 14 mV above cp, which looked like a leak out of the tune port. tune carries the varactors' ripple at twice the oscillator frequency, tens of mV peak, so one sample means little. The pre-run's state is now each node's mean over the last nanosecond, and the match is judged on cp and cz only, because tune follows cp within 2 ns through R3.

## The cp to cz difference swung from one side to the other

The difference between cp and cz that the pre-run starts with decays through R1 before the edge, so the bench scales its correction up by that decay. With C2 alone the decay was taken as 0.18 where 0.35 was seen (fractional loop, tt), because the tune port's 0.55 pF also discharges through R1. The first estimate now counts C2 and the measured tune-port capacitance, and from the third pre-run on the bench takes the decay seen between the last two pre-runs.

## Every run started 20 ps off

Both the integer and the fractional transistor runs started 20 ps below the settling run's offset (-212.7 ps where -192.8 ps was wanted at tt). The reference chain delay was counted from the middle of the source's 40 ps edge, while the source delay that the bench sets is its start. The delay is now counted from the start of the edge, and the same trial began at -192.8 ps.

The line-up has since moved: both modes now line up on the first divider edge after 16 ns, with the slow nodes behind the tank's coupling capacitors started settled and the last pre-run going on into the closed loop (doc/notes/loop-run-time.md).
