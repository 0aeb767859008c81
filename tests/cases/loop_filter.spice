* two cells, only the second is asked for
.subckt other a b vss
xc a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends other

.subckt filter cp tune hold vset vwlo vwhi low high vdd vss
xc1 cz vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 m=32 ; C1
xr1 cp cz vss sky130_fd_pr__res_high_po w=1.41 l=29.19
xc2 cp vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 m=1 $ C2
xc3 mid
+ vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xm1 cz hold vset vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends filter
