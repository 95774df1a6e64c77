* pulse.sp    Gain, baseline and hits for a 100 fC hit in each range

.param lg=0 b0=0 b1=0 b2=0 b3=0 vthv=0.68

* supply
Vsup   vdd_s 0 {vdd}
Rsup   vdd_s vdd 0.5

* channel and one 100 fC hit at 200 ns
.include benches/include/channel.sp
Vq     q 0 dc 100
Xhit   in q 0 hit t0=200n

.control
save v(out) v(disc_out) v(vdd) v(vdd_s) v(vbl)
set hit_time = 200n
set pz_stop = 1100n
set thr = 0.02
source benches/include/threshold.ngs

foreach lgv 0 1
  let lg_level = $lgv * $supply
  alter vlg dc = $&lg_level
  if $lgv = 0
    set range = high
  else
    set range = low
  end
  source benches/include/pz_search.ngs
  tran 1n 1100n 0 1n
  source benches/include/hit.ngs
  set edge_from = 100n
  set edge_to = 1100n
  source benches/include/edges.ngs

  let gain = $hit_amp / 100e-15 * 1e-9
  let baseline = abs($hit_late) * 1000
  echo code_$range = $pz_code
  echo gain_$range = $&gain
  echo baseline_$range = $&baseline
  echo hits = $pulses
end

* supply power at rest, ahead of the last hit, printed at every corner
meas tran rest_source avg v(vdd_s) from=100n to=195n
meas tran rest_supply avg v(vdd) from=100n to=195n
let power_rest = (rest_source - rest_supply) / 0.5 * rest_supply * 1000
echo power_rest = $&power_rest
.endc

.end
