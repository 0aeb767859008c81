# pilotspread

pilotspread is the spread-spectrum transmit clock of a serial-link PHY. It is a 3.0 GHz charge-pump PLL on
SKY130 at 1.8 V ±5 % from -40 to 125 °C, with an LC oscillator tuned by MOS varactors and a 16-band MIM bank,
and a fractional-N divider whose modulus comes from a first-order delta-sigma accumulator and a triangle
counter. With the shipped setting (F = 1008, M = 104) the output sweeps from 2998.4 down to 2986.7 MHz at
30.05 kHz, a down-spread inside 0 to -5000 ppm. Integer mode holds 3.000 GHz.

The specification asks for a 3-bit band bank. The design has 16 bands of about 30 MHz (4 bits) instead,
because with eight bands of 60 MHz the band search can leave the target 72 MHz from a band's centre against
a pull range of about 45 MHz, and the loop would rail without a `cal_fail` (design review, row 1).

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

The divider is drawn (`layout/mmd.py`) and every bench that holds it simulates its extracted netlist
(Magic, capacitance only); the other blocks are schematics with estimated wire loads. Every figure below
comes from one sign-off run of `.ci/run` in a fresh clone of commit 279a28e (`signoff run
signoff/pilotspread.toml`, 8 cores, empty HOME). Its spec group printed OPEN, 36 of 42 items passed:
bringup, the three flow rows, logic_bench (one listed miss) and pfd_stress failed, and every one of them is on
the pending list. That run's faults group failed on one item, the logic fault that logic_bench's listed miss
leaves unjudged; with that item added to the pending list, the same design passed `.ci/run` again at a8dbace. Model figures come
from the real-number model with its parameters measured on transistors at that corner by the same bench (the
extracted divider among them): the filter's devices, each pump trim bit's up and down current, the
detector's overlap and wide window, the DAC's gain, vset, the window comparators' switching levels, `dwin`
and the oscillator's bands (model/README.md). The loop rows come from two runs: the settling run has a
behavioural oscillator and divider with every other block on transistors, and the transistor runs have every
block on transistors, the divider extracted. `signoff/pending` lists every row not met and every part not yet
built.

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| vco_low_end, lowest frequency (GHz) | ≤ 2.95 | 2.723 | 2.594 | 2.868 | vco, divider extracted |
| vco_high_end, highest frequency (GHz) | ≥ 3.03 | 3.222 | 3.074 | 3.373 | vco, divider extracted |
| vco_band_overlap (MHz) | ≥ 40 | 69.5 | 48.2 | 82.6 | vco, divider extracted |
| divider_follows_vco (cycles) | 0 | 0 | 0 | 0 | vco, divider extracted |
| divider_speed (GHz) | ≥ 3.5 | 3.5, the run's top (4.0 in `make divider-sweep`) | 3.5 (3.5) | 3.5 (5.0) | divider, extracted |
| reference_spur (dBc) | ≤ -40, stretch -45 at tt | -77.3 | -76.6 | -81.1 | pump |
| static_phase_error_corners (ps) | ±40 | +7.4 | -7.1 | -11.5 | pump |
| static_phase_error, 30 samples at tt (ps) | mean ± 3 sigma within ±40 | mean +2.2, sigma 10.4, +33.5 / -29.0 | | | pump, trim code 14 |
| loop_bandwidth, open-loop unity-gain frequency (MHz) | 1.5 to 3.0 | 2.16 | 2.30 | 1.99 | model |
| phase_margin (deg) | ≥ 55 | 61.6 | 61.7 | 59.0 | model |
| jitter_integer (ps rms) | ≤ 1.5 at tt | 0.26, estimate | | | model with noise estimates |
| spectral_reduction (dB) | ≥ 15 | 16.73 | 16.78 | 16.64 | model |
| spread_tracking (events) | 0 | 0 | 0 | 0 | model |
| lock_time (us) | ≤ 30 | 20.5 | 20.4 | 20.7 | model |
| pattern_jitter (ps rms) | not bound | 96.0 | 96.2 | 96.0 | model |
| settling (ps) | ≤ 50 | 7.0 | 17.3 | 8.0 | loop, settling run |
| lock_corners (ps) | ≤ 50 | 22.7 | 30.2 | 21.0 | loop, transistor run, 200 ps step, divider extracted |
| model_agreement (%) | ≤ 20 | 5.91 | 7.64 | 5.01 | loop, model against transistors |
| power (mW) | ≤ 35 at tt | 17.7 | | | loop, transistor run, divider extracted |
| lock_typical (ppm) | ≤ 30 at tt | +6.5, every cycle 29 or 30 | | | fraction, transistor run, F = 1008, divider extracted |
| logic_bench (failures) | 0 | 1, the listed miss `settings overrides` (pending) | | | logic (RTL around the model) |
| logic_reset (unknown outputs) | 0 | 0 | | | logic (RTL, Icarus) |

