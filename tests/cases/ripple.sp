* ripple.sp    Known square disturbance for the deviation measurement
* 0.7 V, then from 0.5 us a 50 MHz square between up and down (volts from
* the quiet level).

.param up=3m down=-3m
Vsig sig 0 pulse({0.7+down} {0.7+up} 0.5u 1n 1n 9n 20n)
Bq q 0 v = time < 0.5u ? 0.7 : v(sig)
Rq q 0 1k
Rsig sig 0 1k

.control
set dv_quiet_from = 0.2u
set dv_quiet_to = 0.5u
set dv_from = 0.5u
set dv_to = 2u
tran 0.1n 2u 0 0.1n
let dv_sig = v(q)
source benches/include/deviation.ngs
echo deviation = $deviation
.endc
.end
