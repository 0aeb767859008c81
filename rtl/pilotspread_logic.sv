`timescale 1ps / 1ps

// Logic of the loop: register block, sequencer, band search, pump trim, lock detection
// and the modulator. Everything but the divider's edge counters and the modulator runs
// on the reference clock, and the counts cross as Gray codes.

module pilotspread_logic (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        clk_div,
    input  logic        wide,
    input  logic        tune_low,
    input  logic        tune_high,
    input  logic        bus_write,
    input  logic        bus_read,
    input  logic [2:0]  bus_addr,
    input  logic [15:0] bus_wdata,
    output logic [15:0] bus_rdata,
    output logic        en,
    output logic        en_detect,
    output logic        hold,
    output logic [1:0]  vsel,
    output logic [3:0]  band,
    output logic [4:0]  trim,
    output logic [3:0]  p,
    output logic [3:0]  r,
    output logic        lock,
    output logic        cal_done,
    output logic        cal_fail
);

  localparam int WIDTH = 12;

  // Registers
  logic       enable, fractional, spread, recalibrate;
  logic       band_override, trim_override, reband;
  logic [9:0] frac;
  logic [7:0] mod;
  logic [3:0] band_set;
  logic [4:0] trim_set;
  logic       lost, trim_range, tune_low_ref, tune_high_ref;
  logic [15:0] gain;

  registers registers (
      .clk_ref      (clk_ref),
      .rst_n        (rst_n),
      .bus_write    (bus_write),
      .bus_read     (bus_read),
      .bus_addr     (bus_addr),
      .bus_wdata    (bus_wdata),
      .bus_rdata    (bus_rdata),
      .enable       (enable),
      .fractional   (fractional),
      .spread       (spread),
      .recalibrate  (recalibrate),
      .band_override(band_override),
      .trim_override(trim_override),
      .reband       (reband),
      .frac         (frac),
      .mod          (mod),
      .band_set     (band_set),
      .trim_set     (trim_set),
      .lock         (lock),
      .cal_done     (cal_done),
      .cal_fail     (cal_fail),
      .lost         (lost),
      .trim_range   (trim_range),
      .tune_low     (tune_low_ref),
      .tune_high    (tune_high_ref),
      .band         (band),
      .trim         (trim),
      .gain         (gain)
  );

  // Comparator flags
  sync_bits #(.WIDTH(2)) tune_sync (
      .clk  (clk_ref),
      .rst_n(rst_n),
      .in   ({tune_low, tune_high}),
      .out  ({tune_low_ref, tune_high_ref})
  );

  // Divider edge counts
  logic [WIDTH-1:0] rise_gray, fall_gray, rise_count, fall_count;

  div_counter #(.WIDTH(WIDTH)) div_counter (
      .clk_div  (clk_div),
      .rst_n    (rst_n),
      .rise_gray(rise_gray),
      .fall_gray(fall_gray)
  );

  gray_sample #(.WIDTH(WIDTH)) rise_sample (
      .clk_ref(clk_ref),
      .rst_n  (rst_n),
      .gray   (rise_gray),
      .count  (rise_count)
  );

  gray_sample #(.WIDTH(WIDTH)) fall_sample (
      .clk_ref(clk_ref),
      .rst_n  (rst_n),
      .gray   (fall_gray),
      .count  (fall_count)
  );

  // Count windows, shared by the search and the trim
  logic        search_window, trim_window;
  logic        window_done, window_missing;
  logic [20:0] window_sum;
  logic [1:0]  trim_vsel;

  count_window #(.WIDTH(WIDTH)) count_window (
      .clk_ref   (clk_ref),
      .rst_n     (rst_n),
      .start     (search_window || trim_window),
      .length    (trim_vsel != 2'b00 ? 10'd384 : 10'd128),
      .rise_count(rise_count),
      .fall_count(fall_count),
      .done      (window_done),
      .missing   (window_missing),
      .sum       (window_sum)
  );

  // Band search
  logic        fractional_run, spread_run;
  logic [9:0]  frac_run;
  logic [7:0]  mod_run;
  logic        search_start, search_done, search_fail;
  logic [3:0]  search_band;

  band_search band_search (
      .clk_ref       (clk_ref),
      .rst_n         (rst_n),
      .start         (search_start),
      .fractional    (fractional_run),
      .spread        (spread_run),
      .frac          (frac_run),
      .window_start  (search_window),
      .window_done   (window_done),
      .window_missing(window_missing),
      .window_sum    (window_sum),
      .band          (search_band),
      .done          (search_done),
      .fail          (search_fail)
  );

  // Pump trim
  logic       trim_start, trim_done, trim_fail, trim_out_of_range;
  logic [4:0] trim_code;

  pump_trim pump_trim (
      .clk_ref       (clk_ref),
      .rst_n         (rst_n),
      .start         (trim_start),
      .window_start  (trim_window),
      .window_done   (window_done),
      .window_missing(window_missing),
      .window_sum    (window_sum),
      .vsel          (trim_vsel),
      .code          (trim_code),
      .gain          (gain),
      .done          (trim_done),
      .fail          (trim_fail),
      .out_of_range  (trim_out_of_range)
  );

  // Lock detection
  logic lock_enable, detected_lock, loss;

  lock_detect #(.WIDTH(WIDTH)) lock_detect (
      .clk_ref  (clk_ref),
      .rst_n    (rst_n),
      .enable   (lock_enable),
      .wide     (wide),
      .tune_low (tune_low_ref),
      .tune_high(tune_high_ref),
      .div_count(fall_count),
      .lock     (detected_lock),
      .loss     (loss)
  );

  // Sequencer
  logic run;

  sequencer sequencer (
      .clk_ref       (clk_ref),
      .rst_n         (rst_n),
      .enable        (enable),
      .recalibrate   (recalibrate),
      .band_override (band_override),
      .trim_override (trim_override),
      .reband        (reband),
      .band_set      (band_set),
      .trim_set      (trim_set),
      .fractional    (fractional),
      .spread        (spread),
      .frac          (frac),
      .mod           (mod),
      .tune_low      (tune_low_ref),
      .tune_high     (tune_high_ref),
      .search_start  (search_start),
      .search_done   (search_done),
      .search_fail   (search_fail),
      .search_band   (search_band),
      .trim_start    (trim_start),
      .trim_done     (trim_done),
      .trim_fail     (trim_fail),
      .trim_out_of_range(trim_out_of_range),
      .trim_vsel     (trim_vsel),
      .trim_code     (trim_code),
      .detected_lock (detected_lock),
      .loss          (loss),
      .en            (en),
      .en_detect     (en_detect),
      .hold          (hold),
      .vsel          (vsel),
      .band          (band),
      .trim          (trim),
      .run           (run),
      .lock_enable   (lock_enable),
      .fractional_run(fractional_run),
      .spread_run    (spread_run),
      .frac_run      (frac_run),
      .mod_run       (mod_run),
      .lock          (lock),
      .cal_done      (cal_done),
      .cal_fail      (cal_fail),
      .trim_range    (trim_range),
      .lost          (lost)
  );

  // Modulator, in calibration whenever it is stopped
  modulator modulator (
      .clk_div   (clk_div),
      .rst_n     (rst_n),
      .run       (run),
      .fractional(fractional_run),
      .spread    (spread_run),
      .cal       (!run),
      .frac      (frac_run),
      .mod       (mod_run),
      .p         (p),
      .r         (r)
  );

endmodule
