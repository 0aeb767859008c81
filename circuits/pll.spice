.subckt pll ref clk_out div wide low high en en_detect hold vsel0 vsel1 b0 b1 b2 b3 t0 t1 t2 t3 t4 r0 r1 r2 r3 p0 p1 p2 p3 vdd vss

* references and bias currents
xbias en ivco idiv ibuf icp vsel0 vsel1 vset vwlo vwhi vdd vss bias

* detector, pump and filter
* The detector has its own enable, so the logic can hold it in reset while the loop starts.
xpfd ref div en_detect up upb dn dnb wide vdd vss pfd
xpump up upb dn dnb en t0 t1 t2 t3 t4 r0 r1 r2 r3 dwin icp cp vdd vss pump
xfilter cp tune hold vset vwlo vwhi low high vdd vss filter

* oscillator and tank
xvco tune b0 b1 b2 b3 en ivco outp outn vdd vss vco
xcoil outp outn vdd coil

* divider and output
xmmd outp outn p0 p1 p2 p3 idiv divm dwin vdd vss mmd
* The detector's flops switch later after a slow input edge than after a fast one, so its balance
* follows the edge rates of its two inputs (at ss a 59 ps divider edge balanced 27 ps later than a
* buf_2's 149 ps edge, against the reference's 118 ps). div therefore leaves through the cell that
* drives the reference, a kit buf_2, and reaches the detector and the logic with the reference's edge
* shape.
xdivbuf divm vss vss vdd vdd div sky130_fd_sc_hd__buf_2
xoutbuf outp outn en ibuf clk_out vdd vss outbuf

* est. wire: detector to pump, about 30 um each
cw_up up vss 4f
cw_upb upb vss 4f
cw_dn dn vss 4f
cw_dnb dnb vss 4f

* est. wire: pump to filter to oscillator
cw_cp cp vss 15f
cw_tune tune vss 15f

* est. wire: divider's DAC window to the pump, about 100 um
cw_dwin dwin vss 15f

* est. wire: oscillator to divider and output buffer, both sides
cw_outp outp vss 12f
cw_outn outn vss 12f

* est. wire: bias lines, up to 200 um
cw_ivco ivco vss 20f
cw_idiv idiv vss 20f
cw_ibuf ibuf vss 20f
cw_icp icp vss 20f
cw_vset vset vss 15f
cw_vwlo vwlo vss 15f
cw_vwhi vwhi vss 15f

* est. wire: clocks and flags to and from the logic
cw_ref ref vss 10f
cw_div div vss 15f
cw_divm divm vss 2f
cw_wide wide vss 8f
cw_low low vss 8f
cw_high high vss 8f
cw_clk_out clk_out vss 10f

* est. wire: controls from the logic
cw_en en vss 25f
cw_en_detect en_detect vss 10f
cw_hold hold vss 5f
cw_vsel0 vsel0 vss 5f
cw_vsel1 vsel1 vss 5f
cw_b0 b0 vss 5f
cw_b1 b1 vss 5f
cw_b2 b2 vss 5f
cw_b3 b3 vss 5f
cw_t0 t0 vss 5f
cw_t1 t1 vss 5f
cw_t2 t2 vss 5f
cw_t3 t3 vss 5f
cw_t4 t4 vss 5f
cw_r0 r0 vss 5f
cw_r1 r1 vss 5f
cw_r2 r2 vss 5f
cw_r3 r3 vss 5f
cw_p0 p0 vss 5f
cw_p1 p1 vss 5f
cw_p2 p2 vss 5f
cw_p3 p3 vss 5f

.ends pll

.include coil.spice
