# Pump bench cross-check under the planted bank fault

In the sign-off run of commit 0fccc4d the planted fault pump_bank_a_ratio (bank A bit 3 with the device count of
bank B) drove static_phase_error_corners to -1897 ps at tt and -1733 ps at ff, but at ss the pump bench's post
script stopped with "lo run 1: the deck's -50.21 ps and 371.221 fC against -50.78 ps and 371.240 fC from its
table". signoff counts a run that gives no value as an error, not a failure, so the fault was reported as not
caught and the run ended SIGNOFF FAIL.

## Cause

The cross-check is there to catch a post script that reads another run than the deck logged. It compared the
deck's offset, taken at the third rising edge only, with the post script's offset, the mean over the two measured
cycles. The two are the same while the detector's inputs repeat from cycle to cycle. With the pump that far out
of balance they do not, and the two differed by 0.57 ps against the 0.5 ps the check allows.

## Fix

The post script now takes the offset at the third edge from the table as well (`third_edge_offset` in
`benches/pump.py`) and compares that with the deck's, within the same 0.5 ps. The bench's figure is still the mean
over the measured cycles. Rerun after the fix with `signoff sim signoff/pilotspread.toml pump --corner ss
--samples 0` (schematic): -9.24 ps as in the sign-off run, and on a copy with the fault's patch applied -2341.72 ps,
so the row fails there as the fault means it to. At tt and ff the schematic gave +7.417 and -11.541 ps as in the sign-off run, and the faulted copy at ff -1733.12 ps. The mismatch samples and the whole sign-off were not rerun after the fix.
