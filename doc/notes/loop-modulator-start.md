# Modulator start in the loop benches

## What was seen

The first fractional settling run divided by 16 for its whole pre-run: the divider period was 16.25 oscillator cycles where 29 and 30 were expected (`benches/loop.py fraction`, pre-run `settle_start` with stand-in divider, tt).

## Cause

The modulator leaves reset with p = 0000 (N = 16) and releases its reset and run synchronisers on divider falling edges. It needs four falling edges of div before p follows the accumulator. A run that starts in lock has no time for that, and every cycle at N = 16 throws the loop far from lock.

## Fix

The bench clocks the modulator with six short pulses XOR'ed with div (a kit `xor2_1`, because div may start high or low) during the first 2.3 ns. The synchronisers are then through, and p carries 1101 or 1110 from about 2.7 ns on, before the divider's first take. A first try with 60 ps pulses was swallowed by the gate, and an OR gate passed none while div started high, so the pulses are 150 ps wide at a 350 ps period and go through an XOR. The accumulator starts from a value that differs from the settled run's, which gives up to one oscillator period of phase error at the start. The 10 reference cycles ahead of the measured pattern let the loop take it out.

The real divider can give its first edge within 3 ns of the start (2.93 ns in the first fractional transistor pre-run at tt), so it takes its first modulus before the flushed modulator has one. At first the transistor run held p and r at their integer levels through kit `mux2_1` cells until just after the divider edge that the run was lined up on. The transistor runs now close the loop only on the first divider edge after 12 ns, so those first cycles fall in the free-running start, and the muxes are gone.

The modulator restarts from reset in every transistor deck, so the transistor run begins at whatever point of the 64-cycle pattern the modulator has reached by the lined-up edge. The bench counts the falls of the modulator's clock after its reset in the pre-run, less the four that the synchronisers take, and so knows how many accumulator updates were made before that edge. It counts the same in the settling run and starts the transistor run from the settling run's state and offset at its last divider edge with the same count modulo 64. The closed run repeats the count and fails if it differs from the pre-run's. In the settling run the behavioural divider's first edge comes after a whole count, so it takes p straight from the modulator.
