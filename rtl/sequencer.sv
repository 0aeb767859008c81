`timescale 1ps / 1ps

// Start-up and recalibration sequence in the reference domain. After enable the bias
// and oscillator get 1 us, then the band search and the pump trim run with the filter
// held at vset and the divider at N = 16, unless their registers override them. The
// modulator is started 8 cycles before the detector, so the detector never sees the
// divider at N = 16, and lock must then come within 10 us.
// Loss of lock, or a tune-window exit with re-band on, parks the loop and starts the
// search again. The fourth such return in a row, with no lock held for 16384 cycles
// between them, ends in FAILED, and every failure parks the loop with cal_fail set.

module sequencer (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        recalibrate,
    input  logic        band_override,
    input  logic        trim_override,
    input  logic        reband,
    input  logic [3:0]  band_set,
    input  logic [4:0]  trim_set,
    input  logic        fractional,
    input  logic        spread,
    input  logic [9:0]  frac,
    input  logic [7:0]  mod,
    input  logic        tune_low,
    input  logic        tune_high,
    output logic        search_start,
    input  logic        search_done,
    input  logic        search_fail,
    input  logic [3:0]  search_band,
    output logic        trim_start,
    input  logic        trim_done,
    input  logic        trim_fail,
    input  logic        trim_out_of_range,
    input  logic [1:0]  trim_vsel,
    input  logic [4:0]  trim_code,
    input  logic        detected_lock,
    input  logic        loss,
    output logic        en,
    output logic        en_detect,
    output logic        hold,
    output logic [1:0]  vsel,
    output logic [3:0]  band,
    output logic [4:0]  trim,
    output logic        run,
    output logic        lock_enable,
    output logic        fractional_run,
    output logic        spread_run,
    output logic [9:0]  frac_run,
    output logic [7:0]  mod_run,
    output logic        lock,
    output logic        cal_done,
    output logic        cal_fail,
    output logic        trim_range,
    output logic        lost
);

  localparam int BIAS_CYCLES    = 100;
  localparam int PARK_CYCLES    = 30;
  localparam int START_CYCLES   = 8;
  localparam int ACQUIRE_CYCLES = 1000;
  localparam int LOSS_LIMIT     = 4;
  localparam int HELD_CYCLES    = 16384;

  typedef enum logic [2:0] {OFF, PARK, SEARCH, TRIM, START, ACQUIRE, LOCKED, FAILED} state_t;

  state_t     state;
  logic [9:0] timer;
  logic [3:0] band_found;
  logic [4:0] trim_found;
  logic [1:0] losses;
  logic [13:0] held;
  logic       range_failed;

  // Trim, then acquire, unless overridden
  task automatic after_band();
    if (trim_override) begin
      trim_found <= trim_set;
      state      <= START;
      timer      <= '0;
    end else begin
      trim_start <= 1'b1;
      state      <= TRIM;
    end
  endtask

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state          <= OFF;
      timer          <= '0;
      band_found     <= 4'd8;
      trim_found     <= 5'd18;
      search_start   <= 1'b0;
      trim_start     <= 1'b0;
      fractional_run <= 1'b0;
      spread_run     <= 1'b0;
      frac_run       <= 10'd1008;
      mod_run        <= 8'd104;
      lost           <= 1'b0;
      losses         <= '0;
      held           <= '0;
      range_failed   <= 1'b0;
    end else begin
      search_start <= 1'b0;
      trim_start   <= 1'b0;
      lost         <= 1'b0;

      // A new start from the registers clears the losses and the failure's reason
      if (!enable || recalibrate) begin
        losses       <= '0;
        range_failed <= 1'b0;
      end

      if (!enable) begin
        state <= OFF;
      end else if (recalibrate) begin
        state <= PARK;
        timer <= state == OFF ? 10'(BIAS_CYCLES) : 10'(PARK_CYCLES);
      end else begin
        case (state)
          OFF: begin
            state <= PARK;
            timer <= 10'(BIAS_CYCLES);
          end

          // The modulator has been stopped for the whole wait, so its settings change here
          PARK: begin
            if (timer != '0) begin
              timer <= timer - 10'd1;
            end else begin
              fractional_run <= fractional;
              spread_run     <= spread;
              frac_run       <= frac;
              mod_run        <= mod;
              if (band_override) begin
                band_found <= band_set;
                after_band();
              end else begin
                search_start <= 1'b1;
                state        <= SEARCH;
              end
            end
          end

          SEARCH: begin
            if (search_done) begin
              band_found <= search_band;
              if (search_fail) state <= FAILED;
              else after_band();
            end
          end

          TRIM: begin
            if (trim_done) begin
              if (trim_fail) begin
                state        <= FAILED;
                range_failed <= trim_out_of_range;
              end else begin
                trim_found <= trim_code;
                state      <= START;
                timer      <= '0;
              end
            end
          end

          // The modulator's synchronisers take three falling edges of div before p leaves 0000
          START: begin
            if (timer == 10'(START_CYCLES - 1)) begin
              state <= ACQUIRE;
              timer <= '0;
            end else begin
              timer <= timer + 10'd1;
            end
          end

          ACQUIRE: begin
            held <= '0;
            if (detected_lock) state <= LOCKED;
            else if (timer == 10'(ACQUIRE_CYCLES - 1)) state <= FAILED;
            else timer <= timer + 10'd1;
          end

          // A lock held for HELD_CYCLES clears the count of losses in a row
          LOCKED: begin
            if (held == 14'(HELD_CYCLES - 1)) losses <= '0;
            else held <= held + 14'd1;
            if (loss || (reband && (tune_low || tune_high))) begin
              lost <= loss;
              if (losses == 2'(LOSS_LIMIT - 1) && held != 14'(HELD_CYCLES - 1)) begin
                state <= FAILED;
              end else begin
                state  <= PARK;
                timer  <= 10'(PARK_CYCLES);
                losses <= held == 14'(HELD_CYCLES - 1) ? 2'd1 : losses + 2'd1;
              end
            end
          end

          FAILED: ;

          default: state <= OFF;
        endcase
      end
    end
  end

  // Outputs by state, registered so that the analog controls never glitch
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      en          <= 1'b0;
      en_detect   <= 1'b0;
      hold        <= 1'b1;
      vsel        <= 2'b00;
      band        <= 4'd8;
      trim        <= 5'd18;
      run         <= 1'b0;
      lock_enable <= 1'b0;
      lock        <= 1'b0;
      cal_done    <= 1'b0;
      cal_fail    <= 1'b0;
      trim_range  <= 1'b0;
    end else begin
      en          <= state != OFF;
      en_detect   <= state == ACQUIRE || state == LOCKED;
      hold        <= !(state == ACQUIRE || state == LOCKED);
      vsel        <= state == TRIM ? trim_vsel : 2'b00;
      band        <= state == SEARCH ? search_band : band_found;
      trim        <= trim_found;
      run         <= state == START || state == ACQUIRE || state == LOCKED;
      lock_enable <= state == ACQUIRE || state == LOCKED;
      lock        <= state == LOCKED;
      cal_done    <= state == START || state == ACQUIRE || state == LOCKED;
      cal_fail    <= state == FAILED;
      trim_range  <= state == FAILED && range_failed;
    end
  end

endmodule
