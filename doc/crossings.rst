Corner crossings
================

The sign-off corners pair slow transistors with a hot die and fast ones with a cold die, at the supply that
suits each. The specification's ranges allow two more crossings, and every block is run at both:

.. list-table:: Crossing corners
   :header-rows: 1

   * - corner
     - process
     - vdd (V)
     - temperature (C)
     - res and cap
   * - ss_cold
     - ss
     - 1.71
     - -40
     - low
   * - ff_hot
     - ff
     - 1.71
     - 125
     - high

The bias, filter and output buffer benches take under a minute, so CI runs them at both crossings through
``signoff/crossings.toml``, with the same rows of the project's own as at the sign-off corners
(``signoff/blocks.part.toml``). The model bench runs there too (about 4 to 9 CPU minutes a crossing), with rows
of the project's own on the loop's bandwidth, margin, lock time and spectral reduction, the bandwidth and
margin at both window comparators, and the drift cases. The oscillator, divider, pumpdac and integer loop
benches run at the crossings with ``make crossings`` (``benches/crossings.toml``), outside CI, one simulation
at a time. The divider in
the oscillator, divider, pumpdac and loop rows is the extracted netlist of its layout (capacitance only); every
other block is its schematic with estimated wire loads.

Results
-------

The rows are the locked ones and the project's own, held to the same limits as at the sign-off corners.

.. list-table::
   :header-rows: 1

   * - block, bench
     - ss_cold
     - ff_hot
     - how it was run
   * - bias, ``bias``
     - met; ivco 106.4 uA, icp 38.9 uA, Icp R1 / vdd 0.1312, vset at 0.67 vdd 4.0 mV low
     - met; ivco 98.9 uA, icp 25.0 uA, Icp R1 / vdd 0.1244, vset at 0.67 vdd 4.1 mV low
     - CI (``signoff/crossings.toml``)
   * - filter, ``filter``
     - met; hold settling 0.529 us against 0.8 us
     - met; hold settling 0.381 us
     - CI
   * - outbuf, ``outbuf``
     - met; duty error 2.13 %, swing 101.5 % of vdd
     - met; duty error 0.58 %, swing 102.4 % of vdd
     - CI
   * - vco, ``vco``
     - met; f_low 2.9072 GHz, f_high 3.3899 GHz, overlap 68.56 MHz, no divider slips, stress 1.748 V; lowest
       gain at the window taps 106.7 and 83.7 MHz/V
     - met; f_low 2.5672 GHz, f_high 3.0566 GHz, overlap 55.94 MHz, no divider slips, stress 1.733 V; lowest
       gain at the window taps 77.1 and 92.5 MHz/V
     - ``make crossings``
   * - mmd, ``divider``
     - met; both cases count right at 3.5 GHz
     - met; both cases count right at 3.5 GHz
     - ``make crossings``
   * - pfd and pump, ``pumpdac``
     - met; residue DAC gain 1.010, 0.994 and 1.001 at k = 1, 8 and 15, code 18 gives 698.7 uA, dwin 3.916
       periods
     - met; gain 1.001, 0.995 and 1.011, code 18 gives 467.6 uA, dwin 3.930 periods
     - ``make crossings``
   * - whole loop, ``loop``
     - met; settling 11.58 ps, lock 24.78 ps, model agreement 4.63 %, power 16.56 mW, clk_out follows every
       oscillator cycle; the transistor run with KLU failed (see below) and its repeat with the default solver
       ran through
     - met; settling 3.29 ps, lock 9.51 ps, model agreement 9.68 %, power 16.31 mW, clk_out follows every
       oscillator cycle
     - ``make crossings``
   * - the loop's model, ``model``
     - met; bandwidth 2.087 MHz, margin 60.71 deg, lock 20.47 us, spectral reduction 16.65 dB; at the low and
       high comparators 2.122 and 1.746 MHz, 60.78 and 59.53 deg
     - met; bandwidth 2.119 MHz, margin 59.59 deg, lock 20.28 us, spectral reduction 16.80 dB; at the low and
       high comparators 1.834 and 2.096 MHz, 61.43 and 60.27 deg
     - CI (``signoff/crossings.toml``)

The oscillator's ends keep at least 25 MHz inside ``vco_low_end`` and ``vco_high_end`` at both crossings
(42.8 MHz at ss_cold, 26.6 MHz at ff_hot); with the schematic's divider they were 33.7 and 37.3 MHz. The drawn
divider's input loads the tank by 51.1 and 53.0 fF at ss_cold and ff_hot (the vco bench's ``mmd_input_ff``).

What failed, and what changed
-----------------------------

The first run at the crossings, on the circuits before this revision, found four failures at ss_cold, each
now mended and kept as a row:

* The output buffer gave no edge at 3 GHz. Its first self-biased inverter carried 5.3 uA at its trip point
  and swung 0.54 V for 0.45 V in. Both converter inverters are now lvt devices (outbuf-cold-corner.md).
