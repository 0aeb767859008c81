* vco bench, band runs: the circuit of benches/vco.sp with the mmd as its input load at 3 GHz
.option method=trap
.nodeset v(outp)={vdd} v(outn)={vdd}
* Newton's first steps otherwise throw the varactor gates far enough for the kit model's cosh to overflow
.nodeset v(xdut.gp0)={0.45*vdd} v(xdut.gn0)={0.45*vdd} v(xdut.gp1)={0.6*vdd} v(xdut.gn1)={0.6*vdd}
.nodeset v(xdut.gp2)={0.75*vdd} v(xdut.gn2)={0.75*vdd} v(xdut.gp3)={0.9*vdd} v(xdut.gn3)={0.9*vdd}

vsup vdd 0 {vdd}

vb0 b0_src 0 0
xbuf_b0 b0_src 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
vb1 b1_src 0 0
xbuf_b1 b1_src 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
vb2 b2_src 0 0
xbuf_b2 b2_src 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
vb3 b3_src 0 0
xbuf_b3 b3_src 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
ven en_src 0 {vdd}
xbuf_en en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

vsel0 sel0_src 0 0
xbuf_sel0 sel0_src 0 0 vdd vdd vsel0 sky130_fd_sc_hd__buf_2
vsel1 sel1_src 0 0
xbuf_sel1 sel1_src 0 0 vdd vdd vsel1 sky130_fd_sc_hd__buf_2
xbias en ivco idiv ibuf icp vsel0 vsel1 vset vwlo vwhi vdd 0 bias
xpumpdiode icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

vtune tune_src 0 0.4
rtune tune_src tune 100
xdut tune b0 b1 b2 b3 en ivco outp outn vdd 0 vco
xcoil outp outn vdd coil
ikickp 0 outp pwl(0 0 0.3n 0 0.35n 2m 0.6n 2m 0.65n 0)
ikickn outn 0 pwl(0 0 0.3n 0 0.35n 2m 0.6n 2m 0.65n 0)

cw_outp outp 0 12f
cw_outn outn 0 12f

* mmd input load, set by the deck from the mmd input circuit; its tail diode
cmmdp outp 0 30f
cmmdn outn 0 30f
rmmdp outp 0 1g
rmmdn outn 0 1g
xidiv idiv idiv 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xoutbuf outp outn en ibuf clk vdd 0 outbuf
cclk clk 0 100f
.end
