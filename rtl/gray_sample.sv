`timescale 1ps / 1ps

// Samples a Gray-coded count from the divider domain and returns it in binary.

module gray_sample #(
    parameter int WIDTH = 12
) (
    input  logic             clk_ref,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] gray,
    output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] gray_ref;

  sync_bits #(.WIDTH(WIDTH)) sync (
      .clk  (clk_ref),
      .rst_n(rst_n),
      .in   (gray),
      .out  (gray_ref)
  );

  for (genvar index = 0; index < WIDTH; index++) begin : decode
    assign count[index] = ^gray_ref[WIDTH-1:index];
  end

endmodule
