# pilotspread

pilotspread is the spread-spectrum transmit clock of a serial-link PHY. It is a 3.0 GHz charge-pump PLL on
SKY130 at 1.8 V ±5 % from -40 to 125 °C, with an LC oscillator tuned by MOS varactors and a 16-band MIM bank,
and a fractional-N divider whose modulus comes from a first-order delta-sigma accumulator and a triangle
counter. With the shipped setting (F = 1008, M = 104) the output sweeps from 2998.4 down to 2986.7 MHz at
30.05 kHz, a down-spread inside 0 to -5000 ppm. Integer mode holds 3.000 GHz.

```
            +-----+ up/dn +-----------+  cp  +--------+ tune +--------------+ outp/outn +--------+
 ref ------>| pfd |------>| pump      |----->| filter |----->| vco + coil   |---------->| outbuf |--> clk_out
 100 MHz    +-----+       | + residue |      +--------+      | 16 MIM bands |           +--------+   (100 fF)
               ^   wide   |   DAC     |    hold ^  low/high  +--------------+
               |          +-----------+         |                   |
               | div        ^ t[4:0], r[3:0]    |                   v
               +------------+----- logic -------+-----<------+------+
                             p[3:0], b[3:0], enables         | mmd  |  2/3 cells, /16 to /31
                                                             +------+
 bias: constant-gm core for the oscillator, divider and buffer tails, vdd/R pump reference, vset and window ladder
```

## Results

Figures are from the schematic with estimated wire loads; nothing is drawn yet. Every figure below comes from
one sign-off run of `.ci/run` in a fresh clone (`signoff run signoff/pilotspread.toml`, 8 cores). The loop rows
come from the loop and fraction benches: the settling run has a behavioural oscillator and divider with every
other block on transistors, and the transistor runs have every block on transistors. `signoff/pending` lists
every row not met and every part not yet built.

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| vco_low_end, lowest frequency (GHz) | ≤ 2.95 | 2.749 | 2.620 | 2.896 | vco |
| vco_high_end, highest frequency (GHz) | ≥ 3.03 | 3.204 | 3.055 | 3.357 | vco |
| vco_band_overlap (MHz) | ≥ 40 | 75.1 | 52.7 | 89.0 | vco |
| divider_follows_vco (cycles) | 0 | 0 | 0 | 0 | vco |
| divider_speed (GHz) | ≥ 3.5 | 5.0, top of search | 4.9 | 5.0, top of search | divider |
| reference_spur (dBc) | ≤ -40, stretch -45 at tt | -80.1 | -77.4 | -82.5 | pump |
| static_phase_error_corners (ps) | ±40 | -12.2 | -24.3 | +5.7 | pump |
| static_phase_error, 30 samples (ps) | mean ± 3 sigma within ±40 | -11.0 mean, +56.6 / -78.6 at 3 sigma over 27 samples, not met | | | pump |
| settling (ps) | ≤ 50 | 2.6 | 10.4 | 10.9 | loop, settling run |
| lock_corners (ps) | ≤ 50 | 41.8 | 39.4 | 41.2 | loop, transistor run, 200 ps step |
| power (mW) | ≤ 35 | 15.4 | 14.1 | 17.8 | loop, transistor run (bound at tt) |
| lock_typical (ppm) | ≤ 30 | 11.8, see below | | | fraction, transistor run, F = 1008 |

The lock_typical figure is the mean oscillator frequency over one whole modulator pattern of the fractional
transistor run, 2998.4729 MHz against 2998.4375 MHz, every cycle counting 29 or 30 in the pattern of the
settling run. The fraction bench printed it in that sign-off run and then exited non-zero, because its
settling run with the residue DAC off, which only gives unbound figures, had not settled in three patterns
(pattern means 1.9, -7.4 and -2.2 ps). That run now has four patterns and no longer fails the bench. The
same deck run by hand to four patterns settled (fourth pattern mean -3.8 ps), but the whole sign-off has not
been rerun since.

In the fractional settling run at tt the residue DAC brings the tune ripple over a pattern from 25.7 mV rms
(DAC off, fourth pattern of that hand run) to 6.3 mV rms (DAC on, sign-off run), with a behavioural oscillator
and divider and the rest schematic. The static phase error under mismatch is taken from the figures that the 27 settled samples
printed, because signoff gives no statistic while three runs have no value. The oscillator bench measures
only the band ends and the divider; the five-point tuning curves and the tune-port capacitance of each band
are `make tuning-curves`. The bias, filter and outbuf benches are held by rows of the project's own (bias
currents, the pump reference's tracking of R1 and vdd, hold settling, the output's duty cycle and swing).

