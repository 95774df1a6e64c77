* pins.sp    DC levels, threshold range and settling at the pins

.param lg=0 b0=0 b1=1 b2=1 b3=0 vthv=0.68

* supply
Vsup   vdd_s 0 {vdd}
Rsup   vdd_s vdd 0.5

* channel, code 6, threshold 20 mV below vbl
.include benches/include/channel.sp

.control
save v(in) v(out) v(vbl) v(vth) v(xdut.vthb) v(xdut.vdd_fe) v(vdd) v(low_gain) v(pz0) v(xdut.xtia1.low_n) v(xdut.xtia1.pz0_n)
set thr = 0.02
source benches/include/threshold.ngs

* DC levels at rest
op
echo in_dc = $&v(in)
echo out_dc = $&v(out)
echo vbl_dc = $&v(vbl)
echo vdd_fe_dc = $&v(xdut.vdd_fe)
setplot previous

* threshold buffer over the vth range, vthb less vth in mV
dc vvth 0.25 1.15 50m
foreach level 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1
  meas dc vthb_at find v(xdut.vthb) at=$level
  let offset_mv = (vthb_at - $level) * 1000
  let level_mv = $level * 1000
  echo vthb_offset_{$&level_mv} = $&offset_mv
end

* switching point of the digital inputs, low_gain and pz0, on slow ramps
let half_v = $supply / 2
set half_level = $&half_v
alter vlg pwl = [ 0 0 2u $supply ]
tran 5n 2u 0 5n
meas tran lg_switch find v(low_gain) when v(xdut.xtia1.low_n)=$half_level fall=1
echo low_gain_switch = $&lg_switch
alter vlg pwl = [ 0 0 1 0 ]
alter vpz0 pwl = [ 0 0 2u $supply ]
tran 5n 2u 0 5n
meas tran pz_switch find v(pz0) when v(xdut.xtia1.pz0_n)=$half_level fall=1
echo pz0_switch = $&pz_switch
alter vpz0 pwl = [ 0 0 1 0 ]

* threshold settling, a 10 mV step of vth at 1 us, to 0.1 mV
set st_band = 0.1m
set st_final = 1u
alter vramp pwl = [ 0 0 1u 0 1.001u -10m ]
tran 5n 8u 0 5n
let st_sig = v(xdut.vthb)
source benches/include/settle.ngs
let vth_settle = ($settle_time - 1u) * 1e6
if vth_settle < 0
  let vth_settle = 0
end
echo vth_settle = $&vth_settle
alter vramp pwl = [ 0 0 1 0 ]

* low_gain raised at 1 us, out to 0.1 mV
set st_band = 0.1m
set st_final = 2u
alter vlg pwl = [ 0 0 1u 0 1.001u $supply ]
tran 5n 12u 0 5n
let st_sig = v(out)
source benches/include/settle.ngs
let low_gain_settle = ($settle_time - 1u) * 1e6
if low_gain_settle < 0
  let low_gain_settle = 0
end
echo low_gain_settle = $&low_gain_settle
alter vlg pwl = [ 0 0 1 0 ]

* code from 6 to 7 at 1 us, out to 0.1 mV
alter vpz0 pwl = [ 0 0 1u 0 1.001u $supply ]
tran 5n 12u 0 5n
let st_sig = v(out)
source benches/include/settle.ngs
let code_settle = ($settle_time - 1u) * 1e6
if code_settle < 0
  let code_settle = 0
end
echo code_settle = $&code_settle
.endc

.end
