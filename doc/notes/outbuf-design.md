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

Bench `outbuf` (`python3 benches/blocks.py outbuf`, schematic). The inputs are 3 GHz sines around vdd behind 100 ohm, at 0.8, 1.0 and 1.2 V peak differential, and ibuf is an ideal 50 uA. Power is the cell's own supply over whole output cycles.

| figure | tt | ss | ff |
|---|---|---|---|
| duty cycle at 1.0 V (%) | 51.6 | 50.3 | 53.0 |
| worst duty error over the three amplitudes (%) | 2.1 | 0.8 | 3.2 |
| supply power at 1.0 V with 100 fF (mW) | 3.37 | 2.99 | 3.78 |
| output low / high (V) | -0.03 / 1.85 | -0.02 / 1.72 | -0.02 / 1.95 |
