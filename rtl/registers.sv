`timescale 1ps / 1ps

// Register block on a synchronous bus, read data registered one cycle after bus_read.
// A write that would leave the ratio range 29.5 to 30.3 (F below 512 in fractional
// mode, below 632 with spreading), set M to zero or a trim override below 8 is refused
// whole and sets the bad-setting flag. That flag and the lost-lock flag clear when
// STATUS is read.

module registers (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        bus_write,
    input  logic        bus_read,
    input  logic [2:0]  bus_addr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [15:0] bus_wdata,  // bits above the widest register are ignored
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [15:0] bus_rdata,
    output logic        enable,
    output logic        fractional,
    output logic        spread,
    output logic        recalibrate,
    output logic        band_override,
    output logic        trim_override,
    output logic        reband,
    output logic [9:0]  frac,
    output logic [7:0]  mod,
    output logic [3:0]  band_set,
    output logic [4:0]  trim_set,
    input  logic        lock,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic        lost,
    input  logic        trim_range,
    input  logic        tune_low,
    input  logic        tune_high,
    input  logic [3:0]  band,
    input  logic [4:0]  trim,
    input  logic [15:0] gain
);

  localparam logic [2:0] CTRL   = 3'd0;
  localparam logic [2:0] FRAC   = 3'd1;
  localparam logic [2:0] MOD    = 3'd2;
  localparam logic [2:0] BAND   = 3'd3;
  localparam logic [2:0] TRIM   = 3'd4;
  localparam logic [2:0] STATUS = 3'd5;
  localparam logic [2:0] GAIN   = 3'd6;

  localparam logic [9:0] LOWEST_FRAC        = 10'd512;
  localparam logic [9:0] LOWEST_FRAC_SPREAD = 10'd632;
  localparam logic [4:0] LOWEST_TRIM        = 5'd8;

  logic lost_since_read, bad_setting;

  function automatic logic ratio_ok(input logic fractional_mode, input logic spread_mode,
                                    input logic [9:0] word);
    if (!fractional_mode) return 1'b1;
    return word >= (spread_mode ? LOWEST_FRAC_SPREAD : LOWEST_FRAC);
  endfunction

  // Refusals
  logic accepted, ctrl_ok, frac_ok, mod_ok, trim_ok;

  assign ctrl_ok = ratio_ok(bus_wdata[1], bus_wdata[2], frac);
  assign frac_ok = ratio_ok(fractional, spread, bus_wdata[9:0]);
  assign mod_ok  = bus_wdata[7:0] != 8'd0;
  assign trim_ok = bus_wdata[4:0] >= LOWEST_TRIM;

  assign accepted = bus_addr == CTRL ? ctrl_ok :
                    bus_addr == FRAC ? frac_ok :
                    bus_addr == MOD  ? mod_ok  :
                    bus_addr == TRIM ? trim_ok : 1'b1;

  // Writes
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      enable        <= 1'b0;
      fractional    <= 1'b0;
      spread        <= 1'b0;
      recalibrate   <= 1'b0;
      band_override <= 1'b0;
      trim_override <= 1'b0;
      reband        <= 1'b0;
      frac          <= 10'd1008;
      mod           <= 8'd104;
      band_set      <= 4'd8;
      trim_set      <= 5'd18;
    end else begin
      recalibrate <= 1'b0;
      if (bus_write && accepted) begin
        case (bus_addr)
          CTRL: begin
            enable        <= bus_wdata[0];
            fractional    <= bus_wdata[1];
            spread        <= bus_wdata[2];
            recalibrate   <= bus_wdata[3];
            band_override <= bus_wdata[4];
            trim_override <= bus_wdata[5];
            reband        <= bus_wdata[6];
          end
          FRAC:    frac     <= bus_wdata[9:0];
          MOD:     mod      <= bus_wdata[7:0];
          BAND:    band_set <= bus_wdata[3:0];
          TRIM:    trim_set <= bus_wdata[4:0];
          default: ;
        endcase
      end
    end
  end

  // Sticky flags, cleared by a read of STATUS unless set in the same cycle
  logic status_read;
  assign status_read = bus_read && bus_addr == STATUS;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      lost_since_read <= 1'b0;
      bad_setting     <= 1'b0;
    end else begin
      if (lost) lost_since_read <= 1'b1;
      else if (status_read) lost_since_read <= 1'b0;

      if (bus_write && !accepted) bad_setting <= 1'b1;
      else if (status_read) bad_setting <= 1'b0;
    end
  end

  // Reads
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      bus_rdata <= '0;
    end else if (bus_read) begin
      case (bus_addr)
        CTRL:    bus_rdata <= {9'd0, reband, trim_override, band_override, 1'b0, spread, fractional, enable};
        FRAC:    bus_rdata <= {6'd0, frac};
        MOD:     bus_rdata <= {8'd0, mod};
        BAND:    bus_rdata <= {12'd0, band};
        TRIM:    bus_rdata <= {11'd0, trim};
        STATUS:  bus_rdata <= {8'd0, trim_range, tune_high, tune_low, bad_setting, lost_since_read, cal_fail,
                               cal_done, lock};
        GAIN:    bus_rdata <= gain;
        default: bus_rdata <= '0;
      endcase
    end
  end

endmodule
