* outbuf bench: duty cycle, swing and power into 100 fF at 3 GHz, from the oscillator's smallest swing up

* defaults for a run by hand; signoff sets vdd
* amp is the peak differential input, around vdd behind the tank's 100 ohm
.param vdd=1.8
.param amp=1.0

.option method=trap xmu=0.49 klu

vsup vdd 0 {vdd}
vbuf vddb 0 {vdd}

vp sp 0 sin({vdd} {amp/2} 3g 0 0 0)
vn sn 0 sin({vdd} {amp/2} 3g 0 0 180)
rp sp inp 100
rn sn inn 100

ibias vdd ibuf 50u
ven en_src 0 {vdd}
xbuf_en en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

xdut inp inn en ibuf out vddb 0 outbuf
cload out 0 100f

.control
set wr_singlescale
set wr_vecnames
save v(out) i(vbuf)

* 50 steps a cycle; the post script takes duty cycle and power over whole cycles after 3 ns
foreach amp 0.4 0.8 1.0 1.2
  alterparam amp=$amp
  reset
  tran 6.6667p 9n 0 6.6667p
  wrdata outbuf_$amp v(out) i(vbuf)
  rusage time
end
.endc

.end
