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
(``signoff/blocks.part.toml``). The oscillator, divider, pumpdac and integer loop benches run at the crossings
with ``make crossings`` (``benches/crossings.toml``), outside CI, one simulation at a time. Every figure here
is from the schematic with estimated wire loads.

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
     - met; f_low 2.9163 GHz, f_high 3.4039 GHz, overlap 69.2 MHz, no divider slips, stress 1.747 V
     - met; f_low 2.5737 GHz, f_high 3.0673 GHz, overlap 56.35 MHz, no divider slips, stress 1.733 V
     - ``make crossings``
   * - mmd, ``divider``
     - met; both cases count right at 3.5 GHz
     - met; both cases count right at 3.5 GHz
     - ``make crossings``
   * - pfd and pump, ``pumpdac``
     - met; residue DAC gain 0.997, 0.981 and 0.987 at k = 1, 8 and 15, code 18 gives 698.7 uA
     - met; gain 0.998, 0.991 and 1.008, code 18 gives 467.6 uA
     - ``make crossings``
   * - whole loop, ``loop``
     - met; settling 11.7 ps, lock 27.6 ps, model agreement 5.86 %, power 15.699 mW, clk_out follows every
       one of the oscillator's cycles
     - met; settling 6.29 ps, lock 15.49 ps, model agreement 9.31 %, power 15.288 mW, clk_out follows every
       one of the oscillator's cycles
     - ``make crossings``

The oscillator's ends keep at least 25 MHz inside ``vco_low_end`` and ``vco_high_end`` at both crossings
(33.7 MHz at ss_cold, 37.3 MHz at ff_hot), as at the sign-off corners.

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

Runs
----

The runs were made on the circuits of this revision with ``signoff sim benches/crossings.toml BENCH --corner
CORNER -j 1`` (folders under ``build/crossings-final``), one at a time on each core, and the bias,
filter and output buffer through ``signoff run signoff/crossings.toml``, in the ``.ci/run`` of 35b2d41 and
before it by hand with equal figures. CPU time of each, from ``/usr/bin/time`` around signoff:

.. list-table::
   :header-rows: 1

   * - bench
     - ss_cold (s)
     - ff_hot (s)
   * - bias, filter and outbuf together
     - 44 for both crossings
     -
   * - vco
     - 364
     - 263
   * - divider
     - 70
     - 62 (ngspice time, from its log)
   * - pumpdac
     - 400
     - 343
   * - loop
     - 1164
     - 1286
