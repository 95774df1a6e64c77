* power.sp    Supply power of the idle channel

.param lg=0 b0=0 b1=1 b2=1 b3=0 vthv=0.68

* supply, 0.5 Ohm sense resistor
Vsup   vdd_s 0 {vdd}
Rsup   vdd_s vdd 0.5

* channel, threshold 20 mV below vbl, no hit
.include benches/include/channel.sp

.control
save v(vbl) v(vdd_s) v(vdd)
set thr = 0.02
source benches/include/threshold.ngs

* mean current over 5 us of a quiet transient, after 5 us of settling
tran 10n 10u 0 10n
meas tran vsource avg v(vdd_s) from=5u to=10u
meas tran vsupply avg v(vdd) from=5u to=10u
let power = (vsource - vsupply) / 0.5 * vsupply * 1000
echo power = $&power
.endc

.end
