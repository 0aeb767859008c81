* pump bench: oscillator gain, trim code, charge balance of detector, pump and filter at three tune voltages

.include $ROOT/circuits/coil.spice

* defaults for a run by hand; signoff sets vdd
.param vdd=1.8
.param start=1u offset=0 tunev=0.9
.param vcoon=1 vcoshare=0.33
.param band0=0 band1=0 band2=0 band3=1
.param trim0=0 trim1=1 trim2=1 trim3=1 trim4=0

* 1 in the kit's mismatch sections (a sample), 0 at a corner
.csparam sampled={MC_MM_SWITCH}

vdd vdd 0 {vdd}
vss vss 0 0

* static levels and controls, each through a kit buffer
vtiehigh tiehigh_src 0 {vdd}
xtiehigh tiehigh_src vss vss vdd vdd tie_high sky130_fd_sc_hd__buf_2
vtielow tielow_src 0 0
xtielow tielow_src vss vss vdd vdd tie_low sky130_fd_sc_hd__buf_2
ren en tie_high 1
rvsel0 vsel0 tie_low 1
rvsel1 vsel1 tie_low 1
rr0 r0 tie_low 1
rr1 r1 tie_low 1
rr2 r2 tie_low 1
rr3 r3 tie_low 1
rdwin dwin tie_low 1
vt0 t0_src 0 {trim0*vdd}
xt0 t0_src vss vss vdd vdd t0 sky130_fd_sc_hd__buf_2
vt1 t1_src 0 {trim1*vdd}
xt1 t1_src vss vss vdd vdd t1 sky130_fd_sc_hd__buf_2
vt2 t2_src 0 {trim2*vdd}
xt2 t2_src vss vss vdd vdd t2 sky130_fd_sc_hd__buf_2
vt3 t3_src 0 {trim3*vdd}
xt3 t3_src vss vss vdd vdd t3 sky130_fd_sc_hd__buf_2
vt4 t4_src 0 {trim4*vdd}
xt4 t4_src vss vss vdd vdd t4 sky130_fd_sc_hd__buf_2
vb0 b0_src 0 {band0*vdd}
xb0 b0_src vss vss vdd vdd b0 sky130_fd_sc_hd__buf_2
vb1 b1_src 0 {band1*vdd}
xb1 b1_src vss vss vdd vdd b1 sky130_fd_sc_hd__buf_2
vb2 b2_src 0 {band2*vdd}
xb2 b2_src vss vss vdd vdd b2 sky130_fd_sc_hd__buf_2
vb3 b3_src 0 {band3*vdd}
xb3 b3_src vss vss vdd vdd b3 sky130_fd_sc_hd__buf_2
venvco envco_src 0 {vcoon*vdd}
xenvco envco_src vss vss vdd vdd envco sky130_fd_sc_hd__buf_2
* The filter's hold switch sets cp and C1 to the tune voltage and lets go before the first edge.
vhold hold_src 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
xhold hold_src vss vss vdd vdd hold sky130_fd_sc_hd__buf_2
vprecharge precharge 0 {tunev}
* the detector's flops power up in either state, so its enable rises before the first edge
venpfd enpfd_src 0 pwl(0 0 2n 0 2.05n {vdd})
xenpfd enpfd_src vss vss vdd vdd enpfd sky130_fd_sc_hd__buf_2

* reference and divider, div later than ref by offset (ps); no edge before start
vref ref_src 0 pulse(0 {vdd} {start} 50p 50p 4.95n 10n)
xrefbuf ref_src vss vss vdd vdd ref sky130_fd_sc_hd__buf_2
vdiv div_src 0 pulse(0 {vdd} {start+offset*1e-12} 50p 50p 4.95n 10n)
xdivbuf div_src vss vss vdd vdd div sky130_fd_sc_hd__buf_2

* bias, with diode stand-ins for the divider and output buffer tails
xbias en ivco idiv ibuf icp vsel0 vsel1 vset vwlo vwhi vdd vss bias
xidiv idiv idiv vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xibuf ibuf ibuf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* detector, pump and filter; vmeter carries the pump's charge
xpfd ref div enpfd up upb dn dnb wide vdd vss pfd
xpump up upb dn dnb en t0 t1 t2 t3 t4 r0 r1 r2 r3 dwin icp cp_pump vdd vss pump
vmeter cp_pump cp 0
xfilter cp tune hold precharge vwlo vwhi flag_low flag_high vdd vss filter
xwideload wide vss vss vdd vdd wide_x sky130_fd_sc_hd__buf_1
xlowload flag_low vss vss vdd vdd flag_low_x sky130_fd_sc_hd__buf_1
xhighload flag_high vss vss vdd vdd flag_high_x sky130_fd_sc_hd__buf_1
ctune tune vss 0.5p   ; oscillator tune port, as the oscillator bench measures it

