# Output buffer at slow and cold

At the ss_cold crossing (ss, 1.71 V, -40 C, resistors and capacitors low) the buffer puts out no edge at 3 GHz for any input from 0.4 to 1.2 V peak differential (outbuf bench through `benches/crossings.toml`). A copy of the bench that saves the inner nodes, at 1.0 V peak differential, shows where the signal is lost:

| node, peak to peak over 6 to 9 ns | ss | ss_cold |
|---|---|---|
| CML output oa (V) | 0.63 | 0.49 |
| first inverter input ia (V) | 0.58 | 0.45 |
| first inverter output xa (V) | 1.31 | 0.54 |
| second inverter output ya (V) | 1.58 | 0.47 |
| NAND output za (V) | 1.54 | 0.26 |

The first inverter sits at its own trip point, 0.76 V when cold against 0.84 V at ss, where both devices have little overdrive at 1.71 V. Its gain at 3 GHz falls below what the 0.45 V input needs, and each later stage loses more. The lower CML swing (the load resistors at their low corner) adds to it.

Not fixed yet. A converter with more gain at 3 GHz when cold is needed, for instance a second self-biased stage or a larger CML swing; either must keep the duty cycle within the outbuf_duty row at the other corners. Until then the case stands in `signoff/pending` as `crossing_outbuf`.
