* offset.sp    Threshold-referred discriminator offset, slow ramps both ways

.param lg=0 b0=0 b1=1 b2=1 b3=0 vthv=0.68

* supply
Vsup   vdd_s 0 {vdd}
Rsup   vdd_s vdd 0.5

* channel, code 6, no hit; vth starts 15 mV below the rest level of out and
* ramps 30 mV up and back, so that the toggle points stay inside the ramp
* whatever the baseline of the sample
.include benches/include/channel.sp

.control
save v(vbl) v(out) v(vth) v(disc_out) v(vdd)
set thr = 0.015
source benches/include/threshold.ngs
let vth_start = v(out) - $thr
alter vvth dc = $&vth_start
alter vramp pwl = [ 0 0 5u 0 65u 30m 125u 0 ]
tran 20n 125u 0 20n

* toggle points and the rest level of out against vbl
source benches/include/toggle.ngs
let offset = $offset * 1000
let hysteresis = $hysteresis * 1000
meas tran out_rest avg v(out) from=1u to=5u
meas tran vbl_rest avg v(vbl) from=1u to=5u
let baseline = (out_rest - vbl_rest) * 1000
echo offset = $&offset
echo hysteresis = $&hysteresis
echo baseline = $&baseline
.endc

.end
