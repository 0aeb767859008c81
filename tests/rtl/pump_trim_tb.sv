`timescale 1ps / 1ps

// Bench of pump_trim alone: gain sums fed straight to it, code and failure checked at the
// edges of the range it accepts.

module pump_trim_tb;

  logic        clk_ref = 1'b0, rst_n = 1'b0;
  logic        start = 1'b0, window_done = 1'b0, window_missing = 1'b0;
  logic [20:0] window_sum = '0;
  logic        window_start, done, fail, out_of_range;
  logic [1:0]  vsel;
  logic [4:0]  code;
  logic [15:0] gain;

  pump_trim dut (.*);

  always #5000 clk_ref = ~clk_ref;

  int passed = 0, failed = 0, case_failed;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      case_failed++;
      $display("FAIL %s", what);
    end
  endtask

  // One trim with the two window sums, answering each window a few cycles after it starts
  task automatic trim_with(input int low_sum, input int high_sum, output bit ended);
    start = 1'b1;
    @(negedge clk_ref);
    start = 1'b0;
    ended = 1'b0;
    for (int window = 0; window < 2; window++) begin
      while (!window_start) @(negedge clk_ref);
      check(vsel == (window == 0 ? 2'b01 : 2'b10), $sformatf("vsel %b in window %0d", vsel, window));
      repeat (3) @(negedge clk_ref);
      window_sum = 21'(window == 0 ? low_sum : high_sum);
      window_done = 1'b1;
      @(negedge clk_ref);
      window_done = 1'b0;
    end
    for (int cycle = 0; cycle < 40 && !ended; cycle++) begin
      ended = done;
      if (!ended) @(negedge clk_ref);
    end
  endtask

  // A gain difference in 1/96 of a count, the code expected, and whether it must fail on range
  task automatic expect_trim(input string name, input int difference, input int expected_code,
                             input bit expected_range);
    bit ended;
    case_failed = 0;
    trim_with(50000, 50000 + difference, ended);
    check(ended, "trim ended");
    check(gain == 16'(difference), $sformatf("GAIN %0d, fed %0d", gain, difference));
    check(fail == expected_range && out_of_range == expected_range,
          $sformatf("fail %b, out of range %b, expected %b", fail, out_of_range, expected_range));
    check(code == 5'(expected_code), $sformatf("code %0d, expected %0d", code, expected_code));
    check(vsel == 2'b00, $sformatf("vsel %b after the trim", vsel));
    $display("case %s: %0d failed", name, case_failed);
  endtask

  initial begin
    bit ended;
    repeat (3) @(negedge clk_ref);
    rst_n = 1'b1;
    @(negedge clk_ref);

    // Mid-range: a count of 37.02 gives code 13 (2.05 MHz estimated)
    expect_trim("trim_tt_gain", 3554, 13, 1'b0);

    // Code 31 at the low edge: 1.6 MHz is 31 x 1164.4, so 1165 passes and 1164 fails
    expect_trim("trim_low_edge_inside", 1165, 31, 1'b0);
    expect_trim("trim_low_edge_outside", 1164, 31, 1'b1);

    // Code 8 at the high edge: 2.8 MHz is 8 x 7896.3, so 7896 passes and 7897 fails
    expect_trim("trim_high_edge_inside", 7896, 8, 1'b0);
    expect_trim("trim_high_edge_outside", 7897, 8, 1'b1);

    // Half and four times the tt gain: code 27 at 2.13 MHz, code 8 at 5.04 MHz
    expect_trim("trim_half_gain", 1777, 27, 1'b0);
    expect_trim("trim_fourfold_gain", 14216, 8, 1'b1);

    // A gain that is not positive fails, but not on range
    case_failed = 0;
    trim_with(50000, 49000, ended);
    check(ended && fail && !out_of_range, $sformatf("negative gain: fail %b, out of range %b", fail, out_of_range));
    $display("case trim_negative_gain: %0d failed", case_failed);

    // A new start clears the failure
    case_failed = 0;
    trim_with(50000, 50000 + 1164, ended);
    start = 1'b1;
    @(negedge clk_ref);
    start = 1'b0;
    @(negedge clk_ref);
    check(!fail && !out_of_range, $sformatf("after a new start: fail %b, out of range %b", fail, out_of_range));
    $display("case trim_restart: %0d failed", case_failed);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
