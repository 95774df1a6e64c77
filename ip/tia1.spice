* ------------------------------------------------------------------------------
* tia1.spice    Low-noise input TIA with gain ranges and pole-zero
* ------------------------------------------------------------------------------
* Unit resistor: res_high_po w=1.41 l=16.7, about 4.12 kOhm at tt.
* Unit capacitor: cap_mim_m3_1 7.07 x 7.07 um, about 0.1 pF.
* Large devices are one instance with nf fingers, never m copies, because
* copies share one mismatch draw and would not average over the area.

.subckt tia1 in pre pzo vpb vcp vcn low_gain pz0 pz1 pz2 pz3 vdd_fe vdd vss

* ------------------------------------------------------------------------------
* Input branch
* ------------------------------------------------------------------------------

* input device and cascode
XM1   casc  in    vss   vss    sky130_fd_pr__nfet_01v8     w=3840 l=0.35 nf=768  ad=556.8 as=568.4 pd=4070.4 ps=4155.2 $ moderate inversion, Cgg 6.2 pF beside 50 pF, gm near 59 mS at 2.8 mA
XM2   pre   vcn   casc  vss    sky130_fd_pr__nfet_01v8     w=800  l=0.25 nf=160  ad=116   as=232   pd=848   ps=1696   $ gm ro near 15 at ff and 85 C, where 0.15 um gave 5 and stretched TIA1's closing time

* degenerated cascoded load
XR3   vdd_fe lsrc vss          sky130_fd_pr__res_high_po   w=1.41 l=16.7 m=112                                     $ 37 Ohm, 0.15 V at 4.1 mA, load noise near 4kT/Rs
XM3   ldrn  vpb   lsrc  vdd_fe sky130_fd_pr__pfet_01v8_lvt w=2080 l=0.5  nf=1040 ad=482.6 as=603.2 pd=2746 ps=3494 $ 2 um fingers as in the reference device
XM4   pre   vcp   ldrn  vdd_fe sky130_fd_pr__pfet_01v8_lvt w=1280 l=0.5  nf=256  ad=185.6 as=371.2 pd=1356.8 ps=2713.6 $ gm ro of 11 to 12 at ff and 85 C, where 0.35 um gave 5; wide for a small Vdsat at 1.7 V and 85 C

* compensation at pre
XCL   pre   vss   sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 m=40 $ GBW near 1.3 GHz, limits the noise bandwidth of the loop

* ------------------------------------------------------------------------------
* Feedback
* ------------------------------------------------------------------------------

* high range, Rf of 9 units, which puts the gain near the middle of its window
XRF1  in    rf1   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRF2  rf1   rf2   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRF3  rf2   rf3   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRF4  rf3   rf4   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRF5  rf4   rf5   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRF6  rf5   rf6   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRF7  rf6   rf7   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRF8  rf7   rf8   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRF9  rf8   pre   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XCF   pre   in    sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 m=7 $ Rf Cf near 26 ns; with the loop, pre fits a damping of 1.2 or more at the CI corners

* clamp across the feedback
* An anode current above about 10 uA would drive pre into its load and cut the
* input device. The diode-connected lvt nfet takes that excess back to in, so
* the loop stays closed and in and the rail stay put. Its body sits at vss,
* which puts its 1 uA point near 0.5 V above in at tt (0.4 V at ff_hot, 0.6 V
* at ss_cold). At rest it has no voltage across it.
XCLP  pre   pre   in    vss    sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7

* low range, 15 units and 5 capacitor units switched in parallel
XRL1  in    rl1   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRL2  rl1   rl2   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRL3  rl2   rl3   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRL4  rl3   rl4   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRL5  rl4   rl5   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRL6  rl5   rl6   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRL7  rl6   rl7   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRL8  rl7   rl8   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRL9  rl8   rl9   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRL10 rl9   rl10  vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRL11 rl10  rl11  vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRL12 rl11  rl12  vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRL13 rl12  lowf  vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XCFL  lowf  in    sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 m=5
* The switch sits on the pre side, so the open branch hangs on `in` through
* its own capacitors only.
XSL   lowf  low_on  pre   vss    sky130_fd_pr__nfet_01v8     w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XSLP  lowf  low_off pre   vdd_sw sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2

* ------------------------------------------------------------------------------
* Pole-zero network
* ------------------------------------------------------------------------------
* Rpz is 13 fixed units plus 1, 2, 4 and 8 switched units, about 54 to 115
* kOhm with the switches at tt, in 16 steps of one unit. Cpz with its wiring
* puts the high range at code 6 at tt, 3 at ss_cold and 11 at ff_hot, which
* leaves the trim at least three codes at each end. A segment is bypassed while its
* bit is 0.

