* filter: third-order loop filter, hold switch and tune window comparators

.subckt filter cp tune hold vset vwlo vwhi low high vdd vss

* loop filter
* MIM unit 27.24 um square = 1.50 pF at 2 fF/um2, so C1 is 32 units and C2 one
xc1 cz vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 m=32         ; C1 48 pF
xr1 cp cz vss sky130_fd_pr__res_high_po w=1.41 l=29.19             ; R1 7.0 kohm, wide for matching
xc2 cp vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 m=1          ; C2 1.5 pF = C1/32
xr3 cp tune vss sky130_fd_pr__res_high_po w=1.41 l=16.16           ; R3 4.0 kohm, pole near 80 MHz with 0.5 pF tune port

* hold switch, both capacitor nodes to vset
xmhi holdb hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmhip holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The cz switch carries C1, so it is wide: about 150 ohm anywhere from 0.4 to 1.4 V, 7 ns with 48 pF.
* lvt NMOS keeps it on near 1.2 V, where the PMOS alone is weak. The cp switch only meets C2.
xmsn1 cp hold vset vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsp1 cp holdb vset vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmsn2 cz hold vset vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsp2 cz holdb vset vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* comparator bias, about 5 uA from vdd across res_high_po
xrb vdd nb vss sky130_fd_pr__res_high_po w=0.35 l=250.3           ; 250 kohm
xmb1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb2 pb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb3 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* low: PMOS input because vwlo sits at 0.45 V
* input pair 1/0.5 keeps the load on tune near 3 fF
xmlt sl pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml1 dl tune sl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml2 ol1 vwlo sl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml3 dl dl vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml4 ol1 dl vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml5 ol2 ol1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml6 ol2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml7 ol3 ol2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xml8 ol3 ol2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xml9 low ol3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xml10 low ol3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* high: NMOS input because vwhi sits at 1.35 V
xmht sh nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmh1 dh tune sh vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmh2 oh1 vwhi sh vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmh3 dh dh vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmh4 oh1 dh vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmh5 oh2 oh1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmh6 oh2 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmh7 oh3 oh2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmh8 oh3 oh2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmh9 oh4 oh3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmh10 oh4 oh3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmh11 high oh4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmh12 high oh4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* est. wire
cwcz cz vss 20f   ; est. wire, across the C1 array
cwhb holdb vss 10f   ; est. wire, to four switch gates
cwnb nb vss 2f   ; est. wire
cwpb pb vss 2f   ; est. wire
cwsl sl vss 1f   ; est. wire
cwdl dl vss 1f   ; est. wire
cwol1 ol1 vss 1f   ; est. wire
cwol2 ol2 vss 1f   ; est. wire
cwol3 ol3 vss 1f   ; est. wire
cwsh sh vss 1f   ; est. wire
cwdh dh vss 1f   ; est. wire
cwoh1 oh1 vss 1f   ; est. wire
cwoh2 oh2 vss 1f   ; est. wire
cwoh3 oh3 vss 1f   ; est. wire
cwoh4 oh4 vss 1f   ; est. wire

.ends filter
