# Modulator logic

The modulator (`rtl/modulator.sv`) picks the divider's modulus once per divider cycle. It runs entirely on the falling edge of `clk_div`, so p and r are launched half a divider cycle (about 5 ns in lock) before the divider takes them near its rising edge.

In fractional mode a 10-bit accumulator adds F - 8t every cycle. Its carry selects N = 30 (p = 1110) over N = 29 (p = 1101), so the mean ratio is 29 + (F - 8t)/1024. The triangle t is a 5-bit step count folded to 4 bits. It steps every M cycles and runs 0, 1, ..., 15, 15, 14, ..., 0, 0, 1, ..., so a period is 32 M cycles and each end level is held for 2 M. With spread off the step count is held at zero, so t = 0 and the word is F. For the shipped F = 1008 the pattern is 64 cycles long, with one N = 29 and 63 N = 30.

## Ports

| port | width | direction | meaning |
|---|---|---|---|
| clk_div | 1 | in | divider output, the only clock |
| rst_n | 1 | in | reference-domain reset, active low, asynchronous |
| run | 1 | in | modulator enable, synchronised on `clk_div` |
| fractional | 1 | in | fractional mode (otherwise integer, N = 30) |
| spread | 1 | in | triangle on (otherwise t = 0) |
| cal | 1 | in | calibration count, N = 16 |
| frac | 10 | in | F |
| mod | 8 | in | M (0 acts as 256) |
| p | 4 | out | N - 16 |
| r | 4 | out | residue code for the pump's DAC |

## Modes

| condition | p | r |
|---|---|---|
| reset, or run low | 0000 (N = 16) | 0 |
| cal | 0000 (N = 16) | 0 |
| integer (fractional low) | 1110 (N = 30) | 0 |
| fractional | 1101 or 1110 | acc[9:6] |

The reset is asserted asynchronously and released through a two-flop synchroniser on `clk_div`, and `run` passes through a second two-flop synchroniser. With `run` already high, the first modulated p is therefore launched on the fifth falling edge after `rst_n` rises. With reset already released it comes on the third falling edge after `run` rises. Leaving `run` clears the accumulator and the triangle, so every start gives the same sequence.

The configuration inputs (fractional, spread, cal, frac, mod) are not synchronised. We assume they change only while the modulator is stopped, which is how the register block hands them over.

## Residue code

The divider edge that ends a cycle comes early against the ideal fractional grid by acc/1024 of an oscillator period, where acc is the accumulator value before the launch that set the cycle. The detector sees an early divider edge as extra down charge, Icp x acc/1024 x Tvco. Cancelling it needs charge of the opposite sign, and the pump's DAC sources k/16 x Icp x Tvco during the divider's window `dwin`, so the code sent is r = acc[9:6]. What is left is the truncation to four bits, at most 63/1024 of a period. An earlier pump sank its DAC charge, and the code was then the complement, 15 - acc[9:6], which left a fixed lag of 15/16 of an oscillator period (see rtl-residue-sign.md).

r is launched on the same falling edge as the p that sets the next cycle, and it holds the residue of the divider edge that comes half a cycle later. The pump must use r around that rising edge (anywhere within half a cycle of it). This alignment assumes the divider applies the p it takes at a rising edge to the cycle that begins there. If the divider applies it one cycle later, r must be delayed by one cycle too.

## Co-simulation in ngspice

`benches/cosim/modulator_cosim.spice` holds the subcircuit `modulator_cosim` that wraps the RTL for ngspice's d_cosim with Icarus. `make rtl` compiles `rtl/modulator_cosim.sv` (one 24-bit input vector and one 8-bit output vector around `modulator`) into `build/cosim/modulator.vvp`.

    .subckt modulator_cosim clk_div rst_n run fractional spread cal p0 p1 p2 p3 r0 r1 r2 r3 vdd vss
    + frac_word=1008 mod_word=104

F and M are subcircuit parameters, turned into fixed levels inside. The control pins go through adc_bridge with the threshold at vdd/2 against vss. The outputs come from dac_bridge with 50 ps edges and then kit buffers (`sky130_fd_sc_hd__buf_2`), so the pins have real edges. The d_cosim delay of 150 ps stands in for the flip-flops' clock-to-output. Only one instance can be placed in a deck, because d_cosim runs a single Icarus engine in each ngspice process.

The model line names the simulation as `$ROOT/build/cosim/modulator.vvp`. signoff replaces `$ROOT` in deck benches and their includes, and links the file into the run folder. A command bench that writes its own deck must replace `$ROOT` itself. signoff links the file because ngspice can lower the case of that path, and a command bench should do the same: link the `.vvp` into its run folder under a lower-case name (as signoff does) and point the model there.

For the fraction bench's setting (F = 1008, spread off) `fractional` is tied to vdd and `spread` and `cal` to vss. Integer mode ties `fractional` to vss as well. From a deck in another folder:

    .include $ROOT/benches/cosim/modulator_cosim.spice
    xmodulator div rst_n run vdd vss vss p0 p1 p2 p3 r0 r1 r2 r3 vdd vss modulator_cosim frac_word=1008 mod_word=104

## Verification

`make rtl-test` runs both Icarus testbenches in `tests/rtl/`, lints the RTL with `verilator --lint-only -Wall` and reads it into Yosys with `read_slang` and `synth -top modulator`. The main testbench models the divider as a running sum of the moduli it takes at rising edges. It checks that N summed over 1024 cycles is exactly 29 x 1024 + F, that the residue left after the DAC spans at most 63/1024 of a period, that p and r change only on falling edges, the triangle against a reference model with its level run lengths and mean ratio, and the integer, calibration and stopped modes. The reset testbench checks every output bit for x or z with the clock stopped, running, restarted and with the configuration unknown.

| check | result |
|---|---|
| F = 512, mean N over 1024 cycles | 29.500000, residue after DAC 0/1024 |
| F = 1008, mean N over 1024 cycles | 29.984375, residue after DAC 48/1024 |
| F = 1023, mean N over 1024 cycles | 29.999023, residue after DAC 63/1024 |
| triangle, F = 1008, M = 104, two periods | 3328 cycles a period, mean N 29.925781 |
| main testbench | 36 passed, 0 failed |
| reset testbench | 22 passed, 0 failed, unknown_outputs = 0 |

The demo deck `benches/cosim/demo.sp` drives `clk_div` at 100 MHz through a kit buffer, releases reset at 10 ns and run at 15 ns, with F = 1008 and spread off, and loads each output with a kit inverter. At tt it printed:

| figure | value | expected |
|---|---|---|
| n29_in_64 | 1.0023 | 1 |
| n30_in_64 | 63.002 | 63 |
| mean_ratio | 29.985 | 29.984375 |
| mean_r_code | 7.5011 | 7.5 |
| r_step (over four cycles) | 1 | 1 |
| p_code_before_run | 3.9e-08 | 0 |
| p_launch_ns (falling edge to p0) | 0.269 | above 0 and well below 5 |
| r_launch_ns (falling edge to r0) | 0.293 | above 0 and well below 5 |
| p_margin_ns (p0 to the next rising edge) | 4.70 | about 4.7 |

The run takes about 25 s of ngspice time with a 50 ps step limit. Without the limit the same deck took 124 s, and we have not looked into why.