The bandwidth rows give the open-loop unity-gain frequency; the closed-loop -3 dB bandwidth, which sets jitter
transfer, is higher and is not given here.

The drawn divider (`make layout`, `doc/plots/mmd_layout.png`) is 11,988 µm² (132 by 91 µm) with 799 fF of
extracted wiring. Alone (`signoff/mmd.toml`, SIGNOFF PASS in the same `.ci/run`) it is DRC-clean in KLayout
and Magic, LVS matches 222 devices and 11 ports, and it counts 16 and the 29/30 pattern right at 3.5 GHz at tt,
ss and ff; a planted missing via in its clock wiring is caught by LVS. `make divider-sweep` on commit 2f7ca48
(extracted) counts right up to 4.0, 3.5 and 5.0 GHz at tt, ss and ff (the schematic with estimated wire loads
reached 5.0, 4.0 and 5.0), with `dwin` 3.935, 3.954 and 3.938 input cycles wide at 3 GHz (3.910, 3.908 and
3.917 before) and the divider's power at 3 GHz 3.84, 3.46 and 4.48 mW (2.76, 2.57 and 3.15 before): the
converter now drives the drawn clock wire through a taper of four stages with lvt PMOS in its first two
(doc/notes/mmd-layout-converter.md, mmd-layout-swallow-ss.md). The loop's power rose from 16.6 to 17.7 mW.

![drawn divider](doc/plots/mmd_layout.png)

The static phase error under mismatch is the pump bench's charge balance over the 30 fixed-seed samples at tt,
the worst of three tune voltages in each. A sample runs the detector and pump at trim code 14, the code the
loop picks at tt, and leaves out the band search and the spur, which the corner runs make. The jitter is an estimate: ngspice has no periodic noise analysis and
its devices are silent in a transient, so `benches/noise.py` turns `.noise` of the schematic at the cycle's bias
points and the oscillator's impulse sensitivity (30 charge kicks in one transient) into phase noise by source
(doc/noise.rst). Pattern jitter is the rms offset of the divider edges against the reference with spreading
on, from the model, and is not bound.

The residue DAC sources k/16 Icp Tvco into cp with k = acc[9:6] during the divider's window `dwin`, four
oscillator periods counted by the divider's own clock (3.94, 3.96 and 3.94 periods measured at the pump at tt, ss and ff, divider extracted). The
project's own rows hold its charge within 20 % of ideal with an mmd's own `dwin` timing the pump, and the
bias, filter, output buffer, oscillator and integer loop benches have rows of the project's own too:

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| dac_gain_k1, k8, k15 (of ideal) | 0.8 to 1.2 | 1.023, 1.014, 1.027 | 0.978, 0.974, 0.999 | 1.056, 1.047, 1.053 | pumpdac, divider extracted |
| bias_oscillator_tail (uA) | 90 to 110 | 101.3 | 104.5 | 104.0 | bias |
| bias_pump_unit (uA) | 19.4 to 75 | 32.9 | 26.8 | 40.3 | bias |
| bias_pump_tracking (Icp R1 / vdd) | 0.1091 to 0.1476 | 0.1280 | 0.1311 | 0.1248 | bias |
| filter_hold_settling (us) | ≤ 0.8 | 0.349 | 0.406 | 0.286 | filter |
| outbuf_duty (% from 50) | ≤ 5 | 0.93 | 3.62 | 3.06 | outbuf |
| outbuf_swing (% of vdd) | ≥ 80 | 103.8 | 99.8 | 104.1 | outbuf |
| vco_stress, largest Vgs, Vgd or Vds in the oscillator (V) | ≤ 1.95 | 1.829 | 1.740 | 1.918 | vco bench, every band at tune 0.4 V and vdd - 0.4 V |
| clk_out_follows (cycles missed) | 0 | 0 | 0 | 0 | loop, transistor run, divider extracted |
| pfd_stress, largest Vgs, Vgd or Vds in the phase detector (V) | ≤ 1.95 | 2.106 | 1.968 | 2.220 | pump, every charge run; **not met, pending** |
| loop_bandwidth_window_low, open-loop unity-gain frequency at the low window comparator (MHz) | 1.5 to 3.0 | 1.900 | 2.253 | 1.592 | model, the locked band and code |
| loop_bandwidth_window_high, open-loop unity-gain frequency at the high window comparator (MHz) | 1.5 to 3.0 | 2.042 | 1.577 | 2.245 | model |
| phase_margin_window_low (deg) | ≥ 55 | 61.8 | 61.9 | 57.6 | model |
| phase_margin_window_high (deg) | ≥ 55 | 61.7 | 63.9 | 59.3 | model |
| drift_relock, drift cases not ending in lock with the rows met | 0 of 4 | 0 | 0 | 0 | model, re-band on |

