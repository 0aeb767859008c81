* filter with the four loop parts under their instance names, one line continued
.subckt filter cp tune hold vset vwlo vwhi low high vdd vss
xc1 cz vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 m=32 ; C1
xr1 cp cz vss
+ sky130_fd_pr__res_high_po w=1.41 l=29.19
xc2 cp vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 m=1 $ C2
xr3 cp tune vss sky130_fd_pr__res_high_po w=1.41 l=16.16
xm1 cz hold vset vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends filter
