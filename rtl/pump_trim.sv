`timescale 1ps / 1ps

// Pump trim from the counted oscillator gain. Tune is held at 0.33 vdd and then at
// 0.67 vdd, and after each step settles both edges of div (N = 16) are counted over 384
// reference cycles. The difference is the gain: one count is 8 oscillator periods in
// 3.84 us over a 0.34 x 1.8 V step, about 3.40 MHz/V. The code c from 8 to 31 that
// minimises |c x difference - 503.386| sets 33 uA x c x 7 kohm x gain / (2 pi 30) nearest
// to 2.1 MHz, and the search runs over the codes one a cycle, keeping the lower on a tie.

module pump_trim (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        start,
    output logic        window_start,
    input  logic        window_done,
    input  logic        window_missing,
    input  logic [12:0] window_count,
    output logic [1:0]  vsel,
    output logic [4:0]  code,
    output logic [15:0] gain,
    output logic        done,
    output logic        fail
);

  localparam int SETTLE_CYCLES = 80;

  // 503.386 x 256
  localparam logic [24:0] PRODUCT_TARGET = 25'd128867;

  localparam logic [1:0] VSEL_MIDDLE = 2'b00;
  localparam logic [1:0] VSEL_LOW    = 2'b01;
  localparam logic [1:0] VSEL_HIGH   = 2'b10;

  typedef enum logic [2:0] {IDLE, SETTLE, COUNT, SEARCH} state_t;

  state_t      state;
  logic [6:0]  settle_timer;
  logic [12:0] low_count;
  logic [4:0]  trial;
  logic [24:0] best_error;

  // Error of the trial code, in 1/256 of a count
  logic [24:0] product, error;

  assign product = 25'(trial * gain[11:0]) << 8;
  assign error   = product > PRODUCT_TARGET ? product - PRODUCT_TARGET : PRODUCT_TARGET - product;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      settle_timer <= '0;
      low_count    <= '0;
      trial        <= '0;
      best_error   <= '0;
      vsel         <= VSEL_MIDDLE;
      code         <= 5'd18;
      gain         <= '0;
      window_start <= 1'b0;
      done         <= 1'b0;
      fail         <= 1'b0;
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
            low_count    <= window_count;
          end else if (window_done) begin
            vsel <= VSEL_MIDDLE;
            gain <= 16'(signed'({3'b000, window_count}) - signed'({3'b000, low_count}));
            // A gain that is not positive, or too large for the search, is no count
            if (window_count <= low_count || window_count - low_count > 13'd4095) begin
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
            best_error <= error;
            code       <= trial;
          end
          if (trial == 5'd31) begin
            state <= IDLE;
            done  <= 1'b1;
          end else begin
            trial <= trial + 5'd1;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
