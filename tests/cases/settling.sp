* settling.sp    Known exponential settling for the settle measurement
* From v0 at 0 towards v1 with time constant tau.

.param v0=0 v1=1 tau=1u
Bsig sig 0 v = {v1} + ({v0} - {v1}) * exp(-time/{tau})
Rsig sig 0 1k

.control
set st_band = 2m
set st_final = 2u
tran 10n 30u 0 10n
let st_sig = v(sig)
source benches/include/settle.ngs
echo settle_time = $settle_time
.endc
.end
