* run at tt, 1.8 V, 27 C
.option seed=1
.param vdd=1.8
.include cells.spice
.subckt coil outp outn ct
lp outp ct 1n
cp outp 0 60f
.ends coil
.param vcoshare=0.33
vdd vdd 0 {vdd}
xbias en ivco idiv ibuf icp vsel0 vsel1 vset vwlo vwhi vdd vss bias
xpump up upb dn dnb en t0 t1 t2 t3 t4 r0 r1 r2 r3 dwin icp cp_pump vdd vss pump
vtunevco tunevco_src 0 {vcoshare*vdd}
rtunevco tunevco_src tunevco 100
xvco tunevco b0 b1 b2 b3 envco ivco outp outn vdd vss vco
xcoil outp outn vdd coil
ikickp vss outp pwl(0 0 0.3n 0
+ 0.35n 2m 0.6n 0)
.nodeset v(outp)={vdd} v(outn)={vdd}
cw_outp outp vss 12f
cw_ivco ivco vss 20f
.options method=trap klu
.control
tran 8p 6.5n
.endc
.param vdd=1.8
.end
