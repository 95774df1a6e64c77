* crossing.sp    Known ramp for the slope measurement
* Rises through zero at tc with slope rate (V/s), after a dip at 100 ns that
* stays below zero.

.param tc=300n rate=2e6
Bsig sig 0 v = (time - {tc}) * {rate} - (time > 100n && time < 120n ? 0.01 : 0)
Rsig sig 0 1k

.control
set cr_from = 50n
tran 0.1n 600n 0 0.1n
let cr_sig = v(sig)
source benches/include/slope.ngs
echo slope = $slope
echo cross_time = $cross_time
.endc
.end