Lock is held only while tune lies between the window comparators, at 0.35 and 2/3 of vdd, where the
oscillator's local gain keeps the loop's bandwidth and margin in their rows; the window rows take the loop at
each comparator's measured level in the band and at the pump code the loop locked at (doc/notes/loop-gain-window.md).
With CTRL bit 6 set a tune that leaves the window re-bands; the drift cases move every band by the oscillator's
measured drift from -40 to 125 °C each way after lock (`make vco-drift`: up to 4.3 MHz at 0.4 V and 19.8 MHz at
vdd - 0.4 V in band 0, slower when hot), and by enough to carry tune past each comparator, and each must end in
lock with the rows met, or in cal_fail where no band can hold 3.0 GHz inside the window.

The bias, filter and output buffer rows and the model's rows hold at the corner crossings too
(`signoff/crossings.toml` in the same `.ci/run`, SIGNOFF PASS): hold settling 0.527 and 0.381 us, duty error
2.13 and 0.58 %, swing 101.5 and 102.4 % at ss_cold and ff_hot. In the vco bench the largest device voltage,
1.918 V at ff, is the band-0 switch when on, with its gate at the 1.89 V supply and a plate a few tens of mV
below ground. As the top level wires the oscillator, its band switches exceed 1.95 V at ff, inside the lock
window as well. There an on switch's plate swings further below ground than in the bench while its gate stays at
the supply, and no row of the project measures the oscillator in that setting.

The fraction bench prints the slope of each cycle's net pump charge against the residue it should cancel
(ideal 0, -1 with no DAC and no loop response), unbound: 0.179 in the settling run at tt with the DAC on (tune
ripple 7.8 mV rms over a pattern), which now ends as soon as its pattern means have settled, and 0.068 in the
transistor run. The DAC-off settling run is no longer part of
the sign-off (`make fraction-settling`); its last figures, -0.522 and 26.5 mV rms, come from the sign-off run
before this one and were not rerun.

That `.ci/run` took 34.6 minutes and 188 CPU-minutes (`Elapsed 34:35`, user 186.1 and sys 2.3 minutes, from
`/usr/bin/time -v`, nothing else on the machine) with the three configurations running side by side; its spec
group took 1415 s and its faults 630 s, and the two other planted faults of `pilotspread.toml` and the layout
fault of `mmd.toml` were caught. `crossings.toml` took 657 s beside it (the model bench 8.8 and 4.0 CPU minutes
at ss_cold and ff_hot) and `mmd.toml` 90 s. CPU minutes of ngspice and the model a corner (tt, ss, ff): loop 15.7,
14.8 and 18.0, fraction 18.4 (tt only), model 6.0, 4.3 and 5.7, vco 6.6, 5.6 and 6.4, pumpdac 3.6, 3.3 and 4.1,
divider 1.1, 0.9 and 1.0, pump 0.9, 0.8 and 1.4 and about 0.5 a mismatch sample, logic 8.8; bias, filter and
output buffer under 0.3 each. The earlier run of 02e6d85 read 79.9 minutes and 438 CPU-minutes beside four
other simulations; rerun at tt on the same design the loop and fraction benches took 16.3 and 18.7 CPU minutes,
so the machine's load, not the extracted divider, made most of that (the note on the run time of the benches
with the extracted divider). The `.ci/run` of a8dbace, whose design is the same, passed with exit 0 (pilotspread
OPEN, crossings and mmd PASS) in 43.8 minutes and 222 CPU-minutes beside two loop runs at the crossings.
doc/notes/loop-run-time.md, model-run-time.md, pump-bench-run-time.md and block-bench-run-time.md say where
each bench's time went and what was cut.

