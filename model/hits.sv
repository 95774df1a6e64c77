// -----------------------------------------------------------------------------
// hits.sv    Hit-list driver of the channel model
// -----------------------------------------------------------------------------
// +params=FILE  model parameters
// +hits=FILE    lines of: time (ns), charge (fC), low_gain, pole-zero code
// +out=FILE     one line per hit and per disc_out edge
// +threshold=V  vth below the model's vbl, 20 mV if not given
// +wave=FILE    out and disc_out every ns, if given

`timescale 1ns / 1ps

module hits;

  localparam int MAX_HITS = 20000;

  logic       hit      = 1'b0;
  real        charge   = 0.0;
  logic       low_gain = 1'b0;
  logic [3:0] pz       = 4'd0;
  real        vth      = 0.0;
  real        out;
  logic       disc_out;

  straw_fe_model u_model (
    .hit      (hit),
    .charge   (charge),
    .low_gain (low_gain),
    .pz       (pz),
    .vth      (vth),
    .out      (out),
    .disc_out (disc_out)
  );

  // ---------------------------------------------------------------------------
  // Hit list
  // ---------------------------------------------------------------------------

  real   hit_time   [MAX_HITS];
  real   hit_charge [MAX_HITS];
  int    hit_low    [MAX_HITS];
  int    hit_code   [MAX_HITS];
  int    count;
  string hits_name, out_name, wave_name, line;
  real   threshold;
  int    fd_hits, fd_out, fd_wave;

  initial begin
    if (!$value$plusargs("hits=%s", hits_name)) $fatal(1, "hits: no hit list (+hits=FILE)");
    if (!$value$plusargs("out=%s", out_name)) $fatal(1, "hits: no output file (+out=FILE)");
    if (!$value$plusargs("threshold=%f", threshold)) threshold = 0.020;

    fd_hits = $fopen(hits_name, "r");
    if (fd_hits == 0) $fatal(1, "hits: cannot open %s", hits_name);
    count = 0;
    while ($fgets(line, fd_hits) > 0) begin
      if (line.len() == 0 || line.substr(0, 0) == "#" || line.substr(0, 0) == "\n") continue;
      if (count == MAX_HITS) $fatal(1, "hits: more than %0d hits in %s", MAX_HITS, hits_name);
      if ($sscanf(line, "%f %f %d %d", hit_time[count], hit_charge[count],
                  hit_low[count], hit_code[count]) != 4)
        $fatal(1, "hits: unreadable line in %s: %s", hits_name, line);
      if (count > 0 && hit_time[count] <= hit_time[count - 1])
        $fatal(1, "hits: times in %s must rise", hits_name);
      if (hit_code[count] < 0 || hit_code[count] > 15 || hit_low[count] < 0 || hit_low[count] > 1)
        $fatal(1, "hits: pin value out of range in %s: %s", hits_name, line);
      count++;
    end
    $fclose(fd_hits);
    if (count == 0) $fatal(1, "hits: no hit in %s", hits_name);

    fd_out = $fopen(out_name, "w");
    if (fd_out == 0) $fatal(1, "hits: cannot write %s", out_name);
    fd_wave = 0;
    if ($value$plusargs("wave=%s", wave_name)) begin
      fd_wave = $fopen(wave_name, "w");
      if (fd_wave == 0) $fatal(1, "hits: cannot write %s", wave_name);
    end
  end

  // ---------------------------------------------------------------------------
  // Peak of each hit, up to 400 ns or the next hit
  // ---------------------------------------------------------------------------

  int  current = -1;
  real lowest;
  real window_end;

  task automatic close_hit();
    if (current >= 0)
      $fdisplay(fd_out, "hit %0d %.4f %.6g %0d %0d %.9g", current, hit_time[current],
                hit_charge[current], hit_low[current], hit_code[current],
                u_model.baseline - lowest);
  endtask

  // samples sit half a tick after the model's updates
  initial begin
    wait (u_model.loaded);
    #(u_model.step * 1e9);
    forever begin
      if (current >= 0 && $realtime <= window_end && out < lowest) lowest = out;
      #(u_model.step * 1e9);
    end
  end

  always @(posedge disc_out) $fdisplay(fd_out, "rise %.4f", $realtime);
  always @(negedge disc_out) $fdisplay(fd_out, "fall %.4f", $realtime);

  initial begin
    wait (u_model.loaded);
    if (fd_wave != 0)
      forever begin
        $fdisplay(fd_wave, "%.1f %.9g %0d", $realtime, out, disc_out);
        #1;
      end
  end

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  initial begin
    wait (u_model.loaded);
    vth = u_model.vbl - threshold;
    for (int k = 0; k < count; k++) begin
      if (hit_time[k] > $realtime) #(hit_time[k] - $realtime);
      low_gain = hit_low[k][0];
      pz       = hit_code[k][3:0];
      close_hit();
      current    = k;
      lowest     = u_model.baseline;
      window_end = hit_time[k] + 400.0;
      if (k + 1 < count && hit_time[k + 1] < window_end) window_end = hit_time[k + 1];
      charge = hit_charge[k] * 1e-15;
      hit    = 1'b1;
      #0.001 hit = 1'b0;
    end
    #2000;
    close_hit();
    $fclose(fd_out);
    if (fd_wave != 0) $fclose(fd_wave);
    $finish;
  end

endmodule
