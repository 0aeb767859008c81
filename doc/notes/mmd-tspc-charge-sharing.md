# mmd: charge sharing in the TSPC flops

## Clock transistor at the wrong end of stage one

The first full divider run at tt, 3.0 GHz (29/30 pattern, p driven by the toggle flip-flop) counted 16 every cycle: no cell ever swallowed. The waveforms showed b of the last cell high only while its clock was high, and the mo chain never rose. In flop B the clocked PMOS of stage one sat at the vdd end of the pull-up. When a fell during the high clock phase, the data PMOS connected the precharged middle node (1.8 V) to x (0 V) and x rose to about 0.6 V. That half-open x then discharged the precharged y over about 1 ns, so the flop's output flipped back before the next edge.

The clocked PMOS now sits next to x in every stage one, with the data network above it. A data change during the high phase can then only move the node between them, never x. The rerun at tt, 3.0 GHz counted 30, 29 alternately.

## Series stack in the merged swallow gate

With that fixed, N = 16 at tt, 3.0 GHz gave periods of 20 after the first few cycles: the third cell divided by 3 with p2 = 0. Flop A's stage one was one AOI gate, x = not(a or (b and mi and p)), with b, mi and p in series to ground. With p = 0 the stack was open at the bottom, so its two middle nodes were left charged to about 1.1 V from an earlier cycle. When x was held low by a and b and mi rose during the high clock phase, x shared charge with them and rose to 0.76 V, enough to discharge y and set a.

The swallow term g = b and mi and p is now a static NAND and inverter, and stage one of flop A is a two-input NOR of a and g, which has no series node on its pull-down. The same run then counted 16 in every period, and the 29/30 pattern stayed right. The NAND stage one of the M flops keeps its series stack. That is safe, because sharing there can only pull x down, and a falling x during the high phase no longer matters once y has been evaluated at the edge.