The divider's output reaches the detector and the logic through a kit buf_2, the cell that drives the
reference, so the detector sees two edges of one shape. With the divider's own faster edge the transistor loop
balanced about 20 ps later than the settling run and lock_corners read 53.1 ps at ss
(doc/notes/loop-lock-corners-ss.md).

The specification's ranges also allow two corners that the sign-off corners leave out: slow transistors
at -40 °C with low-valued passives (ss_cold) and fast ones at 125 °C with high-valued passives (ff_hot), both at
1.71 V. CI runs the bias, filter and output buffer rows and the model bench there (`signoff/crossings.toml`),
and `make crossings` runs the oscillator, divider, pumpdac and integer loop benches there. doc/crossings.rst has the last results
and what failed there before it was mended.

## Use

Two commands do all the set-up on a fresh machine of this kind (Debian with the open-source EDA tools and the
SKY130 kit under `$PDK_ROOT`):

| command | what it does |
|---|---|
| `make lock` | the typical-corner lock: the fractional loop bench at tt, with its block measurements, a settling run with the residue DAC on, and 6 + 64 reference cycles on transistors with the modulator through d_cosim, about 31 minutes |
| `make test` | unit tests of the measurements, the modulator testbenches, lint and a Yosys read of the whole logic (the logic bench and its reset test run in the sign-off, and alone with `make logic-bench`) |
| `make phase-noise` | the phase-noise budget at tt with the loop of the last sign-off run, and `doc/plots/phase_noise_tt.png`, about 3 CPU minutes |
| `make tune-ripple` | the oscillator's frequency, gain and 2f0 conversion at tune with and without a decoupling MIM, with the loop of the last sign-off run, about 2 CPU minutes |

`make lock` writes its progress to `build/signoff/pilotspread/spec/fraction/tt/loop_fraction.log` as it goes
(band, pre-runs, the settling run and the transistor run), and prints the figures at the end.

`make bench BENCH=vco CORNER=ss` runs one bench at one corner, and `make loop-corners` runs the integer loop
bench at tt, ss and ff, about 23 minutes a corner. `make fraction-settling` runs the fractional settling runs at tt with the residue DAC on and off, and prints the DAC-off charge slope that the sign-off no longer runs. `make divider-sweep` runs the divider at 3.0, 3.5, 4.0 and 5.0 GHz at tt, ss and ff (the sign-off runs 3.5 GHz only), and `make model-dac-off CORNER=ss` runs the model bench with a third, DAC-off spreading run. `make vco-drift` runs the oscillator bench at tt at -40 and 125 °C and prints every band's drift at both ends of
tune (doc/notes/vco-drift.md), and `make divider-grounded` runs the divider sweep at tt on a netlist with the
extraction's small coupling capacitors moved to ground, for comparison only. `make tuning-curves` runs the five-point tuning curves of
every band at tt and redraws `doc/plots/tuning_tt.png`, and `make crossings` runs the oscillator, divider,
pumpdac and integer loop benches at the corner crossings of `benches/crossings.toml`, about 35 CPU minutes a
crossing (doc/crossings.rst has the last results). `.ci/run` is what CI runs: it installs the packages, builds
the logic and the model from source, runs `make test` and `make layout` and then `signoff run` on every configuration in `signoff/` (`pilotspread.toml` and
`crossings.toml`, which share the block rows of `blocks.part.toml` and the model bench of `model.part.toml`, and `mmd.toml`, the drawn divider alone), side by side, and prints `signoff/pending`. Every bench runs its simulations one after another, and signoff spreads the corners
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
| `layout/` | the divider's layout script (`make layout` writes `build/layout/mmd.gds`) and a plot of a drawn cell |
| `rtl/` | the logic in SystemVerilog: sequencer, band search, pump trim, lock detection, registers and the modulator |
| `model/` | the loop's real-number model around the logic, in SystemVerilog |
| `benches/` | ngspice benches and their Python drivers and measurements |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, with inputs in `tests/cases/` |
| `doc/` | the design review, the logic's description, design notes and plots |
