* LC oscillator core: cross-coupled NMOS pair, varactor groups, 4-bit MIM band bank
.subckt vco tune b0 b1 b2 b3 en ibias outp outn vdd vss

* enable
xeninvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic inverter, minimum speed
xeninvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpass ibias en ngate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes the diode voltage to the tail gate
xoff ngate enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the tail off while en is low
cenb enb vss 2f $ est. wire

* tail mirror, 100 uA in, 35 x out
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ 100 uA at about 0.2 V overdrive
xtail tail ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=70 $ 35 x the diode gives 3.5 mA for 0.4 V of swing in band 15 at ff_hot; short L keeps the gate quick to charge
cngate ngate vss 10f $ est. wire
ctail tail vss 20f $ est. wire

* cross-coupled pair
xm1 outp outn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12 $ gm near 3 x the tank loss at band 15, ss
xm2 outn outp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12
coutp outp vss 15f $ est. wire
coutn outn vss 15f $ est. wire

* fixed tank capacitance
xcfix outp outn sky130_fd_pr__cap_mim_m3_1 w=21.7 l=21.7 $ about 0.97 pF across the tank, puts band 0 above 3.055 GHz at ff_hot

* varactor bias ladder, taps at 0.9, 0.75, 0.6 and 0.45 of vdd
* The taps carry every gate's charge after a tune step, so the ladder is kept at 10 kohm
* to settle that in about 8 ns, well above the loop bandwidth.
xlad0 vdd vb3 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm, the ladder draws 180 uA
xlad1 vb3 vb2 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ 1.5 kohm
xlad2 vb2 vb1 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ 1.5 kohm
xlad3 vb1 vb0 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ 1.5 kohm
xlad4 vb0 vss vss sky130_fd_pr__res_high_po w=1.41 l=18.3 $ 4.5 kohm
cvb0 vb0 vss 5f $ est. wire
cvb1 vb1 vss 5f $ est. wire
cvb2 vb2 vss 5f $ est. wire
cvb3 vb3 vss 5f $ est. wire

* varactor group 0 (bias vb0); groups 1 to 3 repeat it on their own taps
xcc0p outp gp0 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1 $ 360 fF, 3 x the varactor maximum
xcc0n outn gn0 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xvar0p gp0 tune vss sky130_fd_pr__cap_var_lvt w=4.35 l=0.5 m=6 $ 22 to 115 fF, short fingers keep the gate resistance low
xvar0n gn0 tune vss sky130_fd_pr__cap_var_lvt w=4.35 l=0.5 m=6
xrb0p gp0 vb0 vss sky130_fd_pr__res_high_po w=0.35 l=8 $ 8 kohm, tank loss stays far below the coil's
xrb0n gn0 vb0 vss sky130_fd_pr__res_high_po w=0.35 l=8
cgp0 gp0 vss 3f $ est. wire
cgn0 gn0 vss 3f $ est. wire

xcc1p outp gp1 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xcc1n outn gn1 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xvar1p gp1 tune vss sky130_fd_pr__cap_var_lvt w=4.35 l=0.5 m=6
xvar1n gn1 tune vss sky130_fd_pr__cap_var_lvt w=4.35 l=0.5 m=6
xrb1p gp1 vb1 vss sky130_fd_pr__res_high_po w=0.35 l=8
xrb1n gn1 vb1 vss sky130_fd_pr__res_high_po w=0.35 l=8
cgp1 gp1 vss 3f $ est. wire
cgn1 gn1 vss 3f $ est. wire

xcc2p outp gp2 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xcc2n outn gn2 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xvar2p gp2 tune vss sky130_fd_pr__cap_var_lvt w=4.35 l=0.5 m=6
xvar2n gn2 tune vss sky130_fd_pr__cap_var_lvt w=4.35 l=0.5 m=6
xrb2p gp2 vb2 vss sky130_fd_pr__res_high_po w=0.35 l=8
xrb2n gn2 vb2 vss sky130_fd_pr__res_high_po w=0.35 l=8
cgp2 gp2 vss 3f $ est. wire
cgn2 gn2 vss 3f $ est. wire

