`timescale 1ps / 1ps

// Reset test of the modulator: every output bit must be known once reset is asserted.

module modulator_reset_tb;

  localparam time PERIOD = 10_000;

  logic       clk_div = 1'b0;
  logic       clock_on = 1'b0;
  logic       rst_n;
  logic       run, fractional, spread, cal;
  logic [9:0] frac;
  logic [7:0] mod;
  logic [3:0] p, r;

  int passed = 0;
  int failed = 0;
  int unknown_outputs = 0;

  modulator dut (.*);

  always #(PERIOD / 2) if (clock_on) clk_div = ~clk_div;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL: %s", what);
    end
  endtask

  // Bit by bit, so one known bit can't hide an unknown one
  task automatic check_known(input string when);
    int unknown = 0;
    for (int bit_index = 0; bit_index < 4; bit_index++) begin
      if ($isunknown(p[bit_index])) begin
        unknown++;
        $display("p[%0d] is %b %s", bit_index, p[bit_index], when);
      end
      if ($isunknown(r[bit_index])) begin
        unknown++;
        $display("r[%0d] is %b %s", bit_index, r[bit_index], when);
      end
    end
    unknown_outputs += unknown;
    check(unknown == 0, $sformatf("%0d unknown output bits %s", unknown, when));
  endtask

  // Known and equal to the stopped value for a number of half cycles
  task automatic watch_stopped(input int half_cycles, input string when);
    int unknown = 0;
    int nonzero = 0;
    for (int half = 0; half < half_cycles; half++) begin
      #(PERIOD / 2);
      for (int bit_index = 0; bit_index < 4; bit_index++)
        unknown += $isunknown(p[bit_index]) + $isunknown(r[bit_index]);
      if (!$isunknown({p, r}) && {p, r} != 8'd0) nonzero++;
    end
    unknown_outputs += unknown;
    check(unknown == 0, $sformatf("%0d unknown output bits %s", unknown, when));
    check(nonzero == 0, $sformatf("p or r not 0 in %0d half cycles %s", nonzero, when));
  endtask

  initial begin
    // Reset with no clock and every other input unknown
    rst_n = 1'bx;
    #1000;
    rst_n = 1'b0;
    #100;
    check_known("after reset with the clock stopped");
    check(p == 4'd0 && r == 4'd0, "p = 0000 and r = 0 in reset");

    // Clock running in reset, then release with the configuration still unknown
    clock_on = 1'b1;
    watch_stopped(20, "in reset with the clock running");
    run = 1'b0;
    #3210;
    rst_n = 1'b1;
    watch_stopped(40, "after release with run low and the configuration unknown");

    // Release with run already high: the outputs wait for the synchroniser
    fractional = 1'b1;
    spread = 1'b1;
    cal = 1'b0;
    frac = 10'd1008;
    mod = 8'd104;
    rst_n = 1'b0;
    #100;
    check_known("after reset with run high");
    run = 1'b1;
    @(posedge clk_div);
    #1000;
    rst_n = 1'b1;
    @(negedge clk_div);
    #1;
    check(p == 4'd0, "p still 0000 one falling edge after release");
    @(negedge clk_div);
    #1;
    check(p == 4'd0, "p still 0000 two falling edges after release");
    repeat (3) @(negedge clk_div);
    #1;
    check(p == 4'd13 || p == 4'd14, "modulator running five falling edges after release");
    check_known("while modulating");

    // Reset in the middle of a cycle while modulating
    repeat (300) @(posedge clk_div);
    #1717;
    rst_n = 1'b0;
    #1;
    check_known("1 ps after reset asserted while modulating");
    check(p == 4'd0 && r == 4'd0, "p and r cleared at once by reset");

    // Clock stopped in reset, release while stopped, then restart
    @(posedge clk_div);
    clock_on = 1'b0;
    #20_000;
    rst_n = 1'b1;
    #20_000;
    check_known("after release with the clock stopped");
    check(p == 4'd0 && r == 4'd0, "p and r stay 0 while the clock is stopped");
    clock_on = 1'b1;
    watch_stopped(3, "as the clock restarts");
    repeat (5) @(negedge clk_div);
    #1;
    check_known("after the clock restarts");
    check(p == 4'd13 || p == 4'd14, "modulator running after the clock restarts");

    // Release on the falling edge itself
    rst_n = 1'b0;
    @(posedge clk_div);
    @(negedge clk_div);
    rst_n = 1'b1;
    watch_stopped(3, "after a release on a falling edge");
    repeat (10) @(negedge clk_div);
    #1;
    check_known("after a release on a falling edge");

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $stop(0);
    $finish(0);
  end

endmodule
