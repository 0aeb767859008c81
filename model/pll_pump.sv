`timescale 1ns / 1fs

// Charge pump with its residue DAC. The current into cp depends on cp's voltage near the
// rails, so the filter asks for it through current() at every step instead of reading a port.

module pll_pump (
    input  logic       up,
    input  logic       upb,    // complements, unused here
    input  logic       dn,
    input  logic       dnb,
    input  logic       en,
    input  logic [4:0] t,      // t4 to t0, the trim code
    input  logic [3:0] r,      // r3 to r0, the residue k
    input  logic       dwin,
    input  logic       iref,   // the bias's icp; its value is in the measured bit currents
    input  real        cp,     // the node's voltage at the last event
    input  real        vdd
);

  // Parameters, written by pll_analog from its parameter file
  real up_bit [5], down_bit [5];   // each trim bit's current alone (A)
  real dac_gain;                    // DAC charge over k/16 Icp Tvco, signed
  real dwin_periods;                // width of the divider's window, which the DAC's charge is spread over

  // Inputs as the loop's state last saw them
  logic up_q, dn_q, dwin_q, en_q;
  logic [4:0] t_q;
  logic [3:0] r_q;

  task automatic check_parameters();
    for (int i = 0; i < 5; i++)
      assert (up_bit[i] > 5e-6 * (1 << i) && up_bit[i] < 100e-6 * (1 << i) &&
              down_bit[i] > 5e-6 * (1 << i) && down_bit[i] < 100e-6 * (1 << i))
        else $fatal(1, "pll_pump: bit %0d currents %g, %g A out of range", i, up_bit[i], down_bit[i]);
    assert (dac_gain > -3 && dac_gain < 3) else $fatal(1, "pll_pump: DAC gain %g out of range", dac_gain);
  endtask

  task automatic start();
    {up_q, dn_q, dwin_q} = '0;
    {en_q, t_q, r_q} = {en, t, r};
  endtask

  // Inputs take effect after the state has been brought up to their change. An unknown
  // control keeps the last known one (pll_analog counts it).
  always @(up or dn or dwin or en or t or r) begin
    if (pll_analog.ready) begin
      pll_analog.advance();
      {up_q, dn_q, dwin_q} = {up, dn, dwin};
      if ((^{en, t}) !== 1'bx) {en_q, t_q, r_q} = {en, t, r};
      -> pll_analog.replan;
    end
  end

  // Branch currents at a trim code, the sum of its bits
  function automatic real up_current(input logic [4:0] code);
    real sum;
    sum = 0.0;
    for (int i = 0; i < 5; i++) if (code[i]) sum += up_bit[i];
    return sum;
  endfunction

  function automatic real down_current(input logic [4:0] code);
    real sum;
    sum = 0.0;
    for (int i = 0; i < 5; i++) if (code[i]) sum += down_bit[i];
    return sum;
  endfunction

  function automatic real fade(input real x);
    if (x >= 1.0) return 1.0;
    if (x <= 0.0) return 0.0;
    return x;
  endfunction

  // Current into cp at a cp voltage. The sources leave saturation near the rails, so each
  // branch and the DAC fade over their last 0.3 V.
  function automatic real current(input real volts);
    real sum, icp, dac;
    sum = 0.0;
    if (!en_q) return 0.0;
    if (up_q) sum += up_current(t_q) * fade((vdd - volts) / 0.3);
    if (dn_q) sum -= down_current(t_q) * fade(volts / 0.3);
    if (dwin_q && !((^r_q) === 1'bx)) begin
      icp = 0.5 * (up_current(t_q) + down_current(t_q));
      dac = dac_gain * (r_q / 16.0) * icp / dwin_periods;
      sum += dac * (dac < 0 ? fade(volts / 0.3) : fade((vdd - volts) / 0.3));
    end
    return sum;
  endfunction

  function automatic logic sourcing();
    return up_q || dn_q || dwin_q;
  endfunction

  function automatic logic fading(input real volts);
    return volts < 0.3 || volts > vdd - 0.3;
  endfunction

endmodule
