`timescale 1ns / 1fs

// Bias cell: the vset level picked by vsel and the window comparators' levels, all shares of vdd

module pll_bias (
    input  logic       en,
    input  logic [1:0] vsel,   // vsel1, vsel0
    input  real        vdd,
    output real        vset,
    output real        vwlo,
    output real        vwhi,
    // Each current is part of the measured figures of the block it feeds, so these only
    // say whether it flows
    output logic       ivco,
    output logic       idiv,
    output logic       ibuf,
    output logic       icp
);

  // Parameters, written by pll_analog from its parameter file
  real vset_mid, vset_low, vset_high;   // vset for vsel 00, 01 and 10
  real window_low, window_high;

  int failures = 0;

  always @* begin
    case (vsel)
      2'b01:   vset = vset_low * vdd;
      2'b10:   vset = vset_high * vdd;
      default: vset = vset_mid * vdd;
    endcase
    vwlo = window_low * vdd;
    vwhi = window_high * vdd;
  end

  assign {ivco, idiv, ibuf, icp} = {4{en}};

  task automatic check_parameters();
    assert (window_low > 0 && window_low < window_high && window_high < 1)
      else $fatal(1, "pll_bias: window %g to %g out of range", window_low, window_high);
  endtask

  always @(vsel) begin
    if (vsel == 2'b11) begin
      failures++;
      $error("pll_bias: vsel 11 selects no vset level at %0t", $realtime);
    end
  end

endmodule
