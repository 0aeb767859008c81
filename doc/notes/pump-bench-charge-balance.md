# Pump bench by charge balance

The pump bench is a plain deck (benches/pump.sp) with a short post script (benches/pump.py). It first finds the oscillator band nearest 3.0 GHz as the trim logic would, starting at band 8 and stopping within half a band step, and takes that band's gain between 0.33 and 0.67 vdd. The trim code follows from the gain. The oscillator is then switched off, and the filter's hold switch sets cp and C1 to the tune voltage (0.4 V, vdd/2, vdd - 0.4 V) and lets go at 2 ns. Ref and div come from pulse sources through kit buffers, div a known offset from ref.

Each tune voltage gets two or three runs of 44 ns. The first has div 2.6 ps ahead of ref at the detector (at tt), the second moves div by the net charge over code x 33 uA, and a third is run only if the first two do not bracket zero charge. The post script takes the net charge of the 3rd and 4th cycles from the current through a zero-volt source between the pump and the filter, and the balance offset from the two runs nearest zero. Under a type-II loop that offset is the static phase error. The tune ripple at that offset, interpolated between the same two runs, gives the spur. The post script replays the band search and the trim rule and fails if the deck chose another band or code.

| figure | meaning |
|---|---|
| kvco_band, kvco_mhz_per_v, trim_code | band, gain and the code the charge runs use |
| phase_error_ps_lo, _mid, _hi, phase_error_ps | balance offset at each tune voltage, and the one of largest magnitude |
| spur_dbc_lo, _mid, _hi, spur_dbc | reference spur from the ripple and the gain, and the highest |
| balance_slope_ua_lo, _mid, _hi | growth of the net charge with offset near balance |
| overlap_ps, upb_low_v, dn_high_v | time both switches are on, and how far their gates swing |
| bench_cpu_min | ngspice's own time for the whole deck (one thread) |

## What went wrong on the way

- The first runs stopped in the operating point with `out of range for cosh` in the varactor model, then `timestep too small`. It happened with KLU and an .ic on the filter nodes, and not with either alone. The filter is now preset through its hold switch rather than by .ic.
- With KLU, a run with the oscillator switched off crawled: the varactors' internal nodes moved by a microvolt from step to step, and one 44 ns run had not finished after ten minutes. The deck uses the default sparse solver, with which the same run takes 10 s.
- Trap left the current through the meter source ringing from step to step (+42, -43, +37 uA after a pulse), and the charge per cycle moved by up to 1 fC between cycles. The charge runs switch to gear after each reset, and their charge per cycle then settles smoothly. The oscillator runs keep trap, like the oscillator bench.
- ngspice's `if` took a move of -11.6e-12 as smaller than 5e-12 in magnitude, so every move was clipped to 5 ps. The control block works in ps and fC.
- Near balance the net charge does not grow by the pump current per ps of offset. Whether the reset NAND's lower node (driven from dn's side) is already down when the later edge arrives moves the reset by a few ps with the lead, so the slope is 0.6 of Icp at tt and up to 1.7 at ff. A straight line through runs 13 ps apart missed the zero by about 5 ps, which is why the runs close in on it and the post script uses the two runs nearest zero.

## Cost

| run (schematic) | ngspice minutes |
|---|---|
| tt | 2.27 |
| ss | 2.19 |
| ff | 2.56 |

Four oscillator runs of 6.5 ns take about 40 s of it and the charge runs about 10 s each. The settling bench before took about 5.5 CPU minutes a run.

## Planted fault

The fault patch gives bank A's bit 3 the device count of bank B (8 for 16). At code 14 the down current is then far below the up current, and the bench at tt (schematic, patched copy) gave -2259, -1029 and -603 ps, well outside the static_phase_error_corners row.
