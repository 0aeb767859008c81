`timescale 1ns / 1fs

// The analog cells alone in integer mode, started in lock from the state in the parameter
// file's start line, with the reference's first edge at +ref_ns and controls from
// +band and +trim. The model's own trace records the run.

module step_tb;

  logic       clk_ref = 1'b0;
  logic [3:0] band;
  logic [4:0] trim;
  logic       clk_div, wide, tune_low, tune_high;
  real        ref_ns, stop_ns;
  int         band_code, trim_code;

  pll_analog analog (
      .clk_ref, .en(1'b1), .en_detect(1'b1), .hold(1'b0), .vsel(2'b00), .band, .trim,
      .p(4'd14), .r(4'd0), .clk_div, .wide, .tune_low, .tune_high);

  initial begin
    if (!$value$plusargs("band=%d", band_code) || !$value$plusargs("trim=%d", trim_code)
        || !$value$plusargs("ref_ns=%f", ref_ns) || !$value$plusargs("stop_ns=%f", stop_ns))
      $fatal(1, "step_tb: needs +band, +trim, +ref_ns and +stop_ns");
    band = band_code[3:0];
    trim = trim_code[4:0];
    #(ref_ns);
    forever begin
      clk_ref = 1'b1;
      #5 clk_ref = 1'b0;
      #5;
    end
  end

  initial begin
    #0.5;
    #(stop_ns - 0.5);
    $finish;
  end

endmodule
