* bias bench: output currents, vset codes, window taps, start-up, power and compliance

* default for a run by hand; signoff sets vdd
.param vdd=1.8

* xmu below 0.5 damps the step-to-step ringing that plain trap leaves on the mirror currents
.option method=trap xmu=0.49 klu

vsup vdd 0 {vdd}
vcell vddc 0 {vdd}

* enable at 1 us and vset codes 00, 01, 10, 11 from 0, 4, 6 and 8 us, through kit buffers
ven en_src 0 pwl(0 0 1u 0 1.0001u {vdd})
xbuf_en en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
vs1 s1_src 0 pwl(0 0 6u 0 6.0001u {vdd})
xbuf_s1 s1_src 0 0 vdd vdd vsel1 sky130_fd_sc_hd__buf_2
vs0 s0_src 0 pwl(0 0 4u 0 4.0001u {vdd} 6u {vdd} 6.0001u 0 8u 0 8.0001u {vdd})
xbuf_s0 s0_src 0 0 vdd vdd vsel0 sky130_fd_sc_hd__buf_2

xdut en ivco idiv ibuf icp vsel0 vsel1 vset vwlo vwhi vddc 0 bias

* consumers: NMOS diodes near the oscillator's, divider's, buffer's and pump's own
vm_ivco ivco d_ivco 0
xd_ivco d_ivco d_ivco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
vm_idiv idiv d_idiv 0
xd_idiv d_idiv d_idiv 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
vm_ibuf ibuf d_ibuf 0
xd_ibuf d_ibuf d_ibuf 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
vm_icp icp d_icp 0
xd_icp d_icp d_icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vset hold-switch drains and comparator gates
cvset vset 0 30f
cvwlo vwlo 0 5f
cvwhi vwhi 0 5f

* second cell for compliance: enabled, code 00, every output held at the voltage of vhold
vhen hen_src 0 {vdd}
xbuf_hen hen_src 0 0 vdd vdd hen sky130_fd_sc_hd__buf_2
vhsel hsel_src 0 0
xbuf_hsel hsel_src 0 0 vdd vdd hsel sky130_fd_sc_hd__buf_2
xheld hen hvco hdiv hbuf hcp hsel hsel hset hwlo hwhi vdd 0 bias
vhold hold 0 0.5
vh_ivco hvco hold 0
vh_idiv hdiv hold 0
vh_ibuf hbuf hold 0
vh_icp hcp hold 0
chset hset 0 30f
chwlo hwlo 0 5f
chwhi hwhi 0 5f

* a copy of the filter's R1
vr1 r1a 0 1
xr1 r1a 0 0 sky130_fd_pr__res_high_po w=1.41 l=29.19

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(vset) v(vwlo) v(vwhi) i(vcell) i(vm_ivco) i(vm_idiv) i(vm_ibuf) i(vm_icp) i(vh_ivco) i(vh_idiv) i(vh_ibuf) i(vh_icp) i(vr1)
tran 5n 10u 0 5n
wrdata bias_run i(vm_ivco) i(vm_idiv) i(vm_ibuf) i(vm_icp)
meas tran supply find v(vdd) at=1u

* currents with code 00, before the first code change
meas tran ivco_a avg i(vm_ivco) from=3.3u to=3.8u
meas tran idiv_a avg i(vm_idiv) from=3.3u to=3.8u
meas tran ibuf_a avg i(vm_ibuf) from=3.3u to=3.8u
meas tran icp_a avg i(vm_icp) from=3.3u to=3.8u
let ivco_ua = ivco_a * 1e6
let idiv_ua = idiv_a * 1e6
let ibuf_ua = ibuf_a * 1e6
let icp_ua = icp_a * 1e6
let ivco_err_pct = 100 * (ivco_ua / 100 - 1)
let idiv_err_pct = 100 * (idiv_ua / 50 - 1)
let ibuf_err_pct = 100 * (ibuf_ua / 50 - 1)
let icp_err_pct = 100 * (icp_ua / 33 - 1)
print ivco_ua idiv_ua ibuf_ua icp_ua
print ivco_err_pct idiv_err_pct ibuf_err_pct icp_err_pct

* disabled
meas tran ivco_off_a avg i(vm_ivco) from=0.5u to=1u
meas tran idiv_off_a avg i(vm_idiv) from=0.5u to=1u
meas tran ibuf_off_a avg i(vm_ibuf) from=0.5u to=1u
meas tran icp_off_a avg i(vm_icp) from=0.5u to=1u
let off_max_ua = abs(ivco_off_a) * 1e6
if abs(idiv_off_a) * 1e6 > off_max_ua
  let off_max_ua = abs(idiv_off_a) * 1e6
end
if abs(ibuf_off_a) * 1e6 > off_max_ua
  let off_max_ua = abs(ibuf_off_a) * 1e6
end
if abs(icp_off_a) * 1e6 > off_max_ua
  let off_max_ua = abs(icp_off_a) * 1e6
end
print off_max_ua
meas tran vset_off_v find v(vset) at=1u

* vset at the end of each code, window taps, power
meas tran vset_00_v find v(vset) at=3.9u
meas tran vset_01_v find v(vset) at=5.9u
meas tran vset_10_v find v(vset) at=7.9u
meas tran vset_11_v find v(vset) at=9.9u
let vset_00_err_mv = 1e3 * (vset_00_v - 0.5 * supply)
let vset_01_err_mv = 1e3 * (vset_01_v - supply / 3)
let vset_10_err_mv = 1e3 * (vset_10_v - 2 * supply / 3)
let vset_11_err_mv = 1e3 * (vset_11_v - 0.5 * supply)
print vset_00_err_mv vset_01_err_mv vset_10_err_mv vset_11_err_mv
meas tran vwlo_v find v(vwlo) at=3.8u
meas tran vwhi_v find v(vwhi) at=3.8u
let vwlo_err_mv = 1e3 * (vwlo_v - 0.35 * supply)
let vwhi_err_mv = 1e3 * (vwhi_v - 2 * supply / 3)
print vwlo_err_mv vwhi_err_mv
meas tran cell_a avg i(vcell) from=3.3u to=3.8u
let power_mw = -supply * cell_a * 1e3
print power_mw
set supply = $&supply
set icp_a = $&icp_a

* compliance: the second cell's outputs held at 0.5 V and then 0.9 V, over the consumers' diode range
dc vhold 0.5 0.9 0.4
let r1_kohm = 1 / (-i(vr1)[0] * 1e3)
let compliance_pct = 0
foreach port vh_ivco vh_idiv vh_ibuf vh_icp
  let change = 100 * abs(i($port)[1] / i($port)[0] - 1)
  if change > compliance_pct
    let compliance_pct = change
  end
end
let icp_r1_v = $icp_a * r1_kohm * 1e3
let icp_r1_per_vdd = icp_r1_v / $supply
print compliance_pct r1_kohm icp_r1_v icp_r1_per_vdd
rusage time
.endc

.end
