* bias: constant-gm core, pump reference, vset ladder and buffer

.subckt bias en ivco idiv ibuf icp vsel0 vsel1 vset vwlo vwhi vdd vss

* enable
xen en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1
xmoffg pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffc pcas en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffp pcp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffn ng enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* beta-multiplier core, 10 uA a branch
* PMOS unit 8/2 carries 10 uA, cascode unit 8/0.5
xmn1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 pg ng rs vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; K = 4
xrs rs vss vss sky130_fd_pr__res_high_po w=1.41 l=35.7   ; 8.5 kohm sets 10 uA
xmp1 pc1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpc1 ng pcas pc1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp2 pc2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpc2 pg pcas pc2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascode gate, quarter-size diode leaves about 0.35 V across the mirror devices
xmcb pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcs pcas ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up: st stays high until the core sinks current, and pulls the PMOS gates down
xmsp st enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; about 1 uA pull-up
xmsd st ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmse st enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmst1 pg st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmst2 pcas st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* oscillator, divider and buffer currents
xmov ov pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=10 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 100 uA
xmovc ivco pcas ov vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmod od pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=5 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 50 uA
xmodc idiv pcas od vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmob ob pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=5 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 50 uA
xmobc ibuf pcas ob vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ladder, 180 kohm in units of 3 kohm, 10 uA
* The window comparators switch at 0.35 and 2/3 of vdd, inside the band where the oscillator's gain
* stays within about 70 % of its vset secant at every corner; the high one shares the vset tap.
xmlh lt enb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; 0.1 % of the ladder
xrl5 lt vwhi vss sky130_fd_pr__res_high_po w=0.35 l=59.32   ; 20 units
xrl4 vwhi t50 vss sky130_fd_pr__res_high_po w=0.35 l=29.18  ; 10 units
xrl3 t50 vwlo vss sky130_fd_pr__res_high_po w=0.35 l=26.17  ; 9 units
xrl2 vwlo t33 vss sky130_fd_pr__res_high_po w=0.35 l=2.05   ; 1 unit
xrl1 t33 vss vss sky130_fd_pr__res_high_po w=0.35 l=59.32   ; 20 units
* t50 is also the pump reference: 1 pF takes the mux switching charge, so icp holds when the code changes
xct50 t50 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* pump reference: 0.5 vdd forced across Rref, so Icp = 3 x 0.5 vdd / Rref
xmit it ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; 5 uA, low gm for loop stability
xmi1 ia x it vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi2 pcp t50 it vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmia ia ia vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmib pcp ia vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccp pcp vdd sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 m=2   ; 3 pF, dominant pole of the reference loop
xmr pr pcp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 11 uA
xmrc x pcas pr vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrref x vss vss sky130_fd_pr__res_high_po w=0.35 l=81.24   ; 81.8 kohm
xmoi oi pcp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=3 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 33 uA
xmoic icp pcas oi vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=3 ad=2.32 as=2.32 pd=16.58 ps=16.58

