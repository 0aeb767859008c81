`timescale 1ps / 1ps

// Band search with tune held at 0.50 vdd and the divider at N = 16. Four binary steps
// set the band bits from the top, keeping a bit while the count of div stays above the
// target, where a higher band is slower. The last band counted is then compared with its
// neighbour on the target's side, one count more, and the nearer of the two is kept.
// A count is the mean both-edge count over the 64 spans of 64 reference cycles in a
// window of 128, held in 1/64 of an edge, which is 16 oscillator periods in 1.28 us like
// a falling-edge count over the whole window. A plain count would be off by up to one
// edge, and the two counts of the last comparison by up to two together. The target is
// 8 times the configured mean ratio, held with 7 fraction bits, and a final count more
// than 4 from it is a failure.

module band_search (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        start,
    input  logic        fractional,
    input  logic        spread,
    input  logic [9:0]  frac,
    output logic        window_start,
    input  logic        window_done,
    input  logic        window_missing,
    input  logic [20:0] window_sum,
    output logic [3:0]  band,
    output logic        done,
    output logic        fail
);

  localparam int SETTLE_CYCLES = 30;
  localparam int REACH         = 4 * 128;

  typedef enum logic [2:0] {IDLE, SETTLE, COUNT, NEIGHBOUR, FINISH} state_t;

  state_t      state;
  logic [4:0]  settle_timer;
  logic [1:0]  bit_index;
  logic [3:0]  kept;
  logic        stepping;
  logic [3:0]  step_band;
  logic [20:0] step_count;
  logic [20:0] count;

  // Target in counts, times 128
  logic [15:0] target;

  always_comb begin
    if (!fractional)  target = 16'd30720;
    else if (!spread) target = 16'd29696 + {6'd0, frac};
    else              target = 16'd29696 + {6'd0, frac} - 16'd60;
  end

  // Counts in 1/64 of an edge against the target in 1/128
  function automatic logic [21:0] distance(input logic [20:0] counted, input logic [15:0] aim);
    logic [21:0] scaled;
    scaled = {counted, 1'b0};
    return scaled > {6'd0, aim} ? scaled - {6'd0, aim} : {6'd0, aim} - scaled;
  endfunction

  logic fast;
  assign fast = {window_sum, 1'b0} > {6'd0, target};

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      settle_timer <= '0;
      bit_index    <= '0;
      kept         <= '0;
      stepping     <= 1'b0;
      step_band    <= '0;
      step_count   <= '0;
      band         <= 4'd8;
      count        <= '0;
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
            bit_index    <= 2'd3;
            kept         <= '0;
            stepping     <= 1'b1;
            band         <= 4'b1000;
            fail         <= 1'b0;
          end
        end

        SETTLE: begin
          if (settle_timer == 5'(SETTLE_CYCLES - 1)) begin
            state        <= COUNT;
            window_start <= 1'b1;
          end else begin
            settle_timer <= settle_timer + 5'd1;
          end
        end

        COUNT: begin
          if (window_done && window_missing) begin
            state <= IDLE;
            count <= '0;
            fail  <= 1'b1;
            done  <= 1'b1;
          end else if (window_done && stepping) begin
            // Binary step: keep the bit while the band is still fast
            settle_timer <= '0;
            if (bit_index != 2'd0) begin
              state     <= SETTLE;
              kept      <= fast ? band : kept;
              band      <= (fast ? band : kept) | (4'b0001 << (bit_index - 2'd1));
              bit_index <= bit_index - 2'd1;
            end else begin
              step_band  <= band;
              step_count <= window_sum;
              stepping   <= 1'b0;
              if (fast && band == 4'd15) begin
                state <= FINISH;
                count <= window_sum;
              end else begin
                state <= SETTLE;
                band  <= fast ? band + 4'd1 : band - 4'd1;
              end
            end
          end else if (window_done) begin
            state <= NEIGHBOUR;
            count <= window_sum;
          end
        end

        // Keep the nearer of the last step's band and its neighbour; a tie keeps the step's
        NEIGHBOUR: begin
          state <= FINISH;
          if (distance(count, target) >= distance(step_count, target)) begin
            band  <= step_band;
            count <= step_count;
          end
        end

        FINISH: begin
          state <= IDLE;
          done  <= 1'b1;
          fail  <= distance(count, target) > 22'(REACH);
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
