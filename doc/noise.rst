Phase-noise budget
==================

The specification binds the integrated jitter from 100 kHz to 50 MHz in integer mode at the typical corner
to 1.5 ps rms. ngspice has no periodic noise analysis, and its devices are silent in a transient, so we cannot
simulate the jitter. ``benches/noise.py`` estimates it instead. It takes the noise of each source from
``.noise`` runs of the schematic, turns the oscillator's device noise into phase noise with the oscillator's
impulse sensitivity function (ISF), shapes every source with the loop's transfer functions and integrates.
Every figure it gives is an estimate from the schematic, never a measured jitter.

How the estimate is made
------------------------

**Oscillator.** One transient runs two identical copies of the oscillator at the locked band and tune
voltage, each with its own bias cell, loop filter, coil, output buffer with 100 fF, the divider's input
load and the top level's wire loads. One copy gets 30 small charge kicks (20 fC, 16 ps wide), ten each into
``outp``, ``outn`` and the tail node, 6.8 cycles apart and at spread phases of the cycle, each read from 1.2 ns after it. The phase
that each kick leaves in the kicked copy against the kick-free one, divided by the charge, gives the
sensitivity h(x) in rad/C at that phase, and a Fourier fit up to the third harmonic gives the ISF of each
node. A charge kick into ``outp`` gives an rms sensitivity of about 0.41 rad/pC, which is what an ideal
tank of 1.41 pF with 0.65 V of differential swing gives (0.38 rad/pC). The kicks are small enough to be linear. The
same budget run by hand with 10 fC kicks gave the three ISFs' rms within 0.2 % and a total of 0.396 ps.

The noise of each source is taken at the cycle's own bias points. Sixteen points of the kick-free copy's
last cycle before the first kick give the drain, gate and source voltages of each pair device, and a
``.noise`` run of one pair device at each point gives its drain current noise there. The tail current's
noise, which includes the bias cell's ``ivco`` mirrored 35 times, comes from a ``.noise`` run of the
oscillator cell with its tank held at vdd. The coil's series resistance reaches its node through the coil's
reactance near the carrier. The varactor gates pick up the thermal noise of their 8 kohm bias resistors and
of the ladder, which moves the frequency like tune noise does; the groups whose tap lies within 0.3 V of the
tune voltage share the oscillator's gain equally.

A noise current i at a node with sensitivity h moves the phase by h i. Noise near DC (flicker, and the
mirrored bias noise) reaches the phase through the mean of h times the noise's own modulation over the
cycle, noise near the carrier and its harmonics through the rest of h. A pair device's noise leaves its
drain and enters the tail, so its sensitivity is h(tail) - h(drain).

**Pump and bias.** A ``.noise`` run of the bias cell and the pump, with up and down both on and ``cp`` held
at the locked tune voltage, gives the output current noise while both branches are on. Outside the
detector's reset overlap the pump's sources steer into the off-branch buffer, so the mean noise into the
loop is that of a current let through for the overlap's share of every reference period. Its low-frequency
part (flicker included) is scaled by the square of the share, and the noise at each reference harmonic folds
down with that harmonic's weight in the gate.

**Filter.** A ``.noise`` run of the filter cell, ``cp`` held only through a noiseless 10 Mohm (the pump is a
current source) and ``tune`` loaded by the measured tune-port capacitance, gives the voltage noise at tune.

**Detector and divider.** We assume a white floor of -160 dBc/Hz at the detector input. The kT/C jitter of
the dozen kit-cell edges in the divider's output path and the detector, about 20 fs an edge at 10 fF and
36 V/ns, comes to about -169 dBc/Hz, and we carry 9 dB more.

**Reference.** We assume a white floor of -150 dBc/Hz at the 100 MHz reference.

**Loop.** The loop is the type-II third-order loop of the filter with the tune port as C3, and half a
reference period of sampling delay. Reference, detector and divider noise reach the output through
N·A/(1+A), pump current through (2π/Icp)·N·A/(1+A), the free oscillator through 1/(1+A) and tune voltage
noise through (Kvco/f)/(1+A), with A the open-loop gain.

Figures at tt
-------------