* vset select: 00 and 11 give 0.50, 01 gives 0.33, 10 gives 0.67 vdd
xis0 vsel0 vss vss vdd vdd s0b sky130_fd_sc_hd__inv_1
xis1 vsel1 vss vss vdd vdd s1b sky130_fd_sc_hd__inv_1
xd33 vsel1 s0b vss vss vdd vdd sel33 sky130_fd_sc_hd__nor2_1
xd67 s1b vsel0 vss vss vdd vdd sel67 sky130_fd_sc_hd__nor2_1
xd50 sel33 sel67 vss vss vdd vdd sel50 sky130_fd_sc_hd__nor2_1
xi33 sel33 vss vss vdd vdd sel33b sky130_fd_sc_hd__inv_1
xi67 sel67 vss vss vdd vdd sel67b sky130_fd_sc_hd__inv_1
xi50 sel50 vss vss vdd vdd sel50b sky130_fd_sc_hd__inv_1
xmg33n t33 sel33 vin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg33p t33 sel33b vin vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmg50n t50 sel50 vin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg50p t50 sel50b vin vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmg67n vwhi sel67 vin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg67p vwhi sel67b vin vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vset buffer: symmetrical OTA in unity gain, output mirrors x16 for 160 uA of slew into the 48 pF
* lvt input pair because vset reaches 0.33 x 1.71 V at ss
xmbt bt ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 10 uA
xmb1 ba vin bt vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; weak inversion for gm
xmb2 bb vset bt vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* PMOS mirrors: lvt, because a standard PMOS diode drops 1.24 V at ss and -40 C and leaves the pair
* no drain headroom with vset at 0.67 vdd (0.70 V for the lvt device)
* Every mirror is cascoded, with the diode gate taken from the cascode drain, so the output sees
* the same drain voltages as its reference at any vset.
xmba bap ba vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbac ba pcb bap vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbb bbp bb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbbc bb pcb bbp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbm bmp bb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbmc bc pcb bmp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbop vop ba vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbopc vset pcb vop vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS cascode gate one lvt diode drop and 0.25 to 0.45 V below vdd, which leaves 0.2 to 0.3 V
* across xmba and xmbop
xmpb pcr pcr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrpb pcr pcb vss sky130_fd_pr__res_high_po w=0.35 l=70   ; about 70 kohm
xmnb pcb ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; 5 uA

* NMOS mirrors cascoded from the 0.5 vdd tap, which leaves 0.11 to 0.25 V across xmbc and xmbon
xmbc bcn bc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbcc bc t50 bcn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbon von bc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbonc vset t50 von vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 12 pF keeps the unity-gain frequency below the mirror and cascode poles with hold low
xcset vset vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 m=8
xmsoff vset enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* est. wire
cwenb enb vss 5f   ; est. wire
cwng ng vss 10f   ; est. wire, to every NMOS mirror
cwpg pg vss 20f   ; est. wire, to every PMOS mirror
cwpcas pcas vss 20f   ; est. wire
cwrs rs vss 2f   ; est. wire
cwpc1 pc1 vss 1f   ; est. wire
cwpc2 pc2 vss 1f   ; est. wire
cwst st vss 2f   ; est. wire
cwov ov vss 2f   ; est. wire
cwod od vss 2f   ; est. wire
cwob ob vss 2f   ; est. wire
cwlt lt vss 2f   ; est. wire
cwvwhi vwhi vss 3f   ; est. wire
cwt50 t50 vss 5f   ; est. wire
cwt33 t33 vss 3f   ; est. wire
cwit it vss 1f   ; est. wire
cwia ia vss 1f   ; est. wire
cwpcp pcp vss 10f   ; est. wire
cwpr pr vss 1f   ; est. wire
cwx x vss 3f   ; est. wire
cwoi oi vss 2f   ; est. wire
cws0b s0b vss 1f   ; est. wire
cws1b s1b vss 1f   ; est. wire
cwsel33 sel33 vss 2f   ; est. wire
cwsel67 sel67 vss 2f   ; est. wire
cwsel50 sel50 vss 2f   ; est. wire
cwsel33b sel33b vss 1f   ; est. wire
cwsel67b sel67b vss 1f   ; est. wire
cwsel50b sel50b vss 1f   ; est. wire
cwvin vin vss 3f   ; est. wire
cwbt bt vss 1f   ; est. wire
cwba ba vss 3f   ; est. wire
cwbb bb vss 1f   ; est. wire
cwbc bc vss 3f   ; est. wire
cwbcn bcn vss 1f   ; est. wire
cwvon von vss 3f   ; est. wire
cwvop vop vss 3f   ; est. wire
cwbap bap vss 1f   ; est. wire
cwbbp bbp vss 1f   ; est. wire
cwbmp bmp vss 1f   ; est. wire
cwpcb pcb vss 5f   ; est. wire, to four cascode gates
cwpcr pcr vss 1f   ; est. wire

.ends bias
