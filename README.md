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

Figures are from the schematic with estimated wire loads; nothing is drawn yet. "CI" means the sign-off run
of `.ci/run` (`signoff run signoff/pilotspread.toml`); the loop rows come from `make lock`, which CI does not
run. `signoff/pending` lists every row not met and every part not yet built.

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| vco_low_end, lowest frequency (GHz) | ≤ 2.95 | 2.756 | 2.626 | 2.904 | CI, vco bench |
| vco_high_end, highest frequency (GHz) | ≥ 3.03 | 3.214 | 3.064 | 3.368 | CI, vco bench |
| vco_band_overlap (MHz) | ≥ 40 | 75.6 | 53.0 | 89.7 | CI, vco bench |
| divider_follows_vco (cycles) | 0 | 0 | 0 | 0 | CI, vco bench |
| divider_speed (GHz) | ≥ 3.5 | 5.0, top of search | 4.9 | 5.0, top of search | CI, divider bench |
| reference_spur (dBc) | ≤ -40, stretch -45 at tt | -80.0 | -77.5 | -82.6 | CI, pump bench |
| static_phase_error_corners (ps) | ±40 | -11.9 | -24.3 | +5.8 | CI, pump bench |
| static_phase_error, 30 samples (ps) | mean ± 3 sigma within ±40 | +58.7 / -79.0, not met | | | CI, pump bench, 27 samples settled |
| settling (ps) | ≤ 50 | 8.2 | not run | not run | loop bench at tt, behavioural oscillator and divider, the rest schematic |
| lock_corners (ps) | ≤ 50 | 47.8 | not run | not run | transistor run of the loop bench at tt with a 6.67 ps step, before the change to 20 ps |
| power (mW) | ≤ 35 | 15.4 | | | the same transistor run |
| lock_typical (ppm) | ≤ 30 | no figure yet | | | the fractional transistor run has not yet run to the end (`make lock`) |

The model, the rest of the logic, the noise budget, the layout of the divider and the bring-up code are not
built yet, so their rows stand in `signoff/pending`.

## Use

Two commands do all the set-up on a fresh machine of this kind (Debian with the open-source EDA tools and the
SKY130 kit under `$PDK_ROOT`):

| command | what it does |
|---|---|
| `make lock` | the typical-corner lock: the loop bench (block measurement, settling run, transistor run from lock) and the fractional transistor run with the modulator in the loop, about 1.5 hours |
| `make test` | unit tests of the measurements and the modulator testbench |

`make bench BENCH=vco CORNER=ss` runs one bench at one corner, and `make loop-corners` runs the integer loop at
ss and ff. The loop benches live in `benches/loop.toml`, which adds them to the sign-off configuration, because
a transistor loop run takes 30 to 60 minutes a corner under CI's load. `.ci/run` is what CI runs: it installs the
Python packages, builds the modulator from source, runs `make test` and then `signoff run` on every
configuration in `signoff/`, and prints `signoff/pending`.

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