The model bench runs the budget at tt in every sign-off run, with the loop it has just locked, and prints
the total as ``jitter_ps``. ``make phase-noise`` reruns the same budget from the last sign-off run's model
bench at tt (its header, cells and locked loop) and draws ``doc/plots/phase_noise_tt.png``. The figures below
come from the model bench of the sign-off run of commit c9390ca (``.ci/run`` in a fresh clone), rerun by
``benches/plot_phase_noise.py`` on that run's folder: band 6, tune 0.957 V for 3.000 GHz, 124.7 MHz/V, pump
code 14 at 484 µA (the sum of its trim bits), tune port 543 fF, the detector's measured overlap of 167 ps, and
the filter's kit devices at the corner (R1 = 7.0 kohm, C1 = 48.0 pF, C2 = 1.50 pF, R3 = 4.0 kohm). The loop's
equations give 2.16 MHz and 61.5° for that setting. The budget took 1.0 CPU minute of ngspice in the rerun. Every figure is an estimate from the schematic.

.. list-table::
   :header-rows: 1

   * - Source
     - Planned (ps rms)
     - Estimate (ps rms)
   * - oscillator
     - 0.15
     - 0.121
   * - pump and bias, flicker included (167 ps overlap)
     - 0.25
     - 0.111
   * - filter resistors
     - 0.15
     - 0.081
   * - detector and divider (assumed floor)
     - 0.10
     - 0.049
   * - reference (assumed floor)
     - 0.05
     - 0.154
   * - total, against 1.5
     - 0.35
     - 0.244 (0.2436)

.. image:: plots/phase_noise_tt.png

The free-running oscillator comes to -115.1 dBc/Hz at 1 MHz, against the -115 dBc/Hz the plan assumed. Its
parts at 1 MHz are the tail current at -117.8 dBc/Hz, the pair at -122.3, the varactor bias network at -122.5
and the coil at -125.2. The tail reaches the phase through its slow noise (flicker, and the bias cell's noise
mirrored 35 times), which the mean of the tail's ISF turns into phase noise. That mean is small beside the
ISF's rms (+0.0039 against 0.26 rad/pC), and the kicks leave a phase drift for a few nanoseconds while the
amplitude and the varactor gates settle, so it carries the largest error of the budget. The budget therefore
checks it with a pushing run, two copies of the oscillator with 2 % more tail current in one. A slow tail
current moves the frequency by 2π times the mean of the tail's ISF, and the run gives +0.071 MHz/mA, a mean
of -0.0004 rad/pC. The two disagree in sign and both are small. The budget takes the larger, the kicks'
figure, so the tail's part is more likely high than low.

An earlier issue of this page gave 0.389 ps in all. That budget assumed the detector's pump pulses last
460 ps a cycle, where the detector measures 167 ps, and it ran on the oscillator before its tail, bank and
fixed capacitor were resized.

The reference floor sits 29.5 dB higher at the output (N = 30) and inside the 2 MHz bandwidth, which is why
it takes 0.154 ps and not the 0.05 ps of the plan.

What the estimate leaves out
----------------------------

* Thermal noise of the band switches and of the varactor bias resistors near the carrier, which add to the
  tank's loss noise. The coil's own part is the smallest of the oscillator's.
* The 2f0 ripple on tune and the noise it converts, which sit 32 dB under the oscillator's own at 1 MHz
  (``doc/notes/filter-tune-ripple.md``).
* The buffers, the divider's load and the detector's dead time as noise sources of their own.
* The pump's static phase offset, which keeps one branch on a little longer than the other.
* Correlation between the sources, which are added in power.

Using the budget
----------------

The model bench calls ``budget(header, netlist, workdir, loop, log)`` at tt with the corner's
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``. ``loop`` holds, in SI units:

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
   * - fref, modulus
     - reference frequency (Hz) and N = 30
   * - icp, kvco
     - pump current (A) and oscillator gain (Hz/V) at the locked point
   * - r1, c1, c2, r3, c3
     - the filter, with c3 the tune port's measured capacitance (F)
   * - band, tune
     - the locked band and tune voltage (V)
   * - overlap (optional)
     - the detector's reset overlap (s), 460 ps if not given
   * - trim_code (optional)
     - the pump code, else Icp over the 33 µA unit

It runs four ngspice decks one after another in ``workdir`` (the ISF transient, the pushing run, the pair's bias
points and the other ``.noise`` runs) after the divider's input load, about a minute of CPU (63 s in the model bench at tt, doc/notes/model-run-time.md), logs its CPU minutes
through ``log``, and returns ``jitter_ps`` with the phase noise by source over the offset grid (``offset_hz``,
``phase_noise_dbc``), the jitter by source and the free oscillator's parts. It raises on a missing or garbled
loop value, a failed simulation, a sweep file that is missing or unreadable, or kicks that leave part of the
cycle unsampled.