* Modulator logic in ngspice through d_cosim and Icarus
* d_cosim runs one Icarus engine a process, so a deck can hold only one
* instance. $ROOT is replaced by signoff for deck benches; a command bench must
* replace it when it writes its deck.

.subckt modulator_cosim clk_div rst_n run fractional spread cal p0 p1 p2 p3 r0 r1 r2 r3 vdd vss
+ frac_word=1008 mod_word=104

* F and M as fixed levels
vfrac9 frac9 vss {vdd*(floor(frac_word/512)-2*floor(frac_word/1024))}
vfrac8 frac8 vss {vdd*(floor(frac_word/256)-2*floor(frac_word/512))}
vfrac7 frac7 vss {vdd*(floor(frac_word/128)-2*floor(frac_word/256))}
vfrac6 frac6 vss {vdd*(floor(frac_word/64)-2*floor(frac_word/128))}
vfrac5 frac5 vss {vdd*(floor(frac_word/32)-2*floor(frac_word/64))}
vfrac4 frac4 vss {vdd*(floor(frac_word/16)-2*floor(frac_word/32))}
vfrac3 frac3 vss {vdd*(floor(frac_word/8)-2*floor(frac_word/16))}
vfrac2 frac2 vss {vdd*(floor(frac_word/4)-2*floor(frac_word/8))}
vfrac1 frac1 vss {vdd*(floor(frac_word/2)-2*floor(frac_word/4))}
vfrac0 frac0 vss {vdd*(floor(frac_word/1)-2*floor(frac_word/2))}
vmod7 mod7 vss {vdd*(floor(mod_word/128)-2*floor(mod_word/256))}
vmod6 mod6 vss {vdd*(floor(mod_word/64)-2*floor(mod_word/128))}
vmod5 mod5 vss {vdd*(floor(mod_word/32)-2*floor(mod_word/64))}
vmod4 mod4 vss {vdd*(floor(mod_word/16)-2*floor(mod_word/32))}
vmod3 mod3 vss {vdd*(floor(mod_word/8)-2*floor(mod_word/16))}
vmod2 mod2 vss {vdd*(floor(mod_word/4)-2*floor(mod_word/8))}
vmod1 mod1 vss {vdd*(floor(mod_word/2)-2*floor(mod_word/4))}
vmod0 mod0 vss {vdd*(floor(mod_word/1)-2*floor(mod_word/2))}

* Inputs
ain [%vd(clk_div vss) %vd(rst_n vss) %vd(run vss) %vd(fractional vss) %vd(spread vss) %vd(cal vss)
+ %vd(frac9 vss) %vd(frac8 vss) %vd(frac7 vss) %vd(frac6 vss) %vd(frac5 vss) %vd(frac4 vss) %vd(frac3 vss) %vd(frac2 vss) %vd(frac1 vss) %vd(frac0 vss)
+ %vd(mod7 vss) %vd(mod6 vss) %vd(mod5 vss) %vd(mod4 vss) %vd(mod3 vss) %vd(mod2 vss) %vd(mod1 vss) %vd(mod0 vss)]
+ [clk_div_d rst_n_d run_d fractional_d spread_d cal_d
+ frac9_d frac8_d frac7_d frac6_d frac5_d frac4_d frac3_d frac2_d frac1_d frac0_d
+ mod7_d mod6_d mod5_d mod4_d mod3_d mod2_d mod1_d mod0_d] logic_in
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p

* Logic; delay stands in for the flip-flops' clock-to-output
alogic [clk_div_d rst_n_d run_d fractional_d spread_d cal_d
+ frac9_d frac8_d frac7_d frac6_d frac5_d frac4_d frac3_d frac2_d frac1_d frac0_d
+ mod7_d mod6_d mod5_d mod4_d mod3_d mod2_d mod1_d mod0_d]
+ [p3_d p2_d p1_d p0_d r3_d r2_d r1_d r0_d] logic_vvp
.model logic_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/modulator.vvp"] delay=150p

* Outputs
aout [p3_d p2_d p1_d p0_d r3_d r2_d r1_d r0_d] [p3_a p2_a p1_a p0_a r3_a r2_a r1_a r0_a] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p

xp3 p3_a vss vss vdd vdd p3 sky130_fd_sc_hd__buf_2
xp2 p2_a vss vss vdd vdd p2 sky130_fd_sc_hd__buf_2
xp1 p1_a vss vss vdd vdd p1 sky130_fd_sc_hd__buf_2
xp0 p0_a vss vss vdd vdd p0 sky130_fd_sc_hd__buf_2
xr3 r3_a vss vss vdd vdd r3 sky130_fd_sc_hd__buf_2
xr2 r2_a vss vss vdd vdd r2 sky130_fd_sc_hd__buf_2
xr1 r1_a vss vss vdd vdd r1 sky130_fd_sc_hd__buf_2
xr0 r0_a vss vss vdd vdd r0 sky130_fd_sc_hd__buf_2

.ends modulator_cosim
