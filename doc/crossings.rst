Corner crossings
================

The sign-off corners pair slow transistors with a hot die and fast ones with a cold die, at the supply that
suits each. The specification's ranges allow two more crossings, and each block's shortest bench was run
once at both, outside CI, through ``benches/crossings.toml``. ``make crossings`` runs the same twelve
``signoff sim`` commands; the runs below were started one by one with those commands rather than through the
target. Every figure here is from the schematic with estimated wire loads, one simulation at a time on one
thread.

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

The shortest bench of each block is the one below. The detector and the pump share the pumpdac bench.

.. list-table:: Results
   :header-rows: 1

   * - block, bench
     - ss_cold
     - ff_hot
     - sign-off corners for comparison
   * - bias, ``bias``
     - runs; ivco 106.4 uA, icp 38.9 uA, Icp R1 / vdd 0.131, start-up 1.29 us, vset at 0.67 vdd
       25.0 mV low
     - runs; ivco 98.9 uA, icp 25.0 uA, Icp R1 / vdd 0.124, start-up 1.12 us, vset at 0.67 vdd 7.2 mV low
     - vset at 0.67 vdd 6.6 to 9.8 mV low
   * - filter, ``filter``
     - **misses** ``filter_hold_settling``: 1.021 us against 0.8 us for the step from 0.33 to 0.67 vdd;
       vset itself takes 0.92 us, so the time is the bias cell's. High comparator 66 mV below vwhi.
     - runs; hold settling 0.369 us, zero 346 kHz, poles 8.6 and 86.9 MHz
     - hold settling 0.30 to 0.39 us; high comparator up to 41 mV below vwhi at ff
   * - outbuf, ``outbuf``
     - **fails**: no output edge at 3 GHz at any input from 0.4 to 1.2 V peak differential
     - runs; duty error 2.3 %, swing 102.9 % of vdd
     - duty error 0.8 to 4.0 %
   * - vco, ``vco``
     - **did not run**: the divider circuit found no operating point. Gmin and source stepping failed, and
       ngspice's transient operating point had not finished after 8 CPU minutes, so the run was stopped.
     - runs; f_low 2.5926 GHz, f_high 3.0352 GHz (5 MHz above the 3.03 GHz row), overlap 60.6 MHz,
       no divider slips, smallest swing 0.386 V, 5.6 CPU minutes
     - f_high 3.0553 GHz at ss is the closest at the sign-off corners
   * - mmd, ``divider``
     - runs; fmax 3.7 GHz (4.2 GHz at N = 16, 3.7 GHz for the 29, 30 pattern), above the 3.5 GHz of
       ``divider_speed``; 2.31 mW
     - runs; fmax 5.0 GHz, the top of the search; 2.66 mW
     - fmax 4.9 to 5.0 GHz
   * - pfd and pump, ``pumpdac``
     - runs; residue DAC gain 1.504, 1.436 and 1.292 at k = 1, 8 and 15, outside the 0.8 to 1.2 the
       spreading budget allows, as at ss; code 18 gives 686 uA
     - runs; gain 1.171, 1.041 and 0.918; code 18 gives 464 uA
     - gain 1.31 to 1.60 at ss, 1.00 to 1.19 at tt

Runs
----

Every run used the circuits as they stand beside this file, through ``signoff sim benches/crossings.toml BENCH
--corner CORNER -j 1``. CPU time of each, from ``/usr/bin/time`` around signoff:

.. list-table::
   :header-rows: 1

   * - bench
     - ss_cold (s)
     - ff_hot (s)
   * - bias
     - 15
     - 6
   * - filter
     - 32
     - 23
   * - outbuf
     - 4
     - 4
   * - vco
     - 490, stopped
     - 340
   * - divider
     - 390
     - 91
   * - pumpdac
     - 329
     - 347

What failed
-----------

The output buffer stops at ss_cold. At 1.0 V peak differential its CML stage still swings 0.49 V (0.63 V at
ss), but the first self-biased inverter after the AC coupling, held at 0.76 V, only swings 0.54 V at 3 GHz
(1.31 V at ss), and the chain after it loses the rest (outbuf-cold-corner.md).

The bias cell's vset buffer settles 25 mV low at 0.67 vdd at ss_cold and takes 0.92 us for the step from
0.33 vdd through the hold switch onto C1, which makes the filter miss its hold-settling row. The filter itself
follows vset within 0.1 us.

The oscillator bench's divider circuit found no operating point at ss_cold. A copy of that deck with only an
operating point and the junction gmin options of the older bench (``gmin=1e-10 gminsteps=100
srcsteps=100``) had not finished after 150 s either, nor had one with ``itl1=1000 gminsteps=50``. The
block may well work there; the bench cannot tell.

These three stand in ``signoff/pending`` as ``crossing_bias``, ``crossing_outbuf`` and ``crossing_vco``, and
the DAC's gain at ss_cold as ``crossing_pump``, beside ``dac_gain_corners``.
