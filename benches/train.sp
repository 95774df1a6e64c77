* train.sp    Ten hits at 1 MHz in each range, 10 mV threshold

.param lg=0 b0=0 b1=0 b2=0 b3=0 vthv=0.68

* supply
Vsup   vdd_s 0 {vdd}
Rsup   vdd_s vdd 0.5

* channel and ten hits, 1 us apart from 200 ns; charges in fC set below
.include benches/include/channel.sp
Vq0    q0 0 dc 100
Vq1    q1 0 dc 0
Vq2    q2 0 dc 0
Vq3    q3 0 dc 0
Vq4    q4 0 dc 0
Vq5    q5 0 dc 0
Vq6    q6 0 dc 0
Vq7    q7 0 dc 0
Vq8    q8 0 dc 0
Vq9    q9 0 dc 0
Xhit0  in q0 0 hit t0=0.2u
Xhit1  in q1 0 hit t0=1.2u
Xhit2  in q2 0 hit t0=2.2u
Xhit3  in q3 0 hit t0=3.2u
Xhit4  in q4 0 hit t0=4.2u
Xhit5  in q5 0 hit t0=5.2u
Xhit6  in q6 0 hit t0=6.2u
Xhit7  in q7 0 hit t0=7.2u
Xhit8  in q8 0 hit t0=8.2u
Xhit9  in q9 0 hit t0=9.2u

.control
save v(out) v(disc_out) v(vdd) v(vbl)
set thr = 0.01
source benches/include/threshold.ngs

* Large and small hits alternate, so that each small hit follows a large one.
set charges_high = ( 40 150 60 130 45 110 80 100 50 140 )
set charges_low  = ( 70 250 100 220 80 180 130 160 90 240 )

foreach lgv 0 1
  let lg_level = $lgv * $supply
  alter vlg dc = $&lg_level

  * trim and single-hit amplitude, first hit alone at 100 fC
  alter vq0 dc = 100
  foreach source_index 1 2 3 4 5 6 7 8 9
    alter vq$source_index dc = 0
  end
  set hit_time = 200n
  set pz_stop = 1100n
  source benches/include/pz_search.ngs
  tran 1n 1100n 0 1n
  source benches/include/hit.ngs
  set amp100 = $hit_amp

  * the train
  if $lgv = 0
    set charges = ( $charges_high )
  else
    set charges = ( $charges_low )
  end
  set source_index = 0
  foreach q $charges
    alter vq$source_index dc = $q
    let next_index = $source_index + 1
    set source_index = $&next_index
  end
  tran 1n 10.1u 0 1n

  set tr_first = 200n
  set tr_period = 1u
  source benches/include/train_check.ngs
  if $lgv = 0
    echo code_high = $pz_code
  else
    echo code_low = $pz_code
  end
  echo errors = $errors
end
.endc

.end
