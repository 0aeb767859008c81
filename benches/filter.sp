* filter bench: zero and poles, hold settling through the bias cell, window comparators

* default for a run by hand; signoff sets vdd
.param vdd=1.8

.option method=trap xmu=0.49 klu

vsup vdd 0 {vdd}

* small-signal copy: v(tune) for a unit current into cp, vset and the taps ideal
vfac vdda 0 {vdd}
xac cpa tunea holda vseta vwloa vwhia lowa higha vdda 0 filter
vwloa vwloa 0 {0.35*vdd}
vwhia vwhia 0 {2*vdd/3}
vseta vseta 0 {0.5*vdd}
vholda holda 0 0
* a DC path for the floating capacitor node, 3 Hz with 50 pF
rdca cpa vmida 1e9
vmida vmida 0 {0.5*vdd}
iina 0 cpa dc 0 ac 1
ctunea tunea 0 0.5p
cl1a lowa 0 5f
cl2a higha 0 5f

* hold copy: first hold at 1.5 us from 0.4 V, then vset 0.50 -> 0.33 at 3.5 us -> 0.67 at 5.5 us
venh enh_src 0 {vdd}
xbuf_enh enh_src 0 0 vdd vdd enh sky130_fd_sc_hd__buf_2
vs1h s1h_src 0 pwl(0 0 5.5u 0 5.5001u {vdd})
xbuf_s1h s1h_src 0 0 vdd vdd vsel1h sky130_fd_sc_hd__buf_2
vs0h s0h_src 0 pwl(0 0 3.5u 0 3.5001u {vdd} 5.5u {vdd} 5.5001u 0)
xbuf_s0h s0h_src 0 0 vdd vdd vsel0h sky130_fd_sc_hd__buf_2
vhh holdh_src 0 pwl(0 0 1.5u 0 1.5001u {vdd})
xbuf_hh holdh_src 0 0 vdd vdd holdh sky130_fd_sc_hd__buf_2
xbiash enh ivcoh idivh ibufh icph vsel0h vsel1h vseth vwloh vwhih vdd 0 bias
xd_ivcoh ivcoh ivcoh 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd_idivh idivh idivh 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xd_ibufh ibufh ibufh 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xd_icph icph icph 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vfil vddf 0 {vdd}
xhold cph tuneh holdh vseth vwloh vwhih lowh highh vddf 0 filter
ctuneh tuneh 0 0.5p
cl1h lowh 0 5f
cl2h highh 0 5f
.ic v(cph)=0.4 v(xhold.cz)=0.4 v(tuneh)=0.4

* ramp copy: hold low, code 00, the pump stand-in drives cp through 1 kohm, 0.06 mV/ns
venr enr_src 0 {vdd}
xbuf_enr enr_src 0 0 vdd vdd enr sky130_fd_sc_hd__buf_2
vlowr lowr_src 0 0
xbuf_lowr lowr_src 0 0 vdd vdd lowr_in sky130_fd_sc_hd__buf_2
xbiasr enr ivcor idivr ibufr icpr lowr_in lowr_in vsetr vwlor vwhir vdd 0 bias
xd_ivcor ivcor ivcor 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd_idivr idivr idivr 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xd_ibufr ibufr ibufr 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xd_icpr icpr icpr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vramp ramp 0 pwl(0 0.3 1u 0.3 21u 1.5 41u 0.3)
rramp ramp cpr 1k
xramp cpr tuner lowr_in vsetr vwlor vwhir lowr highr vdd 0 filter
ctuner tuner 0 0.5p
cl1r lowr 0 5f
cl2r highr 0 5f

.control
set wr_singlescale
set wr_vecnames

* zero and poles, fitted by the post script
ac dec 40 10k 1g
let fr = real(frequency)
let zr = real(v(tunea))
let zi = imag(v(tunea))
wrdata filter_ac fr zr zi

* hold settling on cp and C1 through the bias cell's buffer
save v(vdd) v(cph) v(xhold.cz) v(vseth) i(vfil)
tran 2n 7.5u 0 2n
wrdata filter_hold v(cph) v(xhold.cz) v(vseth)
meas tran supply find v(vdd) at=1u
meas tran cp_end find v(cph) at=7.48u
meas tran vset_end find v(vseth) at=7.48u
let hold_error_mv = 1e3 * abs(cp_end - vset_end)
meas tran comparators_a avg i(vfil) from=6.5u to=7.5u
let comparator_power_uw = -supply * comparators_a * 1e6
print hold_error_mv comparator_power_uw

* window comparators on the triangle, thresholds by the post script
save v(tuner) v(lowr) v(highr) v(vwlor) v(vwhir)
tran 10n 41u 0 10n
wrdata filter_ramp v(tuner) v(lowr) v(highr) v(vwlor) v(vwhir)
rusage time
.endc

.end
