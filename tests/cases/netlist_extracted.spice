* The cells of bench divider
* mmd, extracted by Magic
.subckt mmd inp inn p0 p1 p2 p3 ibias div dwin vdd vss
X0 a b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
Cw0 a b 1e-16
.ends
* bias
.subckt bias en ivco idiv ibuf icp vsel0 vsel1 vset vwlo vwhi vdd vss
x1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
