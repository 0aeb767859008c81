# pumpdac bench: operating point at ss and -40 C, and where dwin falls

## Failure

At the ss_cold crossing (ss, 1.71 V, -40 C) the pumpdac bench found no operating point. Gmin and source
stepping failed on the divider's latches, and ngspice's transient operating point had not finished after
11.8 CPU minutes, when the run was stopped (`signoff sim benches/crossings.toml pumpdac --corner ss_cold`,
folder `build/crossings/pumpdac-ss_cold`). At the sign-off corners the bench only reached its operating point
through that fallback, as the oscillator bench did.

Starting the divider's state nodes held, as the loop's transistor decks do (`.ic` on a1, b1n, m1n and the
rest), gave an operating point at once. It also showed that the DAC's charge depends on where dwin falls in
the reference cycle. The detector's reference and div come from pulse sources, while dwin comes from the
divider, so its place in the cycle was whatever the operating point left. At tt the gains read 1.005, 0.997
and 1.010 with dwin 4.5 ns after the reference edge (folder `build/pumpdac-noic-tt`, no `.ic`) and 0.972,
0.965 and 0.978 with it 0.55 ns before the edge (`build/pumpdac-ic-tt`, with `.ic`). In the locked loop dwin
rises about 1.1 ns after the reference edge, 3.4 oscillator periods after div.

## Fix

The deck keeps the `.ic` and adds a short first run of 23 ns. It measures the second edge of the divider's
output behind a kit buf_2 (div's path to the detector in the loop), moves the reference and div sources,
the residue steps and the charge windows onto it with `alterparam tstart` and `reset`, and runs again. The
detector then sees its edges where the locked loop puts them, and dwin falls 1.0 to 1.14 ns after the
reference edge at every corner. The post script reads the start from `start.txt`, fails if it is missing or
garbled, and prints `dwin_after_ref_ns`.

## Results

Schematic, one `signoff sim` run each, residue DAC gain of ideal at k = 1, 8 and 15:

| corner | folder | gain k = 1 / 8 / 15 | Icp (uA) | dwin after ref (ns) | ngspice (min) |
|---|---|---|---|---|---|
| tt | build/pumpdac-al-tt | 1.017 / 1.007 / 1.020 | 598.8 | 1.072 | 3.7 |
| ss | build/pumpdac-al-ss | 0.967 / 0.962 / 0.987 | 492.2 | 0.976 | 5.3 |
| ff | build/pumpdac-al-ff | 1.051 / 1.042 / 1.048 | 728.0 | 1.138 | 5.9 |
| ss_cold | build/crossings/pumpdac-al-ss_cold | 0.997 / 0.981 / 0.987 | 698.7 | 1.002 | 6.2 |
| ff_hot | build/crossings/pumpdac-al-ff_hot | 0.998 / 0.991 / 1.008 | 467.6 | 1.084 | 5.3 |

The sign-off corners agree with the last sign-off run within 0.3 %, so that run's dwin happened to fall near
the loop's place. Every gain lies inside the 0.8 to 1.2 of the DAC's rows, at the crossings too.

## The drawn divider at ss_cold

With the divider's extracted netlist in the deck (commit 2f7ca48), the operating point at ss_cold failed:
gmin and source stepping and the transient fallback all gave up (`signoff sim benches/crossings.toml pumpdac
--corner ss_cold -j 1`). A copy of the run's deck with only its start changed, operating point alone, with
the sign-off's own ngspice settings: with the outputs a, b and m of each flop held, as before, it failed;
with every flop's inner nodes held too, as the oscillator bench does, source stepping found it. The deck now
holds the full start, and the crossing run gives gains of 1.010, 0.994 and 1.001 at k = 1, 8 and 15.
