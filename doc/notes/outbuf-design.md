# Output buffer

The oscillator's outputs swing around vdd, so they reach the CML pair through 200 fF MIM capacitors and are biased at 0.6 vdd through 20 kohm (a 40 MHz corner). The pair is lvt NMOS 8/0.15 with 1 kohm res_high_po loads and a 500 uA tail, ten times the ibuf diode. Each CML output is AC-coupled again into an inverter that a 50 kohm res_high_po holds at its own trip point. The ob side drives a matched dummy, so both CML outputs carry the same load. A second inverter, a NAND with en and a 10/24 um inverter drive the 100 fF load.

With en low the tail mirror is pulled down, the divider for the input bias opens, and both inverter inputs are pulled to vss, so out is low and nothing idles at a trip point.

| port | direction | function |
|---|---|---|
| inp, inn | in | oscillator outputs, around vdd |
| en | in | high enables |
| ibuf | in | 50 uA sourced into the cell's NMOS diode |
| out | out | CMOS clock into 100 fF |

## Results

Bench `outbuf` (`benches/outbuf.sp`, with `benches/blocks.py outbuf` as its post script), schematic. The inputs are 3 GHz sines around vdd behind 100 ohm, at 0.4, 0.8, 1.0 and 1.2 V peak differential, and ibuf is an ideal 50 uA. The oscillator's smallest swing over its bands is 0.43 V at ss (vco bench), so 0.4 V is the lowest input the buffer meets in the loop. Power is the cell's own supply over whole output cycles. Figures from the deck at each corner:

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| duty cycle at 0.4 / 1.0 V (%) | 53.3 / 51.6 | 50.3 / 50.3 | 54.0 / 52.9 | |
| worst duty error over the four amplitudes (%) | 3.3 | 0.8 | 4.0 | 5 or less (outbuf_duty) |
| supply power at 1.0 V with 100 fF (mW) | 3.37 | 2.99 | 3.78 | |
| output low / high (V) | -0.03 / 1.85 | -0.02 / 1.72 | -0.02 / 1.95 | |
| swing over vdd (%) | 104.1 | 101.2 | 104.2 | 80 or more (outbuf_swing) |
