* hit_shape.sp    Known pulse for the hit measurement
* Alpha pulse of amplitude a1 peaking 30 ns after t1, a second one of a2
* peaking 30 ns after t2, and a step of tailstep from 150 ns after t1 on.

.param a1=0.05 t1=200n a2=0 t2=300n tailstep=-1m tstop=1100n
Bout out 0 v = 0.7
+ - {a1} * (time > {t1} ? (time-{t1})/30n * exp(1 - (time-{t1})/30n) : 0)
+ - {a2} * (time > {t2} ? (time-{t2})/30n * exp(1 - (time-{t2})/30n) : 0)
+ + (time > {t1}+150n ? {tailstep} : 0)
Rout out 0 1k

.control
set hit_time = 200n
tran 0.5n 1100n 0 0.5n
source benches/include/hit.ngs
echo amp = $hit_amp
echo tpk = $hit_tpk
echo late = $hit_late
echo tail = $hit_tail
echo base = $hit_base
.endc
.end
