* rpz.sp    Pole-zero resistance and R2 at DC over the 16 codes

* supply
Vsup   vdd_s 0 {vdd}
Rsup   vdd_s vdd 0.5

* tia1 with its amplifier held off (load and cascode gates at vdd_fe, NMOS
* cascode at vss), so that only the string conducts between pre and pzo
Vfe    vdd_fe 0 {vdd}
Vcn    vcn 0 0
Vpre   pre 0 0.75
Vpzo   pzo 0 0.70
Cdet   in 0 50p

* tia2 with its bias pin tied to vdd, which turns the OTA off. The pair's
* gate draws no current, so vsum carries the R2 current alone.
Vout   out 0 0.75
Vsum   sum 0 0.70
Vref   vref 0 0.70

* control pins, 1 kOhm source impedance
Vlg    lg_s  0 0
Rlg    lg_s  low_gain 1k
Vpz0   pz0_s 0 0
Rpz0   pz0_s pz0 1k
Vpz1   pz1_s 0 0
Rpz1   pz1_s pz1 1k
Vpz2   pz2_s 0 0
Rpz2   pz2_s pz2 1k
Vpz3   pz3_s 0 0
Rpz3   pz3_s pz3 1k

Xdut   in pre pzo vdd_fe vdd_fe vcn low_gain pz0 pz1 pz2 pz3 vdd_fe vdd 0 tia1
Xtia2  sum out vref vdd pz0 pz1 pz2 pz3 vdd 0 tia2

.control
op
set supply = $&v(vdd)
set rz_fixed = 14
source benches/include/rpz_sweep.ngs
let rz_k0 = $rz_code0 / 1000
let rz_k15 = $rz_code15 / 1000
let rz_kstep = $rz_step / 1000
echo rpz_code0 = $&rz_k0
echo rpz_code15 = $&rz_k15
echo min_step = $&rz_kstep
echo r2_ratio = $r2_ratio
echo r2_ratio_dev = $r2_ratio_dev
echo switch_units = $rz_switch
.endc

.end
