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

RESULTS_TABLE

## Use

Two commands do all the set-up on a fresh machine of this kind (Debian with the open-source EDA tools and the
SKY130 kit under `$PDK_ROOT`):

| command | what it does |
|---|---|
| `make lock` | the typical-corner lock: the loop bench (block measurement, settling run, transistor run from lock) and the fractional transistor run with the modulator in the loop |
| `make test` | unit tests of the measurements and the modulator testbench |

`make bench BENCH=vco CORNER=ss` runs one bench at one corner. `.ci/run` is what CI runs: it installs the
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
