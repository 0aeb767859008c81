# Static phase error under mismatch

The row static_phase_error takes the worst of the three tune voltages in each of 30 mismatch samples at tt and
holds mean ± 3 sigma to ±40 ps. The first tries did not meet it.

| try | run | result |
|---|---|---|
| 1 | CI sign-off run, pump bench, tt, 30 samples, schematic | worst-of-three mean -10.2 ps, sigma 23.0 ps over the 27 samples that settled (-46.5 to +27.0 ps), so mean ± 3 sigma is +58.7 / -79.0 ps; samples 5, 26 and 30 did not settle at 1.4 V |

Sigma at a single tune voltage was 5.3 ps at 0.4 V, 7.1 ps at vdd/2 and 7.6 ps at vdd - 0.4 V, against a budget
of 10 ps for 3 sigma. Taking the worst of three points with different signs widens the spread further. We
think the long reset overlap (about 460 ps) turns current mismatch between the up and down sources into phase
error, since the error is the overlap times the relative mismatch. A shorter overlap, with the residue DAC
given a window of its own, and larger source devices are the next steps.
