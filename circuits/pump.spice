* pump: current-steering charge pump with trim, off-branch buffer and residue DAC

.subckt pump up upb dn dnb en t0 t1 t2 t3 t4 r0 r1 r2 r3 dwin iref cp vdd vss

* enable: off pulls every mirror gate to its rail
xmeip enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmein enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmeoff1 iref enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmeoff2 vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmeoff3 vbpa en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmeoff4 vdac enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit reference: 33 uA into a low-voltage cascode diode, iref is the mirror gate
xmref refs iref vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58   ; unit: 33 uA with about 0.12 V saturation, same geometry as two bank units
xmrefc iref vbnc refs vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* fixed biases, 33 uA each
xmb1 vbpa iref vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmb1p vbpa vbpa vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; PMOS unit for the buffer's sources
xmb2 vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmb2p vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; narrow diode leaves headroom for the PMOS mirror
xmb3p vbnc vbpa vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmb3 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; quarter-width diode sets the NMOS cascode gate

* trim bit gates: g<i> follows iref when t<i> is high, else vss
xmti0p tb0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmti0n tb0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtn0 g0 t0 iref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtp0 g0 tb0 iref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtz0 g0 tb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmti1p tb1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmti1n tb1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtn1 g1 t1 iref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtp1 g1 tb1 iref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtz1 g1 tb1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmti2p tb2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmti2n tb2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtn2 g2 t2 iref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtp2 g2 tb2 iref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtz2 g2 tb2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmti3p tb3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmti3n tb3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtn3 g3 t3 iref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtp3 g3 tb3 iref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtz3 g3 tb3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmti4p tb4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmti4n tb4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtn4 g4 t4 iref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtp4 g4 tb4 iref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtz4 g4 tb4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bank A: down current, code x 33 uA, two bank B devices a unit so the 2 : 1 holds
* Bank units are 16/2 rather than 8/1, four times the area for a quarter of the threshold mismatch, and
* mult = m gives each of the m devices its own mismatch, as drawn.
xmna0 na g0 vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 m=2 mult=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmna1 na g1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 m=4 mult=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmna2 na g2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 m=8 mult=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmna3 na g3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 m=16 mult=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmna4 na g4 vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 m=32 mult=32 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmnac nd vbnc na vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=31 mult=31 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; sized for 1.02 mA at code 31

* bank B: code x 16.5 uA into the PMOS diode
xmnb0 nb g0 vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmnb1 nb g1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 m=2 mult=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmnb2 nb g2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 m=4 mult=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmnb3 nb g3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 m=8 mult=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmnb4 nb g4 vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 m=16 mult=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmnbc vbp vbnc nb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=31 mult=31 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS diode and up source, 1 : 2; the DAC reference mirrors the diode, so its geometry stays
xmpd pd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 m=4 mult=4 ad=23.2 as=23.2 pd=160.58 ps=160.58   ; L = 1 for matching
xmpdc vbp vbpc pd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 m=4 mult=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmps ps vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 m=8 mult=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmpsc pu vbpc ps vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 m=8 mult=8 ad=11.6 as=11.6 pd=80.58 ps=80.58

