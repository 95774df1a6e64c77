* noise.sp    ENC and discriminator jitter, estimated from .noise

.param lg=0 b0=0 b1=0 b2=0 b3=0 vthv=0.68

* supply
Vsup   vdd_s 0 {vdd}
Rsup   vdd_s vdd 0.5

* channel and one 100 fC hit at 200 ns
.include benches/include/channel.sp
Vq     q 0 dc 100
Xhit   in q 0 hit t0=200n

.control
save v(out) v(disc_out) v(vdd) v(vbl) v(xdut.vthb) v(xdut.xdisc.first_p) v(xdut.xdisc.first_n)
set hit_time = 200n
set pz_stop = 1100n
set thr = 0.02
source benches/include/threshold.ngs
set vth_run = $thr_vth

foreach lgv 0 1
  let lg_level = $lgv * $supply
  alter vlg dc = $&lg_level
  alter vvth dc = $vth_run
  source benches/include/pz_search.ngs

  * gain and slope at the threshold crossing, 100 fC
  tran 0.5n 1100n 0 0.5n
  source benches/include/hit.ngs
  let gain_vc = $hit_amp / 100e-15
  set gain_vc = $&gain_vc
  let cr_sig = v(xdut.vthb) - v(out)
  set cr_from = $hit_time
  source benches/include/slope.ngs
  set slope_in = $slope

  * Jitter is taken behind the comparator's first stage, whose bandwidth
  * filters the slope as much as the noise.
  let cr_sig = v(xdut.xdisc.first_p) - v(xdut.xdisc.first_n)
  source benches/include/slope.ngs
  set slope_first = $slope

  * The noise runs sit at the trip point, vth at vbl, so that the first
  * stage of the discriminator has the operating point of the crossing.
  let vth_trip = $thr_vth + $thr
  alter vvth dc = $&vth_trip
  noise v(out) vvth dec 20 1k 1g
  let enc_fc = onoise_total / $gain_vc * 1e15
  set enc_fc = $&enc_fc
  * the datasheet's output noise curve, in the plot before the totals
  if $lgv = 0
    set noise_plot = $curplot
    setplot previous
    wrdata noise_out_high.txt onoise_spectrum
    setplot $noise_plot
  end
  noise v(xdut.xdisc.first_p, xdut.xdisc.first_n) vvth dec 20 1k 1g
  set first_noise = $&onoise_total

  * first-stage gain from a 10 kHz differential signal through thbuf
  alter vvth ac = 1
  ac lin 1 10k 10k
  let first_gain = abs(v(xdut.xdisc.first_p) - v(xdut.xdisc.first_n)) / abs(v(xdut.vthb) - v(out))
  alter vvth ac = 0

  let jitter = $first_noise / $slope_first * 1e12
  let noise_in = $first_noise / first_gain * 1000
  let slope_ratio = $slope_first / first_gain / $slope_in
  let slope_mv_ns = $slope_in * 1e-6
  if $lgv = 0
    echo code_high = $pz_code
    echo enc = $enc_fc
    echo jitter = $&jitter
    echo noise_in_high = $&noise_in
    echo slope_high = $&slope_mv_ns
    echo slope_ratio_high = $&slope_ratio
  else
    echo code_low = $pz_code
    echo enc_low = $enc_fc
    echo jitter_low = $&jitter
    echo noise_in_low = $&noise_in
    echo slope_low = $&slope_mv_ns
    echo slope_ratio_low = $&slope_ratio
  end
  echo first_gain = $&first_gain
end
.endc

.end
