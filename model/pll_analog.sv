`timescale 1ns / 1fs

// Real-number model of the loop's analog cells at one corner: detector, pump with its
// residue DAC, third-order filter with hold and window comparators, the banded
// oscillator and the divider. The oscillator is a phase accumulator, so clk_div edges
// are placed where the accumulated phase crosses a whole count and no oscillator-rate
// events are made. The filter is solved exactly between events in its own modes.
// Every figure comes from a parameter file (+params=FILE) that the model bench writes
// from the blocks it measured at that corner.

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
  localparam int POINTS = 5;

  // Parameters from the file
  real vdd;
  real r1, c1, c2, r3;
  real up_bit [5], down_bit [5];
  real overlap;
  real dac_gain;
  real dwin_delay, dwin_periods;
  real wide_window;
  real vset_mid, vset_low, vset_high;
  real window_low, window_high;
  real divider_max;
  real start_delay;
  real max_step;
  real tune_volts [BANDS][POINTS];
  real band_freqs [BANDS][POINTS];
  real port_farads [BANDS];

  // Optional start state, for runs that begin in lock
  real start_cp, start_cz, start_tune, first_edge;
  logic start_given;

  // Analog state
  real vcp, vcz, vtune;
  real phase;          // oscillator cycles since the last divider wrap
  real total_cycles;   // oscillator cycles since time zero
  real last_time;
  real running_since;
  int  modulus;
  logic up, dn, dwin;
  real up_rise, dn_rise;
  logic wide_latch;
  logic both;
  event replan;

  // Inputs as the state last saw them
  logic en_q, hold_q;
  logic [1:0] vsel_q;
  logic [3:0] band_q, r_q;
  logic [4:0] trim_q;
  logic ready = 1'b0;
  int  failures;
  int  trace;

  // Parameter file

  function automatic logic comment(input logic [8*24-1:0] word);
    for (int i = 23; i >= 0; i--)
      if (word[8*i +: 8] != 8'd0) return word[8*i +: 8] == "#";
    return 1'b0;
  endfunction

  function automatic void require(input logic found, input string name);
    if (!found) $fatal(1, "pll_analog: parameter file has no %s", name);
  endfunction

  initial begin : read_parameters
    string path;
    logic [8*24-1:0] key;
    int fd, status, index;
    logic [15:0] seen;
    logic got_vdd, got_filter, got_pump, got_overlap, got_dac, got_dwin, got_wide;
    logic got_vset, got_window, got_divider, got_start, got_step;
    real values [11];
    logic [8*1024-1:0] rest;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "pll_analog: no +params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "pll_analog: cannot open %s", path);

    seen = '0;
    {got_vdd, got_filter, got_pump, got_overlap, got_dac, got_dwin, got_wide} = '0;
    {got_vset, got_window, got_divider, got_start, got_step} = '0;
    start_given = 1'b0;

    while (!$feof(fd)) begin
      key = '0;
      status = $fscanf(fd, " %s", key);
      if (status != 1 || key == '0) break;
      if (comment(key)) begin
        status = $fgets(rest, fd);
        continue;
      end
      case (key)
        "vdd": begin status = $fscanf(fd, " %f", vdd); got_vdd = status == 1; end
        "filter": begin
          status = $fscanf(fd, " %f %f %f %f", r1, c1, c2, r3);
          got_filter = status == 4;
        end
        // One unit for every code step, or each trim bit's own current
        "pump_units": begin
          status = $fscanf(fd, " %f %f", values[0], values[1]);
          for (int i = 0; i < 5; i++) begin
            up_bit[i] = values[0] * (1 << i);
            down_bit[i] = values[1] * (1 << i);
          end
          got_pump = status == 2 && !got_pump;
        end
        "pump_bits": begin
          status = $fscanf(fd, " %f %f %f %f %f %f %f %f %f %f", up_bit[0], up_bit[1], up_bit[2], up_bit[3],
                           up_bit[4], down_bit[0], down_bit[1], down_bit[2], down_bit[3], down_bit[4]);
          got_pump = status == 10 && !got_pump;
        end
        "overlap": begin status = $fscanf(fd, " %f", overlap); got_overlap = status == 1; end
        "dac_gain": begin status = $fscanf(fd, " %f", dac_gain); got_dac = status == 1; end
        "dwin": begin
          status = $fscanf(fd, " %f %f", dwin_delay, dwin_periods);
          got_dwin = status == 2;
        end
        "wide_window": begin status = $fscanf(fd, " %f", wide_window); got_wide = status == 1; end
        "vset": begin
          status = $fscanf(fd, " %f %f %f", vset_mid, vset_low, vset_high);
          got_vset = status == 3;
        end
        "window": begin
          status = $fscanf(fd, " %f %f", window_low, window_high);
          got_window = status == 2;
        end
        "divider_max": begin status = $fscanf(fd, " %f", divider_max); got_divider = status == 1; end
        "start_delay": begin status = $fscanf(fd, " %f", start_delay); got_start = status == 1; end
        "max_step": begin status = $fscanf(fd, " %f", max_step); got_step = status == 1; end
        "band": begin
          status = $fscanf(fd, " %d %f %f %f %f %f %f %f %f %f %f %f", index,
                           values[0], values[1], values[2], values[3], values[4],
                           values[5], values[6], values[7], values[8], values[9], values[10]);
          if (status != 12 || index < 0 || index >= BANDS)
            $fatal(1, "pll_analog: garbled band line in %s", path);
          for (int k = 0; k < POINTS; k++) begin
            tune_volts[index][k] = values[k];
            band_freqs[index][k] = values[POINTS + k];
          end
          port_farads[index] = values[2 * POINTS];
          seen[index] = 1'b1;
        end
        "start": begin
          status = $fscanf(fd, " %f %f %f %f", start_cp, start_cz, start_tune, first_edge);
          if (status != 4) $fatal(1, "pll_analog: garbled start line in %s", path);
          start_given = 1'b1;
        end
        default: $fatal(1, "pll_analog: unknown key '%s' in %s", key, path);
      endcase
      if (status == 0 || status == -1) $fatal(1, "pll_analog: garbled value after '%s' in %s", key, path);
    end
    $fclose(fd);

    require(got_vdd, "vdd");
    require(got_filter, "filter");
    require(got_pump, "pump_units or pump_bits, once");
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

    // Ranges of the parameters
    assert (vdd > 1.0 && vdd < 2.5) else $fatal(1, "pll_analog: vdd %g out of range", vdd);
    assert (r1 > 0 && c1 > 0 && c2 > 0 && r3 > 0) else $fatal(1, "pll_analog: filter values must be positive");
    for (int i = 0; i < 5; i++)
      assert (up_bit[i] > 5e-6 * (1 << i) && up_bit[i] < 100e-6 * (1 << i) &&
              down_bit[i] > 5e-6 * (1 << i) && down_bit[i] < 100e-6 * (1 << i))
        else $fatal(1, "pll_analog: pump bit %0d currents %g, %g A out of range", i, up_bit[i], down_bit[i]);
    assert (overlap >= 0 && overlap < 1e-9) else $fatal(1, "pll_analog: overlap %g s out of range", overlap);
    assert (dac_gain > -3 && dac_gain < 3) else $fatal(1, "pll_analog: DAC gain %g out of range", dac_gain);
    assert (dwin_delay >= 0 && dwin_periods >= 1 && dwin_delay + dwin_periods < 16)
      else $fatal(1, "pll_analog: dwin of %g after %g periods out of range", dwin_periods, dwin_delay);
    assert (window_low > 0 && window_low < window_high && window_high < 1)
      else $fatal(1, "pll_analog: window %g to %g out of range", window_low, window_high);
    assert (max_step > 1e-12 && max_step <= 5e-9) else $fatal(1, "pll_analog: max_step %g out of range", max_step);
    for (int b = 0; b < BANDS; b++) begin
      assert (port_farads[b] > 0 && port_farads[b] < 5e-12)
        else $fatal(1, "pll_analog: band %0d tune port %g F out of range", b, port_farads[b]);
      for (int k = 1; k < POINTS; k++)
        assert (tune_volts[b][k] > tune_volts[b][k-1] && band_freqs[b][k] > band_freqs[b][k-1])
          else $fatal(1, "pll_analog: band %0d does not rise with tune", b);
      assert (band_freqs[b][0] > 1e9 && band_freqs[b][POINTS-1] < 5e9)
        else $fatal(1, "pll_analog: band %0d frequencies out of range", b);
    end
  end

  // Inside a product $realtime came out in whole time units in a Verilator build, so it is read alone first.
  function automatic real seconds();
    real now;
    now = $realtime;
    return now * 1e-9;
  endfunction

  // Oscillator frequency from the band's table, straight lines beyond its ends
  function automatic int segment(input real volts);
    int k;
    k = 0;
    while (k < POINTS - 2 && volts > tune_volts[band_q][k+1]) k++;
    return k;
  endfunction

  function automatic real frequency(input real volts);
    int k;
    k = segment(volts);
    return band_freqs[band_q][k] + (volts - tune_volts[band_q][k]) *
           (band_freqs[band_q][k+1] - band_freqs[band_q][k]) / (tune_volts[band_q][k+1] - tune_volts[band_q][k]);
  endfunction

  function automatic real vset();
    case (vsel_q)
      2'b00: return vset_mid * vdd;
      2'b01: return vset_low * vdd;
      2'b10: return vset_high * vdd;
      default: return vset_mid * vdd;
    endcase
  endfunction

  function automatic real fade(input real x);
    if (x >= 1.0) return 1.0;
    if (x <= 0.0) return 0.0;
    return x;
  endfunction

  // Branch currents at a trim code, the sum of its bits
  function automatic real up_current(input logic [4:0] code);
    real sum;
    sum = 0.0;
    for (int i = 0; i < 5; i++) if (code[i]) sum += up_bit[i];
    return sum;
  endfunction

  function automatic real down_current(input logic [4:0] code);
    real sum;
    sum = 0.0;
    for (int i = 0; i < 5; i++) if (code[i]) sum += down_bit[i];
    return sum;
  endfunction

  // Pump and DAC current into cp. The sources leave saturation near the rails, so each
  // branch and the DAC fade over their last 0.3 V.
  function automatic real pump_current(input real volts);
    real current, icp, dac;
    current = 0.0;
    if (!en_q) return 0.0;
    if (up) current += up_current(trim_q) * fade((vdd - volts) / 0.3);
    if (dn) current -= down_current(trim_q) * fade(volts / 0.3);
    if (dwin && !((^r_q) === 1'bx)) begin
      icp = 0.5 * (up_current(trim_q) + down_current(trim_q));
      dac = dac_gain * (r_q / 16.0) * icp / dwin_periods;
      current += dac * (dac < 0 ? fade(volts / 0.3) : fade((vdd - volts) / 0.3));
    end
    return current;
  endfunction

  // Filter modes. With x = (cp, cz, tune) and the pump current into cp, dx/dt = A x + b I.
  // A has one zero eigenvalue (no DC path to ground) and two real negative ones, so
  // each interval between events is solved exactly in modal coordinates.
  real lambda [3];
  real vectors [3][3];
  real inverse [3][3];
  real beta [3];
  int  modes_band = -1;

  task automatic find_modes();
    real a [3][3];
    real trace_a, minors, root, det;
    real c3;
    c3 = port_farads[band_q];
    a[0][0] = -(1.0 / r1 + 1.0 / r3) / c2; a[0][1] = 1.0 / (r1 * c2); a[0][2] = 1.0 / (r3 * c2);
    a[1][0] = 1.0 / (r1 * c1);             a[1][1] = -1.0 / (r1 * c1); a[1][2] = 0.0;
    a[2][0] = 1.0 / (r3 * c3);             a[2][1] = 0.0;             a[2][2] = -1.0 / (r3 * c3);
    trace_a = a[0][0] + a[1][1] + a[2][2];
    minors = a[0][0] * a[1][1] - a[0][1] * a[1][0] + a[0][0] * a[2][2] - a[0][2] * a[2][0] + a[1][1] * a[2][2];
    root = trace_a * trace_a - 4.0 * minors;
    assert (root > 0) else $fatal(1, "pll_analog: filter modes are not real");
    lambda[0] = 0.0;
    lambda[1] = 0.5 * (trace_a + $sqrt(root));
    lambda[2] = 0.5 * (trace_a - $sqrt(root));
    for (int i = 0; i < 3; i++) begin
      vectors[0][i] = 1.0;
      vectors[1][i] = (i == 0) ? 1.0 : a[1][0] / (lambda[i] - a[1][1]);
      vectors[2][i] = (i == 0) ? 1.0 : a[2][0] / (lambda[i] - a[2][2]);
    end
    det = vectors[0][0] * (vectors[1][1] * vectors[2][2] - vectors[1][2] * vectors[2][1])
        - vectors[0][1] * (vectors[1][0] * vectors[2][2] - vectors[1][2] * vectors[2][0])
        + vectors[0][2] * (vectors[1][0] * vectors[2][1] - vectors[1][1] * vectors[2][0]);
    for (int i = 0; i < 3; i++)
      for (int j = 0; j < 3; j++)
        inverse[i][j] = (vectors[(j+1)%3][(i+1)%3] * vectors[(j+2)%3][(i+2)%3]
                       - vectors[(j+1)%3][(i+2)%3] * vectors[(j+2)%3][(i+1)%3]) / det;
    for (int i = 0; i < 3; i++) beta[i] = inverse[i][0] / c2;
    modes_band = int'(band_q);
  endtask

  // State after h seconds from (cp, cz, tune) with current I, and the integral of tune
  task automatic propagate(input real h, input real current, inout real cp_v, inout real cz_v, inout real tune_v,
                           output real tune_area);
    real z [3];
    real decay, gain, area;
    real tau, held;
    if (hold_q) begin
      held = vset();
      tau = r3 * port_farads[band_q];
      decay = $exp(-h / tau);
      tune_area = held * h + (tune_v - held) * tau * (1.0 - decay);
      tune_v = held + (tune_v - held) * decay;
      cp_v = held;
      cz_v = held;
      return;
    end
    for (int i = 0; i < 3; i++) z[i] = inverse[i][0] * cp_v + inverse[i][1] * cz_v + inverse[i][2] * tune_v;
    tune_area = 0.0;
    for (int i = 0; i < 3; i++) begin
      if (i == 0) begin
        area = z[i] * h + beta[i] * current * h * h / 2.0;
        z[i] = z[i] + beta[i] * current * h;
      end else begin
        decay = $exp(lambda[i] * h);
        gain = (decay - 1.0) / lambda[i];
        area = z[i] * gain + beta[i] * current * (gain - h) / lambda[i];
        z[i] = decay * z[i] + beta[i] * current * gain;
      end
      tune_area += vectors[2][i] * area;
    end
    cp_v = 0.0;
    cz_v = 0.0;
    tune_v = 0.0;
    for (int i = 0; i < 3; i++) begin
      cp_v += vectors[0][i] * z[i];
      cz_v += vectors[1][i] * z[i];
      tune_v += vectors[2][i] * z[i];
    end
  endtask

  // Oscillator cycles over h seconds from the present state, and the tune voltage then.
  // Within one segment of the table the integral is exact, otherwise Simpson's rule on
  // four pieces.
  task automatic cycles_after(input real h, output real cycles, output real tune_end);
    real cp_v, cz_v, tune_v, area, current, slope;
    real piece [5];
    int k0, k1;
    cp_v = vcp; cz_v = vcz; tune_v = vtune;
    current = pump_current(vcp);
    propagate(h, current, cp_v, cz_v, tune_v, area);
    tune_end = tune_v;
    k0 = segment(vtune);
    k1 = segment(tune_end);
    if (k0 == k1) begin
      slope = (band_freqs[band_q][k0+1] - band_freqs[band_q][k0]) / (tune_volts[band_q][k0+1] - tune_volts[band_q][k0]);
      cycles = (band_freqs[band_q][k0] - slope * tune_volts[band_q][k0]) * h + slope * area;
    end else begin
      for (int s = 0; s < 5; s++) begin
        cp_v = vcp; cz_v = vcz; tune_v = vtune;
        propagate(h * s / 4.0, current, cp_v, cz_v, tune_v, area);
        piece[s] = frequency(tune_v);
      end
      cycles = h / 12.0 * (piece[0] + 4 * piece[1] + 2 * piece[2] + 4 * piece[3] + piece[4]);
    end
  endtask

  function automatic logic oscillating(input real at);
    return en_q && at >= running_since;
  endfunction

  // Advance the filter and the oscillator's phase to the present time
  task automatic step_to(input real stop);
    real h, cycles, tune_end, area, current;
    h = stop - last_time;
    if (h <= 0.0) return;
    if (modes_band != int'(band_q)) find_modes();
    if (oscillating(stop)) begin
      cycles_after(h, cycles, tune_end);
      phase += cycles;
      total_cycles += cycles;
    end
    current = pump_current(vcp);
    propagate(h, current, vcp, vcz, vtune, area);
    last_time = stop;
  endtask

  // Near a rail the pump fades, and the fade is held over each step, so a step that starts or
  // would end there while a source is on is cut to 20 ps.
  function automatic logic fading(input real volts);
    return volts < 0.3 || volts > vdd - 0.3;
  endfunction

  task automatic advance();
    real now, h, cp_v, cz_v, tune_v, area;
    if (!ready) return;
    now = seconds();
    if (en_q && last_time < running_since && running_since < now) step_to(running_since);
    while (now - last_time > 1e-18) begin
      h = now - last_time;
      if (h > max_step) h = max_step;
      if ((up || dn || dwin) && h > 20e-12) begin
        cp_v = vcp; cz_v = vcz; tune_v = vtune;
        if (modes_band != int'(band_q)) find_modes();
        propagate(h, pump_current(vcp), cp_v, cz_v, tune_v, area);
        if (fading(vcp) || fading(cp_v)) h = 20e-12;
      end
      step_to(h == now - last_time ? now : last_time + h);
    end
    tune_low = vtune < window_low * vdd;
    tune_high = vtune > window_high * vdd;

    // Ranges of the state
    if (vtune < -0.05 || vtune > vdd + 0.05 || vcp < -0.05 || vcp > vdd + 0.05) begin
      failures++;
      $error("pll_analog: tune %g V, cp %g V outside the supply at %0t", vtune, vcp, $realtime);
    end
    if (oscillating(now) && frequency(vtune) > divider_max) begin
      failures++;
      $error("pll_analog: oscillator at %g Hz above the divider's %g Hz at %0t", frequency(vtune), divider_max,
             $realtime);
    end
  endtask

  // Start-up state, once the controls are known
  initial begin
    #0;
    while (((^{en, en_detect, hold, vsel, band, trim}) === 1'bx)) #0.01;
    {en_q, hold_q, vsel_q, band_q, trim_q, r_q} = {en, hold, vsel, band, trim, r};
    vcp = start_given ? start_cp : vset();
    vcz = start_given ? start_cz : vcp;
    vtune = start_given ? start_tune : vcp;
    last_time = seconds();
    total_cycles = 0.0;
    running_since = start_given ? last_time : last_time + start_delay;
    modulus = 16 + (((^p) === 1'bx) ? 0 : int'(p));
    phase = 0.0;
    if (start_given) phase = modulus - first_edge * frequency(vtune);
    {up, dn, dwin, wide_latch} = '0;
    clk_div = 1'b0;
    wide = 1'b0;
    tune_low = 1'b0;
    tune_high = 1'b0;
    failures = 0;
    trace = 0;
    begin : open_trace
      string path;
      if ($value$plusargs("trace=%s", path)) begin
        trace = $fopen(path, "w");
        if (trace == 0) $fatal(1, "pll_analog: cannot write %s", path);
      end
    end
    find_modes();
    ready = 1'b1;
  end

  // Inputs take effect after the state has been brought up to their change
  always @(en or hold or vsel or band or trim or r) begin
    if (ready && ((^{en, hold, vsel, band, trim}) === 1'bx)) begin
      failures++;
      $error("pll_analog: unknown control at %0t", $realtime);
    end else if (ready) begin
      advance();
      if (en && !en_q) begin
        running_since = last_time + start_delay;
        phase = 0.0;
        modulus = 16 + (((^p) === 1'bx) ? 0 : int'(p));
      end
      if (!en && en_q) begin
        clk_div = 1'b0;
        phase = 0.0;
      end
      {en_q, hold_q, vsel_q, band_q, trim_q, r_q} = {en, hold, vsel, band, trim, r};
      -> replan;
    end
  end

  // Divider: the next wrap or fall is placed by phase. The modulus is taken from p at the
  // rise and counted from there on, one count after the modulator launched it, as the
  // transistor divider does. div is high for the first 8 cycles, a square wave at N = 16.
  localparam real HIGH_CYCLES = 8.0;

  always begin : divider
    real wait_time, f, target, h, cycles, tune_end, correction;
    wait (ready);
    forever begin
      advance();
      wait_time = max_step;
      if (oscillating(last_time)) begin
        if (phase >= modulus - 1e-7) begin
          phase -= modulus;
          if (((^p) === 1'bx)) begin
            failures++;
            $error("pll_analog: divider takes an unknown p at %0t", $realtime);
          end else begin
            modulus = 16 + int'(p);
          end
          clk_div = 1'b1;
          if (trace != 0) $fdisplay(trace, "D %.15e", last_time);
        end else if (clk_div && phase >= HIGH_CYCLES - 1e-7) begin
          clk_div = 1'b0;
        end

        // Newton on the exact phase, from the present frequency
        target = clk_div ? HIGH_CYCLES : modulus;
        f = frequency(vtune);
        h = (target - phase) / f;
        for (int n = 0; n < 4 && h > 0 && h < 4 * max_step; n++) begin
          cycles_after(h, cycles, tune_end);
          correction = (phase + cycles - target) / frequency(tune_end);
          h -= correction;
          if (correction < 1e-16 && correction > -1e-16) break;
        end
        if (h < wait_time) wait_time = h;
      end else if (last_time < running_since && running_since - last_time < wait_time) begin
        wait_time = running_since - last_time;
      end
      if (wait_time < 1e-15) wait_time = 1e-15;
      fork : waiting
        #(wait_time * 1e9);
        @(replan);
      join_any
      disable fork;
    end
  end

  // Detector: tri-state with a reset overlap
  always @(posedge clk_ref) begin
    advance();
    if (trace != 0) $fdisplay(trace, "R %.15e %.9f %.6f", last_time, total_cycles, vtune);
    if (ready && en_detect && en) begin
      wide = wide_latch;
      wide_latch = 1'b0;
      up = 1'b1;
      up_rise = last_time;
      -> replan;
    end
  end

  always @(posedge clk_div) begin
    if (ready && en_detect && en) begin
      advance();
      dn = 1'b1;
      dn_rise = last_time;
      -> replan;
    end
  end

  assign both = up && dn;

  always @(posedge both) begin
    #(overlap * 1e9);
    advance();
    up = 1'b0;
    dn = 1'b0;
    -> replan;
  end

  always @(negedge en_detect or negedge en) begin
    advance();
    {up, dn, wide_latch} = '0;
    wide = 1'b0;
    -> replan;
  end

  // wide: up or dn still high wide_window after it rose
  always @(posedge up) begin : up_window
    real rise;
    rise = up_rise;
    #(wide_window * 1e9);
    if (up && up_rise == rise) wide_latch = 1'b1;
  end

  always @(posedge dn) begin : down_window
    real rise;
    rise = dn_rise;
    #(wide_window * 1e9);
    if (dn && dn_rise == rise) wide_latch = 1'b1;
  end

  // Residue DAC window, whole oscillator periods after div rises
  // A zero code carries no charge, so its window is skipped to save events.
  always @(posedge clk_div) begin : residue_window
    real period;
    if (r == 4'd0) disable residue_window;
    period = 1.0 / frequency(vtune);
    #(dwin_delay * period * 1e9);
    advance();
    dwin = 1'b1;
    -> replan;
    #(dwin_periods * period * 1e9);
    advance();
    dwin = 1'b0;
    -> replan;
  end

  // Control ranges
  always @(posedge en_detect) begin
    if (trim < 8) begin
      failures++;
      $error("pll_analog: pump code %0d below 8 with the detector on at %0t", trim, $realtime);
    end
  end

  always @(vsel) begin
    if (vsel == 2'b11) begin
      failures++;
      $error("pll_analog: vsel 11 selects no vset level at %0t", $realtime);
    end
  end

  final begin
    if (trace != 0) $fclose(trace);
    $display("pll_analog: %0d range failures", failures);
  end

endmodule
