`timescale 1ps / 1ps

// Reset test of pilotspread_logic: no output bit may be unknown once reset is asserted.

module logic_reset_tb;

  localparam time REF_PERIOD = 10_000;
  localparam time DIV_PERIOD = 5_333;

  logic        clk_ref = 1'b0, clk_div = 1'b0;
  logic        ref_on = 1'b0, div_on = 1'b0;
  logic        rst_n;
  logic        wide, tune_low, tune_high;
  logic        bus_write, bus_read;
  logic [2:0]  bus_addr;
  logic [15:0] bus_wdata, bus_rdata;
  logic        en, en_detect, hold, lock, cal_done, cal_fail;
  logic [1:0]  vsel;
  logic [3:0]  band, p, r;
  logic [4:0]  trim;

  int passed = 0;
  int failed = 0;
  int unknown_outputs = 0;

  pilotspread_logic dut (.*);

  always #(REF_PERIOD / 2) if (ref_on) clk_ref = ~clk_ref;
  always #(DIV_PERIOD / 2) if (div_on) clk_div = ~clk_div;

  logic [40:0] outputs;
  assign outputs = {bus_rdata, en, en_detect, hold, vsel, band, trim, p, r, lock, cal_done, cal_fail};

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL: %s", what);
    end
  endtask

  // Every output bit, every half reference period, for a number of reference periods
  task automatic watch(input int periods, input string when);
    int unknown = 0;
    for (int half = 0; half < 2 * periods; half++) begin
      #(REF_PERIOD / 2);
      for (int index = 0; index < 41; index++) unknown += $isunknown(outputs[index]);
    end
    if (unknown != 0) $display("%0d unknown output bits, %b, %s", unknown, outputs, when);
    unknown_outputs += unknown;
    check(unknown == 0, $sformatf("%0d unknown output samples %s", unknown, when));
  endtask

  task automatic write_register(input logic [2:0] address, input logic [15:0] data);
    @(negedge clk_ref);
    bus_addr  = address;
    bus_wdata = data;
    bus_write = 1'b1;
    @(negedge clk_ref);
    bus_write = 1'b0;
  endtask

  initial begin
    // Reset with both clocks stopped and every other input unknown
    rst_n = 1'bx;
    #1000;
    rst_n = 1'b0;
    watch(3, "in reset with both clocks stopped and the inputs unknown");
    check(!en && hold && !en_detect && p == 4'd0 && band == 4'd8 && trim == 5'd18,
          "reset values: en low, hold high, p 0000, band 8, trim 18");

    // Both clocks running in reset
    ref_on = 1'b1;
    div_on = 1'b1;
    watch(20, "in reset with both clocks running and the inputs unknown");

    // Release with the bus idle and the divider stopped
    div_on = 1'b0;
    {wide, tune_low, tune_high} = 3'b000;
    {bus_write, bus_read, bus_addr, bus_wdata} = '0;
    @(negedge clk_ref);
    rst_n = 1'b1;
    watch(20, "after release with the divider stopped");

    // Enabled with no divider: the search must end in cal_fail, never in a hang
    write_register(3'd0, 16'h0001);
    watch(900, "enabled with the divider stopped");
    check(cal_fail && hold && !en_detect && p == 4'd0, "cal_fail with the loop parked and no divider");

    // Reset in the middle of a calibration with the divider running
    div_on = 1'b1;
    write_register(3'd0, 16'h0009);
    watch(300, "calibrating with the divider running");
    rst_n = 1'b0;
    watch(5, "reset during a calibration");
    check(!en && !cal_fail && p == 4'd0, "reset clears the calibration");

    // Divider stopped across the reset, and the comparators unknown while it is held
    div_on = 1'b0;
    {wide, tune_low, tune_high} = 3'bxxx;
    watch(10, "in reset with the divider stopped and the comparators unknown");
    {wide, tune_low, tune_high} = 3'b000;
    rst_n = 1'b1;
    watch(10, "after a second release with the divider stopped");

    $display("logic.unknown_outputs = %0d", unknown_outputs);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $stop;
    $finish;
  end

endmodule
