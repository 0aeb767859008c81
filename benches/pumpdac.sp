* pumpdac bench: residue DAC charge for k = 1, 8 and 15 against k/16 Icp Tvco, windowed by the divider's own dwin

* The divider runs at N = 30 from a 3 GHz stand-in of the oscillator, so dwin comes once per
* reference cycle. A short first run finds the divider's phase, and the detector's reference and
* div are then moved onto its output as the locked loop puts them, which places dwin where the
* loop does. cp is held at vdd/2. r steps through k = 0, 1, 8 and 15, three reference cycles each,
* then back to 0, and div comes 2 ns late one cycle later, which gives Icp. Each charge is taken
* over two whole cycles away from the steps.
.param fin=3e9 tref=10n
.param edge=40p tstart=4.5n
.csparam tref={tref}
.csparam first={tstart}
.csparam supply={vdd}
.option method=trap

vdd vdd 0 {vdd}

* oscillator stand-in, as in the divider bench
vsp sp 0 sin({vdd} 0.4 {fin} 0 0 0)
vsn sn 0 sin({vdd} 0.4 {fin} 0 0 180)
rsp sp inp 200
rsn sn inn 200

* static levels
vhigh high_src 0 {vdd}
xhigh high_src 0 0 vdd vdd hi sky130_fd_sc_hd__buf_2
xlow 0 0 0 vdd vdd lo sky130_fd_sc_hd__buf_2

* bias, divider at N = 30 and its loads
xbias hi ivco idiv ibuf icp lo lo vset vwlo vwhi vdd 0 bias
xivco ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xibuf ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmmd inp inn p0 p1 p2 p3 idiv mdiv dwin vdd 0 mmd
xp0 lo 0 0 vdd vdd p0 sky130_fd_sc_hd__buf_2
xp1 hi 0 0 vdd vdd p1 sky130_fd_sc_hd__buf_2
xp2 hi 0 0 vdd vdd p2 sky130_fd_sc_hd__buf_2
xp3 hi 0 0 vdd vdd p3 sky130_fd_sc_hd__buf_2
xmdivq mdiv hi 0 0 vdd vdd mdivq sky130_fd_sc_hd__dfxtp_1
xmdivb mdiv 0 0 vdd vdd mdivb sky130_fd_sc_hd__clkinv_1
* div's path to the detector in the loop, which the reference is lined up with
xmdivd mdiv 0 0 vdd vdd mdiv_d sky130_fd_sc_hd__buf_2
cw_div mdiv 0 15f
cw_dwin dwin 0 15f
cw_ivco ivco 0 20f
cw_idiv idiv 0 20f
cw_ibuf ibuf 0 20f
cw_icp icp 0 20f
cw_p0 p0 0 5f
cw_p1 p1 0 5f
cw_p2 p2 0 5f
cw_p3 p3 0 5f

* reference and detector input, each through 50 ohm and the same kit cells; sel picks the
* late div from 14.8 cycles on, while both are low
vref ref_src 0 pulse(0 {vdd} {tstart} {edge} {edge} {tref/2-edge} {tref})
vdiv0 div0_src 0 pulse(0 {vdd} {tstart} {edge} {edge} {tref/2-edge} {tref})
vdiv1 div1_src 0 pulse(0 {vdd} {tstart+2n} {edge} {edge} {tref/2-edge} {tref})
vsel sel_src 0 pwl(0 0 {tstart+14.8*tref} 0 {tstart+14.8*tref+edge} {vdd})
rref ref_src ref_r 50
rdiv0 div0_src div0_r 50
rdiv1 div1_src div1_r 50
rsel sel_src sel_r 50
xrefb ref_r 0 0 vdd vdd ref_b sky130_fd_sc_hd__buf_2
xdiv0b div0_r 0 0 vdd vdd div0_b sky130_fd_sc_hd__buf_2
xdiv1b div1_r 0 0 vdd vdd div1_b sky130_fd_sc_hd__buf_2
xselb sel_r 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2
xrefm ref_b ref_b lo 0 0 vdd vdd ref_m sky130_fd_sc_hd__mux2_1
xdivm div0_b div1_b sel 0 0 vdd vdd div_m sky130_fd_sc_hd__mux2_1
xrefd ref_m 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xdivd div_m 0 0 vdd vdd div sky130_fd_sc_hd__buf_2

* residue code: k = 0, then 1, 8, 15 and 0 from 5.5, 8.5, 11.5 and 14.5 cycles after the first edge
vr0 r0_src 0 pwl(0 0 {tstart+5.5*tref} 0 {tstart+5.5*tref+edge} {vdd} {tstart+8.5*tref} {vdd} {tstart+8.5*tref+edge} 0
+ {tstart+11.5*tref} 0 {tstart+11.5*tref+edge} {vdd} {tstart+14.5*tref} {vdd} {tstart+14.5*tref+edge} 0)
vr1 r1_src 0 pwl(0 0 {tstart+11.5*tref} 0 {tstart+11.5*tref+edge} {vdd} {tstart+14.5*tref} {vdd} {tstart+14.5*tref+edge} 0)
vr2 r2_src 0 pwl(0 0 {tstart+11.5*tref} 0 {tstart+11.5*tref+edge} {vdd} {tstart+14.5*tref} {vdd} {tstart+14.5*tref+edge} 0)
vr3 r3_src 0 pwl(0 0 {tstart+8.5*tref} 0 {tstart+8.5*tref+edge} {vdd} {tstart+14.5*tref} {vdd} {tstart+14.5*tref+edge} 0)
rr0 r0_src r0_r 50
rr1 r1_src r1_r 50
rr2 r2_src r2_r 50
rr3 r3_src r3_r 50
xr0 r0_r 0 0 vdd vdd r0 sky130_fd_sc_hd__buf_2
xr1 r1_r 0 0 vdd vdd r1 sky130_fd_sc_hd__buf_2
xr2 r2_r 0 0 vdd vdd r2 sky130_fd_sc_hd__buf_2
xr3 r3_r 0 0 vdd vdd r3 sky130_fd_sc_hd__buf_2

