* chain.sp    Transistor chain for the model fit: trim, hits, toggles and AC

.param lg=0 b0=0 b1=0 b2=0 b3=0 vthv=0.68

* supply
Vsup   vdd_s 0 {vdd}
Rsup   vdd_s vdd 0.5

* channel, one 100 fC hit at 200 ns, and AC currents drawn from `in` and
* from TIA2's summing node, one at a time
.include benches/include/channel.sp
Vq     q 0 dc 100
Xhit   in q 0 hit t0=200n
Iac    in 0 dc 0 ac 1
Iinj   xdut.pzo 0 dc 0 ac 0

.control
save v(out) v(disc_out) v(vdd) v(vbl) v(vth) v(xdut.pre)
set hit_time = 200n
set pz_stop = 1100n
set thr = 0.02
source benches/include/threshold.ngs
set vth_set = $thr_vth

* toggle points, vth ramped 30 mV up through out and back with no hit
alter vq dc = 0
let vth_start = v(out) - 0.015
alter vvth dc = $&vth_start
alter vramp pwl = [ 0 0 5u 0 65u 30m 125u 0 ]
tran 20n 125u 0 20n
source benches/include/toggle.ngs
echo cmp_offset = $offset
echo cmp_hysteresis = $hysteresis
let cmp_on = $offset + $hysteresis / 2
set cmp_on = $&cmp_on
alter vramp pwl = [ 0 0 1 0 ]
alter vvth dc = $vth_set
alter vq dc = 100

foreach lgv 0 1
  let lg_level = $lgv * $supply
  alter vlg dc = $&lg_level
  if $lgv = 0
    set range = high
    set tran_file = tran_high.txt
    set ac_file = ac_high.txt
  else
    set range = low
    set tran_file = tran_low.txt
    set ac_file = ac_low.txt
  end

  * trimmed hit, its peak and the discriminator's delay behind the crossing
  source benches/include/pz_search.ngs
  tran 0.1n 1100n 0 0.1n
  source benches/include/hit.ngs
  let vdiff = v(vth) - v(out)
  meas tran t_cross when vdiff=$cmp_on rise=1
  meas tran vsupply avg v(vdd) from=100n to=190n
  let half = vsupply / 2
  meas tran t_edge when v(disc_out)=$&half rise=1
  let delay = t_edge - t_cross
  echo code_$range = $pz_code
  if $lgv = 0
    set code_high = $pz_code
  end
  echo peak_$range = $hit_amp
  echo baseline_$range = $hit_base
  echo delay_$range = $&delay
  meas tran vbl_rest avg v(vbl) from=100n to=190n
  echo vbl = $&vbl_rest
  wrdata $tran_file v(out) v(disc_out) v(xdut.pre)

  * small-signal transfer from the anode current to pre and out
  ac dec 20 10k 1g
  wrdata $ac_file v(xdut.pre) v(out)
end

* TIA2 in place, from a current at pzo to out, high range, at its code
alter vlg dc = 0
set pz_try = $code_high
source benches/include/pz_apply.ngs
alter @iac[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 10k 1g
wrdata ac_pzo.txt v(out)

* again three codes away, for TIA2's time constants against R2, below the
* trimmed code where there is room, because the loop's b2 falls with R2
if $code_high < 3
  let code_second = $code_high + 3
else
  let code_second = $code_high - 3
end
set code_second = $&code_second
set pz_try = $code_second
source benches/include/pz_apply.ngs
ac dec 20 10k 1g
wrdata ac_pzo_second.txt v(out)
echo code_second = $code_second
.endc

.end
