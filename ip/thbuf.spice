* ------------------------------------------------------------------------------
* thbuf.spice    Threshold filter and unity-gain buffer
* ------------------------------------------------------------------------------

.subckt thbuf vth vthb ibias vdd vss

* pin filter, 400 kHz
XRF   vth   vth_f vss         sky130_fd_pr__res_high_po   w=0.69 l=420                                $ about 200 kOhm
XCF   vth_f vss   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=2                                        $ 2 pF

* bias mirror, 4 x 10 uA tail
XMB   ibias ibias vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=2  l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT   tail  ibias vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=2  l=1   m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCB   vdd   ibias vdd   vdd   sky130_fd_pr__pfet_01v8     w=10 l=10  ad=2.9 as=2.9 pd=20.6 ps=20.6

* input pair
XM1   mir_d vth_f tail  vdd   sky130_fd_pr__pfet_01v8_lvt w=20 l=2   nf=4 ad=2.9 as=4.35 pd=23 ps=34.5 $ long L for gain, systematic offset under 2 mV
XM2   vthb  vthb  tail  vdd   sky130_fd_pr__pfet_01v8_lvt w=20 l=2   nf=4 ad=2.9 as=4.35 pd=23 ps=34.5

* mirror load
XM3   mir_d mir_d vss   vss   sky130_fd_pr__nfet_01v8     w=8  l=4   ad=2.32 as=2.32 pd=16.6 ps=16.6 $ low gm keeps its mismatch small
XM4   vthb  mir_d vss   vss   sky130_fd_pr__nfet_01v8     w=8  l=4   ad=2.32 as=2.32 pd=16.6 ps=16.6

* output capacitor, sets the dominant pole and holds vthb against supply steps
XCL   vthb  vss   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=2                                        $ 2 pF

.ends thbuf
