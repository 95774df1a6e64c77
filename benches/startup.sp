* startup.sp    Settling of biases, vdd_fe, vbl and out after a supply ramp

.param lg=0 b0=0 b1=1 b2=1 b3=0 vthv=0.68

* supply ramp 0 to vdd in 10 us
Vsup   vdd_s 0 pwl(0 0 10u {vdd})
Rsup   vdd_s vdd 0.5

* channel, code 6, vth held at 0.68 V from the start
.include benches/include/channel.sp

.control
save v(xdut.vdd_fe) v(xdut.vref) v(vbl) v(out) v(xdut.xbias.ib_tia1) v(xdut.vpb) v(xdut.vcp) v(xdut.vcn) v(xdut.ib_tia2) v(xdut.ib_thbuf) v(xdut.ib_disc) v(vdd) v(xdut.xbias.bypass)
tran 10n 50u 0 10n uic
set st_band = 2m
set st_final = 2u
let su_worst = 0
foreach node xdut.vdd_fe xdut.vref vbl out xdut.xbias.ib_tia1 xdut.vpb xdut.vcp xdut.vcn xdut.ib_tia2 xdut.ib_thbuf xdut.ib_disc
  let st_sig = v($node)
  source benches/include/settle.ngs
  echo $node settles at $settle_time s
  if $settle_time > su_worst
    let su_worst = $settle_time
  end
end
let settle = su_worst * 1e6
echo settle = $&settle

* The filter bypasses must have opened, or the filters would pass their noise
meas tran bypass_end avg v(xdut.xbias.bypass) from=48u to=50u
meas tran supply_end avg v(vdd) from=48u to=50u
let opened = bypass_end lt 0.5 * supply_end
echo opened = $&opened
.endc

.end
