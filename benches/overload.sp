* overload.sp    Large hits and a 100 fC probe 1 us later, 20 mV threshold

.param lg=0 b0=0 b1=0 b2=0 b3=0 vthv=0.68

* supply
Vsup   vdd_s 0 {vdd}
Rsup   vdd_s vdd 0.5

* channel, the large hit at 200 ns and the probe 1 us later
.include benches/include/channel.sp
Vq1    q1 0 dc 100
Vq2    q2 0 dc 0
Xhit1  in q1 0 hit t0=200n
Xhit2  in q2 0 hit t0=1.2u

.control
save v(out) v(disc_out) v(vdd) v(vbl) v(xdut.pre) v(xdut.pzo)
set thr = 0.02
source benches/include/threshold.ngs
* Vectors made by let belong to the plot of the last transient, so totals
* kept across transients are variables.
set miscounted = 0
set worst_1 = 0
set worst_3 = 0
set worst_10 = 0

foreach lgv 0 1
  let lg_level = $lgv * $supply
  alter vlg dc = $&lg_level
  if $lgv = 0
    set range = high
  else
    set range = low
  end

  * trim on the first hit alone
  alter vq1 dc = 100
  alter vq2 dc = 0
  set hit_time = 200n
  set pz_stop = 1100n
  source benches/include/pz_search.ngs
  echo code_$range = $pz_code

  * lone probe
  alter vq1 dc = 0
  alter vq2 dc = 100
  tran 1n 2.2u 0 1n
  set hit_time = 1.2u
  source benches/include/hit.ngs
  set lone_amp = $hit_amp
  set edge_from = 100n
  set edge_to = 2.2u
  source benches/include/edges.ngs
  echo pulses_{$range}_lone = $pulses
  if $pulses <> 1
    let total = $miscounted + 1
    set miscounted = $&total
  end

  foreach q_pc 1 3 10
    let charge = $q_pc * 1000
    alter vq1 dc = $&charge
    alter vq2 dc = 100
    tran 1n 2.2u 0 1n

    * rest level ahead of the large hit
    let tw_sig = v(out)
    set win_from = 100n
    set win_to = 198n
    source benches/include/twmean.ngs
    let rest = $tw_mean

    * The probe is read from the rest level, not from the level just ahead of
    * it, so that a slow recovery counts against it as it would at the
    * discriminator.
    set hit_time = 1.2u
    source benches/include/hit.ngs
    let probe_amp = rest - ($hit_base - $hit_amp)
    let deviation = (probe_amp / $lone_amp - 1) * 100
    let offset = ($hit_base - rest) * 1000
    echo probe_{$range}_{$q_pc}pc = $&deviation
    echo offset_{$range}_{$q_pc}pc = $&offset
    let worst = abs(deviation)
    if $q_pc = 1
      let worst = max(worst, $worst_1)
      set worst_1 = $&worst
    end
    if $q_pc = 3
      let worst = max(worst, $worst_3)
      set worst_3 = $&worst
    end
    if $q_pc = 10
      let worst = max(worst, $worst_10)
      set worst_10 = $&worst
    end

    * pulses of the large hit, of the probe, and one still high at the probe
    set edge_from = 100n
    set edge_to = 1.2u
    source benches/include/edges.ngs
    set large = $pulses
    set edge_to = 2.2u
    source benches/include/edges.ngs
    let probe_pulses = $pulses - $large
    meas tran disc_at_probe find v(disc_out) at=1.2u
    meas tran supply_at_probe find v(vdd) at=1.2u
    let busy = disc_at_probe gt 0.5 * supply_at_probe
    echo pulses_{$range}_{$q_pc}pc = $large
    echo probe_pulses_{$range}_{$q_pc}pc = $&probe_pulses
    echo busy_{$range}_{$q_pc}pc = $&busy
    let total = $miscounted + busy + ($large ne 1) + (probe_pulses ne 1)
    set miscounted = $&total

    * largest swing of pre and pzo and the peak of out
    meas tran pre_max max v(xdut.pre) from=200n to=1.2u
    meas tran pzo_max max v(xdut.pzo) from=200n to=1.2u
    meas tran out_min min v(out) from=200n to=1.2u
    meas tran out_max max v(out) from=200n to=1.2u
  end
end

* worst of both ranges
echo miscounted = $miscounted
echo probe_1pc = $worst_1
echo probe_3pc = $worst_3
echo probe_10pc = $worst_10
.endc

.end
