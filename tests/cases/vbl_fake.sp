* vbl_fake.sp    Fixed vbl for the threshold set-up

.param vthv=0 vblv=0.7
Vdd  vdd 0 1.8
Vbl  vbl 0 {vblv}
Vvth vth 0 {vthv}
Rvth vth 0 1k

.control
set thr = 0.02
source benches/include/threshold.ngs
op
echo vth = $&v(vth)
echo supply = $supply
.endc
.end
