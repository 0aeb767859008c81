`timescale 1ns / 1fs

// Multi-modulus divider. N = 16 + p is taken at each rising edge of div and counted from
// there, so a modulus that the modulator launches on a falling edge takes effect one count
// later, as in the transistor divider. div is high for the first 8 cycles (a square wave at
// N = 16). Each edge is placed where the oscillator's accumulated phase crosses the count,
// by Newton on the exact phase that pll_vco.cycles_after() gives. The residue DAC's window
// dwin opens a whole number of oscillator periods after div rises.

module pll_mmd (
    input  real        cycles,       // stands for inp and inn (see pll_vco); the phase here grows by
                                     // the same count at every step (count_cycles)
    input  logic [3:0] p,            // p3 to p0
    input  logic       ibias,        // the bias's idiv, which flows while en is high
    output logic       div,
    output logic       dwin,
    input  logic       no_residue,   // model only: r = 0, whose window carries no charge, so it is
                                     // skipped to save events
    input  real        vdd           // unused, the divider is timed by the oscillator alone
);

  localparam real HIGH_CYCLES = 8.0;

  // Parameters, written by pll_analog from its parameter file
  real dwin_delay, dwin_periods;   // oscillator periods from div rising to the window, and its width
  real divider_max;                // highest input frequency the divider must follow (Hz)

  real  phase;   // oscillator cycles since the last wrap
  int   modulus;
  logic ibias_q;
  int   failures = 0;

  task automatic check_parameters();
    assert (dwin_delay >= 0 && dwin_periods >= 1 && dwin_delay + dwin_periods < 16)
      else $fatal(1, "pll_mmd: dwin of %g after %g periods out of range", dwin_periods, dwin_delay);
  endtask

  // A run that starts in lock places its first edge first_edge seconds from now
  task automatic start(input logic given, input real first_edge);
    ibias_q = ibias;
    modulus = 16 + (((^p) === 1'bx) ? 0 : int'(p));
    phase = 0.0;
    if (given) phase = modulus - first_edge * vco.frequency_now();
    div = 1'b0;
    dwin = 1'b0;
  endtask

  task automatic count_cycles(input real count);
    phase += count;
  endtask

  always @(ibias) begin
    if (pll_analog.ready && ibias !== 1'bx) begin
      pll_analog.advance();
      if (ibias && !ibias_q) begin
        phase = 0.0;
        modulus = 16 + (((^p) === 1'bx) ? 0 : int'(p));
      end
      if (!ibias && ibias_q) begin
        div = 1'b0;
        phase = 0.0;
      end
      ibias_q = ibias;
      -> pll_analog.replan;
    end
  end

  // Edges. After each advance the next wrap or fall is planned from the present state, and
  // planned again whenever an input of the loop changes (pll_analog.replan).
  always begin : edges
    real now, wait_time, f, target, h, count, tune_end, correction;
    wait (pll_analog.ready);
    forever begin
      pll_analog.advance();
      now = pll_analog.last_time;
      wait_time = pll_analog.max_step;
      if (vco.running(now)) begin
        if (phase >= modulus - 1e-7) begin
          phase -= modulus;
          if (((^p) === 1'bx)) begin
            failures++;
            $error("pll_mmd: divider takes an unknown p at %0t", $realtime);
          end else begin
            modulus = 16 + int'(p);
          end
          div = 1'b1;
        end else if (div && phase >= HIGH_CYCLES - 1e-7) begin
          div = 1'b0;
        end

        // Newton on the exact phase, from the present frequency
        target = div ? HIGH_CYCLES : modulus;
        f = vco.frequency_now();
        h = (target - phase) / f;
        for (int n = 0; n < 4 && h > 0 && h < 4 * pll_analog.max_step; n++) begin
          vco.cycles_after(h, count, tune_end);
          correction = (phase + count - target) / vco.frequency(tune_end);
          h -= correction;
          if (correction < 1e-16 && correction > -1e-16) break;
        end
        if (h < wait_time) wait_time = h;
      end else if (now < vco.running_since && vco.running_since - now < wait_time) begin
        wait_time = vco.running_since - now;
      end
      if (wait_time < 1e-15) wait_time = 1e-15;
      fork : waiting
        #(wait_time * 1e9);
        @(pll_analog.replan);
      join_any
      disable fork;
    end
  end

  // Residue DAC window, whole oscillator periods after div rises
  always @(posedge div) begin : residue_window
    real period;
    if (no_residue) disable residue_window;
    period = 1.0 / vco.frequency_now();
    #(dwin_delay * period * 1e9);
    pll_analog.advance();
    dwin = 1'b1;
    -> pll_analog.replan;
    #(dwin_periods * period * 1e9);
    pll_analog.advance();
    dwin = 1'b0;
    -> pll_analog.replan;
  end

  // The oscillator against the divider's range, after every advance
  task automatic check_input(input real now);
    if (vco.running(now) && vco.frequency_now() > divider_max) begin
      failures++;
      $error("pll_mmd: oscillator at %g Hz above the divider's %g Hz at %0t", vco.frequency_now(), divider_max,
             $realtime);
    end
  endtask

endmodule
