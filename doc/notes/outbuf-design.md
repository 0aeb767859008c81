# Output buffer

The oscillator's outputs swing around vdd, so they reach the CML pair through 200 fF MIM capacitors and are biased at 0.6 vdd through 20 kohm (a 40 MHz corner). The pair is lvt NMOS 8/0.15 with 1 kohm res_high_po loads and a 500 uA tail, ten times the ibuf diode. Each CML output is AC-coupled again into an inverter that a 50 kohm res_high_po holds at its own trip point. The ob side drives a matched dummy, so both CML outputs carry the same load. A second inverter, a NAND with en and a 10/20 um inverter drive the 100 fF load.

Both converter inverters are lvt (nfet 2/0.15 um, pfet 4/0.35 um, and 3/0.15 with 6/0.35 um for the second). A standard inverter at its trip point carries only 5 uA at ss, 1.71 V and -40 C, against 54 uA for the lvt one, and the buffer gave no edges there. The second inverter is DC-coupled and sits at the first one's trip point, so it keeps the same device types and ratio. The driver's PMOS width sets the duty cycle. Output buffer at slow and cold has the details.

With en low the tail mirror is pulled down, the divider for the input bias opens, and both inverter inputs are pulled to vss, so out is low and nothing idles at a trip point.

| port | direction | function |
|---|---|---|
| inp, inn | in | oscillator outputs, around vdd |
| en | in | high enables |
| ibuf | in | 50 uA sourced into the cell's NMOS diode |
| out | out | CMOS clock into 100 fF |

## Results

Bench `outbuf` (`benches/outbuf.sp`, with `benches/blocks.py outbuf` as its post script), schematic. The inputs are 3 GHz sines around vdd behind 100 ohm, at 0.4, 0.8, 1.0 and 1.2 V peak differential, and ibuf is an ideal 50 uA. The oscillator's smallest swing over its bands is 0.43 V at ss (vco bench), so 0.4 V is the lowest input the buffer meets in the loop. Power is the cell's own supply over whole output cycles. The sign-off corners ran through `signoff/pilotspread.toml` and the two crossings through `benches/crossings.toml`, one run each (run folders `build/outbuf-CORNER`):

| figure | tt | ss | ff | ss_cold | ff_hot | row |
|---|---|---|---|---|---|---|
| duty cycle at 0.4 / 1.0 V (%) | 50.9 / 49.9 | 46.4 / 47.3 | 53.1 / 52.2 | 48.1 / 48.2 | 50.6 / 49.6 | |
| worst duty error over the four amplitudes (%) | 0.9 | 3.6 | 3.1 | 2.1 | 0.6 | 5 or less (outbuf_duty) |
| supply power at 1.0 V with 100 fF (mW) | 3.72 | 3.16 | 4.38 | 2.91 | 3.67 | |
| output low / high (V) | -0.03 / 1.84 | -0.02 / 1.70 | -0.02 / 1.946 | -0.04 / 1.70 | -0.01 / 1.74 | |
| swing over vdd (%) | 103.8 | 99.8 | 104.1 | 101.5 | 102.4 | 80 or more (outbuf_swing) |

The output overshoots vdd by up to 56 mV at ff, so the driver's NMOS sees 1.947 V, just inside the kit's 1.95 V for its 1.8 V devices.
