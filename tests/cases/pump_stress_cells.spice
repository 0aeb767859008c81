* cells for the detector's stress figure: an unrelated cell first, then a small detector
.subckt other a b vss
xn a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends other

.subckt pfd ref div en up upb dn dnb wide vdd vss
* reset NAND with its inner node
xmr1p rb0 up vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
xmr1n rb0 up rn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 $ a continued line
xmr2n rn dn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ; other comment style
* a kit cell, whose devices the figure leaves to the kit
xwor up dn vss vss vdd vdd pb sky130_fd_sc_hd__nor2_1
cwrn rn vss 0.5f $ est. wire
.ends pfd
