`timescale 1ns / 1fs

// Time-domain runs of the model bench. The loop is released from reset, started in the
// mode given by +mode (integer or spread) and run until +stop_us microseconds, or until
// +after_lock reference edges have passed since the lock flag first rose if that comes
// sooner. Every flag change goes to the event file (+events=FILE) and the oscillator's
// phase at each reference edge to the trace (+trace=FILE, written by pll_analog).
//
// With +drift_steps=N the oscillator drifts after lock instead: each time the lock flag has
// been high for +drift_hold reference edges in a row, the drift of the parameter file's drift
// lines grows by 1/N of its whole, and the run ends once the flag has again been high that
// long after the last step (or at +stop_us). +reband sets CTRL's re-band bit as well.

module model_tb;

  localparam real RELEASE_NS = 100.0;

  logic        clk_ref = 1'b0;
  logic        rst_n;
  logic        bus_write = 1'b0, bus_read = 1'b0;
  logic [2:0]  bus_addr = '0;
  logic [15:0] bus_wdata = '0;
  logic [15:0] bus_rdata;
  logic        lock, cal_done, cal_fail, clk_div;

  pll_model model (.*);

  always #5 clk_ref = ~clk_ref;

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
    @(posedge clk_ref);
    #1 data = bus_rdata;
  endtask

  // Inside a product $realtime came out in whole time units in a Verilator build.
  function automatic real seconds();
    real now;
    now = $realtime;
    return now * 1e-9;
  endfunction

  // Returns once the lock flag has been high for the given reference edges in a row
  task automatic held_edges(input int edges);
    int held;
    held = 0;
    while (held < edges) begin
      @(posedge clk_ref);
      held = lock === 1'b1 ? held + 1 : 0;
    end
  endtask

  int events;
  string mode, path;
  real stop_us;
  int after_lock, drift_steps, drift_hold;

  always @(lock or cal_done or cal_fail)
    if (events != 0) $fdisplay(events, "F %.15e %0d %0d %0d", seconds(), lock, cal_done, cal_fail);

  initial begin : run
    logic [15:0] value;
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_tb: no +mode=integer|spread");
    if (mode != "integer" && mode != "spread") $fatal(1, "model_tb: unknown mode %s", mode);
    if (!$value$plusargs("stop_us=%f", stop_us)) $fatal(1, "model_tb: no +stop_us");
    if (!$value$plusargs("events=%s", path)) $fatal(1, "model_tb: no +events=FILE");
    if (!$value$plusargs("after_lock=%d", after_lock)) after_lock = 0;
    if (after_lock < 0) $fatal(1, "model_tb: +after_lock=%0d is negative", after_lock);
    if (!$value$plusargs("drift_steps=%d", drift_steps)) drift_steps = 0;
    if (!$value$plusargs("drift_hold=%d", drift_hold)) drift_hold = 0;
    if (drift_steps < 0 || (drift_steps > 0 && drift_hold < 1))
      $fatal(1, "model_tb: +drift_steps=%0d needs +drift_hold of one edge or more", drift_steps);
    events = $fopen(path, "w");
    if (events == 0) $fatal(1, "model_tb: cannot write %s", path);

    // Reset is asserted after time zero, so the asynchronous resets see an edge
    #1 rst_n = 1'b0;
    #(RELEASE_NS - 1.0);
    rst_n = 1'b1;
    $fdisplay(events, "X %.15e", seconds());
    write_register(3'd0, (mode == "spread" ? 16'h0007 : 16'h0001) | ($test$plusargs("reband") ? 16'h0040 : 16'h0000));

    fork : running
      #(stop_us * 1000.0 - (RELEASE_NS + 20.0));
      if (drift_steps > 0) begin
        for (int step = 1; step <= drift_steps + 1; step++) begin
          held_edges(drift_hold);
          if (step <= drift_steps) model.analog.vco.set_drift(step * 1.0 / drift_steps);
        end
      end else if (after_lock > 0) begin
        wait (lock === 1'b1);
        repeat (after_lock) @(posedge clk_ref);
      end else begin
        wait (1'b0);
      end
    join_any
    disable fork;
    for (int address = 0; address < 7; address++) begin
      read_register(address[2:0], value);
      $fdisplay(events, "G %0d %0d", address, value);
    end
    $fdisplay(events, "E %.15e", seconds());
    $fclose(events);
    $finish;
  end

endmodule
