* walk.sp    Time walk between 30 fC and 100 fC hits, high range, 10 mV threshold

.param lg=0 b0=0 b1=0 b2=0 b3=0 vthv=0.68

* supply
Vsup   vdd_s 0 {vdd}
Rsup   vdd_s vdd 0.5

* channel and one hit at 200 ns
.include benches/include/channel.sp
Vq     q 0 dc 100
Xhit   in q 0 hit t0=200n

.control
save v(out) v(disc_out) v(vdd) v(vbl)
set hit_time = 200n
set pz_stop = 1100n
set thr = 0.01
source benches/include/threshold.ngs
source benches/include/pz_search.ngs

* discriminator edge after each hit
foreach q 100 30
  alter vq dc = $q
  tran 0.1n 700n 0 0.1n
  meas tran vsupply avg v(vdd) from=100n to=190n
  let half = vsupply / 2
  meas tran t_edge when v(disc_out)=$&half rise=1
  let delay = (t_edge - 200n) * 1e9
  echo delay_$q = $&delay
  set delay_$q = $&delay
end
let walk = $delay_30 - $delay_100
echo code_high = $pz_code
echo walk = $&walk
.endc

.end
