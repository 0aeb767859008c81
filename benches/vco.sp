* vco bench: divider at the top band, band ends at both ends of the control window, gain at the window's edges

.include ../circuits/coil.spice

* default for a run by hand; signoff sets vdd
.param vdd=1.8

* KLU lost the divider runs at their first time step at some corners (varactor charge out of range),
* the default solver starts them at every corner.
.option method=trap
.nodeset v(outp)={vdd} v(outn)={vdd}

* Start as the running block does. The divider's dynamic nodes float at DC, and with the first cell
* half clocked the operating point has no solution to find at ss_cold, so each flop starts in one
* state that holds with its clock at the DC level: cell 2 clocked low with a = 1, cells 3 and 4 and
* the window flops clocked high with a = 0 and div high. The varactor gates start at their taps.
.ic v(xmmd.a1_x)=0 v(xmmd.a1_y)={vdd} v(xmmd.a1)={vdd} v(xmmd.b1_x)=0 v(xmmd.b1_y)={vdd} v(xmmd.b1n)={vdd}
.ic v(xmmd.m1_x)={vdd} v(xmmd.m1_y)={vdd} v(xmmd.m1n)={vdd}
.ic v(xmmd.a2_x)=0 v(xmmd.a2_y)={vdd} v(xmmd.a2)=0 v(xmmd.b2_x)={vdd} v(xmmd.b2_y)=0 v(xmmd.b2n)={vdd}
.ic v(xmmd.m2_x)={vdd} v(xmmd.m2_y)=0 v(xmmd.m2n)={vdd}
.ic v(xmmd.a3_x)=0 v(xmmd.a3_y)={vdd} v(xmmd.a3)=0 v(xmmd.b3_x)={vdd} v(xmmd.b3_y)=0 v(xmmd.b3n)={vdd}
.ic v(xmmd.m3_x)={vdd} v(xmmd.m3_y)=0 v(xmmd.m3n)={vdd}
.ic v(xmmd.wd_x)={vdd} v(xmmd.wd_y)=0 v(xmmd.wd)={vdd} v(xmmd.wo_x)=0 v(xmmd.wo_y)={vdd} v(xmmd.wo)=0
.ic v(xdut.gp0)={0.45*vdd} v(xdut.gn0)={0.45*vdd} v(xdut.gp1)={0.6*vdd} v(xdut.gn1)={0.6*vdd}
.ic v(xdut.gp2)={0.75*vdd} v(xdut.gn2)={0.75*vdd} v(xdut.gp3)={0.9*vdd} v(xdut.gn3)={0.9*vdd}

vsup vdd 0 {vdd}

* band 0 and enable, through kit buffers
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

* bias, pump reference into a diode like the pump's own
vsel0 sel0_src 0 0
xbuf_sel0 sel0_src 0 0 vdd vdd vsel0 sky130_fd_sc_hd__buf_2
vsel1 sel1_src 0 0
xbuf_sel1 sel1_src 0 0 vdd vdd vsel1 sky130_fd_sc_hd__buf_2
xbias en ivco idiv ibuf icp vsel0 vsel1 vset vwlo vwhi vdd 0 bias
xpumpdiode icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* oscillator and coil, tune at vdd
vtune tune_src 0 {vdd}
rtune tune_src tune 100
xdut tune b0 b1 b2 b3 en ivco outp outn vdd 0 vco
xcoil outp outn vdd coil

* About 0.3 V of differential kick at 0.3 ns, so the tank starts near its final swing.
ikickp 0 outp pwl(0 0 0.3n 0 0.35n 2m 0.6n 2m 0.65n 0)
ikickn outn 0 pwl(0 0 0.3n 0 0.35n 2m 0.6n 2m 0.65n 0)

* top-level wire, as cw_outp and cw_outn in pll.spice
cw_outp outp 0 12f
cw_outn outn 0 12f

