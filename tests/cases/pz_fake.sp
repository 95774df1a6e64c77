* pz_fake.sp    Stand-in chain whose tail follows the code linearly
* The tail is slope * (code - ideal), so the best code is the nearest integer
* to ideal, limited to 0 and 15.

.param ideal=6.3 slope=0.2m
Vdd  vdd 0 1.8
Vpz0 pz0 0 0
Vpz1 pz1 0 0
Vpz2 pz2 0 0
Vpz3 pz3 0 0
Bcode code 0 v = (v(pz0) + 2*v(pz1) + 4*v(pz2) + 8*v(pz3)) / 1.8
Bout out 0 v = 0.7
+ - 0.05 * (time > 200n ? (time-200n)/10n * exp(1 - (time-200n)/10n) : 0)
+ + (time > 300n ? {slope} * (v(code) - {ideal}) : 0)
Rout out 0 1k

.control
set hit_time = 200n
set pz_stop = 1100n
set supply = 1.8
source benches/include/pz_search.ngs
echo code = $pz_code
tran 0.5n 1100n 0 0.5n
source benches/include/hit.ngs
echo tail = $hit_tail
.endc
.end
