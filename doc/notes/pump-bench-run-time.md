# Pump bench: run time

The first bench started each loop from aligned edges and waited until the offset moved by less than 1 ps over ten cycles. At vdd - 0.4 V the offset overshot and then crept back along the slow tail of the C1 zero (R1 C1 = 336 ns, about 34 reference cycles), so one loop needed 150 cycles. The three loops took 10 minutes of wall time and 15 CPU minutes at tt.

## What the bench does now

Each loop first runs a short probe of 8 cycles from aligned edges. A series source between the pump and the filter gives the pump's net charge in every cycle. Because the charge grows by Icp for every second that div comes later, the offset at which it would balance is the probe's mean offset minus its mean charge over Icp. The settling run then starts with div at that offset and every filter node (cp, the C1 node and tune) at the tune voltage, so the loop starts close to its final state and the slow tail is hardly excited.

The preset offset does not hold through the first cycle. The first pulse moves it by about a fifth of the offset (+3.5 ps from -15.6 ps at ss), and its charge on C1 then drives a slow drift of up to 0.3 ps a cycle that takes tens of cycles to die out. Waiting for the mean offset to stop moving therefore failed at ss and in two of two mismatch samples at tt, with window means 1 to 2 ps apart. The bench now judges the charge balance instead. The settling run skips 10 cycles and splits the next 12 into two windows of 6. For each window the offset at which the pump's charge would balance is computed as in the probe. The loop counts as settled when the two balance offsets agree within 1 ps and the last window's mean offset lies within 1.5 ps of its balance offset, and the figure is that balance offset. In steady state the net charge per cycle is zero, so this is the offset at which the closed loop locks. A run that does not settle is repeated once, started from the last balance offset. If that fails too, the bench prints no figure and exits non-zero. Only ref, div, tune and the series current are saved.

| loop at tt, tune 1.4 V | cycles |
|---|---|
| first cut | 150 |
| probe | 8 |
| settling run | 24 |

## Rejected: xtrtol

ngspice lowers trtol to 1 in any deck with an XSPICE device, and `.options xtrtol=7` restores it (1.8 times faster here). We compared both on the same settling run with the dummies described in pump-switch-charge.md. With xtrtol = 7 and the 500 ps step limit, the offset settled 6 to 7 ps away from the run at trtol = 1 (-35 against -28 ps at 1.4 V, -13.5 against -19.5 ps at 0.4 V), and at 0.4 V it jumped by 6 ps within two cycles. With a 100 ps step limit the error at 1.4 V fell to 1 ps, but other runs still jumped by up to 20 ps, and the saving was gone. d_osc integrates its phase over each analog step, which we take to be the cause. The bench therefore keeps the default tolerance and the 500 ps step limit.

## Cost

Runs with the window-mean rule, before the change to the charge balance:

| run (schematic) | CPU | wall | settling runs repeated |
|---|---|---|---|
| tt | 343 s | 186 s | hi |
| ff | 282 s | 128 s | none |
| ss | 416 s | 185 s | lo and hi, lo failed |

The gain search takes 22 to 50 s of CPU (two to four band runs). A run in which every loop settles in its first attempt stays near 240 CPU seconds, and each repeated settling run adds about 55 s.

This bench has since been replaced by the charge-balance deck (pump-bench-charge-balance.md), which takes 2.2 to 2.6 minutes a run.

## Charge-balance deck

A run of the charge-balance deck at tt took 158 s in the baseline run of commit 019cb3d (`signoff sim signoff/pilotspread.toml pump --corner tt -j 1 --samples 0`, schematic, on the 8-core machine shared with other benches). The rusage report at the end of its log gives only 64 s of analysis, but that report covers the circuit loaded last, which is the charge circuit. The file times and the logs show that nearly all of the run is analysis:

| step (tt, schematic) | runs | time |
|---|---|---|
| band search with the oscillator, 6.5 ns each | 6 (bands 8, 6 and 5) | 92 s |
| charge runs without the oscillator, 44 ns each | 6 | 64 s |
| reading the deck with the kit's models | 1 | about 1.5 s |
| reading the charge circuit | 1, and a second time for its reset | about 1.5 s each |
| writing the balance tables | 6 | well under 1 s |

Every charge run starts from an operating point that takes about 1200 Newton iterations of dynamic gmin stepping. The six runs took 24884 iterations, 17894 of them in the transients, so the operating points are about a quarter of the charge runs. At ff each oscillator run fails both gmin methods before source stepping finds its operating point, which costs 4700 iterations and 14 s of CPU for one point.