XCPZ  pre   pzo   sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 m=12 $ the drawn pre and pzo add about 0.1 pF beside it

* fixed part
XRP1  pre   rp1   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRP2  rp1   rp2   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRP3  rp2   rp3   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRP4  rp3   rp4   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRP5  rp4   rp5   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRP6  rp5   rp6   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRP7  rp6   rp7   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRP8  rp7   rp8   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRP9  rp8   rp9   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRP10 rp9   rp10  vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRP11 rp10  rp11  vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRP12 rp11  rp12  vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRP13 rp12  seg0  vss sky130_fd_pr__res_high_po w=1.41 l=16.7

* The bypass switches are single nfets. At the string's level, near vref,
* a pfet beside them adds little conduction, and its gate capacitance, once
* copied into tia2's R2, slows TIA2's loop and cost about 3 % of jitter.

* bit 0, one unit
XRS0A seg0  seg1  vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XS0N  seg0  pz0_b seg1  vss    sky130_fd_pr__nfet_01v8     w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* bit 1, two units
XRS1A seg1  s1a   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRS1B s1a   seg2  vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XS1N  seg1  pz1_b seg2  vss    sky130_fd_pr__nfet_01v8     w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* bit 2, four units
XRS2A seg2  s2a   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRS2B s2a   s2b   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRS2C s2b   s2c   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRS2D s2c   seg3  vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XS2N  seg2  pz2_b seg3  vss    sky130_fd_pr__nfet_01v8     w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* bit 3, eight units
XRS3A seg3  s3a   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRS3B s3a   s3b   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRS3C s3b   s3c   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRS3D s3c   s3d   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRS3E s3d   s3e   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRS3F s3e   s3f   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRS3G s3f   s3g   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRS3H s3g   pzo   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XS3N  seg3  pz3_b pzo   vss    sky130_fd_pr__nfet_01v8     w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* ------------------------------------------------------------------------------
* Switch drivers
* ------------------------------------------------------------------------------
* The pin is received on vdd, then two inverters on vdd_sw drive the switch
* gates. vdd_sw is vdd through a 320 kHz RC, so an ON gate gets the full
* supply without its ripple, which would otherwise reach the string through
* the channel capacitance (about 3 mV at out for the psrr square). vdd_fe is
* no substitute, because its 0.2 V less drive raises the switch resistance
* above a unit at ss_cold. The drivers draw no static current.
* _n is the received pin inverted, _t the pin again and _b its inverse.

XRSW  vdd   vdd_sw vss         sky130_fd_pr__res_high_po w=1.41 l=250                                 $ 50 kOhm
XCSW  vss   vdd_sw vss   vss   sky130_fd_pr__nfet_01v8   w=20 l=20 m=3 ad=5.8 as=5.8 pd=40.6 ps=40.6  $ 10 pF

* low_gain
XIL1N low_n    low_gain vss    vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIL1P low_n    low_gain vdd    vdd    sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIL2N low_on   low_n    vss    vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIL2P low_on   low_n    vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIL3N low_off  low_on   vss    vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIL3P low_off  low_on   vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pz0
XI01N pz0_n    pz0      vss    vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI01P pz0_n    pz0      vdd    vdd    sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI02N pz0_t    pz0_n    vss    vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI02P pz0_t    pz0_n    vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI03N pz0_b    pz0_t    vss    vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI03P pz0_b    pz0_t    vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pz1
XI11N pz1_n    pz1      vss    vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI11P pz1_n    pz1      vdd    vdd    sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI12N pz1_t    pz1_n    vss    vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI12P pz1_t    pz1_n    vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI13N pz1_b    pz1_t    vss    vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI13P pz1_b    pz1_t    vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pz2
XI21N pz2_n    pz2      vss    vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI21P pz2_n    pz2      vdd    vdd    sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI22N pz2_t    pz2_n    vss    vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI22P pz2_t    pz2_n    vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI23N pz2_b    pz2_t    vss    vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI23P pz2_b    pz2_t    vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pz3
XI31N pz3_n    pz3      vss    vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI31P pz3_n    pz3      vdd    vdd    sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI32N pz3_t    pz3_n    vss    vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI32P pz3_t    pz3_n    vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI33N pz3_b    pz3_t    vss    vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI33P pz3_b    pz3_t    vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends tia1
