* divider bench: mmd counting 16 and 29, 30 at 3.5 GHz, or over the input frequencies with sweep=1

* The sign-off runs 3.5 GHz alone, the row's limit and above the oscillator's top at every corner.
* make divider-sweep sets sweep=1 for 3.0, 3.5, 4.0 and 5.0 GHz and the dwin figures at 3.0 GHz.
.param fin=3e9 sweep=0
.csparam sweep={sweep}
.option method=trap klu

* supplies: each divider has its own, measured
vdd vdd 0 {vdd}
vdiv_a vdd_a 0 {vdd}
vdiv_b vdd_b 0 {vdd}

* oscillator stand-in: 0.4 V a side around vdd, through about the tank's resistance to each divider
vsp sp 0 sin({vdd} 0.4 {fin} 0 0 0)
vsn sn 0 sin({vdd} 0.4 {fin} 0 0 180)
rsp_a sp inp_a 200
rsn_a sn inn_a 200
rsp_b sp inp_b 200
rsn_b sn inn_b 200

* static levels
vhigh high_src 0 {vdd}
xhigh high_src 0 0 vdd vdd hi sky130_fd_sc_hd__buf_2
xlow 0 0 0 vdd vdd lo sky130_fd_sc_hd__buf_2

* case a: p = 0000, N = 16
xbias_a hi ivco_a idiv_a ibuf_a icp_a lo lo vset_a vwlo_a vwhi_a vdd 0 bias
xdut_a inp_a inn_a p0_a p1_a p2_a p3_a idiv_a div_a dwin_a vdd_a 0 mmd
xp0_a lo 0 0 vdd vdd p0_a sky130_fd_sc_hd__buf_2
xp1_a lo 0 0 vdd vdd p1_a sky130_fd_sc_hd__buf_2
xp2_a lo 0 0 vdd vdd p2_a sky130_fd_sc_hd__buf_2
xp3_a lo 0 0 vdd vdd p3_a sky130_fd_sc_hd__buf_2

* case b: a toggle on the falling edge of div sets p0 = q, p1 = not q, p2 = p3 = 1, so N = 29, 30, 29, ...
xbias_b hi ivco_b idiv_b ibuf_b icp_b lo lo vset_b vwlo_b vwhi_b vdd 0 bias
xdut_b inp_b inn_b p0_b p1_b p2_b p3_b idiv_b div_b dwin_b vdd_b 0 mmd
xtoggle_b divb_b qn_b 0 0 vdd vdd q_b qn_b sky130_fd_sc_hd__dfxbp_1
xp0_b q_b 0 0 vdd vdd p0_b sky130_fd_sc_hd__buf_2
xp1_b qn_b 0 0 vdd vdd p1_b sky130_fd_sc_hd__buf_2
xp2_b hi 0 0 vdd vdd p2_b sky130_fd_sc_hd__buf_2
xp3_b hi 0 0 vdd vdd p3_b sky130_fd_sc_hd__buf_2

* loads of each case as in the loop
* bias outputs: the oscillator tail, output buffer and pump reference diodes, and the wires
xivco_a ivco_a ivco_a 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xibuf_a ibuf_a ibuf_a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xicp_a icp_a icp_a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xivco_b ivco_b ivco_b 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xibuf_b ibuf_b ibuf_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xicp_b icp_b icp_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_ivco_a ivco_a 0 20f
cw_idiv_a idiv_a 0 20f
cw_ibuf_a ibuf_a 0 20f
cw_icp_a icp_a 0 20f
cw_vset_a vset_a 0 15f
cw_vwlo_a vwlo_a 0 15f
cw_vwhi_a vwhi_a 0 15f
cw_ivco_b ivco_b 0 20f
cw_idiv_b idiv_b 0 20f
cw_ibuf_b ibuf_b 0 20f
cw_icp_b icp_b 0 20f
cw_vset_b vset_b 0 15f
cw_vwlo_b vwlo_b 0 15f
cw_vwhi_b vwhi_b 0 15f
* div: the pfd's flip-flop and the modulator's clock inverter
xpfd_a div_a hi 0 0 vdd vdd pfdq_a sky130_fd_sc_hd__dfxtp_1
xmodclk_a div_a 0 0 vdd vdd divb_a sky130_fd_sc_hd__clkinv_1
cw_div_a div_a 0 15f
xpfd_b div_b hi 0 0 vdd vdd pfdq_b sky130_fd_sc_hd__dfxtp_1
xmodclk_b div_b 0 0 vdd vdd divb_b sky130_fd_sc_hd__clkinv_1
cw_div_b div_b 0 15f
* dwin: the residue DAC's four NAND inputs, about two inv_2 gates
xdwload1_a dwin_a 0 0 vdd vdd dwx1_a sky130_fd_sc_hd__inv_2
xdwload2_a dwin_a 0 0 vdd vdd dwx2_a sky130_fd_sc_hd__inv_2
cw_dwin_a dwin_a 0 15f
xdwload1_b dwin_b 0 0 vdd vdd dwx1_b sky130_fd_sc_hd__inv_2
xdwload2_b dwin_b 0 0 vdd vdd dwx2_b sky130_fd_sc_hd__inv_2
cw_dwin_b dwin_b 0 15f
* p wires
cw_p0_a p0_a 0 5f
cw_p1_a p1_a 0 5f
cw_p2_a p2_a 0 5f
cw_p3_a p3_a 0 5f
cw_p0_b p0_b 0 5f
cw_p1_b p1_b 0 5f
cw_p2_b p2_b 0 5f
cw_p3_b p3_b 0 5f

