* pfd: tri-state phase-frequency detector with a short reset and wide-pulse flag

.subckt pfd ref div en up upb dn dnb wide vdd vss

* reference flip-flop, dynamic with D tied high
xmu1 pcu ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; precharge while the clock is low
xmu2 n1u rst pcu vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Up's reset discharge is narrower than dn's (4 against 6 um), so up resets a few ps later and makes up for
* the net charge that the pump switches sink. 4 um centres the offset over the control range.
xmu3 n1u rst vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; reset discharge, must beat the precharge
xmu4 n2u n1u vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58   ; restores n2 within the reset loop
xmu5 n2u n1u bu vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmu6 bu ref vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; evaluate on the rising edge
* keeper: n2u floats low for whole cycles during acquisition
xmuk1 n2u x1u vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; weak, overdriven by m4 and m5-m6
xmuk2 n2u x1u vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* up and upb drivers, TG matches the extra inverter
xmui1p x1u n2u vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmui1n x1u n2u vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmui2p x3u x1u vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmui2n x3u x1u vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmui3p up x3u vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; drives the pump switch gates, about 150 fF, to the rail within the short overlap at ff
xmui3n up x3u vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmutn x2u vdd x1u vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmutp x2u vss x1u vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmuibp upb x2u vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmuibn upb x2u vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* divider flip-flop, dynamic with D tied high
xmd1 pcd div vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; precharge while the clock is low
xmd2 n1d rst pcd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd3 n1d rst vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; reset discharge, must beat the precharge
xmd4 n2d n1d vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmd5 n2d n1d bd vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmd6 bd div vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; evaluate on the rising edge
* keeper: n2d floats low for whole cycles during acquisition
xmdk1 n2d x1d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; weak, overdriven by m4 and m5-m6
xmdk2 n2d x1d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* dn and dnb drivers, TG matches the extra inverter
xmdi1p x1d n2d vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmdi1n x1d n2d vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmdi2p x3d x1d vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdi2n x3d x1d vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmdi3p dn x3d vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; drives the pump switch gates, about 150 fF, to the rail within the short overlap at ff
xmdi3n dn x3d vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdtn x2d vdd x1d vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmdtp x2d vss x1d vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdibp dnb x2d vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmdibn dnb x2d vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Reset: up and dn both high, or en low, taken early from x1. There is no delay chain: the loop through
* both NANDs, n1, n2 and x1 alone keeps both pump switches on for 150 to 200 ps at tt and at most 300 ps
* at any corner, long enough for the switch gates to reach the rails at every corner.
xmr1p rb0 x1u vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr2p rb0 x1d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr1n rb0 x1u rn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr2n rn x1d vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr3p rst rb0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmr4p rst en vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmr3n rst rb0 rm vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmr4n rm en vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* wide: up or dn still high 1 ns after it rose sets a latch, sampled and cleared each reference cycle
xwor up dn vss vss vdd vdd pb sky130_fd_sc_hd__nor2_1
* Three dlygate4sd2 stand in for each dlygate4sd3 (375 ps at tt), whose 0.42/0.5 um hvt PMOS bin
* fails the model's parameter check at ss and 125 C.
xwd1a pb vss vss vdd vdd pbd1a sky130_fd_sc_hd__dlygate4sd2_1
xwd1b pbd1a vss vss vdd vdd pbd1b sky130_fd_sc_hd__dlygate4sd2_1
xwd1c pbd1b vss vss vdd vdd pbd1 sky130_fd_sc_hd__dlygate4sd2_1
xwd2a pbd1 vss vss vdd vdd pbd2a sky130_fd_sc_hd__dlygate4sd2_1
xwd2b pbd2a vss vss vdd vdd pbd2b sky130_fd_sc_hd__dlygate4sd2_1
xwd2c pbd2b vss vss vdd vdd pbd2 sky130_fd_sc_hd__dlygate4sd2_1
xwd3 pbd2 vss vss vdd vdd pbd sky130_fd_sc_hd__dlygate4sd1_1
xwset pb pbd vss vss vdd vdd sb sky130_fd_sc_hd__or2_1
* set-dominant latch, so a pulse that spans the clear still sets it
xwl1 q clrb vss vss vdd vdd lm sky130_fd_sc_hd__nand2_1
xwl2 sb lm vss vss vdd vdd q sky130_fd_sc_hd__nand2_1
* clear pulse starts after the sampling edge to keep the flop's hold
* ref reaches the flag logic through its own inverter; div gets the same inverter so both inputs load alike
xmrinp refn ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrinn refn ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdinp divn div vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; dummy
xmdinn divn div vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmrin2p refi refn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrin2n refi refn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwc1 refi vss vss vdd vdd rf1 sky130_fd_sc_hd__buf_1
xwc2 rf1 vss vss vdd vdd rf2 sky130_fd_sc_hd__dlygate4sd1_1
xwc3 rf2 vss vss vdd vdd rf4 sky130_fd_sc_hd__inv_1
xwc5 rf1 rf4 vss vss vdd vdd clrb sky130_fd_sc_hd__nand2_1
xwff refi q en vss vss vdd vdd wide sky130_fd_sc_hd__dfrtp_1

* est. wire
cwn1u n1u vss 1f
cwn2u n2u vss 1.5f
cwpcu pcu vss 0.5f
cwbu bu vss 0.5f
cwx1u x1u vss 1.5f
cwx2u x2u vss 1f
cwx3u x3u vss 2f
cwn1d n1d vss 1f
cwn2d n2d vss 1.5f
cwpcd pcd vss 0.5f
cwbd bd vss 0.5f
cwx1d x1d vss 1.5f
cwx2d x2d vss 1f
cwx3d x3d vss 2f
cwrb0 rb0 vss 1f
cwrn rn vss 0.5f
cwrst rst vss 3f
cwrm rm vss 0.5f
cwpb pb vss 2f
cwpbd1a pbd1a vss 1f
cwpbd1b pbd1b vss 1f
cwpbd1 pbd1 vss 1f
cwpbd2a pbd2a vss 1f
cwpbd2b pbd2b vss 1f
cwpbd2 pbd2 vss 1f
cwpbd pbd vss 1f
cwsb sb vss 1f
cwlm lm vss 1f
cwq q vss 1f
cwrefn refn vss 1f
cwdivn divn vss 1f
cwrefi refi vss 2f
cwrf1 rf1 vss 2f
cwrf2 rf2 vss 1f
cwrf4 rf4 vss 1f
cwclrb clrb vss 1f

.ends pfd
