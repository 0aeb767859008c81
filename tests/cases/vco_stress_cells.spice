* cells for the stress figure: an unrelated cell first, then a small oscillator
.subckt other a b vss
xn a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends other

.subckt vco tune b0 en ibias outp outn vdd vss
* pair
xm1 outp outn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+ m=12 $ a continued line
xm2 outn outp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=12 ; other comment style
xtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 m=64
xsw0 sp0 b0 sn0 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15
xbi0p bb0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xcb0p outp sp0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xrs0p sp0 bb0 vss sky130_fd_pr__res_high_po w=0.35 l=20
xvar0p gp0 tune vss sky130_fd_pr__cap_var_lvt w=4.35 l=0.5 m=6
ctail tail vss 20f $ est. wire
.ends vco
