* tot.sp    Discriminator pulse width against charge in each range

.param lg=0 b0=0 b1=0 b2=0 b3=0 vthv=0.68

* supply
Vsup   vdd_s 0 {vdd}
Rsup   vdd_s vdd 0.5

* channel and one hit at 200 ns, its charge set by q
.include benches/include/channel.sp
Vq     q 0 dc 100
Xhit   in q 0 hit t0=200n

.control
save v(out) v(disc_out) v(vdd) v(vbl)
set hit_time = 200n
set pz_stop = 1100n
set thr = 0.01
source benches/include/threshold.ngs
set width_from = 100n
set width_to = 2500n

foreach lgv 0 1
  let lg_level = $lgv * $supply
  alter vlg dc = $&lg_level
  if $lgv = 0
    set range = high
  else
    set range = low
  end

  * trim on 100 fC, as the pulse bench does
  alter vq dc = 100
  source benches/include/pz_search.ngs
  echo code_$range = $pz_code

  foreach charge 30 50 100 200 500 1000
    alter vq dc = $charge
    tran 1n 2500n 0 1n
    source benches/include/width.ngs
    let tot_ns = $width * 1e9
    echo tot_{$range}_{$charge} = $&tot_ns
    echo pulses_{$range}_{$charge} = $width_pulses
  end
end
.endc

.end