* oscillator for its gain, tuned from its own source, off during the charge runs
vtunevco tunevco_src 0 {vcoshare*vdd}
rtunevco tunevco_src tunevco 100
xvco tunevco b0 b1 b2 b3 envco ivco outp outn vdd vss vco
xcoil outp outn vdd coil
* divider and output buffer inputs, as in the oscillator bench
cmmdp outp vss 25f
cmmdn outn vss 25f
cobp outp vss 20f
cobn outn vss 20f
ikickp vss outp pwl(0 0 0.3n 0 0.35n {2m*vcoon} 0.6n {2m*vcoon} 0.65n 0)
ikickn outn vss pwl(0 0 0.3n 0 0.35n {2m*vcoon} 0.6n {2m*vcoon} 0.65n 0)
.nodeset v(outp)={vdd} v(outn)={vdd}

* est. wire, as on the top level
cw_up up vss 4f
cw_upb upb vss 4f
cw_dn dn vss 4f
cw_dnb dnb vss 4f
cw_cp cp vss 15f
cw_tune tune vss 15f
cw_outp outp vss 12f
cw_outn outn vss 12f
cw_ivco ivco vss 20f
cw_icp icp vss 20f
cw_vset vset vss 15f
cw_ref ref vss 10f
cw_div div vss 15f
cw_wide wide vss 8f

* No KLU in this circuit: with it the varactor model overflowed (cosh) in the operating point of a band
* in a mismatch sample, and with the oscillator switched off it left the varactors' inner nodes moving by
* a microvolt from step to step, so the charge runs crawled. The charge runs use a second circuit without
* the oscillator (benches/pump_charge.sh), since its idle devices cost a third of every charge run, and
* that circuit has no varactors, so it runs on KLU.
.options method=trap xmu=0.49 noinit

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(outp) v(outn) v(ref) v(div) v(tune) i(vmeter) v(upb) v(dn)

* Every vector lives in the constant plot, declared here: one made after a run belongs to that run's
* plot and is gone after the next.
let target = 3e9
let bandstep = 30e6
let middles = vector(16) * 0
let gains = vector(16) * 0
let measured = vector(16) * 0
let band = 8
let nearest = 8
let searched = 0
let searching = 1
let vsup = @vdd[dc]
let flow = 0
let fhigh = 0
let toward = 0
let jump = 0
let first = 16
let last = -1
let slope = 0
let index = 0
let bit = 0
let code = 0
let tunes = vector(3)
let half = 0
let pumpcurrent = 0
let opening = 0
let closing = 0
let move = 0
let charges = vector(3)
let runs = 3
let chargenow = 0
let pinnow = 0
let pins = vector(3)
let point = 0
let run = 0
let tunelevel = 0
let shift = 0
let divdelay = 0

* A mismatch sample is run at code 14, the code the loop picks at tt, so it needs neither the search
* nor the spur. A corner searches the band nearest 3 GHz as the trim logic does and takes its gain
* between 0.33 and 0.67 vdd. The sources are altered rather than their parameters, since a reset
* expands the netlist again; each run still starts from its own operating point.
if sampled > 0
  let searching = 0
  let code = 14
  echo "kind sample" > trim.txt
  echo "code $&code" >> trim.txt
else
  echo "band low_hz high_hz" > gain.txt
end
while searching > 0
  let bit = band - 2 * floor(band / 2)
  alter vb0 dc = bit * vsup
  let bit = floor(band / 2) - 2 * floor(band / 4)
  alter vb1 dc = bit * vsup
  let bit = floor(band / 4) - 2 * floor(band / 8)
  alter vb2 dc = bit * vsup
  let bit = floor(band / 8)
  alter vb3 dc = bit * vsup
  alter vtunevco dc = 0.33 * vsup
  tran 8p 6.5n 0 8p
  let osc = v(outp) - v(outn)
  meas tran osc_first when osc=0 rise=1 td=3n
  meas tran osc_last when osc=0 rise=9 td=3n
  let flow = 8 / (osc_last - osc_first)
  alter vtunevco dc = 0.67 * vsup
  tran 8p 6.5n 0 8p
  let osc = v(outp) - v(outn)
  meas tran osc_first when osc=0 rise=1 td=3n
  meas tran osc_last when osc=0 rise=9 td=3n
  let fhigh = 8 / (osc_last - osc_first)
  echo "$&band $&flow $&fhigh" >> gain.txt
  let middles[$&band] = (flow + fhigh) / 2
  let gains[$&band] = (fhigh - flow) / (0.34 * vsup)
  let measured[$&band] = 1
  let searched = searched + 1
  if band < first
    let first = band
  end
  if band > last
    let last = band
  end

  * Higher bands are slower. The step per band comes from the outermost measured bands once there
  * are two, and the search stops within half a step or at a measured or missing neighbour.
  let index = 0
  while index < 16
    if measured[index] > 0
      if abs(middles[index] - target) < abs(middles[nearest] - target)
        let nearest = index
      end
    end
    let index = index + 1
  end
  if last > first
    let slope = (middles[first] - middles[last]) / (last - first)
    if slope > 0
      let bandstep = slope
    end
  end
  let searching = 0
  if abs(middles[nearest] - target) >= bandstep / 2
    let toward = nearest - 1
    if middles[nearest] > target
      let toward = nearest + 1
    end
    if toward >= 0
      if toward <= 15
        if measured[toward] = 0
          let searching = 1
          let band = toward
          let jump = nearest + floor((middles[nearest] - target) / bandstep + 0.5)
          if jump >= 0
            if jump <= 15
              if measured[jump] = 0
                if (jump - nearest) * (toward - nearest) > 0
                  let band = jump
                end
              end
            end
          end
        end
      end
    end
  end
  if searched >= 4
    let searching = 0
  end
