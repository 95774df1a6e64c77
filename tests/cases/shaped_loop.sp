* shaped_loop.sp    Known loop step responses behind a shaping pole
* A step of size dv at 500 ns through a second-order loop (natural frequency
* f0, damping zeta) and then a first-order pole of time constant t2. The loop
* is an RLC low-pass, so its own overshoot is exp(-pi zeta / sqrt(1 - zeta^2)).

.param dv=10m f0=35meg zeta=0.2 t2=20n
.param lval=1u cval={1/(lval*(6.283185307*f0)**2)} rval={2*zeta*sqrt(lval/cval)}
Vstep drive 0 pwl(0 0 500n 0 500.01n {dv})
Rloop drive mid {rval}
Lloop mid loop {lval}
Cloop loop 0 {cval}
Ebuf buf 0 loop 0 1
Rt2 buf sig 1k
Ct2 sig 0 {t2/1k}

.control
set us_step = 500n
set us_final = 300n
tran 0.05n 2u 0 0.05n
let us_sig = v(sig) + 0.7
source benches/include/unshape.ngs
set os_step = 500n
set os_final = 300n
source benches/include/overshoot.ngs
echo t2_fit = $t2_fit
echo overshoot = $overshoot
.endc
.end
