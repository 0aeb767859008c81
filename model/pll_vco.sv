`timescale 1ns / 1fs

// Banded LC oscillator as a phase accumulator. Each band is a table of frequency against
// tune at five or more points, straight between points and beyond the ends, plus an optional
// drift that a bench moves after lock. It starts start_delay after en rises.

module pll_vco (
    input  real        tune,     // the node at the last event; between events see cycles_after()
    input  logic [3:0] b,        // b3 to b0, the band
    input  logic       en,
    input  logic       ibias,    // the bias's ivco; its value is in the measured curves
    output real        cycles,   // stands for outp and outn: cycles since time zero, so that no
                                 // oscillator-rate events are made
    input  real        vdd       // unused, the curves are measured at the corner's supply
);

  localparam int BANDS = 16;
  localparam int MAX_POINTS = 12;

  // Parameters, written by pll_analog from its parameter file
  int  points = 5;
  real tune_volts [BANDS][MAX_POINTS];
  real band_freqs [BANDS][MAX_POINTS];
  real port_farads [BANDS];   // tune port, the filter's C3
  real start_delay;

  // Drift of every band's curve, an offset straight in tune from drift_low at the table's lowest
  // point to drift_high at its highest, scaled by drift_share (0 until a bench sets it)
  real drift_low [BANDS];
  real drift_high [BANDS];
  real drift_share = 0.0;
  int  failures = 0;

  logic       en_q;
  logic [3:0] b_q;
  real        running_since;

  task automatic check_parameters();
    for (int i = 0; i < BANDS; i++) begin
      assert (port_farads[i] > 0 && port_farads[i] < 5e-12)
        else $fatal(1, "pll_vco: band %0d tune port %g F out of range", i, port_farads[i]);
      for (int k = 1; k < points; k++)
        assert (tune_volts[i][k] > tune_volts[i][k-1] && band_freqs[i][k] > band_freqs[i][k-1])
          else $fatal(1, "pll_vco: band %0d does not rise with tune", i);
      assert (band_freqs[i][0] > 1e9 && band_freqs[i][points-1] < 5e9)
        else $fatal(1, "pll_vco: band %0d frequencies out of range", i);
    end
  endtask

  // A run that starts in lock has the oscillator running at once
  task automatic start(input logic given, input real now);
    {en_q, b_q} = {en, b};
    cycles = 0.0;
    running_since = given ? now : now + start_delay;
  endtask

  always @(en or b) begin
    if (pll_analog.ready && (^{en, b}) !== 1'bx) begin
      pll_analog.advance();
      if (en && !en_q) running_since = pll_analog.last_time + start_delay;
      {en_q, b_q} = {en, b};
      -> pll_analog.replan;
    end
  end

  function automatic logic running(input real at);
    return en_q && at >= running_since;
  endfunction

  // True when the start falls inside (from, to)
  function automatic logic starts_within(input real from, input real to);
    return en_q && from < running_since && running_since < to;
  endfunction

  function automatic real load();
    return port_farads[b_q];
  endfunction

  // Frequency on a band's table with its drift, straight between points and beyond the ends
  function automatic int band_segment(input int b, input real volts);
    int k;
    k = 0;
    while (k < points - 2 && volts > tune_volts[b][k+1]) k++;
    return k;
  endfunction

  function automatic real drift_slope(input int band);
    return drift_share * (drift_high[band] - drift_low[band]) / (tune_volts[band][points-1] - tune_volts[band][0]);
  endfunction

  // Slope (Hz/V) of piece k of a band, its frequency at the piece's first point, and its
  // frequency at zero tune
  function automatic real piece_slope(input int band, input int k);
    return (band_freqs[band][k+1] - band_freqs[band][k]) / (tune_volts[band][k+1] - tune_volts[band][k])
           + drift_slope(band);
  endfunction

  function automatic real piece_start(input int band, input int k);
    return band_freqs[band][k] + drift_share * drift_low[band]
           + drift_slope(band) * (tune_volts[band][k] - tune_volts[band][0]);
  endfunction

  function automatic real piece_intercept(input int band, input int k);
    return piece_start(band, k) - piece_slope(band, k) * tune_volts[band][k];
  endfunction

  function automatic real band_frequency(input int b, input real volts);
    int k;
    k = band_segment(b, volts);
    return piece_start(b, k) + (volts - tune_volts[b][k]) * piece_slope(b, k);
  endfunction

  // A bench moves the drift between events, so the solution is brought up to now first. A
  // drifted piece that no longer rises is counted.
  task automatic set_drift(input real share);
    pll_analog.advance();
    drift_share = share;
    for (int i = 0; i < BANDS; i++)
      for (int k = 0; k < points - 1; k++)
        if (!(piece_slope(i, k) > 0.0)) begin
          failures++;
          $error("pll_vco: band %0d falls with tune at drift share %g", i, share);
        end
    -> pll_analog.replan;
  endtask

  // The same on the present band
  function automatic int segment(input real volts);
    return band_segment(int'(b_q), volts);
  endfunction

  function automatic real frequency(input real volts);
    return band_frequency(int'(b_q), volts);
  endfunction

  // The tune port follows the filter's variable a delta late, so the present frequency is
  // taken from filter.tune itself
  function automatic real frequency_now();
    return frequency(filter.tune);
  endfunction

  // Cycles over the next h seconds on the filter's exact trajectory (filter.look_ahead), and
  // tune then. Within one segment of the table the integral is exact, otherwise Simpson's
  // rule on four pieces.
  task automatic cycles_after(input real h, output real count, output real tune_end);
    real cp_end, tune_v, area, slope;
    real piece [5];
    int k0, k1;
    filter.look_ahead(h, cp_end, tune_end, area);
    k0 = segment(filter.tune);
    k1 = segment(tune_end);
    if (k0 == k1) begin
      slope = piece_slope(b_q, k0);
      count = piece_intercept(b_q, k0) * h + slope * area;
    end else begin
      for (int s = 0; s < 5; s++) begin
        filter.look_ahead(h * s / 4.0, cp_end, tune_v, area);
        piece[s] = frequency(tune_v);
      end
      count = h / 12.0 * (piece[0] + 4 * piece[1] + 2 * piece[2] + 4 * piece[3] + piece[4]);
    end
  endtask

  task automatic count_cycles(input real count);
    cycles += count;
  endtask

endmodule
