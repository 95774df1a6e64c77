// -----------------------------------------------------------------------------
// straw_fe_model.sv    Real-number model of the straw_fe channel
// -----------------------------------------------------------------------------
// Each block is one time step behind the block ahead of it (non-blocking
// updates on a common tick). A few steps of 0.1 ns are far below every time
// constant of the chain, so the lag is left in rather than ordered away.

`timescale 1ns / 1ps

module straw_fe_model #(
  parameter string PARAMS = ""
) (
  input  logic       hit,
  input  real        charge,
  input  logic       low_gain,
  input  logic [3:0] pz,
  input  real        vth,
  output real        out,
  output logic       disc_out
);

  // ---------------------------------------------------------------------------
  // Parameters, read from the file
  // ---------------------------------------------------------------------------

  real step, td, t_rise;
  real r1_high, a1_high, a2_high;
  real r1_low,  a1_low,  a2_low;
  real rpz [16];
  real cpz;
  real r2 [16];
  real r2_ref, t2, b1, b2, b1_exponent, b2_exponent;
  real baseline, vbl;
  real cmp_offset, cmp_hysteresis, cmp_delay;

  string file_name;
  int    fd;
  logic  seen [53];
  logic  loaded = 1'b0;
  string line, name;
  real   value;
  int    index;

  // returns the parameter's number, 0 to 52, or -1 for an unknown name
  function automatic int set_param(input string key, input real v);
    int k;
    if      (key == "step"          ) begin step           = v; return  0; end
    else if (key == "td"            ) begin td             = v; return  1; end
    else if (key == "t_rise"        ) begin t_rise         = v; return  2; end
    else if (key == "r1_high"       ) begin r1_high        = v; return  3; end
    else if (key == "a1_high"       ) begin a1_high        = v; return  4; end
    else if (key == "a2_high"       ) begin a2_high        = v; return  5; end
    else if (key == "r1_low"        ) begin r1_low         = v; return  6; end
    else if (key == "a1_low"        ) begin a1_low         = v; return  7; end
    else if (key == "a2_low"        ) begin a2_low         = v; return  8; end
    else if (key == "cpz"           ) begin cpz            = v; return  9; end
    else if (key == "t2"            ) begin t2             = v; return 10; end
    else if (key == "b1"            ) begin b1             = v; return 11; end
    else if (key == "b2"            ) begin b2             = v; return 12; end
    else if (key == "baseline"      ) begin baseline       = v; return 13; end
    else if (key == "vbl"           ) begin vbl            = v; return 14; end
    else if (key == "cmp_offset"    ) begin cmp_offset     = v; return 15; end
    else if (key == "cmp_hysteresis") begin cmp_hysteresis = v; return 16; end
    else if (key == "cmp_delay"     ) begin cmp_delay      = v; return 17; end
    else if ($sscanf(key, "rpz_%d", k) == 1 && k >= 0 && k < 16 && key == $sformatf("rpz_%0d", k)) begin
      rpz[k] = v;
      return 18 + k;
    end
    else if ($sscanf(key, "r2_%d", k) == 1 && k >= 0 && k < 16 && key == $sformatf("r2_%0d", k)) begin
      r2[k] = v;
      return 34 + k;
    end
    else if (key == "r2_ref"        ) begin r2_ref         = v; return 50; end
    else if (key == "b1_exponent"   ) begin b1_exponent    = v; return 51; end
    else if (key == "b2_exponent"   ) begin b2_exponent    = v; return 52; end
    return -1;
  endfunction

  // TIA2's loop, fitted at R2 = r2_ref, follows a power of R2(code). Its
  // shaping pole t2 lies above the fitted band and is kept as fitted.
  function automatic real tia2_b1(input int code);
    return b1 * (r2[code] / r2_ref) ** b1_exponent;
  endfunction

  function automatic real tia2_b2(input int code);
    return b2 * (r2[code] / r2_ref) ** b2_exponent;
  endfunction

  initial begin
    for (int k = 0; k < 53; k++) seen[k] = 1'b0;
    file_name = PARAMS;
    if (file_name == "" && !$value$plusargs("params=%s", file_name))
      $fatal(1, "straw_fe_model: no parameter file (+params=FILE)");
    fd = $fopen(file_name, "r");
    if (fd == 0) $fatal(1, "straw_fe_model: cannot open %s", file_name);

    while ($fgets(line, fd) > 0) begin
      if (line.len() == 0 || line.substr(0, 0) == "#" || line.substr(0, 0) == "\n") continue;
      if ($sscanf(line, "%s %f", name, value) != 2)
        $fatal(1, "straw_fe_model: unreadable line in %s: %s", file_name, line);
      index = set_param(name, value);
      if (index < 0) $fatal(1, "straw_fe_model: unknown parameter %s in %s", name, file_name);
      if (seen[index]) $fatal(1, "straw_fe_model: %s given twice in %s", name, file_name);
      seen[index] = 1'b1;
    end
    $fclose(fd);

    for (int k = 0; k < 53; k++)
      if (!seen[k]) $fatal(1, "straw_fe_model: parameter %0d of 53 missing in %s", k, file_name);

    // only the comparator's offset may be negative
    if (step <= 0 || td <= 0 || t_rise < 0 || r1_high <= 0 || a1_high < 0 || a2_high < 0 ||
        r1_low <= 0 || a1_low < 0 || a2_low < 0 || cpz <= 0 || r2_ref <= 0 || t2 <= 0 ||
        b1 < 0 || b2 < 0 || baseline < 0 || vbl < 0 || cmp_hysteresis < 0 || cmp_delay <= 0)
      $fatal(1, "straw_fe_model: parameter out of range in %s", file_name);
    for (int k = 0; k < 16; k++)
      if (rpz[k] <= 0 || r2[k] <= 0 || tia2_b1(k) < 0 || tia2_b2(k) < 0)
        $fatal(1, "straw_fe_model: rpz, r2 or TIA2's loop out of range at code %0d in %s",
               k, file_name);
    loaded = 1'b1;
  end

  // ---------------------------------------------------------------------------
  // Common tick
  // ---------------------------------------------------------------------------

  logic tick = 1'b0;
  real  now  = 0.0;

  // $realtime goes through a variable, because Verilator 5.046 folds
  // $realtime * 1e-9 in one expression to zero
  function automatic real seconds();
    real t_ns;
    t_ns = $realtime;
    return t_ns * 1e-9;
  endfunction

  initial begin
    wait (loaded);
    forever begin
      #(step * 0.5e9);
      now  = seconds();
      tick = 1'b1;
      #(step * 0.5e9) tick = 1'b0;
    end
  end

  // bilinear transform of 1 / (1 + a1 s + a2 s^2), coefficients c0, c1, c2
  // The first-order and unity cases are taken apart, because their common
  // factor (1 + 1/z) would leave an undamped mode at half the tick rate.
  function automatic real biquad(input real x0, input real x1, input real x2,
                                 input real y1, input real y2,
                                 input real a1, input real a2, input real dt);
    real k, c0, c1, c2;
    k = 2.0 / dt;
    if (a2 == 0.0 && a1 == 0.0) return x0;
    if (a2 == 0.0) return ((a1 * k - 1.0) * y1 + x0 + x1) / (a1 * k + 1.0);
    c0 = 1.0 + a1 * k + a2 * k * k;
    c1 = 2.0 - 2.0 * a2 * k * k;
    c2 = 1.0 - a1 * k + a2 * k * k;
    return (x0 + 2.0 * x1 + x2 - c1 * y1 - c2 * y2) / c0;
  endfunction

  // ---------------------------------------------------------------------------
  // Detector pole: i rises linearly for t_rise, then td di/dt = -i
  // ---------------------------------------------------------------------------

  localparam int RISING = 16;

  real i_det, i_tail;
  real rise_start [RISING];
  real rise_peak  [RISING];
  int  rising;

  initial begin
    i_det  = 0.0;
    i_tail = 0.0;
    rising = 0;
  end

  // the anode charge Q leaves `in` as Q / (t_rise / 2 + td) at the knee
  always @(posedge hit) begin
    if (rising == RISING) $fatal(1, "straw_fe_model: more than %0d hits inside one rise", RISING);
    rise_start[rising] = seconds();
    rise_peak[rising]  = charge / (t_rise / 2.0 + td);
    rising++;
  end

  always @(posedge tick) begin
    real i_rise, age;
    int  kept;
    i_tail = i_tail * $exp(-step / td);
    i_rise = 0.0;
    kept   = 0;
    for (int k = 0; k < rising; k++) begin
      age = now - rise_start[k];
      if (age >= t_rise) begin
        i_tail = i_tail + rise_peak[k] * $exp(-(age - t_rise) / td);
      end else begin
        i_rise = i_rise + rise_peak[k] * age / t_rise;
        rise_start[kept] = rise_start[k];
        rise_peak[kept]  = rise_peak[k];
        kept++;
      end
    end
    rising = kept;
    i_det <= i_tail + i_rise;
  end

  // ---------------------------------------------------------------------------
  // TIA1: pre = r1 i / (1 + a1 s + a2 s^2), one section per range
  // ---------------------------------------------------------------------------

  real i_det_1, i_det_2, pre, pre_1;

  initial begin
    i_det_1 = 0.0; i_det_2 = 0.0;
    pre = 0.0; pre_1 = 0.0;
  end

  always @(posedge tick) begin
    real r1, a1, a2, x0;
    r1 = low_gain ? r1_low : r1_high;
    a1 = low_gain ? a1_low : a1_high;
    a2 = low_gain ? a2_low : a2_high;
    x0 = r1 * i_det;
    pre_1   <= pre;
    pre     <= biquad(x0, r1 * i_det_1, r1 * i_det_2, pre, pre_1, a1, a2, step);
    i_det_2 <= i_det_1;
    i_det_1 <= i_det;
  end

  // ---------------------------------------------------------------------------
  // Pole-zero pair: i_pz = pre / Rpz(code) + Cpz d(pre)/dt
  // ---------------------------------------------------------------------------

  real i_pz, pre_last;

  initial begin
    i_pz = 0.0;
    pre_last = 0.0;
  end

  always @(posedge tick) begin
    i_pz     <= pre / rpz[pz] + cpz * (pre - pre_last) / step;
    pre_last <= pre;
  end

  // ---------------------------------------------------------------------------
  // TIA2 shaping pole: t2 dv/dt + v = R2(code) i_pz
  // ---------------------------------------------------------------------------

  real shaped, i_pz_last;

  initial begin
    shaped = 0.0;
    i_pz_last = 0.0;
  end

  always @(posedge tick) begin
    real k;
    k = 2.0 / step;
    shaped    <= ((k * t2 - 1.0) * shaped + r2[pz] * (i_pz + i_pz_last)) / (k * t2 + 1.0);
    i_pz_last <= i_pz;
  end

  // ---------------------------------------------------------------------------
  // TIA2 loop: v2 = shaped / (1 + b1(code) s + b2(code) s^2), out = baseline - v2
  // ---------------------------------------------------------------------------

  real v2, v2_1, shaped_1, shaped_2;

  initial begin
    v2 = 0.0; v2_1 = 0.0;
    shaped_1 = 0.0; shaped_2 = 0.0;
  end

  always @(posedge tick) begin
    v2_1     <= v2;
    v2       <= biquad(shaped, shaped_1, shaped_2, v2, v2_1, tia2_b1(int'(pz)), tia2_b2(int'(pz)), step);
    shaped_2 <= shaped_1;
    shaped_1 <= shaped;
  end

  assign out = baseline - v2;

  // ---------------------------------------------------------------------------
  // Comparator: fires at vth - out > offset + h/2, releases below offset - h/2
  // ---------------------------------------------------------------------------

  logic decision;

  initial begin
    decision = 1'b0;
    disc_out = 1'b0;
  end

  always @(posedge tick) begin
    if (!decision && vth - out > cmp_offset + cmp_hysteresis / 2.0)
      decision = 1'b1;
    else if (decision && vth - out < cmp_offset - cmp_hysteresis / 2.0)
      decision = 1'b0;
  end

  always @(decision) disc_out <= #(cmp_delay * 1e9) decision;

endmodule
