`timescale 1ps / 1ps

// Lock detection from the detector's wide flag, the running div-minus-ref count and the
// tune window. Lock is declared after 128 reference cycles in a row with wide low, the
// count unchanged and tune inside the window. A loop railed a few hundred ppm off slips
// too slowly for the count to show it in 128 cycles, and its tune sweeps across the
// window as the phase wraps, so a window flag held for 128 cycles in a row bars lock
// until the next acquisition. The kick of the loop's first cycles holds a flag for at
// most a few tens of cycles. Once locked, a fourth wide cycle within 128, or any change
// of the count, which means a cycle slip, drops lock and pulses loss, while a window
// exit alone is left to the sequencer. The div count is the Gray-coded falling-edge
// count, which in lock changes half a cycle away from the sampling edge.

module lock_detect #(
    parameter int WIDTH = 12
) (
    input  logic             clk_ref,
    input  logic             rst_n,
    input  logic             enable,
    input  logic             wide,
    input  logic             tune_low,
    input  logic             tune_high,
    input  logic [WIDTH-1:0] div_count,
    output logic             lock,
    output logic             loss
);

  localparam int CLEAN_CYCLES = 128;
  localparam int WIDE_SPAN    = 128;
  localparam int RAILED_CYCLES = 128;

  logic             wide_ref;
  logic [WIDTH-1:0] ref_count;
  logic [WIDTH-1:0] difference, difference_held;
  logic [7:0]       clean;
  logic [7:0]       age [3];
  logic             slipped, fourth_wide;
  logic             outside, railed;
  logic [6:0]       outside_run;

  assign outside = tune_low || tune_high;

  assign difference  = div_count - ref_count;
  assign slipped     = difference != difference_held;
  assign fourth_wide = wide_ref && age[2] < 8'(WIDE_SPAN - 1);

  function automatic logic [7:0] older(input logic [7:0] value);
    return value == 8'hff ? value : value + 8'd1;
  endfunction

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      wide_ref        <= 1'b0;
      ref_count       <= '0;
      difference_held <= '0;
      clean           <= '0;
      age[0]          <= 8'hff;
      age[1]          <= 8'hff;
      age[2]          <= 8'hff;
      lock            <= 1'b0;
      loss            <= 1'b0;
      outside_run     <= '0;
      railed          <= 1'b0;
    end else begin
      wide_ref        <= wide;
      ref_count       <= ref_count + 1'b1;
      difference_held <= difference;
      loss            <= 1'b0;

      // Cycles since the last three wide cycles
      if (wide_ref) begin
        age[0] <= '0;
        age[1] <= older(age[0]);
        age[2] <= older(age[1]);
      end else begin
        age[0] <= older(age[0]);
        age[1] <= older(age[1]);
        age[2] <= older(age[2]);
      end

      if (!enable) begin
        clean       <= '0;
        lock        <= 1'b0;
        outside_run <= '0;
        railed      <= 1'b0;
        age[0] <= 8'hff;
        age[1] <= 8'hff;
        age[2] <= 8'hff;
      end else if (!lock) begin
        // Cycles in a row outside the window
        if (!outside) outside_run <= '0;
        else if (outside_run == 7'(RAILED_CYCLES - 1)) railed <= 1'b1;
        else outside_run <= outside_run + 7'd1;

        if (wide_ref || slipped || outside || railed) clean <= '0;
        else if (clean == 8'(CLEAN_CYCLES - 1)) lock <= 1'b1;
        else clean <= clean + 8'd1;
      end else if (fourth_wide || slipped) begin
        lock  <= 1'b0;
        loss  <= 1'b1;
        clean <= '0;
      end
    end
  end

endmodule