### What changed

- A mismatch sample runs the charge balance only, at code 14. That is the code the loop picks at tt (band 6, 123.12 MHz/V in the loop bench), and the model bench locks at it too. The static_phase_error row needs nothing else, and a sample's spur is judged by no row. The deck reads the kit's MC_MM_SWITCH through `.csparam` (1 in the mismatch sections, 0 at the corners) and states the kind in its trim file. The post script takes the kind from `SIGNOFF_SEED`, which is empty at a corner, and fails when the trim file states the other kind, when a sample ran at another code or searched bands, or when a file is missing or garbled. A sample prints the balance figures and no gain or spur. Corner runs keep the search, the trim, the spur and their cross-checks.
- The charge circuit is no longer reset. Its trim bits, the oscillator's enable and the first ref edge are set by altering their sources, and every charge came out the same to all six printed digits at tt and in samples 1 to 3.
- The charge circuit runs on KLU, because it has no varactors. At tt, ss and ff and in samples 1 to 6 at tt every figure came out as on the sparse solver to the printed digit, and no run hung. The balance tables differ by 0.00001 fC at most, except in sample 4, where one offset moved by 0.01 ps and the charges by up to 0.0015 fC. Factorization and solution took 12 to 18 % of the analysis, against about 20 % on the sparse solver.

### Tried and not kept

- Options for the charge circuit's operating point (tt, 0.4 V, 1285 iterations as it stands) changed little: `noopiter` took 1184 iterations, `itl1=400` 1585, `gshunt=1e-12` 1283 and source stepping first 1268.
- Nodesets taken from the run's own operating point at 0.4 V cut a later operating point to 33 iterations at 0.4 V and 42 at vdd/2. At vdd - 0.4 V dynamic gmin stepping was needed again (1054 iterations), because the filter's comparators and the pump's inner nodes follow the tune voltage. Nodesets for each tune voltage would mean reading the charge circuit again for each one, which saves only about a second for each tune voltage.
- Source stepping first in the oscillator runs took 1205 iterations at ff (4 s instead of 14 s) with the same operating point. At ss, however, it failed and took 3139 iterations against 820, and at tt 1360 against 1163. An option that depends on the corner was not worth it, so the search keeps the defaults.

### Cost

CPU time of the ngspice process, read from /proc every half second while `signoff sim` ran. On this shared machine the same run varies by up to a third (matrix load time for the same 24884 iterations at tt was 36 s in one run and 28 s in another).

| run (schematic) | before (019cb3d) | after |
|---|---|---|
| tt corner, `--samples 0 -j 1` | 131 s | 121 s |
| tt corner, in a run with samples (`-j 2`) | | 105 s |
| tt sample 1 (three bands searched before) | 119 s | 43 s |
| tt sample 2 (two bands searched before) | 76 s | 41 s |
| tt sample 3 | | 51 s |
| ss corner | 2.14 min (earlier measurement) | 157 s |
| ff corner | 5.00 min (earlier measurement) | 254 s |

All 30 samples at tt (`--samples 30 -j 2`) took 1350 s of CPU, 35 to 56 s each, so about 23 CPU minutes against about 100 in the last sign-off run, and 763 s of wall time on two cores. Within a corner run, the charge runs at tt took 40 s of wall time against 51 s before, and the band search took 81 s in both.

| figure (schematic) | before | after |
|---|---|---|
| static phase error, tt / ss / ff | +7.417 / -9.240 / -11.541 ps | +7.417 / -9.240 / -11.541 ps |
| reference spur, tt / ss / ff | -77.25 / -76.2 / -81.1 dBc | -77.25 / -76.23 / -81.12 dBc |
| band and code, tt / ss / ff | 6 and 14 at tt | 6 and 14 / 0 and 14 / 12 and 15 |
| sample 1 at tt (worst of three) | +6.968 ps (band 5, code 14) | +6.968 ps |
| sample 2 at tt | +9.658 ps (band 6, code 14) | +9.658 ps |
| sample 3 at tt | -13.483 ps (band 5, code 13) | -12.001 ps |
| static_phase_error, 30 samples at tt | mean +1.9, sigma 10.9, +34.7 / -30.8 ps (last sign-off run) | mean +1.79, sigma 10.86, +34.37 / -30.80 ps |

The figures before at ss and ff are those of the last sign-off run and of the rerun in the note on the pump bench's cross-check. The ss and ff corners were run here only after the change.

The planted bank fault, applied to a copy of the changed bench, still fails static_phase_error_corners at ss with -2341.72 ps.
