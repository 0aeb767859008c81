# Divider bench: operating point at ss and -40 C

## Failure

After the bias cell gained its cascoded vset buffer, the divider bench at the ss_cold crossing (ss, 1.71 V,
-40 C) found no operating point: gmin and source stepping failed on the two dividers' latches, and ngspice's
transient operating point had not finished after 27 CPU minutes, when the run was stopped (`signoff sim
benches/crossings.toml divider --corner ss_cold`, folder `build/crossings-final/divider-ss_cold`). The same
bench had run there in 390 s before. At the sign-off corners it had always reached its operating point
through the transient fallback, so it was one circuit change away from the same failure.

## Fix

The deck starts each divider's state nodes held with `.ic` (a1, b1n, m1n and the rest, the state the loop's
transistor decks start from), as the vco and pumpdac decks now do. The operating point then converges at
once at every corner, and the bench takes about 1.1 minutes of ngspice a corner instead of 1.4 to 1.7.

## Results

Schematic, one `signoff sim` run each, both cases at 3.5 GHz:

| corner | folder | fmax (GHz), N = 16 and N = 29, 30 | ngspice (min) |
|---|---|---|---|
| tt | build/divider-ic-tt | 3.5 and 3.5 | 1.11 |
| ss | build/divider-ic-ss | 3.5 and 3.5 | 1.10 |
| ff | build/divider-ic-ff | 3.5 and 3.5 | 1.15 |
| ss_cold | build/crossings-final/divider2-ss_cold | 3.5 and 3.5 | 1.17 (70 s user) |

Every case counted right at 3.5 GHz, the limit of `divider_speed`. The full sweep to 5 GHz (`make
divider-sweep`) was not run again.

The divider deck now starts from the full state of `measure.DIVIDER_START`, which a unit test holds equal in every
plain deck that types it. At ss_cold the operating point of the divider deck needed source stepping with it (97 s
of ngspice against 60 s with the short state), and both cases still counted right at 3.5 GHz.
