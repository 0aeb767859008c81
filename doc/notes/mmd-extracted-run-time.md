# Run time of the benches with the extracted divider

## What was seen

In the sign-off run of 02e6d85 the benches that hold the divider took about three times as long as in the run of
c9390ca, when the divider was still a schematic (loop 47.4 against 17.3 to 19.1 CPU minutes a corner, fraction
51.8 against 20.8). The pump bench, which holds no divider, took 1.5 times as long. The extracted divider has
1,216 capacitors, 960 of them between two signal nets, so it was taken to double the simulation time of every
bench that holds it.

## Where the time goes

It does not. Every run below is `signoff sim signoff/pilotspread.toml BENCH --corner tt -j 1` on commit 496f25d,
whose circuits and benches are those of 02e6d85. The schematic runs add `--schematic`. Each pair ran side by
side, so both saw the same load from other jobs on the machine (a load average of 3 to 10 on its 8 cores).

| bench | extracted | schematic | extracted over schematic |
|---|---|---|---|
| divider, ngspice analysis | 79.9 s | 66.7 s | 1.20 |
| pumpdac, ngspice analysis | 243.6 s | 228.8 s | 1.06 |
| model, CPU of ngspice and the model | 5.04 min | 4.85 min | 1.04 |

The extracted divider bench takes the same 8365 time points as the schematic, every one at the deck's 6.667 ps
limit, and rejects none (hand copies of both run folders with `rusage all`). Its matrix has 4293 equations and
32,388 non-zeros against 4113 and 27,796, and the device and capacitor load takes 1.56 ms a Newton iteration
against 1.14 ms. So the capacitors cost per iteration and not in the step count. In the other benches the divider
is a smaller share of the circuit and its cost is smaller still.

The loop and fraction benches, rerun at tt with the extracted divider, took a third of their sign-off time. Their
figures are those of the sign-off run.

| bench at tt (extracted divider) | CPU of ngspice and the model | wall | figures |
|---|---|---|---|
| loop | 16.3 min | 1013 s | settle_error_ps 6.98, lock_error_ps 22.73, model_error_pct 5.85, power_mw 17.723 |
| fraction | 18.7 min | 1204 s | vco_error_ppm 8.53, count_errors 0 |

In the loop bench the closed transistor run is over half the time (543 s for 529 ns, 66,110 time points at the 8
ps limit, none rejected, 3.7 Newton iterations a point, two thirds of it device load). The settling run took 150
s, the oscillator curves and reference chain 54 s, the first three pre-runs 108 s and the model's decks and runs
about 156 s. In the fraction bench the transistor run took 889 s for 729 ns (91,265 points, none rejected). The
step is set by the tank's frequency error under trap integration (see the note on the time step of the transistor
loop runs), so it cannot grow without moving the lock figures.

A 30 ns piece of the loop's transistor deck from that run, rerun by hand with three divider netlists one after
another, took 42.2 and 43.6 s of CPU with Magic's (two runs), 38.7 s with the schematic and 41.6 s with every
coupling cap grounded (below). These differ by less than the machine's load changes the same run (the divider
bench alone took 55.5 to 79.9 s over the day). The extracted divider therefore adds at most about a tenth to the
loop benches.

The sign-off run of 02e6d85 shared the machine with four other simulations, so up to twelve jobs ran on eight cores.
What that load costs in CPU time was not measured apart. It is the only difference we found between those runs
and the ones above, though it does not explain why the pump bench rose less than the others.

## Grounded coupling capacitance

We also tried a netlist derived from Magic's (`layout/ground_coupling.py`, `make divider-grounded`). Every
capacitor between two signal nets under 1 fF goes to vss at both ends, and the caps of each pair of nets are
summed. Each net keeps its total capacitance. Of the 1,216 capacitors 337 remain, and signoff accepts the netlist
(`extracted = ...` in the divider's cell: LVS matches its 222 devices, and the wiring figure reads 991.5 fF
against Magic's 799.4 fF, because every grounded cap is now counted at both ends).

The divider sweep at tt ran side by side on both netlists (`make divider-sweep DIVIDER_SWEEP_CORNERS=tt` and
`make divider-grounded`). The last column is from hand copies of the same sweep, run one after the other, with
every coupling cap grounded.

| figure at tt (divider bench, sweep) | Magic's netlist | under 1 fF grounded | all grounded |
|---|---|---|---|
| capacitors | 1216 | 337 | 269 |
| dwin_periods (input cycles at 3.0 GHz) | 3.9350 | 3.9025 | 3.8973 |
| dwin_start_periods | 2.951 | 2.955 | 3.030 |
| divider_power_mw | 3.842 | 3.835 | 3.783 |
| n16_fmax_ghz | 4.0 | 5.0 | 5.0 |
| n29_30_fmax_ghz | 4.0 | 4.0 | 4.0 |
| ngspice analysis | 352.3 s | 296.9 s | |

Grounding saved 16 % of the divider bench and nothing measurable in the loop deck. It also makes the divider
faster than its layout. At 3.5 GHz every output edge came 28 ps earlier (56 ps with all caps grounded, hand
copies of the sign-off run), dwin is 0.8 % narrower, and the N = 16 case counts right at 5 GHz where Magic's
netlist miscounts. A cap between the input and output of a switching gate carries twice its value while the two
swing apart, which a cap to ground does not. Because the divider's speed is a row, we keep Magic's netlist for
the sign-off and the grounded one stays a study outside CI.

## CPU of these runs

About 91 CPU minutes in all: the loop (16.4) and fraction (18.8) benches, the model (10.0), pumpdac (9.5) and
divider benches (18.5 over the pairs, sweeps and repeats) and the hand copies of the divider and loop decks
(17.7).
