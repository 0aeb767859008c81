`timescale 1ns / 1fs

// Phase-frequency detector: tri-state, both outputs fall the reset overlap after the later
// edge. Every edge here is a point of the loop's analog solution, so each one first brings
// the shared state up to its time (pll_analog.advance) and then has the divider plan its
// next edge again (pll_analog.replan).

module pll_pfd (
    input  logic clk_ref,   // the cell's ref, a keyword in SystemVerilog
    input  logic div,
    input  logic en,
    output logic up,
    output logic upb,
    output logic dn,
    output logic dnb,
    output logic wide
);

  // Parameters, written by pll_analog from its parameter file
  real overlap;       // both branches on after the later edge (s)
  real wide_window;   // up or dn high longer than this sets wide (s)

  logic wide_latch;
  real  up_rise, dn_rise;
  logic both;

  assign upb = ~up;
  assign dnb = ~dn;
  assign both = up && dn;

  task automatic check_parameters();
    assert (overlap >= 0 && overlap < 1e-9) else $fatal(1, "pll_pfd: overlap %g s out of range", overlap);
  endtask

  task automatic start();
    {up, dn, wide_latch} = '0;
    wide = 1'b0;
  endtask

  // Edges
  always @(posedge clk_ref) begin
    if (pll_analog.ready && en) begin
      pll_analog.advance();
      wide = wide_latch;
      wide_latch = 1'b0;
      up = 1'b1;
      up_rise = $realtime;
      -> pll_analog.replan;
    end
  end

  always @(posedge div) begin
    if (pll_analog.ready && en) begin
      pll_analog.advance();
      dn = 1'b1;
      dn_rise = $realtime;
      -> pll_analog.replan;
    end
  end

  always @(posedge both) begin
    #(overlap * 1e9);
    pll_analog.advance();
    up = 1'b0;
    dn = 1'b0;
    -> pll_analog.replan;
  end

  always @(negedge en) begin
    pll_analog.advance();
    {up, dn, wide_latch} = '0;
    wide = 1'b0;
    -> pll_analog.replan;
  end

  // wide: up or dn still high wide_window after it rose
  always @(posedge up) begin : up_window
    real rise;
    rise = up_rise;
    #(wide_window * 1e9);
    if (up && up_rise == rise) wide_latch = 1'b1;
  end

  always @(posedge dn) begin : down_window
    real rise;
    rise = dn_rise;
    #(wide_window * 1e9);
    if (dn && dn_rise == rise) wide_latch = 1'b1;
  end

endmodule