The residue DAC now sources k/16 Icp Tvco into cp with k = acc[9:6], during the divider's window `dwin`, four
oscillator periods counted by the divider's own clock, and no longer uses the detector's reset overlap. The
project's own rows dac_gain_k1, dac_gain_k8 and dac_gain_k15 hold its charge within 20 % of ideal with an mmd's
own dwin timing the pump (pumpdac bench). These figures come from `signoff sim` runs of one bench at one corner
on the schematic after the sign-off run above, not from a sign-off run:

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| dac_gain_k1, k8, k15 (of ideal, 0.8 to 1.2) | 1.025, 1.015, 1.024 | 0.996, 0.984, 1.002 | 1.059, 1.049, 1.054 | pumpdac |
| divider.dwin_periods | 3.910 | 3.908 | 3.917 | divider |
| divider.fmax_ghz (≥ 3.5) | 5.0, top of sweep | 4.0 (29, 30 read 32, 29 at 5.0) | 5.0, top of sweep | divider |
| fraction.dac_slope_on, dac_slope_off | 0.069, -0.546 | | | fraction, settling runs only |

The slope is that of each cycle's net pump charge against the residue it should cancel (ideal 0, -1 with no DAC
and no loop response), printed and not bound. With the sourcing DAC the fractional loop balances with the divider
edges early by their residue, 164 ps on average, so the settling run with the DAC on starts there.

That sign-off run took 94 minutes on 8 cores and 437 CPU minutes. signoff starts the benches in the order of
the rows, so the fraction bench, the longest at about 70 minutes, starts only after the pump's 33 runs.

The model, the rest of the logic, the layout of the divider and the bring-up code are not built yet, so their
rows stand in `signoff/pending`. The phase-noise budget (`benches/noise.py`, see `doc/noise.rst`) is built and
estimates 0.39 ps rms of integrated jitter at tt from the schematic, against 1.5 ps, but the jitter row waits for
the model bench to call it.

## Use

Two commands do all the set-up on a fresh machine of this kind (Debian with the open-source EDA tools and the
SKY130 kit under `$PDK_ROOT`):

| command | what it does |
|---|---|
| `make lock` | the typical-corner lock: the fractional loop bench at tt, with its block measurements, settling runs with the residue DAC on and off, and 10 + 64 reference cycles on transistors with the modulator through d_cosim, about 70 minutes |
| `make test` | unit tests of the measurements and the modulator testbenches |
| `make phase-noise` | the phase-noise budget at tt with the loop of the last sign-off run, and `doc/plots/phase_noise_tt.png`, about 3 CPU minutes |
| `make tune-ripple` | the oscillator's frequency, gain and 2f0 conversion at tune with and without a decoupling MIM, about 2 CPU minutes |

`make bench BENCH=vco CORNER=ss` runs one bench at one corner, and `make loop-corners` runs the integer loop
bench at tt, ss and ff, about 40 minutes a corner. `make tuning-curves` runs the five-point tuning curves of
every band at tt and redraws `doc/plots/tuning_tt.png`, and `make crossings` runs each block's shortest bench at
the corner crossings of `benches/crossings.toml` (doc/crossings.rst has the last results). `.ci/run` is what CI runs: it installs the packages, builds
the modulator from source, runs `make test` and then `signoff run` on every configuration in `signoff/`, and
prints `signoff/pending`. Every bench runs its simulations one after another, and signoff spreads the corners
and samples over the cores.

The loop is shown in two runs. The settling run has the oscillator and divider behavioural, fitted to the
loop bench's own measurement of them at that corner, and settles from a preset band and tune with a 1 ns
phase error. The transistor run then starts from that state, every block on transistors, at the oscillator
bench's 8 ps step. Free-running pre-runs with the detector held in reset move the filter state until the
transistor oscillator matches the behavioural one and the state matches the settling run's at the same point
of the modulator's pattern, and the loop closes on the first divider edge after 12 ns.

The project needs the `signoff` command installed on the machine. It runs the benches at the typical, slow
and fast corners and holds each figure to the specification. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which holds every row not yet met and every part of the specification not yet built.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, the coil model and the loop's top level `pll.spice` |
| `rtl/` | the modulator in SystemVerilog |
| `benches/` | ngspice benches and their Python drivers and measurements |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, with inputs in `tests/cases/` |
| `doc/` | the design review, the logic's description, design notes and plots |
