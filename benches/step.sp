* step.sp    Small-step overshoot of tia1, tia2 and thbuf in the channel
* (the vbl buffer's and the rail's load steps are in loadstep.sp)

.param lg=0 b0=0 b1=1 b2=1 b3=0 vthv=0.68

* supply
Vsup   vdd_s 0 {vdd}
Rsup   vdd_s vdd 0.5

* channel, code 6 (mid range at tt), threshold 20 mV below vbl
.include benches/include/channel.sp

* Each step is armed by scaling its source, the others are held at zero.

* tia1: 0.1 uA drawn from the input, as a hit would, 4 mV at pre (high range)
Istep1 in 0 dc 0 pwl(0 0 500n 0 501n 100n)

* tia2: 0.1 uA drawn from its summing node, 12 mV at out
Istep2 xdut.pzo 0 dc 0 pwl(0 0 500n 0 501n 100n)

* thbuf: 5 mV forced on the filtered threshold, past the pin filter. The
* source is tied to the pin voltage until the step so that the filter
* carries no current.
Vforce force_s 0 dc 0 pwl(0 0 500n 0 501n 5m)
Bforce xdut.xthbuf.vth_f 0 v = v(vth) + v(force_s)


.control
save v(vbl) v(xdut.pre) v(out) v(xdut.vthb) v(vth) v(vdd) v(xdut.vdd_fe)
set thr = 0.02
source benches/include/threshold.ngs
set os_step = 500n
set os_final = 200n

* tia1 in each range
alter istep2 pwl = [ 0 0 1 0 ]
alter vforce pwl = [ 0 0 1 0 ]
foreach lgv 0 1
  let lg_level = $lgv * $supply
  alter vlg dc = $&lg_level
  tran 0.2n 2u 0 0.2n
  let os_sig = v(xdut.pre)
  source benches/include/overshoot.ngs
  echo overshoot_tia1 = $overshoot
end

* tia2, high range, on its loop alone: out + t2 d(out)/dt removes the
* shaping pole, with t2 fitted from the same step
alter vlg dc = 0
alter istep1 pwl = [ 0 0 1 0 ]
alter istep2 pwl = [ 0 0 500n 0 501n 100n ]
tran 0.2n 2u 0 0.2n
let us_sig = v(out)
set us_step = 500n
set us_final = 200n
source benches/include/unshape.ngs
source benches/include/overshoot.ngs
let t2_ns = $t2_fit * 1e9
echo t2 = $&t2_ns
echo overshoot_tia2 = $overshoot

* thbuf
alter istep2 pwl = [ 0 0 1 0 ]
alter vforce pwl = [ 0 0 500n 0 501n 5m ]
tran 0.2n 2u 0 0.2n
let os_sig = v(xdut.vthb)
source benches/include/overshoot.ngs
echo overshoot_thbuf = $overshoot

.endc

.end
