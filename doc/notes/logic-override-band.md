# Logic bench: the override case's band outside the new window

The `overrides` case of the logic bench's `settings` group forces band 7 and trim code 9 and expects lock in that band. With the window comparators at 0.35 and 2/3 of vdd and the corner files regenerated from the model bench of commit 616e66e, the case fails at tt: the loop never declares lock.

Band 7 of the tt file runs 2.989 GHz at 1.17 V, 2.995 GHz at 1.22 V and 3.012 GHz at 1.40 V, so it makes 3.000 GHz only at about 1.28 V of tune. The high comparator switches at 0.664 of vdd, 1.195 V, and the lock detector declares no lock with a window flag up, so the loop stays in acquisition until cal_fail. With the comparator at 0.736 of vdd (1.32 V), as in the corner files before, the same tune lay inside the window and the case passed. The design does what it should here, since a band whose lock lies outside the window is one the logic is meant to refuse. The case no longer tests what it was written for, the overrides themselves.

Found in the logic bench run on this branch (`signoff sim signoff/pilotspread.toml logic -j 1 --out build/logic`, model, corner files of 616e66e): `failures = 1`, `unknown_outputs = 0`, 595 checks passed, the one failure being `overrides`.

The case stays in as a listed miss (tests/rtl/logic_misses.txt). The fix is to force a band that locks inside the window at every corner file, for example the band that the search picks at that corner, or band 6 at tt (3.000 GHz at about 1.04 V), and to keep a separate case for an override band outside the window that must end in cal_fail. Neither change was made here.

The case itself stays as written. Two cases beside it now test what it was written for: `overrides_inside_window`
forces the band whose 3.000 GHz lies nearest the middle of tune in the corner file, with trim 9, and must lock
with both overrides read back; `override_outside_window` forces the fastest band whose 3.000 GHz lies more than
50 mV above the high comparator and must end in cal_fail without lock ever rising. Both passed in the logic bench
run of 68dd4aa.
