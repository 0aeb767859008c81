# Noise budget: operating point of the oscillator copies

## Failure

With the resized bank and the off plates biased from their own divider, the model bench at tt failed in the
noise budget. Both oscillator decks (KLU and the sparse solver, each with the oscillator bench's
operating-point options) stopped at their operating point with "out of range for cosh" in a varactor of the
kick-free copy (`b.xoscb.xvar3n.bcg`), so the bench printed no jitter and, because it exited non-zero, none of
the model's rows at tt (`.ci/run` on a fresh clone of 46d5eec, folder `build/signoff/pilotspread/spec/model/tt`).

In these decks cp hangs on a noiseless 10 Mohm and the varactor gates on their taps' 8 kohm, so Newton's first
steps are free to throw them far from their levels. Setting the varactor gates with `.nodeset` did not help,
nor did holding them with `.ic` alone.

## Fix

Each copy now holds cp and tune at the locked tune voltage and the varactor gates at their taps with `.ic`
for its operating point. These are the levels that the nodes settle to anyway (no DC current flows in those
resistors), so the transient starts where it would have. The operating point then converges through the
transient fallback, and the budget at tt, rerun on that CI run's header, cells and locked loop
(`python3 benches/plot_phase_noise.py` on a copy of its model folder), gives 0.244 ps rms in 1.3 CPU minutes
of ngspice. `make tune-ripple` moves cp between its runs, so its copies keep the old start.
