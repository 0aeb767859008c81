* outbuf: CML stage, CML-to-CMOS converter and driver for 100 fF at 3 GHz

.subckt outbuf inp inn en ibuf out vdd vss

* enable
xmeni enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* input coupling: the tank swings around vdd, so the pair is biased at 0.6 vdd through 20 kohm
xcia inp ga sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85   ; 200 fF, 40 MHz corner with 20 kohm
xcib inn gb sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xrga vb ga vss sky130_fd_pr__res_high_po w=0.35 l=19.13   ; 20 kohm
xrgb vb gb vss sky130_fd_pr__res_high_po w=0.35 l=19.13
xrvt vdd vb vss sky130_fd_pr__res_high_po w=0.35 l=79.43   ; 80 kohm
xrvb vb vbs vss sky130_fd_pr__res_high_po w=0.35 l=119.6   ; 120 kohm
xmvb vbs en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CML stage, 500 uA tail from ibuf x10, 1 kohm loads for 0.5 V a side
xmd ibuf ibuf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdoff ibuf enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt tail ibuf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1 oa ga tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2 ob gb tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrla vdd oa vss sky130_fd_pr__res_high_po w=1.41 l=3.13   ; 1 kohm
xrlb vdd ob vss sky130_fd_pr__res_high_po w=1.41 l=3.13

* converter: AC-coupled inverters held at their trip point by 50 kohm
* the ob side is a matched dummy so both CML outputs carry the same load
* lvt both ways: a standard inverter at its trip point carries only 5 uA at ss, 1.71 V, -40 C
xcca oa ia sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92   ; 100 fF
xccb ob ib sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xrfa xa ia vss sky130_fd_pr__res_high_po w=0.35 l=49.28   ; 50 kohm
xrfb xb ib vss sky130_fd_pr__res_high_po w=0.35 l=49.28
xmian xa ia vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; 54 uA (ss_cold) to 203 uA (ff) at the trip point
xmiap xa ia vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; shortest lvt pfet
xmibn xb ib vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmibp xb ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* disabled: inputs pulled low so nothing idles at its trip point
xmiaoff ia enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmiboff ib enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* driver chain, out = en and ya
* the second inverter sits at the first one's trip point, so it keeps the same devices and ratio
xm2an ya xa vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; 1.5 times the first, for the NAND's gates
xm2ap ya xa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2bn yb xb vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm2bp yb xb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnd1 za ya ns vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnd2 ns en vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnd3 za ya vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmnd4 za en vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmon out za vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; 100 fF in about 30 ps at ss
xmop out za vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; sets the duty cycle, 50.9 % at tt and 0.4 V in
* dummy load on yb, a copy of the nand input
xmdy1 vss yb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmdy2 vdd yb vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

* est. wire
cwenb enb vss 2f   ; est. wire
cwga ga vss 5f   ; est. wire
cwgb gb vss 5f   ; est. wire
cwvb vb vss 3f   ; est. wire
cwvbs vbs vss 1f   ; est. wire
cwtail tail vss 5f   ; est. wire
cwoa oa vss 10f   ; est. wire
cwob ob vss 10f   ; est. wire
cwia ia vss 2f   ; est. wire
cwib ib vss 2f   ; est. wire
cwxa xa vss 3f   ; est. wire
cwxb xb vss 3f   ; est. wire
cwya ya vss 3f   ; est. wire
cwyb yb vss 3f   ; est. wire
cwza za vss 5f   ; est. wire
cwns ns vss 2f   ; est. wire

.ends outbuf
