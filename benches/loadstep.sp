* loadstep.sp    Ring-back of the vbl buffer and the rail after a load step

.param lg=0 b0=0 b1=1 b2=1 b3=0 vthv=0.68

* supply
Vsup   vdd_s 0 {vdd}
Rsup   vdd_s vdd 0.5

* channel, code 6 (mid range at tt), threshold 20 mV below vbl
.include benches/include/channel.sp

* vbl buffer: 5 uA more load on the pin. rail: 0.3 mA more load on vdd_fe.
* Each step is armed by scaling its source, the other is held at zero.
Istep3 vbl 0 dc 0 pwl(0 0 500n 0 501n 0)
Istep4 xdut.vdd_fe 0 dc 0 pwl(0 0 500n 0 501n 0)

.control
save v(vbl) v(out) v(vth) v(vdd) v(xdut.vdd_fe)
set thr = 0.02
source benches/include/threshold.ngs
set rb_step = 500n

* Both loops settle over hundreds of ns, so a 1 ns step resolves their
* ring-back; the 1 ns load edges are kept as break points.
alter istep3 pwl = [ 0 0 500n 0 501n 5u ]
tran 0.5n 3u 0 1n
let rb_sig = v(vbl)
source benches/include/ringback.ngs
echo ringback_vbl = $ringback
echo dip_vbl = $rb_dip

alter istep3 pwl = [ 0 0 1 0 ]
alter istep4 pwl = [ 0 0 500n 0 501n 300u ]
tran 0.5n 3u 0 1n
let rb_sig = v(xdut.vdd_fe)
source benches/include/ringback.ngs
echo ringback_rail = $ringback
echo dip_rail = $rb_dip
.endc

.end
