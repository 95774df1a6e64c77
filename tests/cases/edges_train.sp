* edges_train.sp    Known pulse train on disc_out for the edge count
* n pulses of 20 ns every 100 ns from first on, optionally high at 0.

.param first=150n n=3 period=100n
Vsup vdd 0 1.8
Bdisc disc_out 0 v = 1.8 * ((time >= {first}) && (time < {first} + {n}*{period}) && ((time - {first}) - floor((time - {first})/{period})*{period} < 20n) ? 1 : 0)
Rdisc disc_out 0 1k

.control
set edge_from = 100n
set edge_to = 1000n
tran 0.2n 1000n 0 0.2n
source benches/include/edges.ngs
echo pulses = $pulses
.endc
.end
