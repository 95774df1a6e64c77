* load_step.sp    Known ring-back of a regulated node after a load step
* A parallel RLC tank at 0.7 V takes a current step of size di at 500 ns.
* Its node rings with natural frequency f0 and damping zeta, so successive
* peaks shrink by exp(-pi zeta / sqrt(1 - zeta^2)).

.param di=10u f0=5meg zeta=0.3
.param cval=10p lval={1/(cval*(6.283185307*f0)**2)} rval={sqrt(lval/cval)/(2*zeta)}
Vrest rest 0 0.7
Lreg rest reg {lval}
Rreg reg rest {rval}
Creg reg 0 {cval}
Iload reg 0 pwl(0 0 500n 0 501n {di})

.control
set rb_step = 500n
tran 0.5n 3u 0 0.5n
let rb_sig = v(reg)
source benches/include/ringback.ngs
echo ringback = $ringback
echo dip = $rb_dip
.endc
.end
