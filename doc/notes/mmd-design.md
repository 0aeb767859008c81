# Multi-modulus divider (mmd)

The divider counts N = 16 + 8 p3 + 4 p2 + 2 p1 + p0 oscillator cycles per output cycle with four 2/3 cells in a chain. The first cell runs at the oscillator frequency and is CML. A CML-to-CMOS stage turns its output into a rail-to-rail clock for the other three cells, which are TSPC with lvt NMOS. Every cell has the same logic, so a cell can be checked on its own.

## Ports

| port | direction | meaning |
|---|---|---|
| inp, inn | in | oscillator outputs, AC-coupled, swinging around vdd |
| p0 .. p3 | in | modulus bits, CMOS levels, p0 at the first cell |
| ibias | in | 50 uA from the bias cell into the tail mirror's diode |
| div | out | CMOS output, rising once per N input cycles |
| dwin | out | residue DAC window, high for four input cycles from about 3.4 input cycles after div rises (mmd-dwin.md) |
| vdd, vss | supply | |

## How a cell counts

Each cell holds three bits, updated on the rising edge of its clock:

| bit | next value | purpose |
|---|---|---|
| a | not (a or g), with g = b and mi and p | divides by 2, or holds one extra cycle when g is high |
| b | a | a one cycle late; not b is the next cell's clock |
| mo | b and mi | tells the cell before that this is its decision window |

The next cell's clock (not b) rises on the edge that leaves the state a, b = 0, 1. We call that the decision edge: there the cell either goes on to 1, 0 (divide by 2) or, when g is high, to 0, 0 for one more cycle (divide by 3). The mi input comes from the next cell and is high for exactly one of this cell's output periods per divider cycle, so each cell swallows at most one input cycle per divider cycle. The last cell has mi tied high. With all p low every cell divides by 2 and div is a square wave at fin/16.

The first cell has no cell before it, so it keeps no mo. Its swallow input is mc, which the second cell's M flop makes as b and mi and p0, so p0 costs no gate in the fast path.

## First cell (CML)

The first cell is two CML flip-flops (four latches) clocked directly by the oscillator through 0.29 pF MIM capacitors. The clock gates are biased at 0.6 vdd from a res_high_po divider through 21 kohm, which puts the high-pass corner near 25 MHz and keeps the clock pairs and tails in saturation with 0.4 to 0.6 V of single-ended swing. Each latch has a 250 uA tail (5 times the 50 uA diode) and 1.6 kohm res_high_po loads, for a 0.4 V swing.

The logic of flop A is not one stacked gate. The master of A samples not a with an ordinary pair. A separate pair, gated by b, adds 375 uA into am_p while mc is high, which outweighs the 250 uA of the A pair and forces the master low (the swallow). That current is switched by an lvt NMOS whose gate is mc at CMOS level, so the stack stays at two transistors above the tail. The extra current only flows during the decision window when p0 is set.

The CML-to-CMOS stage is an inverter AC-coupled to b_n through 100 fF, biased from a replica inverter through 12 kohm, and a driver inverter for the second cell's twelve clock gates. Its output ck1 is not b of the first cell. The replica's NMOS is made stronger on purpose, so the bias sits a little under the trip point and ck1 is low at DC (see mmd-converter.md for why it is not biased at the trip point itself).

The oscillator sees about 34 fF and 30 kohm per side at 3 GHz (tt, small signal at the DC operating point), almost all of it the clock gates seen through the coupling capacitors.

## Cells two to four (TSPC)

Each flop is a nine-transistor positive-edge TSPC flop whose first stage is a static gate. Two rules keep the dynamic nodes safe (see mmd-tspc-charge-sharing.md):

- The clocked PMOS of stage one sits next to x, with the data network above it.
- Flop A's first stage is a two-input NOR of a and g. The swallow term g is a static NAND and inverter, so x has no series stack below it.

Cells two and three drive the next cell's clock through an inverter from b, and the last cell's b drives div through a 4/2 um inverter sized for about 30 fF (the pfd's flip-flop input, the modulator's clock inverter and wiring).

