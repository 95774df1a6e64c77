* hitrate.sp    Supply power under a 1 MHz train of 100 fC hits

.param lg=0 b0=0 b1=1 b2=1 b3=0 vthv=0.68

* supply, 0.5 Ohm sense resistor
Vsup   vdd_s 0 {vdd}
Rsup   vdd_s vdd 0.5

* channel, code 6, five 100 fC hits 1 us apart from 10.2 us
.include benches/include/channel.sp
Vq     q 0 dc 100
Xhit0  in q 0 hit t0=10.2u
Xhit1  in q 0 hit t0=11.2u
Xhit2  in q 0 hit t0=12.2u
Xhit3  in q 0 hit t0=13.2u
Xhit4  in q 0 hit t0=14.2u

.control
save v(vdd_s) v(vdd) v(vbl) v(disc_out)
set thr = 0.02
source benches/include/threshold.ngs

* idle from 5 us as in the power bench, then five whole hit periods
tran 1n 15.2u 0 2n
meas tran vsource_idle avg v(vdd_s) from=5u to=10u
meas tran vsupply_idle avg v(vdd) from=5u to=10u
meas tran vsource_hits avg v(vdd_s) from=10.2u to=15.2u
meas tran vsupply_hits avg v(vdd) from=10.2u to=15.2u
let power_idle = (vsource_idle - vsupply_idle) / 0.5 * vsupply_idle * 1000
let power_hits = (vsource_hits - vsupply_hits) / 0.5 * vsupply_hits * 1000
let power_change = (power_hits - power_idle) * 1000
echo power_idle = $&power_idle
echo power_hits = $&power_hits
echo power_change = $&power_change

set edge_from = 10.2u
set edge_to = 15.2u
source benches/include/edges.ngs
echo pulses = $pulses
.endc

.end
