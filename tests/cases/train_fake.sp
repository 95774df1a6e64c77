* train_fake.sp    Stand-in train for the train check
* Ten alpha pulses every 1 us from 200 ns, 0.5 mV per fC, with one discriminator
* pulse each. The hit numbered lost has no discriminator pulse, the one
* numbered doubled has two, and the one numbered off is 8 % too large.

.param lost=-1 doubled=-1 off=-1
Vdd  vdd 0 1.8
Bout out 0 v = 0.7
+ - 0.0005 * 40  * (1 + 0.08*((abs({off} - 0) < 0.5) ? 1 : 0)) * (time > 0.2u ? (time-0.2u)/30n * exp(1-(time-0.2u)/30n) : 0)
+ - 0.0005 * 150 * (1 + 0.08*((abs({off} - 1) < 0.5) ? 1 : 0)) * (time > 1.2u ? (time-1.2u)/30n * exp(1-(time-1.2u)/30n) : 0)
+ - 0.0005 * 60  * (1 + 0.08*((abs({off} - 2) < 0.5) ? 1 : 0)) * (time > 2.2u ? (time-2.2u)/30n * exp(1-(time-2.2u)/30n) : 0)
+ - 0.0005 * 130 * (1 + 0.08*((abs({off} - 3) < 0.5) ? 1 : 0)) * (time > 3.2u ? (time-3.2u)/30n * exp(1-(time-3.2u)/30n) : 0)
+ - 0.0005 * 45  * (1 + 0.08*((abs({off} - 4) < 0.5) ? 1 : 0)) * (time > 4.2u ? (time-4.2u)/30n * exp(1-(time-4.2u)/30n) : 0)
Rout out 0 1k
Bh0 h0 0 v = ((time > 0.23u) && (time < 0.26u) && (abs({lost} - 0) > 0.5)) || ((abs({doubled} - 0) < 0.5) && (time > 0.30u) && (time < 0.32u)) ? 1 : 0
Rh0 h0 0 1k
Bh1 h1 0 v = ((time > 1.23u) && (time < 1.26u) && (abs({lost} - 1) > 0.5)) || ((abs({doubled} - 1) < 0.5) && (time > 1.30u) && (time < 1.32u)) ? 1 : 0
Rh1 h1 0 1k
Bh2 h2 0 v = ((time > 2.23u) && (time < 2.26u) && (abs({lost} - 2) > 0.5)) || ((abs({doubled} - 2) < 0.5) && (time > 2.30u) && (time < 2.32u)) ? 1 : 0
Rh2 h2 0 1k
Bh3 h3 0 v = ((time > 3.23u) && (time < 3.26u) && (abs({lost} - 3) > 0.5)) || ((abs({doubled} - 3) < 0.5) && (time > 3.30u) && (time < 3.32u)) ? 1 : 0
Rh3 h3 0 1k
Bh4 h4 0 v = ((time > 4.23u) && (time < 4.26u) && (abs({lost} - 4) > 0.5)) || ((abs({doubled} - 4) < 0.5) && (time > 4.30u) && (time < 4.32u)) ? 1 : 0
Rh4 h4 0 1k
Bdisc disc_out 0 v = 1.8 * min(v(h0) + v(h1) + v(h2) + v(h3) + v(h4), 1)
Rdisc disc_out 0 1k

.control
tran 0.5n 5.1u 0 0.5n
set tr_first = 200n
set tr_period = 1u
set amp100 = 0.05
set charges = ( 40 150 60 130 45 )
source benches/include/train_check.ngs
echo errors = $errors
.endc
.end