xcc3p outp gp3 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xcc3n outn gn3 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xvar3p gp3 tune vss sky130_fd_pr__cap_var_lvt w=4.35 l=0.5 m=6
xvar3n gn3 tune vss sky130_fd_pr__cap_var_lvt w=4.35 l=0.5 m=6
xrb3p gp3 vb3 vss sky130_fd_pr__res_high_po w=0.35 l=8
xrb3n gn3 vb3 vss sky130_fd_pr__res_high_po w=0.35 l=8
cgp3 gp3 vss 3f $ est. wire
cgn3 gn3 vss 3f $ est. wire
ctune tune vss 10f $ est. wire

* band bank, bit k switches 2^k units of 57 fF on each side
* An off bank's plates follow about 85 % of the tank swing. They are biased near 0.44 vdd, not at vdd,
* so that the switch gate stays within 1.95 V of the plates and the junctions stay reverse biased.
* The bias has its own divider: tied to the varactor ladder, the first Newton steps of the operating
* point threw the varactor gates far enough for the kit model's cosh to overflow.
xpr1 vdd pbias vss sky130_fd_pr__res_high_po w=0.35 l=50 $ about 50 kohm, 20 uA through the divider
xpr2 pbias vss vss sky130_fd_pr__res_high_po w=0.35 l=40 $ about 40 kohm
cpbias pbias vss 3f $ est. wire

xbi0p bb0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit inverter drives only the plate bias gates
xbi0n bb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpb0 pbias bb0 pb0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ off: plates to pbias, carries only junction leakage
xpd0 pb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ on: plates to vss so the switch is fully on
xcb0p outp sp0 sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25 m=1 $ unit 57 fF, about 27 MHz a step at tt
xcb0n outn sn0 sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25 m=1
xsw0 sp0 b0 sn0 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=1 $ 32 ohm on, Q of 60 with the unit
xrs0p sp0 pb0 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kohm, keeps the plate bias off the tank
xrs0n sn0 pb0 vss sky130_fd_pr__res_high_po w=0.35 l=20
csp0 sp0 vss 2f $ est. wire
csn0 sn0 vss 2f $ est. wire
cbb0 bb0 vss 2f $ est. wire
cpb0 pb0 vss 2f $ est. wire

xbi1p bb1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbi1n bb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpb1 pbias bb1 pb1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpd1 pb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcb1p outp sp1 sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25 m=2
xcb1n outn sn1 sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25 m=2
xsw1 sp1 b1 sn1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=2
xrs1p sp1 pb1 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrs1n sn1 pb1 vss sky130_fd_pr__res_high_po w=0.35 l=20
csp1 sp1 vss 3f $ est. wire
csn1 sn1 vss 3f $ est. wire
cbb1 bb1 vss 2f $ est. wire
cpb1 pb1 vss 2f $ est. wire

xbi2p bb2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbi2n bb2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpb2 pbias bb2 pb2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpd2 pb2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcb2p outp sp2 sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25 m=4
xcb2n outn sn2 sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25 m=4
xsw2 sp2 b2 sn2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=4
xrs2p sp2 pb2 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrs2n sn2 pb2 vss sky130_fd_pr__res_high_po w=0.35 l=20
csp2 sp2 vss 4f $ est. wire
csn2 sn2 vss 4f $ est. wire
cbb2 bb2 vss 2f $ est. wire
cpb2 pb2 vss 2f $ est. wire

xbi3p bb3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbi3n bb3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpb3 pbias bb3 pb3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpd3 pb3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcb3p outp sp3 sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25 m=8
xcb3n outn sn3 sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25 m=8
xsw3 sp3 b3 sn3 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=8
xrs3p sp3 pb3 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrs3n sn3 pb3 vss sky130_fd_pr__res_high_po w=0.35 l=20
csp3 sp3 vss 6f $ est. wire
csn3 sn3 vss 6f $ est. wire
cbb3 bb3 vss 2f $ est. wire
cpb3 pb3 vss 2f $ est. wire
.ends vco
