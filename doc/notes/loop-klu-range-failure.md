# Loop bench: KLU losing a transistor run on the varactor model's range

## What was seen

At ss_cold the integer loop bench stopped twice with `Error: 773.81 out of range for cosh` in the kit
varactor model (`xvar2p`), followed by ngspice's time step too small: once at 527.137 ns, the closed run's own
last stop (`stop when time > ...`), on f2cd627, and once in a pre-run's operating point (`-723.217`) on
a8dbace. The runs use KLU.

## Cause

A Newton iterate with KLU threw the varactor's gate far enough for the model's `log(cosh(...))` to
overflow. Replayed by hand on copies of the first failing deck, the same commands ran through 527.137 ns with
the last stop moved to 530 ns, and ran through the original stop with ngspice's default solver. So the failure
is numerical, and KLU is the part that differs.

## Fix

`loop.transistor_loop` repeats a transistor run once with the default solver when KLU's run fails on a
device model's range or on its time step, and logs a note. Any other failure, or a second one, fails the bench.
KLU stays the first choice because it is faster at every other corner. On a8dbace the repeat met every row of
the loop bench at ss_cold (settling 11.58 ps, lock 24.78 ps, agreement 4.63 %; 37.2 CPU minutes for both runs,
`signoff sim benches/crossings.toml loop --corner ss_cold`, schematic, divider extracted). At tt in the first
CI run with try 5 of the pump the default solver failed the same way, which is in pump-mismatch.md.
