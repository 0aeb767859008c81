# Static phase error under mismatch

The row static_phase_error takes the worst of the three tune voltages in each of 30 mismatch samples at tt and
holds mean ± 3 sigma to ±40 ps. The first tries did not meet it.

| try | run | result |
|---|---|---|
| 1 | pump bench, tt, samples 1 to 5 (`signoff sim ... pump --corner tt --samples 5`), schematic | worst-of-three mean -2.5 ps, sigma 15.6 ps over samples 1 to 4, so mean ± 3 sigma is +44 / -49 ps; sample 5 did not settle at 1.4 V |

Sigma at a single tune voltage was 5.3 ps at 0.4 V, 7.1 ps at vdd/2 and 7.6 ps at vdd - 0.4 V, against a budget
of 10 ps for 3 sigma. Taking the worst of three points with different signs widens the spread further. We
think the long reset overlap (about 460 ps) turns current mismatch between the up and down sources into phase
error, since the error is the overlap times the relative mismatch. A shorter overlap, with the residue DAC
given a window of its own, and larger source devices are the next steps. The full 30-sample result is in the
sign-off report of the run that closes each change.
