* ------------------------------------------------------------------------------
* thbuf.spice    Threshold filter and unity-gain buffer
* ------------------------------------------------------------------------------

.subckt thbuf vth vthb ibias vdd vss

* pin filter, 400 kHz
XRF   vth   vth_f vss         sky130_fd_pr__res_high_po   w=0.69 l=420                                  $ about 200 kOhm
XCF   vth_f vss   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=2                                          $ 2 pF

* bias mirror, 3 x 10 uA tail
XMB   ibias ibias vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=8  l=1         ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT   tail  ibias vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=8  l=1   m=3   ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W=8 stays saturated with vth at vbl, ss_cold
XCB   vdd   ibias vdd   vdd   sky130_fd_pr__pfet_01v8     w=10 l=10        ad=2.9  as=2.9  pd=20.6  ps=20.6

* input pair
* The well sits on the tail. On vdd, the body effect of both devices would
* carry supply ripple into the output.
XM1   mir_d vth_f tail  tail  sky130_fd_pr__pfet_01v8_lvt w=50 l=2   nf=10 ad=7.25 as=8.7  pd=57.5  ps=69    $ 100 um2 each for the offset budget
XM2   vthb  vthb  tail  tail  sky130_fd_pr__pfet_01v8_lvt w=50 l=2   nf=10 ad=7.25 as=8.7  pd=57.5  ps=69

* mirror load
XM3   mir_d mir_d vss   vss   sky130_fd_pr__nfet_01v8     w=16 l=4         ad=4.64 as=4.64 pd=32.58 ps=32.58 $ Vgs near vthb, systematic offset under 1 mV at vbl
XM4   vthb  mir_d vss   vss   sky130_fd_pr__nfet_01v8     w=16 l=4         ad=4.64 as=4.64 pd=32.58 ps=32.58

* output capacitor
* It sets the dominant pole and divides down what still reaches vthb at
* 50 MHz through the tail and from the discriminator's input pair.
XCL   vthb  vss   sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=2                                              $ 10 pF

.ends thbuf
