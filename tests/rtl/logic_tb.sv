`timescale 1ps / 1ps

// Logic bench: pilotspread_logic with its loops closed around the real-number model of
// the analog cells. +case=NAME picks a group of cases and +params=FILE the model's
// corner. Each case prints one line with its name and its failed checks.

module logic_tb;

  localparam real REF_PS = 10_000.0;
  localparam real COUNT_HZ = 100e6 / 8.0;
  localparam real TARGET_BANDWIDTH = 2.1e6;
  localparam real LOWEST_BANDWIDTH = 1.5e6, HIGHEST_BANDWIDTH = 3.0e6;
  localparam real LEAST_MARGIN = 55.0;
  localparam real PI = 3.141592653589793;

  // Clocks, with the skew and jitter between the model and the logic
  logic clk_ref = 1'b0;
  logic clk_ref_logic = 1'b0, clk_div_logic = 1'b0;
  real  ref_delay = 0.0, div_delay = 0.0, jitter = 0.0;
  logic div_on = 1'b1;
  int   seed = 7;

  always #(REF_PS / 2) clk_ref = ~clk_ref;

  always @(clk_ref) clk_ref_logic <= #(ref_delay) clk_ref;

  logic clk_div;

  always @(clk_div) begin : div_path
    real delay;
    delay = div_delay + jitter * ($itor($urandom(seed) % 2001) / 1000.0 - 1.0);
    seed = seed + 1;
    // A negative delay would be taken as a huge one, and the edge lost
    if (delay < 0.0) $fatal(1, "logic_tb: negative div delay %.1f ps", delay);
    clk_div_logic <= #(delay) (clk_div && div_on);
  end

  // The detector's flag leaves its flip-flop a clock-to-output after the reference edge
  logic wide, wide_logic;
  assign #200 wide_logic = wide;

  // Logic and model
  logic        rst_n;
  logic        bus_write = 1'b0, bus_read = 1'b0;
  logic [2:0]  bus_addr = '0;
  logic [15:0] bus_wdata = '0, bus_rdata;
  logic        en, en_detect, hold, lock, cal_done, cal_fail;
  logic        tune_low, tune_high;
  logic [1:0]  vsel;
  logic [3:0]  band, p, r;
  logic [4:0]  trim;

  pilotspread_logic dut (
      .clk_ref(clk_ref_logic), .rst_n, .clk_div(clk_div_logic), .wide(wide_logic), .tune_low, .tune_high,
      .bus_write, .bus_read, .bus_addr, .bus_wdata, .bus_rdata,
      .en, .en_detect, .hold, .vsel, .band, .trim, .p, .r, .lock, .cal_done, .cal_fail);

  pll_analog analog (
      .clk_ref, .en, .en_detect, .hold, .vsel, .band, .trim, .p, .r,
      .clk_div, .wide, .tune_low, .tune_high);

  // Results
  int    passed = 0, failed = 0;
  int    case_failed;
  string case_name;
  string misses [$];

  task automatic begin_case(input string name);
    case_name = name;
    case_failed = 0;
  endtask

  task automatic end_case();
    $display("case %s: %0d failed", case_name, case_failed);
    if (case_failed != 0) misses.push_back(case_name);
  endtask

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      case_failed++;
      $display("FAIL [%s] %s at %0t ps", case_name, what, $time);
    end
  endtask

  // Register access on the reference clock
  task automatic write_register(input logic [2:0] address, input logic [15:0] data);
    @(negedge clk_ref);
    bus_addr = address;
    bus_wdata = data;
    bus_write = 1'b1;
    @(negedge clk_ref);
    bus_write = 1'b0;
  endtask

  task automatic read_register(input logic [2:0] address, output logic [15:0] data);
    @(negedge clk_ref);
    bus_addr = address;
    bus_read = 1'b1;
    @(negedge clk_ref);
    bus_read = 1'b0;
    data = bus_rdata;
  endtask

  localparam logic [2:0] CTRL = 3'd0, FRAC = 3'd1, MOD = 3'd2, BAND = 3'd3, TRIM = 3'd4, STATUS = 3'd5,
                         GAIN = 3'd6;
  localparam logic [15:0] ENABLE = 16'h0001, FRACTIONAL = 16'h0002, SPREAD = 16'h0004,
                          RECALIBRATE = 16'h0008, BAND_OVERRIDE = 16'h0010, TRIM_OVERRIDE = 16'h0020,
                          REBAND = 16'h0040;

  // Waits, in reference cycles, for lock (0), cal_fail (1) or cal_done (2); 1 when it came
  function automatic logic flag(input int which);
    case (which)
      0: return lock;
      1: return cal_fail;
      default: return cal_done;
    endcase
  endfunction

  localparam int LOCK = 0, CAL_FAIL = 1, CAL_DONE = 2;

  task automatic wait_high(input int which, input int cycles, output bit came);
    came = 1'b0;
    for (int cycle = 0; cycle < cycles; cycle++) begin
      if (flag(which) === 1'b1) begin
        came = 1'b1;
        return;
      end
      @(posedge clk_ref);
    end
  endtask

  // Model figures
  function automatic real band_mid_hz(input int band_index);
    return analog.vco.band_frequency(band_index, 0.5 * analog.vdd);
  endfunction

  // Local gain of a band: the slope of its table piece that holds the tune
  function automatic real local_gain(input int band_index, input real volts);
    return analog.vco.piece_slope(band_index, analog.vco.band_segment(band_index, volts));
  endfunction

  // The pump bench's rule, on the gain as the logic counted it at a nominal 1.8 V
  function automatic int trim_rule(input real gain_hz_per_volt);
    real wanted, best;
    int  code;
    wanted = 2.0 * 3.141592653589793 * 30 * TARGET_BANDWIDTH / (7e3 * gain_hz_per_volt);
    best = 1e9;
    code = 0;
    for (int candidate = 8; candidate < 32; candidate++)
      if ($abs(candidate * 33e-6 - wanted) < best) begin
        best = $abs(candidate * 33e-6 - wanted);
        code = candidate;
      end
    return code;
  endfunction

  // GAIN holds 96 times the difference of the two both-edge counts over 384 cycles
  function automatic real counted_gain(input real difference);
    return difference * 8.0 / (3.84e-6 * 1.8 / 3.0);
  endfunction

  // The count the model should give in a band: its frequencies at the bias model's two vset
  // levels, 8 oscillator periods a count over 3.84 us
  function automatic real model_count(input int band_index);
    return (analog.vco.band_frequency(band_index, analog.bias.vset_high * analog.vdd) -
            analog.vco.band_frequency(band_index, analog.bias.vset_low * analog.vdd)) * 0.48e-6;
  endfunction

  // The logic's own estimate at a code, from the nominal 33 uA unit and 7 kohm
  function automatic real estimated_bandwidth(input int code, input real difference);
    return code * 33e-6 * 7e3 * counted_gain(difference) / (2.0 * 3.141592653589793 * 30);
  endfunction

  // Open-loop gain of the model's loop at f: Icp/2pi, the filter's tune impedance (C2 beside R1 + C1
  // and beside R3 + C3, then R3 and C3 as a divider), 2pi Kvco/s, 1/N and half a reference period of
  // sampling delay, as the model bench's loop equations have it. Icarus takes no output arguments of
  // a function, so the magnitude and the phase (degrees) are two functions.
  function automatic real admittance_re(input real f, input real c3);
    real w, a, b, rc;
    w = 2.0 * PI * f;
    rc = w * analog.filter.r3 * c3;
    a = analog.filter.r1;
    b = -1.0 / (w * analog.filter.c1);
    return a / (a * a + b * b) + w * c3 * rc / (1.0 + rc * rc);
  endfunction

  function automatic real admittance_im(input real f, input real c3);
    real w, a, b, rc;
    w = 2.0 * PI * f;
    rc = w * analog.filter.r3 * c3;
    a = analog.filter.r1;
    b = -1.0 / (w * analog.filter.c1);
    return -b / (a * a + b * b) + w * analog.filter.c2 + w * c3 / (1.0 + rc * rc);
  endfunction

  // Z = 1 / (Y (1 + s R3 C3)), as P = Y (1 + s R3 C3)
  function automatic real open_loop_magnitude(input real f, input real gain, input real modulus, input real c3);
    real rc, p_re, p_im;
    rc = 2.0 * PI * f * analog.filter.r3 * c3;
    p_re = admittance_re(f, c3) - admittance_im(f, c3) * rc;
    p_im = admittance_im(f, c3) + admittance_re(f, c3) * rc;
    return gain / (modulus * 2.0 * PI * f * $sqrt(p_re * p_re + p_im * p_im));
  endfunction

  function automatic real open_loop_phase(input real f, input real c3);
    real rc, p_re, p_im;
    rc = 2.0 * PI * f * analog.filter.r3 * c3;
    p_re = admittance_re(f, c3) - admittance_im(f, c3) * rc;
    p_im = admittance_im(f, c3) + admittance_re(f, c3) * rc;
    return (-$atan2(p_im, p_re) - 0.5 * PI - 2.0 * PI * f * 0.5 * REF_PS * 1e-12) * 180.0 / PI;
  endfunction

  // Icp Kvco of the model's loop at a trim code in a band with tune at volts
  function automatic real loop_gain(input int code, input int band_index, input real volts);
    return 0.5 * (analog.pump.up_current(code[4:0]) + analog.pump.down_current(code[4:0])) *
           local_gain(band_index, volts);
  endfunction

  // Unity-gain frequency of the model's loop: the first grid point below unity from 1 kHz, then
  // bisection in log f; 0 where it does not cross below 1 GHz
  function automatic real model_bandwidth(input int code, input int band_index, input real volts,
                                          input real modulus = 30.0);
    real gain, c3, low, high, middle;
    bit crossed;
    gain = loop_gain(code, band_index, volts);
    c3 = analog.vco.port_farads[band_index];
    if (!(gain > 0.0) || open_loop_magnitude(1e3, gain, modulus, c3) < 1.0) return 0.0;
    low = 1e3;
    high = 1e3;
    crossed = 1'b0;
    for (int step = 1; step <= 600 && !crossed; step++) begin
      high = 1e3 * 10.0 ** (step / 100.0);
      crossed = open_loop_magnitude(high, gain, modulus, c3) < 1.0;
      if (!crossed) low = high;
    end
    if (!crossed) return 0.0;
    for (int step = 0; step < 60; step++) begin
      middle = $sqrt(low * high);
      if (open_loop_magnitude(middle, gain, modulus, c3) > 1.0) low = middle;
      else high = middle;
    end
    return $sqrt(low * high);
  endfunction

  function automatic real model_margin(input int code, input int band_index, input real volts,
                                       input real modulus = 30.0);
    real crossing;
    crossing = model_bandwidth(code, band_index, volts, modulus);
    if (crossing == 0.0) return 0.0;
    return 180.0 + open_loop_phase(crossing, analog.vco.port_farads[band_index]);
  endfunction

  // Of two bandwidths, the one nearer to (or further beyond) an end of the range
  function automatic real worse_bandwidth(input real first, input real second);
    real first_room, second_room;
    first_room = first - LOWEST_BANDWIDTH < HIGHEST_BANDWIDTH - first ? first - LOWEST_BANDWIDTH : HIGHEST_BANDWIDTH - first;
    second_room = second - LOWEST_BANDWIDTH < HIGHEST_BANDWIDTH - second ? second - LOWEST_BANDWIDTH : HIGHEST_BANDWIDTH - second;
    return first_room <= second_room ? first : second;
  endfunction

  // Mean ratio of the configured mode, and its range over the triangle
  function automatic real mean_ratio(input bit fractional_mode, input bit spread_mode, input int word);
    if (!fractional_mode) return 30.0;
    if (!spread_mode) return 29.0 + word / 1024.0;
    return 29.0 + (word - 60) / 1024.0;
  endfunction

  // Lock drops seen since the count was last cleared
  int lock_drops = 0;
  int lock_rises = 0;
  always @(negedge lock) if (rst_n === 1'b1) lock_drops++;
  always @(posedge lock) if (rst_n === 1'b1) lock_rises++;

  // Reference cycles locked with a window flag up, and the tune range while locked
  int  window_touches = 0;
  real locked_tune_low = 9.0, locked_tune_high = -9.0;
  always @(posedge clk_ref)
    if (lock === 1'b1) begin
      if (tune_low || tune_high) window_touches++;
      if (analog.filter.tune < locked_tune_low) locked_tune_low = analog.filter.tune;
      if (analog.filter.tune > locked_tune_high) locked_tune_high = analog.filter.tune;
    end

  task automatic clear_locked_watch();
    window_touches = 0;
    locked_tune_low = 9.0;
    locked_tune_high = -9.0;
  endtask

  // Oscillator cycles a reference cycle over a span
  task automatic measure_ratio(input int cycles, output real ratio);
    real first;
    @(posedge clk_ref);
    first = analog.vco.cycles;
    repeat (cycles) @(posedge clk_ref);
    ratio = (analog.vco.cycles - first) / cycles;
  endtask

  // One calibration from the write of CTRL: lock in time, the band nearest the target,
  // the trim code of the counted gain, the locked ratio with tune inside the window, and the
  // bandwidth and margin over the tune range seen in lock
  task automatic calibrate(input logic [15:0] control, input int word, input string what,
                           output real lock_us);
    bit came, fractional_mode, spread_mode;
    real target_hz, best_hz, chosen_hz, ideal_difference, ratio, low_ratio, high_ratio, bandwidth;
    real difference, margin;
    int expected_code;
    time started;
    logic [15:0] value;

    fractional_mode = control[1];
    spread_mode = control[2];
    target_hz = 100e6 * mean_ratio(fractional_mode, spread_mode, word);

    write_register(CTRL, control);
    started = $time;
    repeat (5) @(posedge clk_ref);
    wait_high(LOCK, 3000, came);
    lock_us = ($time - started) / 1e6;
    clear_locked_watch();
    check(came, $sformatf("%s: lock within 30 us (cal_done %b, cal_fail %b)", what, cal_done, cal_fail));
    if (!came) return;
    check(!cal_fail && cal_done, $sformatf("%s: cal_done without cal_fail", what));
    read_register(STATUS, value);
    check(value[7:5] == 3'b000, $sformatf("%s: STATUS %b, trim in range and tune inside the window", what,
                                          value[7:0]));

    // Band: the nearest at 0.50 vdd, or one count from it
    best_hz = 1e12;
    for (int b = 0; b < 16; b++)
      if ($abs(band_mid_hz(b) - target_hz) < best_hz) best_hz = $abs(band_mid_hz(b) - target_hz);
    chosen_hz = band_mid_hz(band);
    check($abs(chosen_hz - target_hz) <= best_hz + COUNT_HZ,
          $sformatf("%s: band %0d at %.1f MHz, %.1f MHz from the target, nearest band %.1f MHz", what, band,
                    chosen_hz / 1e6, (chosen_hz - target_hz) / 1e6, best_hz / 1e6));

    // Trim: the rule on the counted gain, and the count within one a window
    read_register(GAIN, value);
    difference = $signed(value) / 96.0;
    expected_code = trim_rule(counted_gain(difference));
    check(!control[5] && trim == expected_code || control[5],
          $sformatf("%s: trim %0d for a gain count of %.3f, rule gives %0d", what, trim, difference, expected_code));
    ideal_difference = model_count(band);
    check(control[5] || $abs(difference - ideal_difference) < 2.0,
          $sformatf("%s: gain count %.3f against %.2f", what, difference, ideal_difference));

    // Locked ratio
    measure_ratio(1024, ratio);
    low_ratio = spread_mode ? 29.0 + (word - 120) / 1024.0 : mean_ratio(fractional_mode, 1'b0, word);
    high_ratio = spread_mode ? 29.0 + word / 1024.0 : low_ratio;
    // Just after lock the phase may still creep by a nanosecond or so, about 0.003 of a cycle over 1024
    check(ratio > low_ratio - 0.005 && ratio < high_ratio + 0.005,
          $sformatf("%s: locked ratio %.5f, expected %.5f to %.5f", what, ratio, low_ratio, high_ratio));
    check(lock === 1'b1, $sformatf("%s: still locked after 10 us", what));
    check(lock === 1'b1 && window_touches == 0,
          $sformatf("%s: locked (%b) with tune inside the window, %0d cycles with a flag up, tune %.3f to %.3f V", what,
                    lock, window_touches, locked_tune_low, locked_tune_high));
    check_loop(what, target_hz / 100e6, control[5], bandwidth, margin);
    $display("%s: lock %.2f us, band %0d (%.1f MHz off), gain count %.3f (%.3f), trim %0d, bandwidth %.2f MHz, margin %.1f deg, Kvco %.1f to %.1f MHz/V, ratio %.5f, locked tune %.3f to %.3f V",
             what, lock_us, band, (chosen_hz - target_hz) / 1e6, difference, ideal_difference, trim,
             bandwidth / 1e6, margin, local_gain(band, locked_tune_low) / 1e6, local_gain(band, locked_tune_high) / 1e6,
             ratio, locked_tune_low, locked_tune_high);
  endtask

  // Bandwidth and margin at both ends of the tune seen in lock since the watch was cleared, each on
  // the local gain there; the worse of each
  task automatic check_loop(input string what, input real modulus, input bit overridden, output real bandwidth,
                            output real margin);
    real low_bandwidth, high_bandwidth, low_margin, high_margin;
    low_bandwidth = model_bandwidth(trim, band, locked_tune_low, modulus);
    high_bandwidth = model_bandwidth(trim, band, locked_tune_high, modulus);
    low_margin = model_margin(trim, band, locked_tune_low, modulus);
    high_margin = model_margin(trim, band, locked_tune_high, modulus);
    bandwidth = worse_bandwidth(low_bandwidth, high_bandwidth);
    margin = low_margin < high_margin ? low_margin : high_margin;
    if (overridden) begin
      $display("%s: bandwidth %.2f MHz, margin %.1f deg not checked, the trim is overridden", what, bandwidth / 1e6,
               margin);
      return;
    end
    check(bandwidth >= LOWEST_BANDWIDTH && bandwidth <= HIGHEST_BANDWIDTH,
          $sformatf("%s: bandwidth %.2f and %.2f MHz at tune %.3f and %.3f V, trim %0d in band %0d, 1.5 to 3.0 MHz",
                    what, low_bandwidth / 1e6, high_bandwidth / 1e6, locked_tune_low, locked_tune_high, trim, band));
    check(margin >= LEAST_MARGIN,
          $sformatf("%s: margin %.1f and %.1f deg at tune %.3f and %.3f V, trim %0d in band %0d, at least 55 deg",
                    what, low_margin, high_margin, locked_tune_low, locked_tune_high, trim, band));
  endtask

  task automatic release_reset();
    rst_n = 1'b0;
    repeat (4) @(posedge clk_ref);
    @(negedge clk_ref);
    rst_n = 1'b1;
  endtask

  // Cases

  // Lock held with tune inside the window over the rest of a triangle period after calibrate, and
  // the bandwidth and margin over the tune seen
  task automatic hold_triangle(input string what, input int word);
    real bandwidth, margin;
    repeat (3400 - 1024) @(posedge clk_ref);
    check(lock === 1'b1 && lock_drops == 0 && window_touches == 0,
          $sformatf("%s: locked (%b, %0d drops) over a triangle period, %0d cycles with a flag up, tune %.3f to %.3f V",
                    what, lock, lock_drops, window_touches, locked_tune_low, locked_tune_high));
    check_loop($sformatf("%s, triangle period", what), mean_ratio(1'b1, 1'b1, word), 1'b0, bandwidth, margin);
    $display("%s: bandwidth %.2f MHz, margin %.1f deg, locked tune %.3f to %.3f V over a triangle period", what,
             bandwidth / 1e6, margin, locked_tune_low, locked_tune_high);
  endtask

  task automatic corner_cases();
    real lock_us;
    begin_case("corner_integer");
    release_reset();
    calibrate(ENABLE, 1008, "integer", lock_us);
    end_case();

    begin_case("corner_spread");
    calibrate(ENABLE | FRACTIONAL | SPREAD | RECALIBRATE, 1008, "spread, F = 1008", lock_us);
    lock_drops = 0;
    hold_triangle("spread, F = 1008", 1008);
    end_case();

    begin_case("corner_fractional");
    calibrate(ENABLE | FRACTIONAL | RECALIBRATE, 1008, "fractional, F = 1008", lock_us);
    end_case();
  endtask

  // Register checks
  task automatic expect_register(input logic [2:0] address, input logic [15:0] expected, input string what);
    logic [15:0] value;
    read_register(address, value);
    check(value === expected, $sformatf("%s: register %0d reads %0d, expected %0d", what, address, value, expected));
  endtask

  // A refused write leaves the register as it was and sets bad setting until STATUS is read
  task automatic expect_refused(input logic [2:0] address, input logic [15:0] data, input string what);
    logic [15:0] previous, status, again;
    read_register(address, previous);
    write_register(address, data);
    read_register(STATUS, status);
    read_register(STATUS, again);
    check(status[4] && !again[4], $sformatf("%s: bad setting flagged (%b) and cleared by the read (%b)", what,
                                            status[4], again[4]));
    if (address != TRIM) expect_register(address, previous, what);
  endtask

  task automatic expect_accepted(input logic [2:0] address, input logic [15:0] data, input string what);
    logic [15:0] status;
    write_register(address, data);
    read_register(STATUS, status);
    check(!status[4], $sformatf("%s: accepted", what));
    if (address == FRAC || address == MOD) expect_register(address, data, what);
  endtask


  // Outputs known
  logic [40:0] outputs;
  assign outputs = {bus_rdata, en, en_detect, hold, vsel, band, trim, p, r, lock, cal_done, cal_fail};

  task automatic settings_cases();
    real lock_us;
    logic [15:0] value;
    bit came, locked_once;
    int chosen;

    begin_case("reset_values");
    release_reset();
    expect_register(CTRL, 16'd0, "CTRL after reset");
    expect_register(FRAC, 16'd1008, "FRAC after reset");
    expect_register(MOD, 16'd104, "MOD after reset");
    expect_register(BAND, 16'd8, "BAND after reset");
    expect_register(TRIM, 16'd18, "TRIM after reset");
    expect_register(STATUS, 16'd0, "STATUS after reset");
    expect_register(GAIN, 16'd0, "GAIN after reset");
    end_case();

    begin_case("refused_settings");
    // Mode writes without a recalibration leave the locked loop as it is
    calibrate(ENABLE, 1008, "integer before the refusals", lock_us);
    lock_drops = 0;
    expect_accepted(CTRL, ENABLE | FRACTIONAL, "fractional mode");
    expect_refused(FRAC, 16'd511, "F = 511 in fractional mode");
    expect_accepted(FRAC, 16'd600, "F = 600 in fractional mode");
    expect_refused(CTRL, ENABLE | FRACTIONAL | SPREAD, "spreading on with F = 600");
    expect_register(CTRL, ENABLE | FRACTIONAL, "CTRL after the refused spreading");
    expect_accepted(FRAC, 16'd1008, "F = 1008");
    expect_accepted(CTRL, ENABLE | FRACTIONAL | SPREAD, "spreading on with F = 1008");
    expect_refused(FRAC, 16'd631, "F = 631 with spreading");
    expect_accepted(FRAC, 16'd632, "F = 632 with spreading");
    expect_refused(MOD, 16'd0, "M = 0");
    expect_accepted(MOD, 16'd1, "M = 1");
    expect_accepted(MOD, 16'd104, "M = 104");
    expect_refused(TRIM, 16'd7, "trim override 7");
    expect_refused(TRIM, 16'd0, "trim override 0");
    expect_accepted(TRIM, 16'd8, "trim override 8");
    expect_accepted(CTRL, ENABLE, "integer mode");
    expect_accepted(FRAC, 16'd500, "F = 500 in integer mode");
    expect_refused(CTRL, ENABLE | FRACTIONAL, "fractional mode with F = 500");
    expect_register(CTRL, ENABLE, "CTRL after the refused fractional mode");
    check(lock === 1'b1 && lock_drops == 0, $sformatf("lock held through the writes (%0d drops)", lock_drops));
    end_case();

    begin_case("lowest_f_fractional");
    write_register(FRAC, 16'd512);
    calibrate(ENABLE | FRACTIONAL | RECALIBRATE, 512, "fractional, F = 512", lock_us);
    end_case();

    begin_case("lowest_f_spread");
    write_register(FRAC, 16'd632);
    calibrate(ENABLE | FRACTIONAL | SPREAD | RECALIBRATE, 632, "spread, F = 632", lock_us);
    lock_drops = 0;
    hold_triangle("spread, F = 632", 632);
    end_case();

    // About 23 MHz of target, one band step
    for (int word = 768; word <= 1008; word += 30) begin
      begin_case($sformatf("target_sweep_f%0d", word));
      write_register(FRAC, word[15:0]);
      calibrate(ENABLE | FRACTIONAL | RECALIBRATE, word, $sformatf("fractional, F = %0d", word), lock_us);
      end_case();
    end

    begin_case("overrides");
    write_register(BAND, 16'd7);
    write_register(TRIM, 16'd9);
    write_register(CTRL, ENABLE | BAND_OVERRIDE | TRIM_OVERRIDE | RECALIBRATE);
    repeat (5) @(posedge clk_ref);
    wait_high(LOCK, 3000, came);
    check(came && band == 4'd7 && trim == 5'd9,
          $sformatf("locked (%b) in band %0d with trim %0d, overrides 7 and 9", came, band, trim));
    expect_register(BAND, 16'd7, "BAND with the override");
    expect_register(TRIM, 16'd9, "TRIM with the override");
    $display("overrides: bandwidth %.2f MHz at trim %0d in band %0d not checked, the trim is overridden",
             model_bandwidth(trim, band, analog.filter.tune) / 1e6, trim, band);
    end_case();

    // The same overrides with the band that holds 3.000 GHz nearest the middle of tune, which locks
    // inside the window at every corner file
    begin_case("overrides_inside_window");
    chosen = 0;
    for (int b = 1; b < 16; b++)
      if ($abs(analog.vco.band_frequency(b, 0.5 * analog.vdd) - 3.0e9) <
          $abs(analog.vco.band_frequency(chosen, 0.5 * analog.vdd) - 3.0e9)) chosen = b;
    write_register(BAND, 16'(chosen));
    write_register(TRIM, 16'd9);
    write_register(CTRL, ENABLE | BAND_OVERRIDE | TRIM_OVERRIDE | RECALIBRATE);
    repeat (5) @(posedge clk_ref);
    wait_high(LOCK, 3000, came);
    check(came && band == 4'(chosen) && trim == 5'd9,
          $sformatf("locked (%b) in band %0d with trim %0d, overrides %0d and 9", came, band, trim, chosen));
    expect_register(BAND, 16'(chosen), "BAND with the override");
    expect_register(TRIM, 16'd9, "TRIM with the override");
    $display("overrides_inside_window: band %0d, tune %.3f V in lock", chosen, analog.filter.tune);
    end_case();

    // A forced band whose 3.000 GHz lies above the high comparator: lock is never declared there, and
    // the acquire timeout ends it in cal_fail with STATUS showing the window flag
    begin_case("override_outside_window");
    chosen = 15;
    for (int b = 14; b >= 0; b--)
      if (analog.vco.band_frequency(b, analog.bias.window_high * analog.vdd + 0.05) < 3.0e9) chosen = b;
    write_register(BAND, 16'(chosen));
    write_register(TRIM, 16'd14);
    write_register(CTRL, ENABLE | BAND_OVERRIDE | TRIM_OVERRIDE | RECALIBRATE);
    repeat (5) @(posedge clk_ref);
    came = 1'b0;
    locked_once = 1'b0;
    for (int cycle = 0; cycle < 3000 && !came; cycle++) begin
      locked_once |= lock === 1'b1;
      came = cal_fail === 1'b1;
      @(posedge clk_ref);
    end
    read_register(STATUS, value);
    check(came && !locked_once && !value[7],
          $sformatf("band %0d forced: cal_fail (%b) with no lock (%b), STATUS %b", chosen, came, locked_once, value));
    $display("override_outside_window: band %0d, tune %.3f V against the high comparator at %.3f V", chosen,
             analog.filter.tune, analog.bias.window_high * analog.vdd);
    end_case();
  endtask

  task automatic stop_cases();
    real lock_us;
    bit came;
    logic [15:0] value;
    time stopped;

    begin_case("div_stopped_in_band_search");
    release_reset();
    write_register(CTRL, ENABLE);
    repeat (400) @(posedge clk_ref);
    div_on = 1'b0;
    stopped = $time;
    wait_high(CAL_FAIL, 1000, came);
    check(came, "cal_fail within 10 us of the stop");
    check(hold && !en_detect && !lock, "loop parked after the stop");
    $display("div stopped in the band search: cal_fail %.2f us after the stop", ($time - stopped) / 1e6);
    div_on = 1'b1;
    calibrate(ENABLE | RECALIBRATE, 1008, "integer after the stop in the search", lock_us);
    end_case();

    begin_case("div_stopped_in_gain_count");
    write_register(CTRL, ENABLE | RECALIBRATE);
    while (vsel != 2'b10) @(posedge clk_ref);
    repeat (200) @(posedge clk_ref);
    div_on = 1'b0;
    stopped = $time;
    wait_high(CAL_FAIL, 1000, came);
    check(came, "cal_fail within 10 us of the stop");
    check(hold && !en_detect && vsel == 2'b00, "loop parked at 0.50 vdd after the stop");
    $display("div stopped in a gain window: cal_fail %.2f us after the stop", ($time - stopped) / 1e6);
    div_on = 1'b1;
    calibrate(ENABLE | RECALIBRATE, 1008, "integer after the stop in the gain count", lock_us);
    end_case();

    begin_case("div_stopped_in_lock");
    read_register(STATUS, value);
    div_on = 1'b0;
    stopped = $time;
    repeat (10) @(posedge clk_ref);
    check(!lock, "lock dropped within 10 cycles of the stop");
    wait_high(CAL_FAIL, 1000, came);
    check(came && hold && !en_detect, "search again and cal_fail with the loop parked");
    read_register(STATUS, value);
    check(value[3] && value[2] && !value[0], $sformatf("STATUS %b: lost since read and cal_fail", value[6:0]));
    div_on = 1'b1;
    calibrate(ENABLE | RECALIBRATE, 1008, "integer after the stop in lock", lock_us);
    end_case();

    begin_case("div_stopped_across_reset");
    div_on = 1'b0;
    repeat (3) @(posedge clk_ref);
    rst_n = 1'b0;
    repeat (10) @(posedge clk_ref);
    check(!$isunknown(outputs) && p == 4'd0 && r == 4'd0 && !en && !lock && !cal_fail,
          $sformatf("in reset: outputs known (%b), p %b, en %b", outputs, p, en));
    @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (10) @(posedge clk_ref);
    check(!$isunknown(outputs) && p == 4'd0 && !en, "after release with div stopped: outputs known, p = 0000");
    write_register(CTRL, ENABLE);
    wait_high(CAL_FAIL, 1500, came);
    check(came && !$isunknown(outputs) && p == 4'd0, "enabled without div: cal_fail, p = 0000");
    div_on = 1'b1;
    calibrate(ENABLE | RECALIBRATE, 1008, "integer after the reset without div", lock_us);
    end_case();

    loss_limit_cases();
  endtask

  // Lock, then div stopped for 20 cycles after 200 cycles of lock, as often as asked;
  // the number of lock rises seen
  task automatic interrupt_lock(input int times, input int held, output int rises);
    bit came;
    rises = 0;
    for (int index = 0; index < times; index++) begin
      wait_high(LOCK, 3000, came);
      if (!came) return;
      rises++;
      repeat (held) @(posedge clk_ref);
      div_on = 1'b0;
      repeat (20) @(posedge clk_ref);
      div_on = 1'b1;
    end
  endtask

  // The fourth loss in a row ends in cal_fail. A lock held for 16384 cycles starts the count again.
  task automatic loss_limit_cases();
    real lock_us;
    bit came;
    int rises;
    logic [15:0] value;

    begin_case("repeated_loss");
    calibrate(ENABLE | RECALIBRATE, 1008, "integer before the losses", lock_us);
    interrupt_lock(3, 200, rises);
    wait_high(LOCK, 3000, came);
    check(rises == 3 && came && !cal_fail, $sformatf("locked again after each of three losses (%0d, %b)", rises + came,
                                                     came));
    repeat (200) @(posedge clk_ref);
    div_on = 1'b0;
    repeat (20) @(posedge clk_ref);
    div_on = 1'b1;
    lock_rises = 0;
    wait_high(CAL_FAIL, 100, came);
    repeat (3000) @(posedge clk_ref);
    read_register(STATUS, value);
    check(came && lock_rises == 0 && hold && !en_detect && value[3:0] == 4'b1100,
          $sformatf("fourth loss: cal_fail (%b), parked, no lock since (%0d), STATUS %b", came, lock_rises,
                    value[7:0]));
    end_case();

    // Band and trim of the last calibration held, so that each loss goes straight back to acquisition
    begin_case("loss_after_held_lock");
    calibrate(ENABLE | RECALIBRATE, 1008, "integer before the held lock", lock_us);
    write_register(BAND, {12'd0, band});
    write_register(TRIM, {11'd0, trim});
    write_register(CTRL, ENABLE | BAND_OVERRIDE | TRIM_OVERRIDE | RECALIBRATE);
    repeat (5) @(posedge clk_ref);
    $display("held lock: bandwidth %.2f MHz at trim %0d not checked again, the trim is overridden",
             model_bandwidth(trim, band, analog.filter.tune) / 1e6, trim);
    interrupt_lock(3, 200, rises);
    wait_high(LOCK, 3000, came);
    check(rises == 3 && came, $sformatf("locked again after each of three losses (%0d, %b)", rises + came, came));
    // Held past 16384 cycles, then lost: a new count
    repeat (16500) @(posedge clk_ref);
    interrupt_lock(3, 200, rises);
    wait_high(LOCK, 3000, came);
    check(rises == 3 && came && !cal_fail,
          $sformatf("after a held lock, three more losses and lock again (%0d, %b), cal_fail %b", rises + came, came,
                    cal_fail));
    end_case();
  endtask

  // Skew between the logic's clocks, with jitter on div, through whole triangle periods
  task automatic skew_cases();
    real lock_us;
    logic [15:0] value;
    int skews [5] = '{-1000, -500, 0, 500, 1000};

    begin_case("skew_start");
    release_reset();
    calibrate(ENABLE | FRACTIONAL | SPREAD, 1008, "spread before the skew sweep", lock_us);
    end_case();

    foreach (skews[index]) begin
      begin_case($sformatf("skew_%0d_ps", skews[index]));
      read_register(STATUS, value);
      ref_delay = 100.0 + (skews[index] < 0 ? -skews[index] : 0);
      div_delay = 100.0 + (skews[index] > 0 ? skews[index] : 0);
      jitter = 100.0;
      lock_drops = 0;
      clear_locked_watch();
      repeat (3400) @(posedge clk_ref);
      read_register(STATUS, value);
      check(lock === 1'b1 && lock_drops == 0 && !value[3] && window_touches == 0,
            $sformatf("lock held over a triangle period (%0d drops, lost flag %b), %0d cycles with a flag up",
                      lock_drops, value[3], window_touches));
      end_case();
    end
    jitter = 0.0;
    ref_delay = 0.0;
    div_delay = 0.0;
  endtask

  // Tuning curves, saved and restored around the cases that bend them (pll_vco holds up to 12 points)
  real saved [16][12];

  task automatic save_curves();
    if (analog.vco.points > $size(saved, 2)) $fatal(1, "logic_tb: %0d table points, room for %0d",
                                                    analog.vco.points, $size(saved, 2));
    for (int b = 0; b < 16; b++)
      for (int k = 0; k < analog.vco.points; k++) saved[b][k] = analog.vco.band_freqs[b][k];
  endtask

  task automatic restore_curves();
    for (int b = 0; b < 16; b++)
      for (int k = 0; k < analog.vco.points; k++) analog.vco.band_freqs[b][k] = saved[b][k];
  endtask

  // Band 7 held a given error below 3.000 GHz at any tune, band and trim overridden: the loop
  // rails and must never lock, and the acquire timeout must end it in cal_fail
  task automatic railed_case(input string name, input real ppm);
    bit came;
    logic [15:0] value;
    real lowest, highest;

    begin_case(name);
    for (int k = 0; k < analog.vco.points; k++) analog.vco.band_freqs[7][k] = 3.0e9 * (1.0 - ppm * 1e-6) + k * 50e3;
    write_register(BAND, 16'd7);
    write_register(TRIM, 16'd14);
    write_register(CTRL, ENABLE | BAND_OVERRIDE | TRIM_OVERRIDE | RECALIBRATE);
    repeat (5) @(posedge clk_ref);
    lock_rises = 0;
    lowest = 9.0;
    highest = -9.0;
    came = 1'b0;
    for (int cycle = 0; cycle < 1500 && !came; cycle++) begin
      @(posedge clk_ref);
      came = cal_fail === 1'b1;
      if (en_detect && analog.filter.tune < lowest) lowest = analog.filter.tune;
      if (en_detect && analog.filter.tune > highest) highest = analog.filter.tune;
    end
    check(came && lock_rises == 0 && hold && !en_detect,
          $sformatf("railed %.0f ppm low: never locked (%0d lock rises), cal_fail (%b), parked", ppm, lock_rises,
                    came));
    repeat (500) @(posedge clk_ref);
    read_register(STATUS, value);
    check(value[2:0] == 3'b100 && lock_rises == 0 && hold,
          $sformatf("railed %.0f ppm low: STATUS %b, cal_fail held, no retry", ppm, value[7:0]));
    $display("railed %.0f ppm low: tune %.3f to %.3f V in acquisition, %0d lock rises", ppm, lowest, highest,
             lock_rises);
    restore_curves();
    end_case();
  endtask

  task automatic drift_cases();
    real lock_us, start_delay;
    bit came;
    int first_band;
    logic [15:0] value;

    save_curves();
    start_delay = analog.vco.start_delay;

    begin_case("shifted_curve_reband");
    release_reset();
    calibrate(ENABLE | REBAND, 1008, "integer with re-band on", lock_us);
    first_band = band;
    lock_rises = 0;
    for (int step = 0; step < 80; step++) begin
      for (int b = 0; b < 16; b++)
        for (int k = 0; k < analog.vco.points; k++) analog.vco.band_freqs[b][k] += 1e6;
      repeat (10) @(posedge clk_ref);
    end
    repeat (3000) begin
      if (lock_rises > 0 && lock && !tune_low && !tune_high) break;
      @(posedge clk_ref);
    end
    check(lock_rises > 0 && lock && band > first_band && !tune_low && !tune_high,
          $sformatf("re-banded from %0d to %0d and locked (%b) inside the window, tune %.3f V", first_band, band,
                    lock, analog.filter.tune));
    $display("shifted curve: band %0d to %0d, tune %.3f V", first_band, band, analog.filter.tune);
    restore_curves();
    end_case();

    railed_case("railed_loop", 1667.0);
    railed_case("railed_loop_400ppm", 400.0);

    // The same from reset, the oscillator started at four phases 2.5 ns apart
    for (int phase = 0; phase < 4; phase++) begin
      rst_n = 1'b0;
      analog.vco.start_delay = start_delay + phase * 2.5e-9;
      release_reset();
      railed_case($sformatf("railed_loop_400ppm_phase%0d", phase), 400.0);
    end
    analog.vco.start_delay = start_delay;

    begin_case("slipping_loop");
    calibrate(ENABLE | FRACTIONAL | SPREAD | RECALIBRATE, 1008, "spread before the slip", lock_us);
    read_register(STATUS, value);
    // The locked band can't go below 2998.0 MHz, 11.7 MHz above the bottom of the spread
    for (int k = 0; k < analog.vco.points; k++) analog.vco.band_freqs[band][k] = 2998.0e6 + k * 100e3;
    lock_drops = 0;
    repeat (4000) begin
      if (lock_drops > 0) break;
      @(posedge clk_ref);
    end
    read_register(STATUS, value);
    check(lock_drops > 0 && value[3], $sformatf("slipping loop lost lock (%0d drops, lost flag %b)", lock_drops,
                                                value[3]));
    restore_curves();
    end_case();
  endtask

  task automatic unreachable_cases();
    bit came;
    logic [15:0] value;

    begin_case("unreachable_integer");
    release_reset();
    lock_rises = 0;
    write_register(CTRL, ENABLE);
    wait_high(CAL_FAIL, 2500, came);
    check(came && lock_rises == 0 && hold && !en_detect, "no band reaches 3.000 GHz: cal_fail, parked, no lock");
    repeat (500) @(posedge clk_ref);
    read_register(STATUS, value);
    check(value[2:0] == 3'b100 && hold, $sformatf("STATUS %b: cal_fail held, no retry", value[6:0]));
    $display("unreachable: band %0d, final count %.2f against %.2f", band, dut.band_search.count / 64.0,
             dut.band_search.target / 128.0);
    end_case();

    begin_case("unreachable_spread");
    lock_rises = 0;
    write_register(CTRL, ENABLE | FRACTIONAL | SPREAD | RECALIBRATE);
    repeat (5) @(posedge clk_ref);
    wait_high(CAL_FAIL, 2500, came);
    check(came && lock_rises == 0 && hold && !en_detect, "no band reaches 2992.6 MHz: cal_fail, parked, no lock");
    end_case();
  endtask

  // Every band at a secant gain that no trim code brings to 1.5 to 3.0 MHz: the trim must end in
  // cal_fail with STATUS bit 7 and no lock, and a recalibration clears the bit until it fails again
  task automatic trim_range_cases();
    bit came;
    logic [15:0] value;
    real difference;
    int code;

    begin_case("trim_out_of_range");
    release_reset();
    lock_rises = 0;
    write_register(CTRL, ENABLE);
    wait_high(CAL_FAIL, 3000, came);
    read_register(STATUS, value);
    check(came && value[7] && value[2:0] == 3'b100 && lock_rises == 0 && hold && !en_detect,
          $sformatf("cal_fail (%b) with STATUS %b, bit 7 and no lock (%0d rises), parked", came, value[7:0],
                    lock_rises));
    read_register(GAIN, value);
    difference = $signed(value) / 96.0;
    code = trim_rule(counted_gain(difference));
    check($abs(difference - model_count(band)) < 2.0,
          $sformatf("gain count %.3f against the model's %.3f", difference,
                    model_count(band)));
    check(estimated_bandwidth(code, difference) < 1.6e6 || estimated_bandwidth(code, difference) > 2.8e6,
          $sformatf("best code %0d gives an estimate of %.2f MHz, outside 1.6 to 2.8 MHz", code,
                    estimated_bandwidth(code, difference) / 1e6));
    $display("trim out of range: band %0d, gain count %.3f, best code %0d, estimate %.2f MHz, model %.2f MHz", band,
             difference, code, estimated_bandwidth(code, difference) / 1e6,
             model_bandwidth(code, band, 0.5 * analog.vdd) / 1e6);
    repeat (500) @(posedge clk_ref);
    read_register(STATUS, value);
    check(value[7] && value[2:0] == 3'b100 && lock_rises == 0, $sformatf("STATUS %b: held, no retry", value[7:0]));
    write_register(CTRL, ENABLE | RECALIBRATE);
    repeat (50) @(posedge clk_ref);
    read_register(STATUS, value);
    check(!value[7] && !value[2], $sformatf("STATUS %b after the recalibration: bit 7 and cal_fail clear", value[7:0]));
    wait_high(CAL_FAIL, 3000, came);
    read_register(STATUS, value);
    check(came && value[7] && lock_rises == 0, $sformatf("STATUS %b after the second trim: bit 7 again, no lock",
                                                         value[7:0]));
    end_case();
  endtask

  // Gain count at 60 MHz/V, the oscillator started at eight phases of div
  task automatic phase_cases();
    real lock_us, worst, error, ideal;
    logic [15:0] value;

    worst = 0.0;
    for (int phase = 0; phase < 8; phase++) begin
      begin_case($sformatf("gain60_phase%0d", phase));
      rst_n = 1'b0;
      analog.vco.start_delay = 100e-9 + phase * 0.67e-9;
      release_reset();
      calibrate(ENABLE, 1008, $sformatf("60 MHz/V, start %.2f ns later", phase * 0.67), lock_us);
      read_register(GAIN, value);
      ideal = model_count(band);
      error = ($signed(value) / 96.0 - ideal) / ideal;
      if ($abs(error) > $abs(worst)) worst = error;
      check($abs(error) <= 0.06, $sformatf("gain count %.3f against %.3f, %.1f %% off, budget 6 %%",
                                           $signed(value) / 96.0, ideal, 100.0 * error));
      end_case();
    end
    $display("gain count at 60 MHz/V: worst error %.1f %%", 100.0 * worst);
  endtask

  string name;

  // Cause of every loss of lock, with the last edges the logic saw
  time ref_rise, div_rise, div_fall;
  always @(posedge clk_ref_logic) ref_rise = $time;
  always @(posedge clk_div_logic) div_rise = $time;
  always @(negedge clk_div_logic) div_fall = $time;
  time model_fall;
  always @(negedge clk_div) model_fall = $time;

  always @(posedge clk_ref_logic)
    if (dut.lock_detect.lock && dut.lock_detect.enable && (dut.lock_detect.fourth_wide || dut.lock_detect.slipped))
      $display("loss of lock at %0t ns: fourth wide cycle %b, count changed %b, tune %.3f V, div rose %0d ps and fell %0d ps before the reference edge",
               $time / 1000, dut.lock_detect.fourth_wide, dut.lock_detect.slipped, analog.filter.tune, $time - div_rise,
               $time - div_fall);

  // Lock detector trace between +trace_from_ns and +trace_to_ns
  int trace_from = -1, trace_to = -1;
  initial begin
    void'($value$plusargs("trace_from_ns=%d", trace_from));
    void'($value$plusargs("trace_to_ns=%d", trace_to));
  end

  always @(posedge clk_ref_logic)
    if ($time / 1000 >= trace_from && $time / 1000 <= trace_to)
      $display("%0t ps: div count %0d, ref count %0d, difference %0d, wide %b, div rose %0d ps and fell %0d ps ago, model div fell %0d ps ago",
               $time, dut.lock_detect.div_count, dut.lock_detect.ref_count, dut.lock_detect.difference,
               dut.lock_detect.wide_ref, $time - div_rise, $time - div_fall, $time - model_fall);

  // Sequencer trace with +debug
  always @(dut.sequencer.state or dut.band_search.count)
    if ($test$plusargs("debug"))
      $display("%0t ns: state %0d band %0d vsel %b trim %0d lock %b fail %b count %.2f gain %0d", $time / 1000,
               dut.sequencer.state, band, vsel, trim, lock, cal_fail, dut.band_search.count / 64.0, dut.gain);

  initial begin
    if (!$value$plusargs("case=%s", name)) $fatal(1, "logic_tb: no +case=NAME");
    rst_n = 1'bx;
    #1000 rst_n = 1'b0;
    if (name == "corner") corner_cases();
    else if (name == "settings") settings_cases();
    else if (name == "stops") stop_cases();
    else if (name == "skew") skew_cases();
    else if (name == "drift") drift_cases();
    else if (name == "unreachable") unreachable_cases();
    else if (name == "phase") phase_cases();
    else if (name == "trim_range") trim_range_cases();
    else if (name == "single") begin : single
      int control, word;
      real lock_us;
      void'($value$plusargs("control=%h", control));
      if (!$value$plusargs("word=%d", word)) word = 1008;
      begin_case("single");
      release_reset();
      write_register(FRAC, word[15:0]);
      calibrate(control[15:0], word, "single", lock_us);
      end_case();
    end
    else $fatal(1, "logic_tb: unknown case %s", name);
    begin_case("model_ranges");
    check(analog.failures == 0, $sformatf("%0d range failures in the model", analog.failures));
    end_case();
    foreach (misses[index]) $display("missed: %s", misses[index]);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
