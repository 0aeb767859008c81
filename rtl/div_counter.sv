`timescale 1ps / 1ps

// Running counts of the divider's rising and falling edges, kept in the divider's own
// clock and Gray-coded so that the reference domain can sample them at any time and
// read either the old or the new value. The reset is asserted asynchronously and
// released through a synchroniser on clk_div, so a stopped divider leaves both counts
// at zero. The falling-edge count also serves lock detection, because in lock it
// changes half a cycle away from the reference edge that samples it.

module div_counter #(
    parameter int WIDTH = 12
) (
    input  logic             clk_div,
    input  logic             rst_n,
    output logic [WIDTH-1:0] rise_gray,
    output logic [WIDTH-1:0] fall_gray
);

  // Reset release
  logic [1:0] reset_sync;
  logic       reset_div_n;

  always_ff @(negedge clk_div or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_div_n = reset_sync[1];

  // Binary counts, Gray registers
  logic [WIDTH-1:0] rise_count, fall_count;
  logic [WIDTH-1:0] rise_next, fall_next;

  assign rise_next = rise_count + 1'b1;
  assign fall_next = fall_count + 1'b1;

  always_ff @(posedge clk_div or negedge reset_div_n) begin
    if (!reset_div_n) begin
      rise_count <= '0;
      rise_gray  <= '0;
    end else begin
      rise_count <= rise_next;
      rise_gray  <= rise_next ^ (rise_next >> 1);
    end
  end

  always_ff @(negedge clk_div or negedge reset_div_n) begin
    if (!reset_div_n) begin
      fall_count <= '0;
      fall_gray  <= '0;
    end else begin
      fall_count <= fall_next;
      fall_gray  <= fall_next ^ (fall_next >> 1);
    end
  end

endmodule
