// -----------------------------------------------------------------------------
// tb_straw_fe.sv    Self-checking testbench of the channel model
// -----------------------------------------------------------------------------
// Needs a known-answer parameter file (+params=FILE): no rise time, a2 = 0
// in both ranges and b1 = b2 = 0. out less its baseline is then
//   A sum_k (1 - tz/tk) exp(-t/tk) / (tk prod_{j!=k} (1 - tj/tk))
// over the poles td, a1 and t2, with A = Q r1 R2 / Rpz and tz = Rpz Cpz,
// R2 and Rpz taken at the code.
// The testbench reads the file itself, so that a slip in the model's own
// reader shows as a wrong answer.

`timescale 1ns / 1ps

module tb_straw_fe;

  logic       hit      = 1'b0;
  real        charge   = 0.0;
  logic       low_gain = 1'b0;
  logic [3:0] pz       = 4'd7;
  real        vth      = 0.0;
  real        out;
  logic       disc_out;

  straw_fe_model u_dut (
    .hit      (hit),
    .charge   (charge),
    .low_gain (low_gain),
    .pz       (pz),
    .vth      (vth),
    .out      (out),
    .disc_out (disc_out)
  );

  int errors = 0;

  // ---------------------------------------------------------------------------
  // Parameters, read apart from the model
  // ---------------------------------------------------------------------------

  real p_td, p_t_rise, p_r1_high, p_a1_high, p_a2_high, p_r1_low, p_a1_low, p_a2_low;
  real p_cpz, p_t2, p_b1, p_b2, p_baseline, p_vbl;
  real p_r2_ref, p_b1_exponent, p_b2_exponent;
  real p_rpz [16];
  real p_r2 [16];
  int  found;

  task automatic read_params();
    string file_name, line, name;
    real   value;
    int    fd, index;
    if (!$value$plusargs("params=%s", file_name)) $fatal(1, "tb_straw_fe: no +params=FILE");
    fd = $fopen(file_name, "r");
    if (fd == 0) $fatal(1, "tb_straw_fe: cannot open %s", file_name);
    found = 0;
    while ($fgets(line, fd) > 0) begin
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      if ($sscanf(line, "%s %f", name, value) != 2) continue;
      found++;
      if      (name == "td")       p_td       = value;
      else if (name == "t_rise")   p_t_rise   = value;
      else if (name == "r1_high")  p_r1_high  = value;
      else if (name == "a1_high")  p_a1_high  = value;
      else if (name == "a2_high")  p_a2_high  = value;
      else if (name == "r1_low")   p_r1_low   = value;
      else if (name == "a1_low")   p_a1_low   = value;
      else if (name == "a2_low")   p_a2_low   = value;
      else if (name == "cpz")      p_cpz      = value;
      else if (name == "t2")       p_t2       = value;
      else if (name == "r2_ref")   p_r2_ref   = value;
      else if (name == "b1_exponent") p_b1_exponent = value;
      else if (name == "b2_exponent") p_b2_exponent = value;
      else if (name == "b1")       p_b1       = value;
      else if (name == "b2")       p_b2       = value;
      else if (name == "baseline") p_baseline = value;
      else if (name == "vbl")      p_vbl      = value;
      else if ($sscanf(name, "rpz_%d", index) == 1 && index >= 0 && index < 16) p_rpz[index] = value;
      else if ($sscanf(name, "r2_%d", index) == 1 && index >= 0 && index < 16) p_r2[index] = value;
      else found--;
    end
    $fclose(fd);
    if (found != 49) $fatal(1, "tb_straw_fe: %0d of the 49 values it needs in %s", found, file_name);
  endtask

  // ---------------------------------------------------------------------------
  // Known answer
  // ---------------------------------------------------------------------------

  function automatic real expected(input real q, input logic low, input int code, input real t);
    real tau [3];
    real a, tz, sum, den;
    if (t <= 0.0) return 0.0;
    tau[0] = p_td;
    tau[1] = low ? p_a1_low : p_a1_high;
    tau[2] = p_t2;
    a   = q * (low ? p_r1_low : p_r1_high) * p_r2[code] / p_rpz[code];
    tz  = p_rpz[code] * p_cpz;
    sum = 0.0;
    for (int k = 0; k < 3; k++) begin
      den = tau[k];
      for (int j = 0; j < 3; j++)
        if (j != k) den = den * (1.0 - tau[j] / tau[k]);
      sum = sum + (1.0 - tz / tau[k]) * $exp(-t / tau[k]) / den;
    end
    return a * sum;
  endfunction

  function automatic real expected_peak(input real q, input logic low, input int code);
    real best, v;
    best = 0.0;
    for (int n = 1; n < 40000; n++) begin
      v = expected(q, low, code, n * 0.01e-9);
      if (v > best) best = v;
    end
    return best;
  endfunction

  // ---------------------------------------------------------------------------
  // Monitors
  // ---------------------------------------------------------------------------

  real  peak;
  int   pulses;
  logic watching = 1'b0;

  // samples fall half a tick after the model's updates
  initial begin
    #0.05;
    forever begin
      #0.1;
      if ($isunknown(disc_out)) begin
        if (errors < 10) $display("FAIL at %0t: disc_out is %b", $realtime, disc_out);
        errors++;
      end
      if (out != out || out > 1e3 || out < -1e3) begin
        if (errors < 10) $display("FAIL at %0t: out is not a number (%g)", $realtime, out);
        errors++;
      end
      if (watching && p_baseline - out > peak) peak = p_baseline - out;
    end
  end

  always @(posedge disc_out) if (watching) pulses++;

  // ---------------------------------------------------------------------------
  // One hit: peak, tail 350 ns after the hit and disc_out pulses
  // ---------------------------------------------------------------------------

  task automatic one_hit(input real q, input logic low, input int code,
                         output real hit_peak, output real hit_tail, output int hit_pulses);
    real t0;
    low_gain = low;
    pz       = code[3:0];
    #200;
    peak     = 0.0;
    pulses   = 0;
    watching = 1'b1;
    charge   = q;
    t0       = $realtime;
    hit      = 1'b1;
    #1 hit   = 1'b0;
    #349;
    hit_tail = out - p_baseline;
    #1650;
    watching   = 1'b0;
    hit_peak   = peak;
    hit_pulses = pulses;
  endtask

  task automatic check(input string what, input real got, input real want, input real tolerance);
    if (got - want > tolerance || want - got > tolerance) begin
      $display("FAIL %s: %g, expected %g within %g", what, got, want, tolerance);
      errors++;
    end else begin
      $display("pass %s: %g, expected %g", what, got, want);
    end
  endtask

  task automatic check_pulses(input string what, input int got, input int want);
    if (got != want) begin
      $display("FAIL %s: %0d disc_out pulses, expected %0d", what, got, want);
      errors++;
    end else begin
      $display("pass %s: %0d disc_out pulses", what, got);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  real q100 = 100e-15;
  real p_high, p_low, p_again, want, t_0, t_7, t_15, t_none;
  real unused_peak;
  int  n_high, n_low, n_again, n_0, n_7, n_15, n_none;

  initial begin
    read_params();
    wait (u_dut.loaded);
    if (p_t_rise != 0.0 || p_a2_high != 0.0 || p_a2_low != 0.0 || p_b1 != 0.0 || p_b2 != 0.0 ||
        p_b1_exponent != 0.0 || p_b2_exponent != 0.0)
      $fatal(1, "tb_straw_fe: the known answers need t_rise = a2 = b1 = b2 = 0 at every code");
    vth = p_vbl - 0.020;

    // range pin changed between hits
    one_hit(q100, 1'b0, 7, p_high, t_7, n_high);
    one_hit(q100, 1'b1, 7, p_low, unused_peak, n_low);
    one_hit(q100, 1'b0, 7, p_again, unused_peak, n_again);

    want = expected_peak(q100, 1'b0, 7);
    check("peak, 100 fC, high range", p_high, want, 0.002 * want);
    check("peak, 100 fC, high range after the low range", p_again, want, 0.002 * want);
    want = expected_peak(q100, 1'b1, 7);
    check("peak, 100 fC, low range", p_low, want, 0.002 * want);
    check_pulses("high range", n_high, 1);
    check_pulses("low range", n_low, 1);
    check_pulses("high range again", n_again, 1);

    // the code moves the tail: Rpz Cpz short of td leaves out below the
    // baseline, beyond td lifts it above
    one_hit(q100, 1'b0, 0, unused_peak, t_0, n_0);
    one_hit(q100, 1'b0, 15, unused_peak, t_15, n_15);
    want = expected_peak(q100, 1'b0, 7);
    check("tail 350 ns after the hit, code 0", t_0, -expected(q100, 1'b0, 0, 350e-9), 0.003 * want);
    check("tail 350 ns after the hit, code 7", t_7, -expected(q100, 1'b0, 7, 350e-9), 0.003 * want);
    check("tail 350 ns after the hit, code 15", t_15, -expected(q100, 1'b0, 15, 350e-9), 0.003 * want);
    if (!(t_0 < -0.01 * want && t_0 < t_7 && t_7 < t_15 && t_15 > 0.01 * want)) begin
      $display("FAIL tail order: code 0 %g, code 7 %g, code 15 %g V", t_0, t_7, t_15);
      errors++;
    end else begin
      $display("pass tail order: code 0 %g, code 7 %g, code 15 %g V", t_0, t_7, t_15);
    end
    check_pulses("code 0", n_0, 1);
    check_pulses("code 15", n_15, 1);

    // no charge, no pulse
    one_hit(0.0, 1'b0, 7, unused_peak, t_none, n_none);
    check_pulses("no charge", n_none, 0);

    if (errors != 0) $fatal(1, "tb_straw_fe: %0d checks failed", errors);
    $display("tb_straw_fe: all checks passed");
    $finish;
  end

endmodule
