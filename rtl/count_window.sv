`timescale 1ps / 1ps

// Counts both edges of div over a window of a fixed number of reference cycles. The
// window opens on the first reference edge that sees the divider's count move, so a
// stopped divider is caught before the window starts. sum adds up the both-edge counts
// over the half-window spans that start at each cycle of the first half, which averages
// out the phase of the window against div. Without a divider edge within two windows
// sum reads as zero and missing is set.

module count_window #(
    parameter int WIDTH = 12
) (
    input  logic             clk_ref,
    input  logic             rst_n,
    input  logic             start,
    input  logic [9:0]       length,
    input  logic [WIDTH-1:0] rise_count,
    input  logic [WIDTH-1:0] fall_count,
    output logic             done,
    output logic             missing,
    output logic [20:0]      sum
);

  typedef enum logic [1:0] {IDLE, WAIT_EDGE, COUNT} state_t;

  state_t           state;
  logic [10:0]      timer;
  logic [WIDTH-1:0] rise_first, fall_first;
  logic [WIDTH-1:0] rise_delta, fall_delta;
  logic [WIDTH:0]   delta;
  logic             moved;

  assign moved      = rise_count != rise_first || fall_count != fall_first;
  assign rise_delta = rise_count - rise_first;
  assign fall_delta = fall_count - fall_first;
  assign delta      = {1'b0, rise_delta} + {1'b0, fall_delta};

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      timer      <= '0;
      rise_first <= '0;
      fall_first <= '0;
      done       <= 1'b0;
      missing    <= 1'b0;
      sum        <= '0;
    end else begin
      done <= 1'b0;
      case (state)
        IDLE: begin
          if (start) begin
            state      <= WAIT_EDGE;
            timer      <= '0;
            rise_first <= rise_count;
            fall_first <= fall_count;
            missing    <= 1'b0;
          end
        end

        // Open on a divider edge, or give up after two windows
        WAIT_EDGE: begin
          if (moved) begin
            state      <= COUNT;
            timer      <= 11'd1;
            rise_first <= rise_count;
            fall_first <= fall_count;
            sum        <= '0;
          end else if (timer == {length, 1'b0}) begin
            state   <= IDLE;
            done    <= 1'b1;
            missing <= 1'b1;
            sum     <= '0;
          end else begin
            timer <= timer + 11'd1;
          end
        end

        // The sample at cycle k of the window enters sum with a minus sign in the first
        // half and a plus sign in the second, so sum holds the counts over the spans from
        // k to k + length/2 for every k of the first half
        COUNT: begin
          if (timer == {1'b0, length}) begin
            state <= IDLE;
            done  <= 1'b1;
          end else begin
            timer <= timer + 11'd1;
            if (timer < {2'b00, length[9:1]}) sum <= sum - 21'(delta);
            else sum <= sum + 21'(delta);
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
