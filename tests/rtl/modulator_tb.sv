`timescale 1ps / 1ps

// Self-checking testbench of the modulator, with the divider modelled as a sum of moduli.

module modulator_tb;

  localparam time PERIOD = 10_000;

  logic       clk_div = 1'b0;
  logic       rst_n = 1'b0;
  logic       run = 1'b0;
  logic       fractional = 1'b0;
  logic       spread = 1'b0;
  logic       cal = 1'b0;
  logic [9:0] frac = 10'd1008;
  logic [7:0] mod = 8'd104;
  logic [3:0] p, r;

  int passed = 0;
  int failed = 0;

  modulator dut (.*);

  always #(PERIOD / 2) clk_div = ~clk_div;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL: %s", what);
    end
  endtask

  // Output edges against the falling edge
  time last_fall = 0;
  int  output_changes = 0;
  int  off_edge_changes = 0;

  always @(negedge clk_div) last_fall = $time;

  always @(p or r) begin
    if (rst_n && $time > 0) begin
      output_changes++;
      if ($time != last_fall) begin
        off_edge_changes++;
        $display("output change at %0t ps, last falling edge at %0t ps", $time, last_fall);
      end
    end
  end

  // Level that each launch used, read before the falling edge updates it
  logic [3:0] launch_level;

  always @(negedge clk_div) launch_level <= dut.level;

  // Mode changes
  task automatic stop_modulator;
    @(posedge clk_div);
    run = 1'b0;
    repeat (4) @(posedge clk_div);
  endtask

  task automatic start_modulator(input bit frac_mode, input bit spread_mode, input bit cal_mode,
                                 input int frac_word, input int mod_word);
    stop_modulator();
    fractional = frac_mode;
    spread     = spread_mode;
    cal        = cal_mode;
    frac       = 10'(frac_word);
    mod        = 8'(mod_word);
    @(posedge clk_div);
    run = 1'b1;
  endtask

  // Waits for the first modulated value at a rising edge, where the divider takes p.
  task automatic wait_modulation(output bit started);
    started = 1'b0;
    for (int cycle = 0; cycle < 8 && !started; cycle++) begin
      @(posedge clk_div);
      started = p != 4'd0;
    end
  endtask

  // Ratio and residue, F constant
  task automatic test_fraction(input int frac_word);
    bit      started;
    int      modulus_sum = 0;
    int      bad_modulus = 0;
    longint  lateness = 0;
    longint  residual, residual_min, residual_max;
    int      count_29 = 0;

    start_modulator(1'b1, 1'b0, 1'b0, frac_word, 104);
    wait_modulation(started);
    check(started, $sformatf("F = %0d: modulation starts", frac_word));

    // Lateness of each divider edge in 1/1024 of an oscillator period, against
    // the ideal grid of 29 + F/1024. The sourcing DAC makes up r/16 of a period.
    for (int cycle = 0; cycle < 1024; cycle++) begin
      if (cycle > 0) @(posedge clk_div);
      residual = lateness + 64 * longint'(r);
      if (cycle == 0 || residual < residual_min) residual_min = residual;
      if (cycle == 0 || residual > residual_max) residual_max = residual;
      modulus_sum += 16 + p;
      if (p != 4'd13 && p != 4'd14) bad_modulus++;
      if (p == 4'd13) count_29++;
      lateness += 1024 * (16 + longint'(p)) - (29 * 1024 + frac_word);
    end

    check(bad_modulus == 0, $sformatf("F = %0d: %0d cycles with N other than 29 or 30", frac_word, bad_modulus));
    check(modulus_sum == 29 * 1024 + frac_word,
          $sformatf("F = %0d: N summed over 1024 cycles is %0d, not %0d", frac_word, modulus_sum, 29 * 1024 + frac_word));
    // What is left after the DAC is the truncation of acc to its top four bits.
    check(residual_max - residual_min <= 63,
          $sformatf("F = %0d: residue after the DAC spans %0d/1024 of a period", frac_word, residual_max - residual_min));
    $display("F = %0d: mean N = %.6f over 1024 cycles, %0d at N = 29, residue after DAC %0d/1024",
             frac_word, modulus_sum / 1024.0, count_29, residual_max - residual_min);
  endtask

  // One pattern of the shipped F, as the demo shows it
  task automatic test_pattern_1008;
    bit started;
    int count_29 = 0;
    int r_sum = 0;

    start_modulator(1'b1, 1'b0, 1'b0, 1008, 104);
    wait_modulation(started);
    repeat (100) @(posedge clk_div);
    for (int cycle = 0; cycle < 64; cycle++) begin
      @(posedge clk_div);
      if (p == 4'd13) count_29++;
      r_sum += r;
    end
    check(count_29 == 1, $sformatf("F = 1008: %0d cycles at N = 29 in 64", count_29));
    check(r_sum == 480, $sformatf("F = 1008: r sums to %0d over 64 cycles, not 480", r_sum));
  endtask

  // Triangle, against a reference model and by its own levels
  task automatic test_triangle(input int frac_word, input int mod_word, input int periods);
    bit     started;
    int     total = periods * 32 * mod_word;
    int     accumulator = 0;
    int     level, word, sum, expected_p, expected_r;
    int     mismatches = 0;
    int     modulus_sum = 0;
    int     run_level, run_length, runs = 0, bad_runs = 0;
    longint expected_sum;

    start_modulator(1'b1, 1'b1, 1'b0, frac_word, mod_word);
    wait_modulation(started);
    check(started, $sformatf("F = %0d, M = %0d: spreading starts", frac_word, mod_word));

    run_level  = -1;
    run_length = 0;
    for (int cycle = 0; cycle < total; cycle++) begin
      if (cycle > 0) @(posedge clk_div);

      // Reference: the step index runs 0..31 every 32 M cycles
      level      = (cycle / mod_word) % 32;
      level      = level < 16 ? level : 31 - level;
      word       = (frac_word - 8 * level) & 1023;
      sum        = accumulator + word;
      expected_p = sum >= 1024 ? 14 : 13;
      expected_r = accumulator >> 6;
      accumulator = sum & 1023;
      if (p != 4'(expected_p) || r != 4'(expected_r)) begin
        if (mismatches < 5)
          $display("cycle %0d: p = %0d r = %0d, expected %0d %0d", cycle, p, r, expected_p, expected_r);
        mismatches++;
      end
      modulus_sum += 16 + p;

      // Run lengths of the launch levels. The first run is the start at 0, so it is one step long.
      if (launch_level == 4'(run_level)) run_length++;
      else begin
        if (run_level >= 0) begin
          if (run_length != ((runs > 0 && (run_level == 0 || run_level == 15)) ? 2 * mod_word : mod_word)) begin
            bad_runs++;
            $display("level %0d held %0d cycles", run_level, run_length);
          end
          runs++;
        end
        run_level  = int'(launch_level);
        run_length = 1;
      end
    end

    check(mismatches == 0, $sformatf("F = %0d, M = %0d: %0d cycles differ from the reference", frac_word, mod_word, mismatches));
    // Each period holds 32 runs, the two end levels counted once each with a double dwell.
    check(runs == 30 * periods, $sformatf("M = %0d: %0d level runs in %0d periods, not %0d", mod_word, runs, periods, 30 * periods));
    check(bad_runs == 0, $sformatf("M = %0d: %0d level runs of the wrong length", mod_word, bad_runs));

    // Over whole periods the mean ratio is 29 + (F - 60)/1024, since t averages 7.5.
    expected_sum = 29 * longint'(total) + (longint'(total) * (frac_word - 60) + 512) / 1024;
    check(modulus_sum >= expected_sum - 1 && modulus_sum <= expected_sum + 1,
          $sformatf("F = %0d, M = %0d: N sums to %0d over %0d cycles, not %0d", frac_word, mod_word, modulus_sum, total, expected_sum));
    $display("F = %0d, M = %0d: triangle period %0d cycles, mean N = %.6f", frac_word, mod_word, 32 * mod_word,
             real'(modulus_sum) / total);
  endtask

  // Fixed moduli
  task automatic test_fixed(input bit frac_mode, input bit cal_mode, input int want_p, input string name);
    bit started;
    int wrong = 0;

    start_modulator(frac_mode, 1'b1, cal_mode, 1008, 104);
    repeat (4) @(posedge clk_div);
    for (int cycle = 0; cycle < 500; cycle++) begin
      @(posedge clk_div);
      if (p != 4'(want_p) || r != 4'd0) wrong++;
    end
    check(wrong == 0, $sformatf("%s: %0d cycles with p or r off %0d and 0", name, wrong, want_p));
  endtask

  task automatic test_stopped;
    int wrong = 0;

    start_modulator(1'b1, 1'b1, 1'b0, 1008, 104);
    repeat (50) @(posedge clk_div);
    run = 1'b0;
    // Two synchroniser stages, then the outputs' own launch
    repeat (3) @(posedge clk_div);
    for (int cycle = 0; cycle < 100; cycle++) begin
      @(posedge clk_div);
      if (p != 4'd0 || r != 4'd0) wrong++;
    end
    check(wrong == 0, $sformatf("stopped: %0d cycles with p or r not 0", wrong));
  endtask

  initial begin
    repeat (3) @(posedge clk_div);
    #1234;
    rst_n = 1'b1;
    repeat (5) @(posedge clk_div);
    check(p == 4'd0 && r == 4'd0, "p and r are 0 before the modulator starts");

    test_fraction(512);
    test_fraction(1008);
    test_fraction(1023);
    test_pattern_1008();
    test_triangle(1008, 104, 2);
    test_triangle(1008, 3, 3);
    test_triangle(700, 1, 4);
    test_fixed(1'b0, 1'b0, 14, "integer mode");
    test_fixed(1'b0, 1'b1, 0, "calibration from integer mode");
    test_fixed(1'b1, 1'b1, 0, "calibration from fractional mode");
    test_stopped();

    check(output_changes > 1000, $sformatf("only %0d output changes seen", output_changes));
    check(off_edge_changes == 0, $sformatf("%0d output changes away from a falling edge", off_edge_changes));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $stop(0);
    $finish(0);
  end

  initial begin
    #(PERIOD * 200_000);
    $display("timeout");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $stop(0);
    $finish(0);
  end

endmodule
