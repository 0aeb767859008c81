# The model split into one module a cell

## What was done

`pll_analog` held every analog cell in one module. It now wires `pll_bias`, `pll_pfd`, `pll_pump`,
`pll_filter`, `pll_vco` and `pll_mmd`, each with the ports of its cell, and keeps only the parameter file,
the shared solution (`advance()`), the start-up and the summary line. The split was meant to leave every
number as it was.

## Hazards

A real port follows its driver a delta cycle late. `advance()` moves the filter's state and the
oscillator's phase inside one call, and the divider plans its edge straight after it in the same time
step, so a block that read `tune` or `cp` from its port there would see the value from before the step.
Between events the blocks therefore read each other through functions (`pump.current()`,
`filter.look_ahead()`, `vco.cycles_after()`, `vco.frequency_now()`), and the ports show the nodes at the
last event.

The solution is exact between events, but not to the last bit across a different set of events, and the
oscillator's integral over a kink in its table is Simpson's rule. An extra `advance()` or `replan` at a time
where the single module had none would cut a step in two and move the edges by a femtosecond or so. Each
block therefore calls them exactly where the single module did (every detector edge, every `dwin` edge,
every control change), and the pump, filter, oscillator and divider latch their inputs only after
`advance()`. Extra calls in the same time step change nothing, because the state has already been brought
up to that time.

## How it was checked

The model was run before and after the split from the same inputs, in Icarus 13:

| run | compared | result |
|---|---|---|
| model_tb, integer mode, 30 µs, parameters of the model bench at tt (sign-off run of main) | every divider and reference edge in the trace, and the flag events | the same to the last digit printed |
| step_tb as tests/test_model_sv.py runs it (four parameter sets) | traces | the same to the last digit printed |
| `make logic-bench`, with a trace of the corner_tt run | the bench's printed lines, the trace | the same |
| the model bench at tt (`signoff sim ... model --corner tt`), after the split | every figure it printed, against the sign-off run of main | the same |

Run time grew by about a tenth (3.3 to 3.6 s for the 30 µs run, 243 to 265 s for the logic bench). A
Verilator 5 build (`--binary --timing`) of step_tb and model_tb gave the same divider edges as Icarus.
In model_tb the Verilator build raises the lock flag one reference period later than Icarus (20.425
against 20.415 µs in the 30 µs run), before the split as after it.