## Where p is taken

The modulator launches p on the falling edge of div. The divider takes each bit at a fixed point after the rising edge of div, and a p taken after a rising edge sets the length of the cycle that starts at that edge.

| bit | taken, input cycles after the rising edge of div |
|---|---|
| p3 | 0 (the rising edge itself, by the last cell's clock edge that makes it) |
| p2 | 8 |
| p1, p0 | 12 (p0 enters through the second cell's M flop) |

div is high for 8 input cycles at N = 16, and for N - 8 cycles once p3 is set (21 at N = 29, 22 at N = 30). At 3 GHz and N = 30 the falling edge therefore comes 7.3 ns after the rising edge, 3.3 ns after the last bit was taken, and 2.7 ns before p3 is taken again. That 2.7 ns, not half a cycle, is the setup window the modulator's launch and wiring must meet for p3.

## Bench

`benches/divider.sp` runs two dividers side by side, each with its own supply, its own bias cell (loaded as in the loop) and its own 200 ohm resistors from two sine sources around vdd, 0.4 V each (0.8 V peak differential, the low end of the tank's swing). div drives a kit dfxtp_1 clock input (the pfd), a kit clkinv_1 (the modulator's clock) and 15 fF of wire, dwin drives two kit inv_2 inputs (about the DAC's four NAND inputs) and 15 fF, and each p bit has 5 fF of wire as in the loop.

| divider | p |
|---|---|
| a, n16 | 0000 from kit buffers |
| b, n29_30 | a kit dfxbp_1 toggling on the falling edge of div gives p0 = q, p1 = not q, p2 = p3 = 1, so N alternates 29, 30 |

In the sign-off both run at 3.5 GHz, the row's limit and above the oscillator's highest frequency at every corner, for 195 input cycles. `make divider-sweep` runs them at 3.0, 3.5, 4.0 and 5.0 GHz in a `.control` loop, changing the sine sources between runs rather than reparsing the deck (doc/notes/block-bench-run-time.md has its last results). The post script `benches/divider.py` skips the first 40 input cycles, which hold the first output period of either divider, and checks every later period: each must be a whole number of input cycles (within a quarter cycle) equal to N, and for n29_30 the counts must alternate. A missing period, a flat or half-swing div, a count off by one, or a divider cycle without exactly one dwin pulse is a failure. `fmax_ghz` is the highest frequency up to which both dividers counted right at every point run, so the sign-off prints 3.5 GHz where the divider counts right there. In the sweep, `dwin_periods` is the mean width of dwin in input cycles at 3 GHz in the n29_30 case, taken at vdd/2, `dwin_periods_spread` its range over the checked cycles, and `divider_power_mw` the mean current from divider b's own supply at 3.0 GHz times vdd.

## Results

Schematic with estimated wire loads, `signoff sim` of the earlier command bench (a 50 uA source into ibias, a bisection on a 50 MHz grid), one run a corner. The plain deck with the bias cell and the dwin flops gives its own figures in mmd-dwin.md.

| corner | fmax_ghz | limited by | divider_power_mw at 3 GHz |
|---|---|---|---|
| tt | 5.0 (top of the search) | neither case failed | 2.66 |
| ss (1.71 V, 125 C) | 4.9 | 29/30 at 4.95 GHz read 29, 32 | 2.43 |
| ff (1.89 V, -40 C) | 5.0 (top of the search) | neither case failed | 2.98 |

The limit is 3.5 GHz at every corner. The four CML tails take 1.0 mA of the 1.48 mA drawn at tt.

Single runs of the bench's deck outside the three corners, all counting right:

| condition | case | input |
|---|---|---|
| ss, 1.71 V, -40 C | 29/30 and 16 | 3.5 GHz, 0.8 V peak differential |
| ff, 1.71 V, 125 C | 16 | 3.5 GHz, 0.8 V peak differential |
| ff, 1.89 V, -40 C | 29/30 | 3.5 GHz, 1.2 V peak differential |
| ss, 1.71 V, 125 C | 16 | 2.5 GHz, 0.8 V peak differential |
