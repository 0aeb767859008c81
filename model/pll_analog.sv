`timescale 1ns / 1fs

// Real-number model of the loop's analog cells at one corner, one module a cell, wired as in
// the pll cell. Every figure comes from a parameter file (+params=FILE) that the model bench
// writes from the blocks it measured at that corner; it is read here once, into each block's
// own parameters.
//
// The filter's state and the oscillator's phase are one exact solution, kept here. advance()
// brings it up to the present time in steps of at most max_step, and every block calls it
// before an event of its own changes what the solution depends on, then triggers replan so
// that the divider places its next edge on the changed trajectory.

module pll_analog (
    input  logic       clk_ref,
    input  logic       en,
    input  logic       en_detect,
    input  logic       hold,
    input  logic [1:0] vsel,
    input  logic [3:0] band,
    input  logic [4:0] trim,
    input  logic [3:0] p,
    input  logic [3:0] r,
    output logic       clk_div,
    output logic       wide,
    output logic       tune_low,
    output logic       tune_high
);

  localparam int BANDS = 16;

  // Cells
  real  vdd;
  real  cp, tune, vset, vwlo, vwhi, cycles;
  logic up, upb, dn, dnb, dwin;
  logic ivco, idiv, ibuf, icp;

  pll_bias bias (.en, .vsel, .vdd, .vset, .vwlo, .vwhi, .ivco, .idiv, .ibuf, .icp);

  pll_pfd pfd (.clk_ref, .div(clk_div), .en(en_detect), .up, .upb, .dn, .dnb, .wide);

  pll_pump pump (.up, .upb, .dn, .dnb, .en, .t(trim), .r, .dwin, .iref(icp), .cp, .vdd);

  pll_filter filter (.cp, .tune, .hold, .vset, .vwlo, .vwhi, .low(tune_low), .high(tune_high), .vdd);

  pll_vco vco (.tune, .b(band), .en, .ibias(ivco), .cycles, .vdd);

  pll_mmd mmd (.cycles, .p, .ibias(idiv), .div(clk_div), .dwin, .no_residue(r == 4'd0), .vdd);

  // Shared solution
  real  max_step;
  real  last_time;
  logic ready = 1'b0;
  event replan;

  // Optional start state, for runs that begin in lock
  real  start_cp, start_cz, start_tune, first_edge;
  logic start_given;

  int own_failures = 0;
  int failures;
  int trace;

  assign failures = own_failures + bias.failures + filter.failures + vco.failures + mmd.failures;

  // Parameter file

  function automatic logic comment(input logic [8*24-1:0] word);
    for (int i = 23; i >= 0; i--)
      if (word[8*i +: 8] != 8'd0) return word[8*i +: 8] == "#";
    return 1'b0;
  endfunction

  initial begin : read_parameters
    string path;
    logic [8*24-1:0] key;
    int fd, status, index;
    logic [BANDS-1:0] seen, drifts;
    logic got_vdd, got_filter, got_pump, got_overlap, got_dac, got_dwin, got_wide;
    logic got_vset, got_window, got_divider, got_start, got_step, got_points;
    logic doubled;
    real values [11];
    logic [8*1024-1:0] rest;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "pll_analog: no +params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "pll_analog: cannot open %s", path);

    seen = '0;
    drifts = '0;
    {got_vdd, got_filter, got_pump, got_overlap, got_dac, got_dwin, got_wide} = '0;
    {got_vset, got_window, got_divider, got_start, got_step, got_points} = '0;
    start_given = 1'b0;

    while (!$feof(fd)) begin
      key = '0;
      status = $fscanf(fd, " %s", key);
      if (status != 1 || key == '0) break;
      if (comment(key)) begin
        status = $fgets(rest, fd);
        continue;
      end
      doubled = 1'b0;
      case (key)
        "vdd": begin
          status = $fscanf(fd, " %f", vdd);
          doubled = got_vdd;
          got_vdd = status == 1;
        end
        "filter": begin
          status = $fscanf(fd, " %f %f %f %f", values[0], values[1], values[2], values[3]);
          filter.r1 = values[0];
          filter.c1 = values[1];
          filter.c2 = values[2];
          filter.r3 = values[3];
          doubled = got_filter;
          got_filter = status == 4;
        end
        // One unit for every code step, or each trim bit's own current
        "pump_units": begin
          status = $fscanf(fd, " %f %f", values[0], values[1]);
          for (int i = 0; i < 5; i++) begin
            pump.up_bit[i] = values[0] * (1 << i);
            pump.down_bit[i] = values[1] * (1 << i);
          end
          doubled = got_pump;
          got_pump = status == 2;
        end
        "pump_bits": begin
          status = $fscanf(fd, " %f %f %f %f %f %f %f %f %f %f", values[0], values[1], values[2], values[3],
                           values[4], values[5], values[6], values[7], values[8], values[9]);
          for (int i = 0; i < 5; i++) begin
            pump.up_bit[i] = values[i];
            pump.down_bit[i] = values[5 + i];
          end
          doubled = got_pump;
          got_pump = status == 10;
        end
        "overlap": begin
          status = $fscanf(fd, " %f", values[0]);
          pfd.overlap = values[0];
          doubled = got_overlap;
          got_overlap = status == 1;
        end
        "dac_gain": begin
          status = $fscanf(fd, " %f", values[0]);
          pump.dac_gain = values[0];
          doubled = got_dac;
          got_dac = status == 1;
        end
        // The window is the divider's, and the DAC spreads its charge over it
        "dwin": begin
          status = $fscanf(fd, " %f %f", values[0], values[1]);
          mmd.dwin_delay = values[0];
          mmd.dwin_periods = values[1];
          pump.dwin_periods = values[1];
          doubled = got_dwin;
          got_dwin = status == 2;
        end
        "wide_window": begin
          status = $fscanf(fd, " %f", values[0]);
          pfd.wide_window = values[0];
          doubled = got_wide;
          got_wide = status == 1;
        end
        "vset": begin
          status = $fscanf(fd, " %f %f %f", values[0], values[1], values[2]);
          bias.vset_mid = values[0];
          bias.vset_low = values[1];
          bias.vset_high = values[2];
          doubled = got_vset;
          got_vset = status == 3;
        end
        "window": begin
          status = $fscanf(fd, " %f %f", values[0], values[1]);
          bias.window_low = values[0];
          bias.window_high = values[1];
          doubled = got_window;
          got_window = status == 2;
        end
        "divider_max": begin
          status = $fscanf(fd, " %f", values[0]);
          mmd.divider_max = values[0];
          doubled = got_divider;
          got_divider = status == 1;
        end
        "start_delay": begin
          status = $fscanf(fd, " %f", values[0]);
          vco.start_delay = values[0];
          doubled = got_start;
          got_start = status == 1;
        end
        "max_step": begin
          status = $fscanf(fd, " %f", max_step);
          doubled = got_step;
          got_step = status == 1;
        end
        // Tune points of every band line, five unless given before the first band line
        "points": begin
          status = $fscanf(fd, " %d", index);
          if (status != 1 || index < 2 || index > vco.MAX_POINTS || seen != '0)
            $fatal(1, "pll_analog: 'points' must come before the band lines and lie in 2 to %0d in %s",
                   vco.MAX_POINTS, path);
          vco.points = index;
          doubled = got_points;
          got_points = 1'b1;
        end
        "band": begin
          status = $fscanf(fd, " %d", index);
          if (status != 1 || index < 0 || index >= BANDS)
            $fatal(1, "pll_analog: garbled band line in %s", path);
          for (int k = 0; k < 2 * vco.points + 1; k++) begin
            if ($fscanf(fd, " %f", values[0]) != 1) $fatal(1, "pll_analog: garbled band line in %s", path);
            if (k < vco.points) vco.tune_volts[index][k] = values[0];
            else if (k < 2 * vco.points) vco.band_freqs[index][k - vco.points] = values[0];
            else vco.port_farads[index] = values[0];
          end
          doubled = seen[index];
          seen[index] = 1'b1;
        end
        // Optional, every band or none: the offsets at the table's lowest and highest tune points
        "drift": begin
          status = $fscanf(fd, " %d %f %f", index, values[0], values[1]);
          if (status != 3 || index < 0 || index >= BANDS) $fatal(1, "pll_analog: garbled drift line in %s", path);
          vco.drift_low[index] = values[0];
          vco.drift_high[index] = values[1];
          doubled = drifts[index];
          drifts[index] = 1'b1;
        end
        "start": begin
          status = $fscanf(fd, " %f %f %f %f", start_cp, start_cz, start_tune, first_edge);
          if (status != 4) $fatal(1, "pll_analog: garbled start line in %s", path);
          doubled = start_given;
          start_given = 1'b1;
        end
        default: $fatal(1, "pll_analog: unknown key '%s' in %s", key, path);
      endcase
      if (status == 0 || status == -1) $fatal(1, "pll_analog: garbled value after '%s' in %s", key, path);
      if (doubled) $fatal(1, "pll_analog: '%s' given twice in %s", key, path);
    end
    $fclose(fd);

    require(got_vdd, "vdd");
    require(got_filter, "filter");
    require(got_pump, "pump_units or pump_bits");
    require(got_overlap, "overlap");
    require(got_dac, "dac_gain");
    require(got_dwin, "dwin");
    require(got_wide, "wide_window");
    require(got_vset, "vset");
    require(got_window, "window");
    require(got_divider, "divider_max");
    require(got_start, "start_delay");
    require(got_step, "max_step");
    if (seen != '1) $fatal(1, "pll_analog: bands missing from %s (seen %b)", path, seen);
    if (drifts != '0 && drifts != '1) $fatal(1, "pll_analog: drift lines missing from %s (seen %b)", path, drifts);

    // Ranges
    assert (vdd > 1.0 && vdd < 2.5) else $fatal(1, "pll_analog: vdd %g out of range", vdd);
    assert (max_step > 1e-12 && max_step <= 5e-9) else $fatal(1, "pll_analog: max_step %g out of range", max_step);
    bias.check_parameters();
    pfd.check_parameters();
    pump.check_parameters();
    filter.check_parameters();
    vco.check_parameters();
    mmd.check_parameters();
  end

  function automatic void require(input logic found, input string name);
    if (!found) $fatal(1, "pll_analog: parameter file has no %s", name);
  endfunction

  // Inside a product $realtime came out in whole time units in a Verilator build, so it is read alone first.
  function automatic real seconds();
    real now;
    now = $realtime;
    return now * 1e-9;
  endfunction

  // Bring the filter and the oscillator's phase up to now. Near a rail the pump fades, and the
  // fade is held over each step, so a step that starts or would end there while a source is on
  // is cut to 20 ps.
  task automatic step_to(input real stop);
    real h, count, tune_end;
    h = stop - last_time;
    if (h <= 0.0) return;
    filter.refresh_modes();
    if (vco.running(stop)) begin
      vco.cycles_after(h, count, tune_end);
      mmd.count_cycles(count);
      vco.count_cycles(count);
    end
    filter.run(h);
    last_time = stop;
  endtask

  task automatic advance();
    real now, h, cp_end, tune_end, area;
    if (!ready) return;
    now = seconds();
    if (vco.starts_within(last_time, now)) step_to(vco.running_since);
    while (now - last_time > 1e-18) begin
      h = now - last_time;
      if (h > max_step) h = max_step;
      if (pump.sourcing() && h > 20e-12) begin
        filter.refresh_modes();
        filter.look_ahead(h, cp_end, tune_end, area);
        if (pump.fading(cp) || pump.fading(cp_end)) h = 20e-12;
      end
      step_to(h == now - last_time ? now : last_time + h);
    end
    filter.compare();
    mmd.check_input(now);
  endtask

  // Start-up state, once the controls are known
  initial begin : start_up
    string path;
    #0;
    while (((^{en, en_detect, hold, vsel, band, trim}) === 1'bx)) #0.01;
    last_time = seconds();
    pfd.start();
    pump.start();
    filter.start(start_given, start_cp, start_cz, start_tune);
    vco.start(start_given, last_time);
    mmd.start(start_given, first_edge);
    trace = 0;
    if ($value$plusargs("trace=%s", path)) begin
      trace = $fopen(path, "w");
      if (trace == 0) $fatal(1, "pll_analog: cannot write %s", path);
    end
    filter.find_modes();
    ready = 1'b1;
  end

  // Trace: the oscillator's cycles and tune at each reference edge, and each divider edge
  always @(posedge clk_ref) begin
    advance();
    if (trace != 0) $fdisplay(trace, "R %.15e %.9f %.6f", last_time, vco.cycles, filter.tune);
  end

  always @(posedge clk_div) begin
    if (trace != 0) $fdisplay(trace, "D %.15e", last_time);
  end

  // Control ranges
  always @(en or hold or vsel or band or trim or r) begin
    if (ready && ((^{en, hold, vsel, band, trim}) === 1'bx)) begin
      own_failures++;
      $error("pll_analog: unknown control at %0t", $realtime);
    end
  end

  always @(posedge en_detect) begin
    if (trim < 8) begin
      own_failures++;
      $error("pll_analog: pump code %0d below 8 with the detector on at %0t", trim, $realtime);
    end
  end

  final begin
    if (trace != 0) $fclose(trace);
    $display("pll_analog: %0d range failures", failures);
  end

endmodule
