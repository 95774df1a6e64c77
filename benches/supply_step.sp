* supply_step.sp    False triggers and settling after 100 mV supply steps

.param lg=0 b0=0 b1=1 b2=1 b3=0 vthv=0.68

* supply, stepped from .control
Vsup   vdd_s 0 pwl(0 {vdd} 1 {vdd})
Rsup   vdd_s vdd 0.5

* channel, code 6, threshold 10 mV below vbl
.include benches/include/channel.sp

.control
save v(vbl) v(out) v(disc_out) v(vdd) v(vdd_s)
set thr = 0.01
source benches/include/threshold.ngs

* step plan
* Every step goes from the corner's supply towards the middle of 1.7 to
* 1.9 V and back. At 1.8 V the supply goes up and back, then down and back.
let sup = v(vdd_s)
set source_level = $&sup
let sup_up = sup + 0.1
let sup_down = sup - 0.1
if sup < 1.75
  set step_levels = ( $&sup_up )
else
  if sup > 1.85
    set step_levels = ( $&sup_down )
  else
    set step_levels = ( $&sup_up $&sup_down )
  end
end

* step times
* The first step comes 3 us into the run, after the quiet window that sets
* out's baseline. Each level is held for step_hold, and the supply returns
* to the corner's value for as long before the next pair.
set step_hold = 20u
set step_edge = 100n
set quiet_from = 1u
set quiet_to = 3u
let step_at = 3u
set supply_wave = ( 0 $source_level $&step_at $source_level )
set step_times = ( )
foreach level $step_levels
  let edge_end = step_at + $step_edge
  let return_at = step_at + $step_hold
  let return_end = return_at + $step_edge
  set supply_wave = ( $supply_wave $&edge_end $level $&return_at $level $&return_end $source_level )
  set step_times = ( $step_times $&step_at $&return_at )
  let step_at = return_at + $step_hold
end
set run_end = $&step_at
set supply_wave = ( $supply_wave $run_end $source_level )
alter vsup pwl = [ $supply_wave ]
echo supply steps at $step_times s, levels $step_levels V

set dv_quiet_from = $quiet_from
set dv_quiet_to = $quiet_to
set edge_from = $quiet_from
set edge_to = $run_end

foreach lgv 0 1
  let lg_level = $lgv * $supply
  alter vlg dc = $&lg_level

  * The supply moves over microseconds. A 5 ns step still resolves a
  * discriminator pulse, and the edges of the supply are break points.
  tran 5n $run_end 0 5n

  source benches/include/edges.ngs
  echo pulses = $pulses

  let dv_sig = v(out)
  set dv_from = $quiet_to
  set dv_to = $run_end
  source benches/include/deviation.ngs
  let excursion = $deviation * 1000
  echo excursion = $&excursion

  * out from 5 us after each step until the next one
  foreach t_step $step_times
    let settle_from = $t_step + 5u
    let settle_to = $t_step + $step_hold
    set dv_from = $&settle_from
    set dv_to = $&settle_to
    source benches/include/deviation.ngs
    let settle = $deviation * 1000
    echo settle = $&settle
  end
end
.endc

.end
