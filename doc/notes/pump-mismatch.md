# Static phase error under mismatch

The row static_phase_error takes the worst of the three tune voltages in each of 30 mismatch samples at tt and
holds mean ± 3 sigma to ±40 ps. The first tries did not meet it.

| try | run | result |
|---|---|---|
| 1 | CI sign-off run, pump bench, tt, 30 samples, schematic | worst-of-three mean -10.2 ps, sigma 23.0 ps over the 27 samples that settled (-46.5 to +27.0 ps), so mean ± 3 sigma is +58.7 / -79.0 ps; samples 5, 26 and 30 did not settle at 1.4 V |

Sigma at a single tune voltage was 5.3 ps at 0.4 V, 7.1 ps at vdd/2 and 7.6 ps at vdd - 0.4 V, against a budget
of 10 ps for 3 sigma. Taking the worst of three points with different signs widens the spread further. We
think the long reset overlap (about 460 ps) turns current mismatch between the up and down sources into phase
error, since the error is the overlap times the relative mismatch. A shorter overlap, with the residue DAC
given a window of its own, and larger source devices are the next steps.

## Try 2: short overlap and larger, independently drawn sources

Two things changed. The detector's overlap went from 460 ps to 160 ps at tt (pfd-reset-overlap.md), and the current banks were looked at again. Each bit of a bank is one instance with m devices, and the kit's mismatch model divides the threshold spread by the square root of w, l and its own `mult` parameter, not by m. With `mult` left at 1, each bit of up to 32 devices drew one threshold for all of them, with the spread of a single 8 um2 device. Every array in the banks, the cascodes and the PMOS mirror now carries mult = m, as a drawn array of m devices would behave.

The bank units also went from 8/1 to 16/2 um, four times the area at the same W/L, with the unit reference at 32/2 so the unit stays 33 uA. The PMOS diode and up source keep their geometry, because the residue DAC's reference mirrors the diode. At code 14 the up/down ratio now rests on 448 um2 of bank A, 224 um2 of bank B and 960 um2 of PMOS, against one draw of 8 um2 per bit before.

| run (schematic, pump bench) | lo | mid | hi | worst |
|---|---|---|---|---|
| tt, no mismatch | -6.1 ps | +3.5 ps | -6.8 ps | -6.8 ps |
| ss, no mismatch | -9.0 ps | +4.3 ps | -7.8 ps | -9.0 ps |
| ff, no mismatch | -7.4 ps | -1.0 ps | -14.5 ps | -14.5 ps |
| tt, mismatch samples 1 to 17 of 30 (run stopped there) | | | | -15.8 to +11.9 ps, mean -1.6 ps, sigma 9.9 ps, +28.0 / -31.2 ps at 3 sigma |

In every sample the three tune voltages move together, by up to about 10 ps either way, so what remains is an offset per sample rather than the parting of the currents. At 160 ps of overlap the sources' share should be near 1 ps, so the detector's own timing mismatch (its small evaluation and reset devices) is the likely cause; it has not been separated yet. The worst of three tune voltages takes the sign of that offset, which makes the spread two-humped and sigma larger than at any one tune voltage. The trim code ranged from 12 to 15 over the samples, because the oscillator's gain moves with mismatch too.

The samples now skip the band search and run the charge balance at code 14, the code the loop picks at tt, so the trim code no longer moves with the sample and the row measures the detector and pump under mismatch at a stated code. Of samples 1 to 3 at tt only sample 3 had trimmed to another code (13); its worst offset moved from -13.48 to -12.00 ps, and samples 1 and 2 gave the same figures as before.

## Try 3 onwards: the buffer's offset, the detector, then the spread between tune voltages

The row's 3-sigma edge on main was -35.7 ps (mean -2.2 ps, sigma 11.1 ps). The aim here is ±30 ps. Every run
below is `signoff sim signoff/pilotspread.toml pump --corner tt -j 2 or 3 --samples 30` on the schematic; the
statistic is signoff's (sigma with n - 1), and the per-point figures are the means and sigmas over the 30 samples
of phase_error_ps_lo, _mid and _hi.