* vset settled 25 mV low at 0.67 vdd and its step onto C1 took 0.92 us, so ``filter_hold_settling`` read
  1.021 us. The vset buffer now has lvt mirrors with cascodes (bias-vset-cold.md).
* The oscillator bench's divider circuit found no operating point, and the pumpdac and divider benches later
  failed the same way. Their decks now start the divider's state nodes held, as the loop's transistor decks
  do (vco-deck-start.md, pump-dac-bench-start.md, divider-bench-start.md). The oscillator's range was widened
  at the same time, because its ends sat 5 MHz and 14 MHz inside the rows at the crossings
  (vco-range-crossings.md).
* The residue DAC had only been run there in its earlier form, timed by the detector's overlap, with gains of
  1.29 to 1.50. With the divider's own ``dwin`` and the detector's edges lined up with div, the gains lie
  within 2 % of ideal at both crossings.

The integer loop bench also failed twice at ss_cold on the present oscillator. In the second of its
free-running pre-runs, with the slow nodes preset, the operating point did not converge with the rshunt that
the first pre-run had used, and the bench gave up; it now tries the other rshunt values, as the first run
does. Then the model's pump deck at residue 15 found no operating point; the model bench's pump decks now
retry with the oscillator bench's operating-point options, and this one converged on the first of them.

The drawn divider
-----------------

With the divider drawn and its extracted netlist in every bench, three more failures came up at ss_cold:

* The divider did not count at all: its CML-to-CMOS converter lost its swing stage by stage, because a
  standard PMOS at an inverter's trip point is nearly off there. The first two converter stages and their
  replica now have lvt PMOS (doc/notes/mmd-layout-converter.md), and both divider cases count right at both
  crossings.
* The pumpdac deck found no operating point with only the divider's outputs held. It now starts every flop's
  inner nodes held, as the oscillator bench does.
* The integer loop bench lined its transistor run up (four pre-runs, the last 0 ppm from the behavioural
  oscillator) and ran the closed loop to 527 ns, where ngspice stopped with its timestep too small and the kit
  varactor model's cosh out of range (``build/crossings/loop-ss_cold/spec/loop/ss_cold/lock/lock.log``).
  The run writes its table only at its stops, so what the loop did before that is not known. This crossing
  also failed before the divider was drawn, later in the same bench (the model's level deck), and stays
  open.

The tune window
---------------

The model's level deck used to sweep tune only 60 mV either side of each window tap, and at ss_cold the high
comparator switched 64 to 69 mV under its tap, so the loop bench exited in its model part after its transistor
runs. The deck now sweeps tune from ground to vdd in 10 mV steps. With the comparators moved in to 0.35 and 2/3
vdd (doc/notes/loop-gain-window.md) they switch at 0.348 and 0.664 of vdd at ss_cold, within 5 mV of their
taps.

The integer loop at ss_cold failed again at 527 ns: ``Error: 773.81 out of range for cosh`` in the kit
varactor model, then ngspice's time step too small. 527.137 ns is the run's own last stop (``stop when``), and
replaying the same commands with that stop moved to 530 ns ran through it, as did the same commands with
ngspice's default solver in place of KLU (both by hand, on copies of the run's deck). The loop bench now
repeats a transistor run once with the default solver when KLU's run fails on a device model's range or on its
time step, and logs it; any other failure, or a second one, still fails the bench. On a8dbace the KLU run at ss_cold failed
again, this time in a pre-run's operating point (``-723.217 out of range for cosh``), and the repeat with the
default solver met every row of the bench.

Runs
----

The runs of the revision that moved the window comparators: the oscillator at both crossings on 68dd4aa (its
circuits as in the sign-off run of 279a28e), the integer loop at both crossings on a8dbace, and the model bench
at both crossings in the ``.ci/run`` of 279a28e, all with ``-j 1`` and, but for the model bench, beside other work
on the machine. CPU minutes: vco 7.6 (ss_cold) and 6.2 (ff_hot), loop 37.2 (ss_cold, both solvers) and 18.0 (ff_hot), beside a ``.ci/run``, model
8.8 and 4.0. The oscillator bench now also runs
each band 25 mV either side of both window taps, about twice its earlier time. The figures below are from the
earlier runs.


The oscillator, divider, pumpdac and loop runs were made on the circuits of commit 2f7ca48 (the pumpdac run
at ss_cold with the deck of 02e6d85) with ``signoff sim benches/crossings.toml BENCH --corner CORNER -j 1``
(folders under ``build/crossings``), nine at a time on the 8 cores, so their CPU times read high against the
earlier runs (vco 364 and 263 s, pumpdac 400 and 343 s, loop 1164 and 1286 s). The bias, filter and output
buffer run through ``signoff run signoff/crossings.toml`` in every ``.ci/run``. CPU time of each, from
``/usr/bin/time`` around signoff:

.. list-table::
   :header-rows: 1

   * - bench
     - ss_cold (s)
     - ff_hot (s)
   * - vco
     - 868
     - 707
   * - divider
     - 150
     - 151 (ngspice time, from its log)
   * - pumpdac
     - 737
     - 847
   * - loop
     - 2411, to its failure
     - 2368
