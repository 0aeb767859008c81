* cell, extracted by Magic
.subckt cell a b c d vdd vss
X0 a b vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 c d vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 a b 2e-16
Cw1 b a 1e-16
Cw2 c d 3e-15
Cw3 a vdd 4e-16
Cw4 vss a 5e-16
Cw5 vdd vss 2f
Cw6 b c 0.5f
.ends cell