The buffer's offset (vb - cp) was measured on its own first: an operating point of the bias and pump at code 14
with both switches steering into vb, cp held by a source, 30 to 40 mismatch seeds (the deck is in
pump-buffer-offset.md). On main it is 5.6 to 5.9 mV at 1 sigma at cp = 0.4, 0.9 and 1.4 V. Giving one device
group at a time a mismatch-free draw (mult = 10000) showed where it comes from at vdd/2: without the PMOS loads'
mismatch sigma fell to 3.8 mV, without the NMOS mirror's to 3.8 mV, without either input pair's or the
cascodes' it hardly moved. The loads (20/1, m = 2) and the mirror (16/1, m = 2) each drew one threshold for both
of their devices (mult left at 1), and each carries two to four times the input pair's current, so its threshold
counts several times over. At 0.9 V the PMOS input pair hardly conducts.

| try | change | run | mean | sigma | 3-sigma edges | lo / mid / hi (mean, sigma) |
|---|---|---|---|---|---|---|
| 3 | buffer: NMOS input pair 20/1 to 40/2, PMOS loads 20/1 m = 2 to 20/4 m = 8 with mult = 8, NMOS mirror 16/1 m = 2 to 16/2 m = 4 with mult = 4, NMOS tail two units (66 uA); buffer offset 1.0 mV at 1 sigma at 0.9 and 1.4 V, 1.9 mV at 0.4 V | tt, 30 samples | +2.76 ps | 7.82 ps | +26.22 / -20.70 ps | +3.55 (3.52), +6.78 (2.78), -3.63 (3.19) |
| 4 | try 3 with Cc 2 to 5 pF and the nulling resistor 2.5 to 5 um long (try 3 left the buffer at 25 degrees of phase margin at ss), and the detector's evaluate stacks xmu5/xmu6, xmd5/xmd6 from 3 to 8 um | tt, 30 samples | +9.93 ps | 3.66 ps | +20.90 / -1.05 ps | +6.67 (2.95), +10.32 (2.23), -1.47 (2.40) |

Try 3 cut each tune voltage's sigma from 5 to 7 ps to about 3 ps, but the row's sigma only from 11.1 to 7.8 ps.
The row takes the worst of the three tune voltages, and their means lie apart (+3.6, +6.8 and -3.6 ps): the
samples split between a hump near +8 ps (mid worst) and one near -7 ps (hi worst). What remains is no longer
mismatch but the spread of the error over the control range, about 11 ps from mid to hi. The phase margin of
try 3's buffer fell to 35 degrees at tt and 25 at ss (the mirror's and loads' larger gates), so it was not kept.

Try 4 repeats what an earlier study found, whose files are lost: +9.8 ps, 3.8 ps, +21.1 / -1.5 ps there. The
wider evaluate stacks halve the detector's timing mismatch, and they also move every tune voltage by +2.3 to
+2.7 ps (the corner run at tt: +6.0, +9.9, -0.8 ps against +4.4, +7.9, -2.7 ps with try 3's buffer and 3 um
stacks). The shift is the detector's clock-to-output skew. In the mid run nearest balance (div 2.6 ps before ref, tt,
times at the switch gates, upb falling and dn rising through vdd/2), up's switch turned on 234.5 ps after ref
and dn's 244.3 ps after div with 3 um stacks; the 8 um stacks take 18 % off both (192.7 and 200.5 ps), so dn's
lag behind up falls from 9.8 to 7.8 ps, while the two switches still turn off 2.4 ps apart. dn's pulse thus
grows by 2 ps against up's (widths 171.6 and 166.9 ps before, 175.7 and 172.9 ps after), and the balance moves
by that much. A wider xmu3 ends up's pulse earlier instead (5 um: up off 3.5 ps sooner) and moves the error by
about +5.5 ps a micron (5 um: +12.4, +16.0, +6.3 ps). Try 4's
edges are inside ±30 ps only because that shift puts all three tune voltages on the positive side, where the
worst of three is mid with one sign: the mean of +9.9 ps is a static phase error the loop would carry.

