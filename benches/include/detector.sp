* ------------------------------------------------------------------------------
* detector.sp    Straw detector and hit current source
* ------------------------------------------------------------------------------
* The anode current leaves `in`: it rises linearly for 6 ns, then decays
* with 100 ns. Its area in fC is the voltage of the node q, so that a deck
* can change the charge with alter and keep its circuit.

.subckt straw in vss
Cdet  in vss 50p
.ends straw

.subckt hit in q vss t0=200n
Bhit  in vss i = v(q) * 1e-15 / (3n+100n) * (time < {t0} ? 0 : (time < {t0}+6n ? (time-{t0})/6n : exp(-(time-{t0}-6n)/100n)))
.ends hit