* detector enabled before the first edge; pump code 18
venpfd enpfd_src 0 pwl(0 0 2n 0 {2n+edge} {vdd})
xenpfd enpfd_src 0 0 vdd vdd enpfd sky130_fd_sc_hd__buf_2
xt0 lo 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_2
xt1 hi 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_2
xt2 lo 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_2
xt3 lo 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_2
xt4 hi 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_2

* detector and pump, cp held
xpfd ref div enpfd up upb dn dnb wide vdd 0 pfd
xpump up upb dn dnb hi t0 t1 t2 t3 t4 r0 r1 r2 r3 dwin icp cp vdd 0 pump
vcp cp 0 {vdd/2}
xwideload wide 0 0 vdd vdd wide_x sky130_fd_sc_hd__buf_1
cw_up up 0 4f
cw_upb upb 0 4f
cw_dn dn 0 4f
cw_dnb dnb 0 4f
cw_r0 r0 0 5f
cw_r1 r1 0 5f
cw_r2 r2 0 5f
cw_r3 r3 0 5f

* The divider's latches have no operating point of their own at ss and -40 C, so each flop starts
* in one state that holds with its clock at the DC level, as in the oscillator bench: with only the
* outputs held, the drawn divider's operating point failed there.
.ic v(xmmd.a1_x)=0 v(xmmd.a1_y)={vdd} v(xmmd.a1)={vdd} v(xmmd.b1_x)=0 v(xmmd.b1_y)={vdd} v(xmmd.b1n)={vdd}
.ic v(xmmd.m1_x)={vdd} v(xmmd.m1_y)={vdd} v(xmmd.m1n)={vdd}
.ic v(xmmd.a2_x)=0 v(xmmd.a2_y)={vdd} v(xmmd.a2)=0 v(xmmd.b2_x)={vdd} v(xmmd.b2_y)=0 v(xmmd.b2n)={vdd}
.ic v(xmmd.m2_x)={vdd} v(xmmd.m2_y)=0 v(xmmd.m2n)={vdd}
.ic v(xmmd.a3_x)=0 v(xmmd.a3_y)={vdd} v(xmmd.a3)=0 v(xmmd.b3_x)={vdd} v(xmmd.b3_y)=0 v(xmmd.b3n)={vdd}
.ic v(xmmd.m3_x)={vdd} v(xmmd.m3_y)=0 v(xmmd.m3n)={vdd}
.ic v(xmmd.wd_x)={vdd} v(xmmd.wd_y)=0 v(xmmd.wd)={vdd} v(xmmd.wo_x)=0 v(xmmd.wo_y)={vdd} v(xmmd.wo)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* line the reference up with div as the loop does: a detector edge at the second divider edge
save v(mdiv_d) v(ref)
tran 6.667p 23n 0 6.667p
let half = supply / 2
meas tran div_edge when v(mdiv_d)=$&half rise=2
meas tran ref_edge when v(ref)=$&half rise=1
let lag = div_edge - ref_edge
let shift = lag - tref * floor(lag / tref)
let start = first + shift
let stop = start + 175.5e-9
set start = $&start
set stop = $&stop
echo $start > start.txt
alterparam tstart = $start
reset

save v(dwin) v(mdiv) v(ref) i(vcp)
tran 6.667p $stop 0 6.667p
let start = $start

* charge of each step over two cycles, from just before a reference edge; with div late, over its
* second and third late edges, from half a cycle before them
let from0 = start + 30e-9
let from1 = start + 60e-9
let from8 = start + 90e-9
let from15 = start + 120e-9
let fromlag = start + 155e-9
let to0 = from0 + 2 * tref
let to1 = from1 + 2 * tref
let to8 = from8 + 2 * tref
let to15 = from15 + 2 * tref
let tolag = fromlag + 2 * tref
meas tran q0 integ i(vcp) from=$&from0 to=$&to0
meas tran q1 integ i(vcp) from=$&from1 to=$&to1
meas tran q8 integ i(vcp) from=$&from8 to=$&to8
meas tran q15 integ i(vcp) from=$&from15 to=$&to15
meas tran qlag integ i(vcp) from=$&fromlag to=$&tolag
let icp = (qlag - q0) / 2 / 2n
let tvco = 1 / 3e9
let unit = icp * tvco / 16
let gain_k1 = (q1 - q0) / 2 / (1 * unit)
let gain_k8 = (q8 - q0) / 2 / (8 * unit)
let gain_k15 = (q15 - q0) / 2 / (15 * unit)
let icp_ua = icp * 1e6
print icp_ua gain_k1 gain_k8 gain_k15
wrdata pumpdac.txt v(dwin) v(mdiv) v(ref) i(vcp)
rusage time
.endc

.end