| try | change | run | mean | sigma | 3-sigma edges | lo / mid / hi (mean, sigma) |
|---|---|---|---|---|---|---|
| 5 | try 4 with the up steering switches and their PMOS dummies 80 to 65 um (half-size ones 40 to 32.5 um), and dn's reset discharge xmd3 6 to 9 um | tt, 30 samples | +3.69 ps | 4.46 ps | +17.07 / -9.68 ps | -1.11 (2.62), +4.97 (2.03), +3.49 (2.53) |

Try 5 goes after the spread over the control range instead, with corner runs at tt (no mismatch) for each
step, lo / mid / hi:

| step from try 4 | lo | mid | hi |
|---|---|---|---|
| try 4 itself | +6.0 ps | +9.9 ps | -0.8 ps |
| down switches and their NMOS dummies 24 to 48 um | +7.4 ps | +7.1 ps | -9.9 ps |
| down switches and their NMOS dummies 24 to 16 um | +9.4 ps | +11.5 ps | -0.1 ps |
| up switches and their PMOS dummies 80 to 40 um | +7.2 ps | +14.3 ps | +24.8 ps |
| up switches and their PMOS dummies 80 to 60 um | +6.8 ps | +12.8 ps | +13.9 ps |
| up switches 65 um, xmd3 7.5 um | +2.1 ps | +8.0 ps | +7.3 ps |
| up switches 65 um, xmd3 9 um (try 5) | -1.3 ps | +5.2 ps | +4.6 ps |

(The 48 and 16 um rows were run with try 3's buffer and Cc 2 pF; with that buffer try 4's detector gave +6.7,
+10.6 and -0.6 ps, so the compensation moves the figures by under 1 ps.) The up switch's width tilts the error
over the control range: hi moves by 0.55 to 0.75 ps per micron, mid by about 0.1 and lo hardly. The DC currents do not explain it: up and down
agree within 0.15 %, 0.5 % and 0.9 % at 0.4, 0.9 and 1.4 V for 80 and for 40 um alike (operating points of
the pump at code 14 with cp held), so it is the switching charge. At 65 um mid and hi lie within 1 ps. A wider
dn reset discharge then moves every tune voltage down by about 2 to 3 ps a micron (6 to 7.5 um: -4 ps; 7.5 to
9 um: -3 ps), which centres the three between -1 and +5 ps. lo stays some 6 ps below the other two whatever
the switches; nothing tried here moved it alone.

With the three tune voltages within 6 ps of each other, the worst of three is mid or hi at +3 to +9 ps in 24
samples and lo at -2.5 to -6.7 ps in 6, so the row's sigma (4.5 ps) is still above a single voltage's (2.0 to 2.6
ps), and the edges, +17.1 / -9.7 ps, are set by that split. Centring further (mid and lo equal and opposite,
about 2 ps lower) would even the two humps rather than remove them.

Run again from the committed tree (`signoff sim signoff/pilotspread.toml pump --corner tt -j 3 --samples 30
--out build/pump-mc`), try 5 gave the same figures to the last digit: static_phase_error +17.07 / -9.68 ps at 3
sigma, overlap 167.7 to 172.5 ps over the samples.

### Try 5 at the corners

Pump bench without samples (`signoff sim signoff/pilotspread.toml pump --corner ss,ff --samples 0`; tt from the
sample run's corner), pumpdac at tt (`signoff sim signoff/pilotspread.toml pumpdac --corner tt`, divider
extracted), and the pump bench at the corner crossings (`signoff sim benches/crossings.toml pump --corner
ss_cold,ff_hot --samples 0`), all on the schematic:

