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

## Try 2: short overlap and larger, independently drawn sources

Two things changed. The detector's overlap went from 460 ps to 160 ps at tt (pfd-reset-overlap.md), and the current banks were looked at again. Each bit of a bank is one instance with m devices, and the kit's mismatch model divides the threshold spread by the square root of w, l and its own `mult` parameter, not by m. With `mult` left at 1, each bit of up to 32 devices drew one threshold for all of them, with the spread of a single 8 um2 device. Every array in the banks, the cascodes and the PMOS mirror now carries mult = m, as a drawn array of m devices would behave.

The bank units also went from 8/1 to 16/2 um, four times the area at the same W/L, with the unit reference at 32/2 so the unit stays 33 uA. The PMOS diode and up source keep their geometry, because the residue DAC's reference mirrors the diode. At code 14 the up/down ratio now rests on 448 um2 of bank A, 224 um2 of bank B and 960 um2 of PMOS, against one draw of 8 um2 per bit before.

| run (schematic, pump bench) | lo | mid | hi | worst |
|---|---|---|---|---|
| tt, no mismatch | -6.1 ps | +3.5 ps | -6.8 ps | -6.8 ps |
| ss, no mismatch | -9.0 ps | +4.3 ps | -7.8 ps | -9.0 ps |
| ff, no mismatch | -7.4 ps | -1.0 ps | -14.5 ps | -14.5 ps |
| tt, mismatch samples 1 to 17 of 30 (run stopped there) | | | | -15.8 to +11.9 ps, mean -1.6 ps, sigma 9.9 ps, +28.0 / -31.2 ps at 3 sigma |

In every sample the three tune voltages move together, by up to about 10 ps either way, so what remains is an offset per sample rather than the parting of the currents. At 160 ps of overlap the sources' share should be near 1 ps, so the detector's own timing mismatch (its small evaluation and reset devices) is the likely cause; it has not been separated yet. The worst of three tune voltages takes the sign of that offset, which makes the spread two-humped and sigma larger than at any one tune voltage. The trim code ranged from 12 to 15 over the samples, because the oscillator's gain moves with mismatch too.

The samples now skip the band search and run the charge balance at code 14, the code the loop picks at tt, so the trim code no longer moves with the sample and the row measures the detector and pump under mismatch at a stated code. Of samples 1 to 3 at tt only sample 3 had trimmed to another code (13); its worst offset moved from -13.48 to -12.00 ps, and samples 1 and 2 gave the same figures as before.
