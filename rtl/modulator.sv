`timescale 1ps / 1ps

// Fractional-N modulator of the divider, run on the divider's own clock. A 10-bit
// first-order accumulator adds F - 8t each cycle and its carry selects N = 30 over 29,
// while the triangle t counts 0 to 15 and back every M cycles with a two-step dwell at
// each end. Every divider edge comes acc/1024 of an oscillator period early, and the
// pump's residue DAC sources r/16 of Icp for one oscillator period against the extra
// down charge, so r = acc[9:6]. p and r are launched on the falling edge, half a cycle
// before the divider takes them, and the mode inputs may change only while run is low.

module modulator (
    input  logic       clk_div,
    input  logic       rst_n,
    input  logic       run,
    input  logic       fractional,
    input  logic       spread,
    input  logic       cal,
    input  logic [9:0] frac,
    input  logic [7:0] mod,
    output logic [3:0] p,
    output logic [3:0] r
);

  localparam logic [3:0] P_N16 = 4'd0;
  localparam logic [3:0] P_N29 = 4'd13;
  localparam logic [3:0] P_N30 = 4'd14;

  // Reset release
  logic [1:0] reset_sync;
  logic       reset_div_n;

  always_ff @(negedge clk_div or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_div_n = reset_sync[1];

  // Enable synchroniser
  logic [1:0] run_sync;
  logic       running;

  always_ff @(negedge clk_div or negedge reset_div_n) begin
    if (!reset_div_n) run_sync <= 2'b00;
    else              run_sync <= {run_sync[0], run};
  end

  assign running = run_sync[1];

  logic modulating, spreading;
  assign modulating = running && fractional && !cal;
  assign spreading  = modulating && spread;

  // Triangle
  logic [7:0] step_count;
  logic [4:0] phase;
  logic [3:0] level;
  logic       step;

  // M = 0 wraps to a step every 256 cycles; the register block refuses it anyway.
  assign step  = step_count == mod - 8'd1;
  assign level = phase[4] ? ~phase[3:0] : phase[3:0];

  always_ff @(negedge clk_div or negedge reset_div_n) begin
    if (!reset_div_n) begin
      step_count <= '0;
      phase      <= '0;
    end else if (!spreading) begin
      step_count <= '0;
      phase      <= '0;
    end else if (step) begin
      step_count <= '0;
      phase      <= phase + 5'd1;
    end else begin
      step_count <= step_count + 8'd1;
    end
  end

  // Accumulator and outputs
  logic [9:0]  accumulator;
  logic [9:0]  word;
  logic [10:0] sum;

  assign word = frac - {3'b000, level, 3'b000};
  assign sum  = {1'b0, accumulator} + {1'b0, word};

  always_ff @(negedge clk_div or negedge reset_div_n) begin
    if (!reset_div_n) begin
      accumulator <= '0;
      p           <= P_N16;
      r           <= '0;
    end else if (!running || cal) begin
      accumulator <= '0;
      p           <= P_N16;
      r           <= '0;
    end else if (!fractional) begin
      accumulator <= '0;
      p           <= P_N30;
      r           <= '0;
    end else begin
      accumulator <= sum[9:0];
      p           <= sum[10] ? P_N30 : P_N29;
      // The residue of the edge the divider takes next is that of the old value.
      r           <= accumulator[9:6];
    end
  end

endmodule