| corner | lo / mid / hi | static_phase_error_corners | spur | overlap | lowest upb, highest dn |
|---|---|---|---|---|---|
| tt | -1.26 / +5.17 / +4.60 ps | +5.17 ps | -78.85 dBc | 169.3 ps | -0.020 V, 1.836 V |
| ss | -1.74 / +5.73 / +2.33 ps | +5.73 ps | -79.68 dBc | 218.6 ps | -0.016 V, 1.745 V |
| ff | +0.51 / +3.68 / -2.05 ps | +3.68 ps | -79.84 dBc | 120.5 ps | -0.018 V, 1.910 V |
| ss_cold | -4.96 / +1.13 / +15.87 ps | (+15.87 ps) | -77.29 dBc | 209.2 ps | -0.024 V, 1.763 V |
| ff_hot | -9.48 / +5.31 / -17.58 ps | (-17.58 ps) | -80.44 dBc | 169.9 ps | +0.001 V, 1.728 V |

On main: +7.4, -7.0 and -11.5 ps; spur -77.3, -76.6 and -81.1 dBc; overlap 160, 210 and 116 ps. The overlap stays
inside design review finding 18's bounds (150 to 200 ps at tt: 169.3 ps; at most 300 ps at any corner: 218.6
ps at ss). Finding 18 sets no lower bound away from tt; the ff figure, 120.5 ps, is the shortest and is near
main's 116 ps, and upb and dn still reach the rails there (-0.018 and 1.910 V of 1.89 V), so the switch gates
settle within the overlap and there is no dead zone. The residue DAC's gains at tt are 1.024, 1.016 and 1.029
(k = 1, 8, 15; main 1.023, 1.014, 1.027), dwin 3.936 periods. The buffer's loop gain keeps 61 degrees or more
at tt, ss and ff (pump-buffer-stability.md).

The crossings are no rows for this bench (static_phase_error_corners binds tt, ss and ff). They are listed
because the error's spread over the control range opens up there: at ss_cold hi is 21 ps above lo, at ff_hot
mid and hi are 23 ps apart. The tuning of try 5 levels the spread at tt only.

What try 5 leaves for the lead: the row's mean moves from -2.2 ps (main) to +3.7 ps and the three corners'
worst from +7.4 / -7.0 / -11.5 ps to +5.2 / +5.7 / +3.7 ps. The loop benches (settling, lock_corners,
model_agreement) see the detector and pump's static offset, and they were not run here.

## Try 5 taken back: the loop bench could not line up with it

In the first `.ci/run` with try 5 (fresh clone of 110b47b, empty HOME) the loop bench failed at tt and ff and the
fraction bench at tt, while the pump rows were met as above. At tt the operating point of the second pre-run
stopped on `Error: -1540.13 out of range for cosh` in the kit varactor model, with KLU and again with ngspice's
default solver. At ff the closed run's first divider edge came 3.7 ps from the pre-run's prediction and in the
fraction bench at tt 2.4 ps, over the bench's tolerance, so enabling the detector at the release moved the
oscillator's phase more than before. Which of try 5's changes does it (the buffer, the 8 um evaluate stacks or
the 65 um up switches) was not separated.

The detector and pump went back to their earlier sizes (circuits/pump.spice and circuits/pfd.spice as in
496f25d). With them, on the rest of the tree unchanged, the loop bench at tt and ff and the fraction bench at tt
lined up within 0.6 to 1.1 ps again (`signoff sim signoff/pilotspread.toml loop|fraction`, schematic, divider
extracted). The row's margin is therefore the earlier one, mean -2.2 ps and sigma 11.1 ps, -35.7 ps at 3 sigma
against the specification's ±40 ps, and the ±30 ps aimed at stays open. Tries 3 to 5 are the three recorded
attempts at it; the next one should change one group of devices at a time and run the loop bench with each.