* divider, modulus through kit buffers, its output into a kit buffer as in the loop
vp0 p0_src 0 0
xbuf_p0 p0_src 0 0 vdd vdd p0 sky130_fd_sc_hd__buf_2
vp1 p1_src 0 0
xbuf_p1 p1_src 0 0 vdd vdd p1 sky130_fd_sc_hd__buf_2
vp2 p2_src 0 0
xbuf_p2 p2_src 0 0 vdd vdd p2 sky130_fd_sc_hd__buf_2
vp3 p3_src 0 0
xbuf_p3 p3_src 0 0 vdd vdd p3 sky130_fd_sc_hd__buf_2
xmmd outp outn p0 p1 p2 p3 idiv div dwin vdd 0 mmd
cw_dwin dwin 0 15f
xdivload div 0 0 vdd vdd div_load sky130_fd_sc_hd__buf_2

* output buffer into its 100 fF
xoutbuf outp outn en ibuf clk vdd 0 outbuf
cclk clk 0 100f

.control
set wr_singlescale
set wr_vecnames

* divider runs: N = 16 (p = 0000), then N = 30 (p = 1110), 60 steps a cycle. Each holds 7 ns of
* start, a div edge and two skipped periods, then four checked periods down to 3.0 GHz.
save v(vdd) v(outp) v(outn) v(div)
tran 5.5p 45n 0 5.5p
wrdata divide_16 v(outp) v(outn) v(div)
meas tran supply find v(vdd) at=1n
set supply = $&supply
alter vp1 dc = $supply
alter vp2 dc = $supply
alter vp3 dc = $supply
tran 5.5p 78n 0 5.5p
wrdata divide_30 v(outp) v(outn) v(div)
rusage time

* The band runs and the mmd's input load need other circuits, and a quiescent mmd copy would
* triple the cost of every band run, so each is its own circuit after this corner's header.
shell sh $ROOT/benches/vco_circuit.sh $ROOT/benches/vco_mmd_input.cir mmd_input.cir
source mmd_input.cir
ac lin 1 3e9 3e9
let admittance = -i(vinp) / 0.5
let mmd_farads = imag(admittance) / (2 * pi * 3e9)
let mmd_siemens = real(admittance)
let mmd_input_ff = mmd_farads * 1e15
print mmd_input_ff
set mmd_farads = $&mmd_farads
set mmd_siemens = $&mmd_siemens
rusage time

* band runs: every band at 0.4 V and vdd - 0.4 V, each from its own operating point, and 25 mV either
* side of each window comparator's tap (0.35 and 2/3 vdd). The band circuit also saves every terminal
* of the oscillator's MOS devices for the stress figure.
shell sh $ROOT/benches/vco_circuit.sh $ROOT/benches/vco_bands.cir bands.cir stress
source bands.cir
alter cmmdp = $mmd_farads
alter cmmdn = $mmd_farads
if $mmd_siemens > 1e-9
  alter rmmdp = 1 / $mmd_siemens
  alter rmmdn = 1 / $mmd_siemens
end
save v(outp) v(outn)
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let code = $band
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8)
  alter vb0 dc = bit0 * $supply
  alter vb1 dc = bit1 * $supply
  alter vb2 dc = bit2 * $supply
  alter vb3 dc = bit3 * $supply
  alter vtune dc = 0.4
  tran 8p 10n 0 8p
  wrdata low_$band all
  let top = $supply - 0.4
  alter vtune dc = top
  tran 8p 10n 0 8p
  wrdata high_$band all
* local gain at each window comparator's tap, from points 25 mV either side
  let level = 0.35 * $supply - 0.025
  alter vtune dc = level
  tran 8p 10n 0 8p
  wrdata window_low_minus_$band v(outp) v(outn)
  let level = 0.35 * $supply + 0.025
  alter vtune dc = level
  tran 8p 10n 0 8p
  wrdata window_low_plus_$band v(outp) v(outn)
  let level = 2 * $supply / 3 - 0.025
  alter vtune dc = level
  tran 8p 10n 0 8p
  wrdata window_high_minus_$band v(outp) v(outn)
  let level = 2 * $supply / 3 + 0.025
  alter vtune dc = level
  tran 8p 10n 0 8p
  wrdata window_high_plus_$band v(outp) v(outn)
end
rusage time
.endc

.end
