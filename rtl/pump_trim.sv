`timescale 1ps / 1ps

// Pump trim from the counted oscillator gain. Tune is held at vdd / 3 and then at
// 2/3 vdd, and after each step settles both edges of div (N = 16) are counted over 384
// reference cycles, as the sum of the counts over the 192 spans of 192 cycles that start
// in the first half of the window. The difference of the two sums is 96 times the gain
// count, in which one count is 8 oscillator periods in 3.84 us over the ladder's step of
// vdd / 3, about 3.47 MHz/V at 1.8 V. Icp R1 tracks vdd in the bias cell, so the code that
// sets the bandwidth does not depend on vdd. The code c from 8 to 31 that minimises
// |c x difference - 96 x 493.516|
// sets 33 uA x c x 7 kohm x gain / (2 pi 30) nearest to 2.1 MHz, keeping the lower code
// on a tie, and the search runs over the codes one a cycle. The trim fails, with
// out_of_range set, when that code leaves the estimate outside 1.6 to 2.8 MHz, which
// keeps the loop inside 1.5 to 3.0 MHz with the count 6 % off either way.

module pump_trim (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        start,
    output logic        window_start,
    input  logic        window_done,
    input  logic        window_missing,
    input  logic [20:0] window_sum,
    output logic [1:0]  vsel,
    output logic [4:0]  code,
    output logic [15:0] gain,
    output logic        done,
    output logic        fail,
    output logic        out_of_range
);

  localparam int SETTLE_CYCLES = 80;

  // Estimates of 1.6 and 2.8 MHz, scaled as PRODUCT_TARGET
  localparam logic [31:0] PRODUCT_LOW  = 32'd9240869;
  localparam logic [31:0] PRODUCT_HIGH = 32'd16171520;

  // 96 x 493.516 x 256
  localparam logic [31:0] PRODUCT_TARGET = 32'd12128641;

  localparam logic [1:0] VSEL_MIDDLE = 2'b00;
  localparam logic [1:0] VSEL_LOW    = 2'b01;
  localparam logic [1:0] VSEL_HIGH   = 2'b10;

  typedef enum logic [2:0] {IDLE, SETTLE, COUNT, SEARCH} state_t;

  state_t      state;
  logic [6:0]  settle_timer;
  logic [20:0] low_sum;
  logic [21:0] difference;
  logic [4:0]  trial;
  logic [31:0] best_error, best_product, final_product;

  assign difference = {window_sum[20], window_sum} - {low_sum[20], low_sum};

  // Error of the trial code, in 1/256 of a sum
  logic [31:0] product, error;

  assign product = 32'(trial * gain[15:0]) << 8;
  assign error   = product > PRODUCT_TARGET ? product - PRODUCT_TARGET : PRODUCT_TARGET - product;

  // Product of the code kept after the last trial
  assign final_product = error < best_error ? product : best_product;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      settle_timer <= '0;
      low_sum      <= '0;
      trial        <= '0;
      best_error   <= '0;
      best_product <= '0;
      vsel         <= VSEL_MIDDLE;
      code         <= 5'd18;
      gain         <= '0;
      window_start <= 1'b0;
      done         <= 1'b0;
      fail         <= 1'b0;
      out_of_range <= 1'b0;
    end else begin
      window_start <= 1'b0;
      done         <= 1'b0;
      case (state)
        IDLE: begin
          if (start) begin
            state        <= SETTLE;
            settle_timer <= '0;
            vsel         <= VSEL_LOW;
            fail         <= 1'b0;
            out_of_range <= 1'b0;
          end
        end

        SETTLE: begin
          if (settle_timer == 7'(SETTLE_CYCLES - 1)) begin
            state        <= COUNT;
            window_start <= 1'b1;
          end else begin
            settle_timer <= settle_timer + 7'd1;
          end
        end

        COUNT: begin
          if (window_done && window_missing) begin
            state <= IDLE;
            vsel  <= VSEL_MIDDLE;
            gain  <= '0;
            fail  <= 1'b1;
            done  <= 1'b1;
          end else if (window_done && vsel == VSEL_LOW) begin
            state        <= SETTLE;
            settle_timer <= '0;
            vsel         <= VSEL_HIGH;
            low_sum      <= window_sum;
          end else if (window_done) begin
            vsel <= VSEL_MIDDLE;
            gain <= difference[15:0];
            // A gain that is not positive, or too large for the register, is no count
            if (difference[21] || difference == '0 || difference > 22'd32767) begin
              state <= IDLE;
              fail  <= 1'b1;
              done  <= 1'b1;
            end else begin
              state      <= SEARCH;
              trial      <= 5'd8;
              best_error <= '1;
            end
          end
        end

        SEARCH: begin
          if (error < best_error) begin
            best_error   <= error;
            best_product <= product;
            code         <= trial;
          end
          if (trial == 5'd31) begin
            state <= IDLE;
            done  <= 1'b1;
            if (final_product < PRODUCT_LOW || final_product > PRODUCT_HIGH) begin
              fail         <= 1'b1;
              out_of_range <= 1'b1;
            end
          end else begin
            trial <= trial + 5'd1;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
