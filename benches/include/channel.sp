* ------------------------------------------------------------------------------
* channel.sp    Channel under test with its bench surroundings
* ------------------------------------------------------------------------------
* The deck supplies vdd and sets the parameters lg and b0..b3 (0 or 1) and
* vthv (volts at the vth pin). Scripts change the pins later with alter, which
* keeps the circuit and its mismatch draw. Vramp adds a threshold sweep when a
* deck gives it a waveform.

.include ../../ip/straw_fe.spice
.include detector.sp

* detector
Xstraw in 0 straw

* control pins and threshold, 1 kOhm source impedance
Vlg    lg_s  0 {lg*vdd}
Rlg    lg_s  low_gain 1k
Vpz0   pz0_s 0 {b0*vdd}
Rpz0   pz0_s pz0 1k
Vpz1   pz1_s 0 {b1*vdd}
Rpz1   pz1_s pz1 1k
Vpz2   pz2_s 0 {b2*vdd}
Rpz2   pz2_s pz2 1k
Vpz3   pz3_s 0 {b3*vdd}
Rpz3   pz3_s pz3 1k
Vvth   vth_s 0 dc {vthv} ac 0
Vramp  vth_r vth_s dc 0 pwl(0 0 1 0)
Rvth   vth_r vth 1k

* channel
Xdut   in out disc_out vth vbl low_gain pz0 pz1 pz2 pz3 vdd 0 straw_fe

* loads: ADC sampling input, four inverter inputs, and the largest load that
* the vbl pin is specified for
Cadc   out 0 1p

* estimated wire load of the shaper output across the channel
Cwire  out 0 100f
Rvbl   vbl 0 100k
Cvbl   vbl 0 10p
Xload1 disc_out 0 0 vdd vdd load1 sky130_fd_sc_hd__inv_1
Xload2 disc_out 0 0 vdd vdd load2 sky130_fd_sc_hd__inv_1
Xload3 disc_out 0 0 vdd vdd load3 sky130_fd_sc_hd__inv_1
Xload4 disc_out 0 0 vdd vdd load4 sky130_fd_sc_hd__inv_1
