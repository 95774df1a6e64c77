* linearity.sp    Transistor peaks from 10 to 400 fC in each range

.param lg=0 b0=0 b1=0 b2=0 b3=0 vthv=0.68

* supply
Vsup   vdd_s 0 {vdd}
Rsup   vdd_s vdd 0.5

* channel and one hit at 200 ns, trimmed on 100 fC
.include benches/include/channel.sp
Vq     q 0 dc 100
Xhit   in q 0 hit t0=200n

.control
save v(out) v(disc_out) v(vdd) v(vbl)
set hit_time = 200n
set pz_stop = 1100n
set thr = 0.02
source benches/include/threshold.ngs

foreach lgv 0 1
  let lg_level = $lgv * $supply
  alter vlg dc = $&lg_level
  if $lgv = 0
    set range = high
    set label = peak_high_
  else
    set range = low
    set label = peak_low_
  end
  alter vq dc = 100
  source benches/include/pz_search.ngs
  echo code_$range = $pz_code
  foreach q 10 20 50 100 150 200 300 400
    alter vq dc = $q
    tran 0.2n 1100n 0 0.2n
    source benches/include/hit.ngs
    let peak_mv = $hit_amp * 1000
    echo $label$q = $&peak_mv
  end
end
.endc

.end
