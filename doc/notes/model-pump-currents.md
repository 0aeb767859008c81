# Model bench: pump currents from a lone pulse

The model bench first took the pump's unit currents from charge per cycle: with div 2 ns late the
up pulse lasts 2 ns longer than with div aligned, so the difference of the two charges over 2 ns
should be the up current, and the same for down with div early. After the detector's reset was
shortened and the residue DAC moved onto `dwin`, that gave 33.3 uA up and 25.4 uA down a code step
at tt, code 18, which made the model settle 52 ps off while the pump bench's charge balance put the
transistors at 7 ps.

The cause is the switching charge of a lone pulse. With cp held at vdd/2, the charge of the early
case splits as -84 fC while dn turns on, -1068 fC over the steady 1.8 ns (593 uA, 32.9 uA a code
step) and +263 fC when up joins and both turn off (peaks of 4 mA), so about 300 fC of the difference
is not current at all. Taking the difference of a 1 ns and a 2 ns lag did not cancel it either
(22.7 uA down), because the charge at turn-off depends on how far the branch has settled.

The bench now takes each current as the mean while its branch is on alone, from 0.6 ns after the
edge to 0.2 ns before the other branch joins (`lone_current` in benches/model.py), and keeps charge
per cycle only for the residue DAC, whose k = 15 and k = 0 runs have the same edges.
