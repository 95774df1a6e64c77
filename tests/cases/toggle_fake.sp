* toggle_fake.sp    Known toggle points for the offset measurement
* vth ramps from 0.69 V up by 30 mV over 60 us and back, out sits at 0.7 V.
* disc_out rises at t_on and falls at t_off.

.param t_on=40u t_off=90u
Vdd  vdd 0 1.8
Vout out 0 0.7
Vvth vth 0 pwl(0 0.69 5u 0.69 65u 0.72 125u 0.69)
Vdisc disc_out 0 pwl(0 0 {t_on} 0 {t_on+10n} 1.8 {t_off} 1.8 {t_off+10n} 0)

.control
tran 20n 125u 0 20n
source benches/include/toggle.ngs
echo offset = $offset
echo hysteresis = $hysteresis
.endc
.end
