.subckt bias en ivco idiv ibuf icp vsel0 vsel1 vset vwlo vwhi vdd vss
xdiode ivco ivco vss vss sky130_fd_pr__nfet_01v8 w=9 l=9
.ends bias
.subckt vco tune b0 b1 b2 b3 en ibias outp outn vdd vss
xpass ibias en ngate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 m=2
.ends vco
