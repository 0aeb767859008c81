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

  always_comb begin
    count[WIDTH-1] = gray_ref[WIDTH-1];
    for (int index = WIDTH - 2; index >= 0; index--)
      count[index] = count[index+1] ^ gray_ref[index];
  end

endmodule
