# Pump bench: run time

The first bench started each loop from aligned edges and waited until the offset moved by less than 1 ps over ten cycles. At vdd - 0.4 V the offset overshot and then crept back along the slow tail of the C1 zero (R1 C1 = 336 ns, about 34 reference cycles), so one loop needed 150 cycles. The three loops took 10 minutes of wall time and 15 CPU minutes at tt.

## What the bench does now

Each loop first runs a short probe of 8 cycles from aligned edges. A series source between the pump and the filter gives the pump's net charge in every cycle. Because the charge grows by Icp for every second that div comes later, the offset at which it would balance is the probe's mean offset minus its mean charge over Icp. The settling run then starts with div at that offset and every filter node (cp, the C1 node and tune) at the tune voltage, so the loop starts close to its final state and the slow tail is hardly excited.

The preset offset does not hold through the first cycle. The first pulse moves it by about a fifth of the offset (+3.5 ps from -15.6 ps at ss), and its charge on C1 then drives a slow drift of up to 0.3 ps a cycle that takes tens of cycles to die out. Waiting for the mean offset to stop moving therefore failed at ss and in two of two mismatch samples at tt, with window means 1 to 2 ps apart. The bench now judges the charge balance instead. The settling run skips 10 cycles and splits the next 12 into two windows of 6. For each window the offset at which the pump's charge would balance is computed as in the probe. The loop counts as settled when the two balance offsets agree within 1 ps and the last window's mean offset lies within 1.5 ps of its balance offset, and the figure is that balance offset. In steady state the net charge per cycle is zero, so this is the offset at which the closed loop locks. A run that does not settle is repeated once, started from the last balance offset. If that fails too, the bench prints no figure and exits non-zero. Only ref, div, tune and the series current are saved.

| loop at tt, tune 1.4 V | cycles |
|---|---|
| first cut | 150 |
| probe | 8 |
| settling run | 24 |

## Rejected: xtrtol

ngspice lowers trtol to 1 in any deck with an XSPICE device, and `.options xtrtol=7` restores it (1.8 times faster here). We compared both on the same settling run with the dummies described in pump-switch-charge.md. With xtrtol = 7 and the 500 ps step limit, the offset settled 6 to 7 ps away from the run at trtol = 1 (-35 against -28 ps at 1.4 V, -13.5 against -19.5 ps at 0.4 V), and at 0.4 V it jumped by 6 ps within two cycles. With a 100 ps step limit the error at 1.4 V fell to 1 ps, but other runs still jumped by up to 20 ps, and the saving was gone. d_osc integrates its phase over each analog step, which we take to be the cause. The bench therefore keeps the default tolerance and the 500 ps step limit.

## Cost

Runs with the window-mean rule, before the change to the charge balance:

| run (schematic) | CPU | wall | settling runs repeated |
|---|---|---|---|
| tt | 343 s | 186 s | hi |
| ff | 282 s | 128 s | none |
| ss | 416 s | 185 s | lo and hi, lo failed |

The gain search takes 22 to 50 s of CPU (two to four band runs). A run in which every loop settles in its first attempt stays near 240 CPU seconds, and each repeated settling run adds about 55 s.

This bench has since been replaced by the charge-balance deck (pump-bench-charge-balance.md), which takes 2.2 to 2.6 minutes a run.
