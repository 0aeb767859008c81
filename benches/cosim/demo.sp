Modulator co-simulation, fractional mode, F = 1008, spread off, 100 MHz divider clock
.include modulator_cosim.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* Divider clock and controls through kit buffers
vclock clock_source vss pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rclock clock_source clock_in 500
xclock clock_in vss vss vdd vdd clk_div sky130_fd_sc_hd__buf_2
vreset reset_source vss pwl(0 0 10n 0 10.1n {vdd})
xreset reset_source vss vss vdd vdd rst_n sky130_fd_sc_hd__buf_2
vrun run_source vss pwl(0 0 15n 0 15.1n {vdd})
xrun run_source vss vss vdd vdd run sky130_fd_sc_hd__buf_2

xmodulator clk_div rst_n run vdd vss vss p0 p1 p2 p3 r0 r1 r2 r3 vdd vss modulator_cosim
+ frac_word=1008 mod_word=104

* Loads standing in for the divider's and pump's inputs
xload_p0 p0 vss vss vdd vdd load_p0 sky130_fd_sc_hd__inv_2
xload_p1 p1 vss vss vdd vdd load_p1 sky130_fd_sc_hd__inv_2
xload_p2 p2 vss vss vdd vdd load_p2 sky130_fd_sc_hd__inv_2
xload_p3 p3 vss vss vdd vdd load_p3 sky130_fd_sc_hd__inv_2
xload_r0 r0 vss vss vdd vdd load_r0 sky130_fd_sc_hd__inv_2
xload_r1 r1 vss vss vdd vdd load_r1 sky130_fd_sc_hd__inv_2
xload_r2 r2 vss vss vdd vdd load_r2 sky130_fd_sc_hd__inv_2
xload_r3 r3 vss vss vdd vdd load_r3 sky130_fd_sc_hd__inv_2

* Code values of p and r in volts, for the integrals
bp_code p_code vss v = (8*v(p3) + 4*v(p2) + 2*v(p1) + v(p0)) / vdd
br_code r_code vss v = (8*v(r3) + 4*v(r2) + 2*v(r1) + v(r0)) / vdd

.options method=trap
.tran 10p 760n 0 50p

* Held at N = 16 until the modulator starts
.meas tran p_before_run integ v(p_code) from=0 to=45n
.meas tran p_code_before_run param='p_before_run / 45n'

* One pattern of 64 divider cycles, between rising edges, well after the start
.meas tran p0_high integ v(p0) from=102.5n to=742.5n
.meas tran p1_high integ v(p1) from=102.5n to=742.5n
.meas tran p_sum integ v(p_code) from=102.5n to=742.5n
.meas tran r_sum integ v(r_code) from=102.5n to=742.5n
.meas tran n29_in_64 param='p0_high / (vdd * 10n)'
.meas tran n30_in_64 param='p1_high / (vdd * 10n)'
.meas tran mean_ratio param='16 + p_sum / 640n'
.meas tran mean_r_code param='r_sum / 640n'

* r climbs one code every four cycles, as the accumulator falls by 16 a cycle
.meas tran r_early find v(r_code) at=302.5n
.meas tran r_late find v(r_code) at=342.5n
.meas tran r_step param='r_late - r_early'

* Launch of p against the falling edge before it, and the margin to the next rising edge
.meas tran first_fall when v(clk_div)={0.5*vdd} fall=1
.meas tran first_rise when v(clk_div)={0.5*vdd} rise=1
.meas tran p0_up when v(p0)={0.5*vdd} rise=2
.meas tran p1_down when v(p1)={0.5*vdd} fall=1
.meas tran r0_change when v(r0)={0.5*vdd} cross=10
.meas tran p_launch_ns param='(p0_up - first_fall - 10n * floor((p0_up - first_fall) / 10n)) * 1e9'
.meas tran p1_launch_ns param='(p1_down - first_fall - 10n * floor((p1_down - first_fall) / 10n)) * 1e9'
.meas tran r_launch_ns param='(r0_change - first_fall - 10n * floor((r0_change - first_fall) / 10n)) * 1e9'
.meas tran p_margin_ns param='(first_rise - p0_up + 10n * ceil((p0_up - first_rise) / 10n)) * 1e9'

.end
