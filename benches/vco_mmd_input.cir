* vco bench, mmd input: the cell alone, inputs at vdd with 1 V differential AC, p = 0000
vsup vdd 0 {vdd}
vinp inp 0 dc {vdd} ac 0.5
vinn inn 0 dc {vdd} ac 0.5 180
iidiv vdd idiv 50u
vp0 p0_src 0 0
xbuf_p0 p0_src 0 0 vdd vdd p0 sky130_fd_sc_hd__buf_2
vp1 p1_src 0 0
xbuf_p1 p1_src 0 0 vdd vdd p1 sky130_fd_sc_hd__buf_2
vp2 p2_src 0 0
xbuf_p2 p2_src 0 0 vdd vdd p2 sky130_fd_sc_hd__buf_2
vp3 p3_src 0 0
xbuf_p3 p3_src 0 0 vdd vdd p3 sky130_fd_sc_hd__buf_2
xmmd inp inn p0 p1 p2 p3 idiv div dwin vdd 0 mmd
xdivload div 0 0 vdd vdd div_load sky130_fd_sc_hd__buf_2
.end
