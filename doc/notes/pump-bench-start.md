# Pump bench: start-up kick and a stopped run

The first loop runs started far from lock although tune was preset and the edges were aligned. Within 1 ns cp fell from 0.9 V to 0.36 V. The detector's flops are dynamic with a keeper, so the operating point may hold either output high, and here dn sat high until the first reference edge 5 ns later. The bench now holds the detector's own enable low for the first 2 ns (the pump's enable is high from the start), so both outputs start low.

With the filter and bias cells in, the run stopped at 5 ns with "timestep too small". The reference pulse had its breakpoint at exactly 5 ns, where the behavioural oscillator's first event also fell. The reference now starts 1 ps later.

The first run with the filter cell in place never locked, and the offsets ran away by 50 to 150 ps a cycle. The bench had named its static logic levels `high` and `low`, the same names as the filter's comparator outputs, so the comparators fought the level buffers and en and the trim bits swung between 0.33 V and 1.8 V. The levels are now `tie_high` and `tie_low`, and the flags are `flag_high` and `flag_low`.

The charge measurements of the DAC decks first integrated the current of the source that holds cp with a 50 ps step limit, and plain trapezoidal integration made that current alternate from step to step (549 and 648 uA around a true 602 uA, with an occasional run far off). The decks now set `xmu=0.49` and a 10 ps step, as the bias bench does.