end

* trim code: the current that gives 2.1 MHz with N = 30 and R1 = 7 kohm, in units of 33 uA
if sampled = 0
  let code = floor(2 * pi * 30 * 2.1e6 / (7e3 * gains[nearest]) / 33e-6 + 0.5)
  if code < 8
    let code = 8
  end
  if code > 31
    let code = 31
  end
  echo "kind corner" > trim.txt
  echo "band $&nearest" >> trim.txt
  echo "code $&code" >> trim.txt
end

* Charge-run circuit: this deck less the oscillator, whose tail diode stays on ivco. The trim code,
* the oscillator's enable and the first ref edge are set by altering their sources, since a reset
* would expand the netlist once more for nothing.
shell sh $ROOT/benches/pump_charge.sh charge.cir
* every terminal of the detector's MOS devices is saved too, for its device stress (pump.pfd_stress_v)
shell python3 $ROOT/benches/pump.py --saves charge.cir
source charge.cir
save v(ref) v(div) v(tune) i(vmeter) v(upb) v(dn)
let bit = code - 2 * floor(code / 2)
alter vt0 dc = bit * vsup
let bit = floor(code / 2) - 2 * floor(code / 4)
alter vt1 dc = bit * vsup
let bit = floor(code / 4) - 2 * floor(code / 8)
alter vt2 dc = bit * vsup
let bit = floor(code / 8) - 2 * floor(code / 16)
alter vt3 dc = bit * vsup
let bit = floor(code / 16)
alter vt4 dc = bit * vsup
alter venvco dc = 0
alter @vref[pulse] = [ 0 $&vsup 5n 50p 50p 4.95n 10n ]

* Charge balance: oscillator off, tune held by the filter. The first run has div near ref at the
* detector. The second moves div by its charge over code x 33 uA, at least 5 ps, and a third, unless the
* first two lie on either side of balance or the second is within 0.5 fC of it, goes to where the line
* through the first two crosses zero. The charge does not grow by the full pump current
* per second of offset near zero, because the reset comes a few ps earlier the earlier div leads.
* Trap leaves the current through vmeter ringing from step to step, which spoils its integral.
option method=gear klu
echo "point run offset_ps charge_fc" > balance.txt
let tunes[0] = 0.4
let tunes[1] = vsup / 2
let tunes[2] = vsup - 0.4
let half = vsup / 2
let pumpcurrent = code * 33e-3
let point = 0
while point < 3
  let tunelevel = tunes[point]
  alter vprecharge dc = tunelevel
  let shift = -20
  let run = 0
  let runs = 3
  while run < runs
    let divdelay = @vref[pulse][2] + shift * 1e-12
    alter @vdiv[pulse] = [ 0 $&vsup $&divdelay 50p 50p 4.95n 10n ]
    tran 0.5n 44n 0 0.5n
    wrdata balance{$&point}{$&run}.txt v(ref) v(div) v(tune) i(vmeter) v(upb) v(dn)
    wrdata stress{$&point}{$&run}.txt all
    meas tran ref_third when v(ref)=$&half rise=3
    meas tran div_third when v(div)=$&half rise=3
    let opening = ref_third - 2e-9
    let closing = opening + 20e-9
    meas tran cycles_charge integ i(vmeter) from=$&opening to=$&closing

    * in fC and ps, since ngspice compares tiny numbers as equal
    let chargenow = cycles_charge * 1e15 / 2
    let pinnow = (div_third - ref_third) * 1e12
    let charges[$&run] = chargenow
    let pins[$&run] = pinnow
    echo "$&point $&run $&pinnow $&chargenow" >> balance.txt
    let move = -charges[run] / pumpcurrent
    if run = 1
      if abs(charges[1]) < 0.5
        let runs = 2
      end
      if charges[0] * charges[1] <= 0
        let runs = 2
      end
    end
    if run > 0
      let slope = (charges[1] - charges[0]) / (pins[1] - pins[0])
      if slope > 0.2 * pumpcurrent
        let move = -charges[1] / slope
      end
    end
    if abs(move) < 5
      let move = 5
      if charges[run] > 0
        let move = -5
      end
    end
    if abs(move) > 50
      let move = 50 * move / abs(move)
    end
    let shift = shift + move
    let run = run + 1
  end
  let point = point + 1
end
rusage all
.endc

.end
