`timescale 1ps / 1ps

// One input and one output vector, because d_cosim maps ports by position.
// ngspice lists the most significant bit first, so the bridge order reads
// clk_div rst_n run fractional spread cal frac[9:0] mod[7:0] and p[3:0] r[3:0].

module modulator_cosim (
    input  logic [23:0] pins_in,
    output logic [7:0]  pins_out
);

  logic       clk_div, rst_n, run, fractional, spread, cal;
  logic [9:0] frac;
  logic [7:0] mod;
  logic [3:0] p, r;

  assign {clk_div, rst_n, run, fractional, spread, cal, frac, mod} = pins_in;
  assign pins_out = {p, r};

  modulator dut (
      .clk_div   (clk_div),
      .rst_n     (rst_n),
      .run       (run),
      .fractional(fractional),
      .spread    (spread),
      .cal       (cal),
      .frac      (frac),
      .mod       (mod),
      .p         (p),
      .r         (r)
  );

endmodule