* steering switches, off branch to the buffer
xmsu cp upb pu vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58   ; about 60 mV at 600 uA
xmsub vb up pu vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmsd cp dn nd vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58   ; lvt: at cp = vdd - 0.4 V it turns on nearer mid-swing
xmsdb vb dnb nd vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
* dummy gates: up, upb, dn and dnb each see one PMOS and one NMOS switch gate, so their delays match
xmxu vb up vb vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmxub vb upb vb vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmxd vb dn vb vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmxdb vb dnb vb vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
* Half-size dummies on the complementary line take back the gate charge that each switch puts on cp and vb.
* Without them cp dipped 20 mV as the switches turned on, and the loop settled at -33 ps with cp at 1.4 V.
xmcu cp up cp vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmcdb cp dnb cp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmcub vb upb vb vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmcd vb dn vb vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* and even out the four lines again
xmcn1 vb up vb vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmcn2 vb upb vb vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmcp1 vb dn vb vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmcp2 vb dnb vb vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Residue DAC. During dwin, four oscillator periods counted by the divider, it steers k units of
* Icp/64 into cp, so each reference cycle it sources k/16 Icp Tvco. The units mirror the up source's
* diode, so they follow the trim, and they always run: outside the window, or with their bit low,
* each unit goes into vb, and a fixed sink of 15 units takes it back out of vb.
* sources, 10 um of the up mirror a unit: the diode is 320 um for Icp/2
xmdp0 ds0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; L = 1 as the up source, for matching
xmdc0 dc0 vbpc ds0 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; cascode at the up cascode's density
xmdp1 ds1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdc1 dc1 vbpc ds1 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmdp2 ds2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdc2 dc2 vbpc ds2 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmdp3 ds3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdc3 dc3 vbpc ds3 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
* bit select: sb<i> low steers unit i into cp
xmrp0a sb0 dwin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; NAND of dwin and r<i>
xmrp0b sb0 r0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrn0a sb0 dwin sn0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrn0b sn0 r0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmri0p s0 sb0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmri0n s0 sb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrp1a sb1 dwin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrp1b sb1 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrn1a sb1 dwin sn1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrn1b sn1 r1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmri1p s1 sb1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmri1n s1 sb1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrp2a sb2 dwin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrp2b sb2 r2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrn2a sb2 dwin sn2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrn2b sn2 r2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmri2p s2 sb2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmri2n s2 sb2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrp3a sb3 dwin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrp3b sb3 r3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrn3a sb3 dwin sn3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrn3b sn3 r3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmri3p s3 sb3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmri3n s3 sb3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* steering pairs, cp and vb at the same voltage so dc<i> hardly moves
xmsr0 cp sb0 dc0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; one w = 1 pair a unit, matched to the source binary weights
xmsrb0 vb s0 dc0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsr1 cp sb1 dc1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrb1 vb s1 dc1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsr2 cp sb2 dc2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrb2 vb s2 dc2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsr3 cp sb3 dc3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrb3 vb s3 dc3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* return sink, 15 units out of vb from a one-unit diode
xmpr prs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; one unit
xmprc vdac vbpc prs vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmdd vdac vdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdk dk vdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; the buffer's sink takes what this misses
xmdkc vb vbnc dk vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* off-branch buffer: rail-to-rail folded cascode and PMOS output, in unity gain
xmtn tn iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; 33 uA tail
xmi1n f2 cp tn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmi2n f1 vb tn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmtp tp vbpa vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; 33 uA tail
xmi1p e2 cp tp vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmi2p e1 vb tp vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmf1 f1 vbpa vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmf2 f2 vbpa vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmfc1 o1 vbpc f1 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmfc2 o2 vbpc f2 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmec1 o1 vbnc e1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmec2 o2 vbnc e2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xme1 e1 o1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xme2 e2 o1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmo vb o2 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58   ; sources the DAC's off current, up to 1 mA
xmos vb iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 m=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcc o2 ccr sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
xrz ccr vb vss sky130_fd_pr__res_high_po w=1.41 l=2.5   ; nulling zero near 1/gm of the output device
xcdec vb vss sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62   ; holds vb through the steering steps

* est. wire
cwenb enb vss 2f
cwrefs refs vss 1f
cwvbpa vbpa vss 5f
cwvbpc vbpc vss 8f
cwvbnc vbnc vss 8f
cwtb0 tb0 vss 1f
cwtb1 tb1 vss 1f
cwtb2 tb2 vss 1f
cwtb3 tb3 vss 1f
cwtb4 tb4 vss 1f
cwg0 g0 vss 4f
cwg1 g1 vss 4f
cwg2 g2 vss 4f
cwg3 g3 vss 4f
cwg4 g4 vss 4f
cwna na vss 10f
cwnd nd vss 5f
cwnb nb vss 8f
cwvbp vbp vss 10f
cwpd pd vss 5f
cwps ps vss 10f
cwpu pu vss 5f
cwvb vb vss 10f
cwprs prs vss 1f
cwvdac vdac vss 3f
cwds0 ds0 vss 1f
cwdc0 dc0 vss 1f
cwsb0 sb0 vss 1f
cwsn0 sn0 vss 0.5f
cws0 s0 vss 1f
cwds1 ds1 vss 2f
cwdc1 dc1 vss 2f
cwsb1 sb1 vss 1f
cwsn1 sn1 vss 0.5f
cws1 s1 vss 1f
cwds2 ds2 vss 3f
cwdc2 dc2 vss 3f
cwsb2 sb2 vss 1f
cwsn2 sn2 vss 0.5f
cws2 s2 vss 1f
cwds3 ds3 vss 4f
cwdc3 dc3 vss 4f
cwsb3 sb3 vss 1f
cwsn3 sn3 vss 0.5f
cws3 s3 vss 1f
cwdk dk vss 3f
cwtn tn vss 1f
cwtp tp vss 1f
cwf1 f1 vss 2f
cwf2 f2 vss 2f
cwe1 e1 vss 2f
cwe2 e2 vss 2f
cwo1 o1 vss 2f
cwo2 o2 vss 3f
cwccr ccr vss 1f

.ends pump
