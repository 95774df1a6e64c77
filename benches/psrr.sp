* psrr.sp    Disturbance and false triggers under a 50 MHz supply square

.param lg=0 b0=0 b1=1 b2=1 b3=0 vthv=0.68

* supply with a 50 mV peak-to-peak, 50 MHz square, 1 ns edges, from 0.5 us.
* A pulse source sits at its low level before its delay, so the square is
* gated in by a 1 ns envelope. The supply then keeps its mean through the
* quiet window and the square.
Vsup   vdd_s 0 {vdd}
Vsq    square 0 pulse(-25m 25m 0.5u 1n 1n 9n 20n)
Brip   vdd_r vdd_s v = v(square) * min(max((time - 499n) / 1n, 0), 1)
Rsup   vdd_r vdd 0.5

* channel, code 6, threshold 10 mV below vbl
.include benches/include/channel.sp

.control
save v(vbl) v(out) v(xdut.vthb) v(xdut.pre) v(disc_out) v(vdd)
set thr = 0.01
source benches/include/threshold.ngs
set dv_quiet_from = 0.2u
set dv_quiet_to = 0.5u
set dv_from = 0.5u
set dv_to = 1.45u
set edge_from = 0.2u
set edge_to = 1.45u

foreach lgv 0 1
  let lg_level = $lgv * $supply
  alter vlg dc = $&lg_level
  tran 0.2n 1.5u 0 0.2n

  let dv_sig = v(xdut.vthb) - v(out)
  source benches/include/deviation.ngs
  let disturb = $deviation * 1000
  echo disturb = $&disturb

  let dv_sig = v(xdut.pre)
  source benches/include/deviation.ngs
  let pre_ripple = $deviation * 1000
  echo pre_ripple = $&pre_ripple

  source benches/include/edges.ngs
  echo false_triggers = $pulses
end
.endc

.end
