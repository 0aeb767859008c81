# Run time of the transistor loop

The first transistor run of the integer loop at tt took 2954 s of ngspice time for 500 ns, 5.9 s a simulated
ns, where planning had assumed 1.2 s. Every step sat at the 6.67 ps limit (50 steps an oscillator cycle), and
three quarters of the time went into loading the device models, so the number of time points sets the cost.
At that rate the fractional bench would need about 95 minutes.

A 30 ns trial of the same deck gave 4.3 s a ns of transient time at a 6.67 ps limit, 3.2 s at 10 ps and 2.2 s at
20 ps, while the free-running tank read 2995.2, 2990.8 and 2969.4 MHz. The runs now use 20 ps. The trap
integration then runs the tank about 0.9 % slow, which the loop takes up with about 0.2 V more tune. The
free-running pre-run uses the same step and the filter state is moved by what it measures, and the locked
frequency is counted from the simulated oscillator cycles, so the figures stay those of the simulated loop.
The operating point itself costs about 45 s a deck. The 20 ps step did not last: the transistor runs now take
the oscillator bench's 8 ps, as the note on the time step of the transistor loop runs explains.

## Where the sign-off time went

The fraction bench was the longest job of the sign-off (44 CPU-minutes, 2665 s in the last sign-off run) and the
loop bench cost 33 to 38 CPU-minutes a corner. Runs of both at tt from commit 019cb3d on this machine, while
other benches ran beside them, split as follows (from the run folders' file times and the bench logs).

| step | loop bench, tt | fraction bench, tt |
|---|---|---|
| oscillator curves, tune port, reference chain | 57 s | 60 s |
| settling run | 277 s for 200 cycles, settled by cycle 131 | 357 s for 192 cycles, settled by cycle 129 |
| pre-runs | 4 of 62 ns, 500 s | 4 of 24 ns, 232 s |
| transistor run | 557 ns, 1088 s | 765 ns, 1641 s |
| the model's step parameters and runs | 198 s | |
| bench | 2134 s, 34.3 CPU-minutes | 2305 s, 37.0 CPU-minutes |

Every transistor deck sits at its 8 ps step limit, so its cost is the simulated time at 1.7 to 2.2 s a ns. Of the
transistor time, 248 ns (integer) and 96 ns (fractional) went into free-running pre-runs, and 50 ns of the
integer run itself passed before its first divider edge, because the oscillator needed that long to stop
drifting after its start.

## Settling runs

The settling runs now run in one ngspice process in pipe mode (`Session` in `benches/loop.py`), which stops the
transient at chosen times, writes what it has so far and resumes. The fractional DAC-on run is read every 8
cycles from cycle 128 on and ends as soon as its last two pattern means agree within 5 ps, the bench's own
test. Because it starts at its balance, that happens at cycle 129 at tt, 63 cycles before its old end. The
integer run keeps its 200 cycles. At ss its offset still creeps down by about 3 ps over the 50 cycles after
the settled test first passes, and the transistor run starts from the settling run's end: stopped when
settled (about 150 cycles at tt and ss), the ss transistor run read lock_error_ps 30.39, stopped 30 cycles
later 29.95, and with the whole 200 cycles 29.50. Stopping early would save about a minute a corner, so the
integer run was left whole.

Every stop changes the time points, so single offsets of the behavioural divider move by up to 3.5 ps, within
the 5 ps of the settled test. The run that finds the behavioural divider's first edge now lasts 20 ns, not 30.

## Start of the transistor runs

The tank now starts 60 mV apart (`KICK` 0.03 V) instead of 20 mV, which puts coil currents near their steady
swing of about 17 mA into the operating point, so the oscillation starts at full amplitude.

The oscillator's drift after its start came from the nodes behind the coupling capacitors of the cells on the
tank: varactor gates, band plates, the divider's clock inputs and the output buffer's inputs. Their means step
by up to 25 mV the moment the swing sets in, partly from the 60 mV across the tank at the start, and then creep
back through their bias resistors. At tt the free-running oscillator ran 52 ppm above its final frequency at
12 ns, 15 ppm at 20 ns and 2 ppm at 30 ns. Starting these nodes at their settled means did not help, because
the step comes on top. The first pre-run now measures each node's creep, its mean over the last 4 ns less its
mean from 0.5 to 1.5 ns, on every node behind a MIM capacitor of the oscillator, divider and output buffer (26
or 27 of 28 pass a test that drops nodes that follow the divider's states). Every later run starts each node
moved by its creep. In a trial deck at tt the oscillator then came within 10 ppm of its final frequency at 12
ns and 4 ppm at 20 ns.

Both modes now line up on the first divider edge after 16 ns (21.0 ns integer, 19.7 ns fractional at tt),
where the integer run waited for 50 ns and the fractional one took 12 ns with the drift still in it. The
transistor runs' step responses moved little: at ss the peak offset rose from 44.4 to 47.4 ps and the last from
24.8 to 26.0 ps with the same settling run, and lock_error_ps from 27.92 to 29.50. The same start lined up at
51.3 ns in a trial deck (`EARLIEST_EDGE` 50 ns, from the same ss settling run) read 28.8 ps, so about 0.7 ps of
that rise comes from the shorter time the detector and pump are held before the release.

## Pre-runs that go on into the closed loop

The first pre-run runs to 28 ns and measures the oscillator over its last 8 ns, where it has drifted least.
The start values move the divider's first cycles by about two oscillator cycles, so the second run, the first
with them, runs past its own edge and gives the plan for lining up: the divider edge before the lined-up
one, the oscillator cycles between them and the lag of the divider's output. Every later run is read once past
that earlier edge and again 2 ns before its predicted edge. If it matches, the reference pulse and the
detector's release are set with `alter` and the same run goes on into the closed loop, so the last pre-run is
no longer repeated. The lined-up edges came 0.2 to 1.0 ps from their predictions, and the bench fails above 2 ps.
Only runs with the start values are compared with each other for the oscillator's gain and the decay of the cp
to cz difference. The runs matched on their third (ff) or fourth pre-run, the third at tt missing cz by 0.54
against 0.5 mV, at about 40 s a run against 125 s before.

## Residue DAC in the fractional pre-runs

With the detector in reset the residue DAC still ran, so cp rose by about 30 mV a cycle in the free-running
pre-runs. They started cp 150 mV low to meet the settling run's state at the lined-up edge, the pump's
off-branch buffer (vb) trailed cp by 70 mV at the release, and the first pump pulses put a charge into the
loop. In the transistor run of commit 019cb3d at tt the offsets fell 16 ps below the settling run's within 10
cycles and took some 30 more to come back. With the start values above, the pre-runs needed five runs and once
did not match at all. The DAC's bits now reach the pump through
kit and2 cells gated by the detector's enable, so the DAC starts with the loop. The fractional pre-runs then
matched on the fourth run (-9 ppm) like the integer ones, and the transistor run leaves the settling run's
offsets at about 1 ps a cycle for the transistor loop's own balance, some 13 ps later, reached by cycle 15.

## Lead cycles of the fractional run

The mean frequency over the pattern is the drift of the offset from the pattern's first to its last cycle. From
the fraction bench run at tt with 10 lead cycles and the hand-off above, the figure would read as follows for
other lead counts, and the same for the run of commit 019cb3d at tt (schematic, both).

| lead cycles | 0 | 4 | 6 | 8 | 10 |
|---|---|---|---|---|---|
| vco_error_ppm, DAC held in the pre-runs | 18.1 | 11.6 | 10.0 | 8.9 | 9.1 |
| vco_error_ppm, commit 019cb3d | 21.6 | 7.0 | -2.0 | -10.2 | -16.4 |

The run now has 6 lead cycles, which saves 40 ns of transistor time, and read 10.27 ppm.

## Result

In the sign-off run of commit d9db89c (`.ci/run` on a fresh clone, schematic) the loop bench took 19.8, 18.9
and 21.8 CPU-minutes at tt, ss and ff and the fraction bench 26.5 CPU-minutes and 1800 s of wall time, against
36.0, 32.8, 37.7 and 44.0 (2665 s) in the run of 9418a32. The figures of that run: settling 8.34, 17.67 and
8.11 ps, lock_corners 24.11, 29.50 and 19.76 ps, model_agreement 7.15, 7.26 and 4.47 %, power 15.66 mW and
lock_typical +10.27 ppm (2998.4683 MHz).
