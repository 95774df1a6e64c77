* step_response.sp    Known step responses for the overshoot measurement
* A second-order step of size dv at 500 ns with damping zeta and natural
* frequency wn, or a first-order one of time constant tau when zeta=0.

.param dv=10m zeta=0.5 wn=100meg tau=20n
Bsig sig 0 v = 0.7 + {dv} * (time < 500n ? 0 :
+ ({zeta} > 0 ? 1 - exp(-{zeta}*{wn}*(time-500n)) * (cos({wn}*sqrt(1-{zeta}*{zeta})*(time-500n))
+ + {zeta}/sqrt(1-{zeta}*{zeta}) * sin({wn}*sqrt(1-{zeta}*{zeta})*(time-500n)))
+ : 1 - exp(-(time-500n)/{tau})))
Rsig sig 0 1k

.control
set os_step = 500n
set os_final = 200n
tran 0.1n 2u 0 0.1n
let os_sig = v(sig)
source benches/include/overshoot.ngs
echo overshoot = $overshoot
.endc
.end