* Each divider starts in the held state of every deck with a divider (DIVIDER_START of
* benches/measure.py, which a unit test holds this copy to). With the bias cell's cascodes the
* latches found no operating point of their own at ss and -40 C.
.ic v(xdut_a.a1_x)=0 v(xdut_a.a1_y)={vdd} v(xdut_a.a1)={vdd}
.ic v(xdut_a.b1_x)=0 v(xdut_a.b1_y)={vdd} v(xdut_a.b1n)={vdd}
.ic v(xdut_a.m1_x)={vdd} v(xdut_a.m1_y)={vdd} v(xdut_a.m1n)={vdd}
.ic v(xdut_a.a2_x)=0 v(xdut_a.a2_y)={vdd} v(xdut_a.a2)=0
.ic v(xdut_a.b2_x)={vdd} v(xdut_a.b2_y)=0 v(xdut_a.b2n)={vdd}
.ic v(xdut_a.m2_x)={vdd} v(xdut_a.m2_y)=0 v(xdut_a.m2n)={vdd}
.ic v(xdut_a.a3_x)=0 v(xdut_a.a3_y)={vdd} v(xdut_a.a3)=0
.ic v(xdut_a.b3_x)={vdd} v(xdut_a.b3_y)=0 v(xdut_a.b3n)={vdd}
.ic v(xdut_a.m3_x)={vdd} v(xdut_a.m3_y)=0 v(xdut_a.m3n)={vdd}
.ic v(xdut_a.wd_x)={vdd} v(xdut_a.wd_y)=0 v(xdut_a.wd)={vdd}
.ic v(xdut_a.wo_x)=0 v(xdut_a.wo_y)={vdd} v(xdut_a.wo)=0
.ic v(xdut_b.a1_x)=0 v(xdut_b.a1_y)={vdd} v(xdut_b.a1)={vdd}
.ic v(xdut_b.b1_x)=0 v(xdut_b.b1_y)={vdd} v(xdut_b.b1n)={vdd}
.ic v(xdut_b.m1_x)={vdd} v(xdut_b.m1_y)={vdd} v(xdut_b.m1n)={vdd}
.ic v(xdut_b.a2_x)=0 v(xdut_b.a2_y)={vdd} v(xdut_b.a2)=0
.ic v(xdut_b.b2_x)={vdd} v(xdut_b.b2_y)=0 v(xdut_b.b2n)={vdd}
.ic v(xdut_b.m2_x)={vdd} v(xdut_b.m2_y)=0 v(xdut_b.m2n)={vdd}
.ic v(xdut_b.a3_x)=0 v(xdut_b.a3_y)={vdd} v(xdut_b.a3)=0
.ic v(xdut_b.b3_x)={vdd} v(xdut_b.b3_y)=0 v(xdut_b.b3n)={vdd}
.ic v(xdut_b.m3_x)={vdd} v(xdut_b.m3_y)=0 v(xdut_b.m3n)={vdd}
.ic v(xdut_b.wd_x)={vdd} v(xdut_b.wd_y)=0 v(xdut_b.wd)={vdd}
.ic v(xdut_b.wo_x)=0 v(xdut_b.wo_y)={vdd} v(xdut_b.wo)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(div_a) v(dwin_a) v(div_b) v(dwin_b) i(vdiv_b)
* 40 cycles of settling, then up to one period to the first edge and four checked periods at
* N = 30: 195 input cycles. The step is 50 a cycle at 3 GHz at every frequency.
* The sources are altered, not fin and a reset, which would expand the netlist again (about 8 s).
let vsup = @vdd[dc]
if sweep > 0
  set frequencies = ( "3.0e9" "3.5e9" "4.0e9" "5.0e9" )
else
  set frequencies = ( "3.5e9" )
end
foreach fin $frequencies
  alter @vsp[sin] = [ $&vsup 0.4 $fin 0 0 0 ]
  alter @vsn[sin] = [ $&vsup 0.4 $fin 0 0 180 ]
  let stop = 195 / $fin
  tran 6.667p $&stop 0 6.667p
  wrdata divider_$fin v(div_a) v(dwin_a) v(div_b) v(dwin_b) i(vdiv_b)
  echo "run at $fin Hz done"
end
* one circuit throughout, so this is the time of every run
rusage time
.endc

.end
