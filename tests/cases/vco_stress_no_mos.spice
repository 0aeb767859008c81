* an oscillator cell that lost its devices
.subckt vco tune b0 en ibias outp outn vdd vss
xcb0p outp sp0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends vco
