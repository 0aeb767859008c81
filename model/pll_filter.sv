`timescale 1ns / 1fs

// Third-order loop filter with its hold switch and window comparators: C2 at cp, R1 in
// series with C1, R3 into the oscillator's tune port. With x = (cp, cz, tune) and the pump's
// current I into cp, dx/dt = A x + b I, which is solved exactly between events in the
// filter's modes.
//
// The oscillator and the divider need tune between events, not only at them, so they call
// look_ahead() here, which runs the same exact solution from the present state without
// moving it. pll_analog moves the state with run().

module pll_filter (
    output real  cp,
    output real  tune,
    input  logic hold,
    input  real  vset,
    input  real  vwlo,
    input  real  vwhi,
    output logic low,
    output logic high,
    input  real  vdd
);

  // Parameters, written by pll_analog from its parameter file
  real r1, c1, c2, r3;

  real  cz;   // C1's voltage
  logic hold_q;
  real  vset_q;
  int   failures = 0;

  task automatic check_parameters();
    assert (r1 > 0 && c1 > 0 && c2 > 0 && r3 > 0) else $fatal(1, "pll_filter: filter values must be positive");
  endtask

  task automatic start(input logic given, input real cp_start, input real cz_start, input real tune_start);
    hold_q = hold;
    vset_q = vset;
    cp = given ? cp_start : vset;
    cz = given ? cz_start : cp;
    tune = given ? tune_start : cp;
    low = 1'b0;
    high = 1'b0;
  endtask

  always @(hold or vset) begin
    if (pll_analog.ready && hold !== 1'bx) begin
      pll_analog.advance();
      hold_q = hold;
      vset_q = vset;
      -> pll_analog.replan;
    end
  end

  // Modes. A has one zero eigenvalue (no DC path to ground) and two real negative ones. C3
  // is the tune port of the oscillator's present band (pll_vco.load()), and the modes are
  // found again when it has changed, at the next step.
  real lambda [3];
  real vectors [3][3];
  real inverse [3][3];
  real beta [3];
  real modes_farads = -1.0;

  task automatic find_modes();
    real a [3][3];
    real trace_a, minors, root, det;
    real c3;
    c3 = vco.load();
    a[0][0] = -(1.0 / r1 + 1.0 / r3) / c2; a[0][1] = 1.0 / (r1 * c2); a[0][2] = 1.0 / (r3 * c2);
    a[1][0] = 1.0 / (r1 * c1);             a[1][1] = -1.0 / (r1 * c1); a[1][2] = 0.0;
    a[2][0] = 1.0 / (r3 * c3);             a[2][1] = 0.0;             a[2][2] = -1.0 / (r3 * c3);
    trace_a = a[0][0] + a[1][1] + a[2][2];
    minors = a[0][0] * a[1][1] - a[0][1] * a[1][0] + a[0][0] * a[2][2] - a[0][2] * a[2][0] + a[1][1] * a[2][2];
    root = trace_a * trace_a - 4.0 * minors;
    assert (root > 0) else $fatal(1, "pll_filter: filter modes are not real");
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
    modes_farads = c3;
  endtask

  task automatic refresh_modes();
    if (modes_farads != vco.load()) find_modes();
  endtask

  // State after h seconds from (cp, cz, tune) with current I, and the integral of tune
  task automatic propagate(input real h, input real current, inout real cp_v, inout real cz_v, inout real tune_v,
                           output real tune_area);
    real z [3];
    real decay, gain, area;
    real tau, held;
    if (hold_q) begin
      held = vset_q;
      tau = r3 * vco.load();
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

  // cp and tune h seconds ahead, and the integral of tune, with the pump's present current
  // held; the state itself does not move
  task automatic look_ahead(input real h, output real cp_end, output real tune_end, output real tune_area);
    real cz_end;
    cp_end = cp;
    cz_end = cz;
    tune_end = tune;
    propagate(h, pump.current(cp), cp_end, cz_end, tune_end, tune_area);
  endtask

  task automatic run(input real h);
    real current, area;
    current = pump.current(cp);
    propagate(h, current, cp, cz, tune, area);
  endtask

  // Comparators and the state's range, after every advance
  task automatic compare();
    low = tune < vwlo;
    high = tune > vwhi;
    if (tune < -0.05 || tune > vdd + 0.05 || cp < -0.05 || cp > vdd + 0.05) begin
      failures++;
      $error("pll_filter: tune %g V, cp %g V outside the supply at %0t", tune, cp, $realtime);
    end
  endtask

endmodule
