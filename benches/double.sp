* double.sp    Two 100 fC hits 1 us apart in each range, 20 mV threshold

.param lg=0 b0=0 b1=0 b2=0 b3=0 vthv=0.68

* supply
Vsup   vdd_s 0 {vdd}
Rsup   vdd_s vdd 0.5

* channel and two hits, the second armed after the trim
.include benches/include/channel.sp
Vq1    q1 0 dc 100
Vq2    q2 0 dc 0
Xhit1  in q1 0 hit t0=200n
Xhit2  in q2 0 hit t0=1.2u

.control
save v(out) v(disc_out) v(vdd) v(vbl)
set hit_time = 200n
set pz_stop = 1100n
set thr = 0.02
source benches/include/threshold.ngs

foreach lgv 0 1
  let lg_level = $lgv * $supply
  alter vlg dc = $&lg_level
  alter vq2 dc = 0
  source benches/include/pz_search.ngs

  alter vq2 dc = 100
  tran 1n 2.2u 0 1n

  * two pulses in all, one of them before the second hit
  set edge_from = 100n
  set edge_to = 2.2u
  source benches/include/edges.ngs
  set total = $pulses
  set edge_to = 1.1u
  source benches/include/edges.ngs
  let resolved = 0
  if $total = 2
    if $pulses = 1
      let resolved = 1
    end
  end
  echo resolved = $&resolved
end
.endc

.end
