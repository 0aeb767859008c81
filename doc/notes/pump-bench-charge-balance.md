# Pump bench by charge balance

The pump bench is a plain deck (benches/pump.sp) with a short post script (benches/pump.py). It first finds the oscillator band nearest 3.0 GHz as the trim logic would, starting at band 8 and stopping within half a band step, and takes that band's gain between 0.33 and 0.67 vdd. The trim code follows from the gain. A mismatch sample skips the search and the spur and runs the charge balance at code 14, the code the loop picks at tt. The charge runs then use a second circuit without the oscillator (its tail diode stays as the bias cell's load), and the filter's hold switch sets cp and C1 to the tune voltage (0.4 V, vdd/2, vdd - 0.4 V) and lets go at 2 ns. Ref and div come from pulse sources through kit buffers, div a known offset from ref.

Each tune voltage gets two or three runs of 44 ns. The first has div 2.6 ps ahead of ref at the detector (at tt), the second moves div by the net charge over code x 33 uA, and a third is run only if the first two do not bracket zero charge. The post script takes the net charge of the 3rd and 4th cycles from the current through a zero-volt source between the pump and the filter, and the balance offset from the two runs nearest zero. Under a type-II loop that offset is the static phase error. The tune ripple at that offset, interpolated between the same two runs, gives the spur. The post script replays the band search and the trim rule and fails if the deck chose another band or code.

| figure | meaning |
|---|---|
| kvco_band, kvco_mhz_per_v | band and gain (corners only) |
| trim_code | the code the charge runs use (14 in a sample) |
| phase_error_ps_lo, _mid, _hi, phase_error_ps | balance offset at each tune voltage, and the one of largest magnitude |
| spur_dbc_lo, _mid, _hi, spur_dbc | reference spur from the ripple and the gain, and the highest (corners only) |
| balance_slope_ua_lo, _mid, _hi | growth of the net charge with offset near balance |
| overlap_ps, upb_low_v, dn_high_v | time both switches are on, and how far their gates swing |
| bench_cpu_min | ngspice's own time for the whole deck (one thread) |

## What went wrong on the way

- The first runs stopped in the operating point with `out of range for cosh` in the varactor model, then `timestep too small`. It happened with KLU and an .ic on the filter nodes, and not with either alone. The filter is now preset through its hold switch rather than by .ic.
- With KLU, a run with the oscillator switched off crawled: the varactors' internal nodes moved by a microvolt from step to step, and one 44 ns run had not finished after ten minutes. The deck first used the default sparse solver, with which the same run takes 10 s. When KLU was set in every deck, the first charge run at tt again had not finished after 5 minutes. The charge runs now use a second circuit, which `benches/pump_charge.sh` writes from the deck that signoff wrote: every element on an oscillator net is left out, and a copy of the oscillator's tail diode stays on ivco as its load on the bias cell. The copy is placed last, so every other device keeps its mismatch draw. This circuit runs a charge run in 6.1 s, against 9.3 s for the full circuit, with the same charge to six digits (mid point, first run, tt), and the first charge run of each tune point gives the same charge as the full circuit in a mismatch sample too (sample 2 at tt), so the draws are kept. The oscillator runs stay on the sparse solver as well: with KLU the varactor model overflowed (`out of range for cosh`) in the operating point of band 6 in mismatch sample 1 at tt, with or without a reset before the run. The charge circuit has no varactors and now runs on KLU, with the same figures as on the sparse solver at tt, ss and ff.
- Every `reset` expands the netlist again, about 4 s for this deck, and the bench used to reset before each of its 13 to 18 runs. The oscillator runs now alter the band and tune sources, and the charge runs alter the precharge source and the pulse of div, so the charge circuit is reset once after its trim code is set. Since then that reset is gone too: the trim bits, the oscillator's enable and the first ref edge of the charge circuit are altered sources.
- In the first run without resets the second charge run at vdd/2 had no div edge. The control block's `icp` had been read as the node icp of a finished run, a waveform near 0.68 V, so the next offset became a vector. ngspice drops a `save` at the next `reset`, so every run of the old deck also kept every node, and its first move was the charge over 0.68 rather than over code x 33 uA. The save now follows the loading of the charge circuit, and the control vectors that shared a name with a node are renamed (pumpcurrent, tunelevel). The search now moves as described above and lands on other runs at some tune points, which moved the balance offset by 0.52 ps at tt (mid), 0.61 ps at ss (hi) and 0.35 ps at ff (mid). That is the error of a straight line between runs 5 to 11 ps apart.
- ngspice writes `$&` values with six digits, so div's delay is set to 10 fs. The offsets that the balance uses are measured from the waveforms, so this does not limit the figure.
- Trap left the current through the meter source ringing from step to step (+42, -43, +37 uA after a pulse), and the charge per cycle moved by up to 1 fC between cycles. The charge runs use gear, and their charge per cycle then settles smoothly. The oscillator runs keep trap, like the oscillator bench.
- ngspice's `if` took a move of -11.6e-12 as smaller than 5e-12 in magnitude, so every move was clipped to 5 ps. The control block works in ps and fC.
- Near balance the net charge does not grow by the pump current per ps of offset. Whether the reset NAND's lower node (driven from dn's side) is already down when the later edge arrives moves the reset by a few ps with the lead, so the slope is 0.6 of Icp at tt and up to 1.7 at ff. A straight line through runs 13 ps apart missed the zero by about 5 ps, which is why the runs close in on it and the post script uses the two runs nearest zero.

## Cost

Time of ngspice for the whole deck, one thread on the shared machine. The last sign-off run printed its elapsed time, and the runs of the present deck (signoff sim, one corner each) were measured as the process's CPU time.

| run (schematic) | last sign-off run: one circuit, a reset before every run, sparse solver | present deck: charge circuit, one reset, sparse solver |
|---|---|---|
| tt | 3.48 min | 2.85 min |
| ss | 3.14 min | 2.14 min |
| ff | 5.16 min | 5.00 min |

With KLU in the full circuit, the first charge run at tt had not finished after 5 minutes. At ff the operating point of each oscillator run fails both gmin methods and is found by source stepping, about 24 s a run and half of the bench's time there (the same deck with KLU in the oscillator runs took 2.58 minutes at ff). An oscillator run of 6.5 ns takes about 8 s, a charge run about 6 s, and the deck expanded a netlist three times (the deck, the charge circuit and its one reset), now twice. Later costs, with the samples reduced to the charge balance, are in the note on the pump bench's run time.

## Planted fault

The fault patch gives bank A's bit 3 the device count of bank B (8 for 16). At code 14 the down current is then far below the up current, and the bench at tt (schematic, patched copy) gave -2259, -1029 and -603 ps, well outside the static_phase_error_corners row.
