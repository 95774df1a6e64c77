* ------------------------------------------------------------------------------
* bias.spice    Current reference, block sinks and vbl replica
* ------------------------------------------------------------------------------

.subckt bias vbl vref vpb vcp vcn ib_tia2 ib_thbuf ib_disc ib_rail vdd_fe vdd vss

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------

* constant-gm core
XMN1  core_n   core_n   vss      vss  sky130_fd_pr__nfet_01v8     w=16 l=8     ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN2  core_p   core_n   core_s   vss  sky130_fd_pr__nfet_01v8     w=16 l=8 m=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRS   core_s   vss      vss           sky130_fd_pr__res_high_po   w=1.41 l=37.4                                   $ 8.6 kOhm, 10 uA at tt
XMP1  core_n   core_p   vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=32 l=8     ad=9.28 as=9.28 pd=64.58 ps=64.58 $ L = 8 holds the supply sensitivity near 6.5 %/V
XMP2  core_p   core_p   vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=32 l=8     ad=9.28 as=9.28 pd=64.58 ps=64.58

* start-up
XMS1  kick     vss      vdd      vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=20  ad=0.12 as=0.12 pd=1.42  ps=1.42  $ weak pull-up
XMS2  kick     core_n   vss      vss  sky130_fd_pr__nfet_01v8     w=1 l=1      ad=0.29 as=0.29 pd=2.58  ps=2.58
XMS3  core_p   kick     core_n   vss  sky130_fd_pr__nfet_01v8     w=1 l=1      ad=0.29 as=0.29 pd=2.58  ps=2.58

* sink gate references
XMP3  mirror_n core_p   vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=32 l=8     ad=9.28 as=9.28 pd=64.58 ps=64.58
XMC0  mirror_n casc_n   mirror_s vss  sky130_fd_pr__nfet_01v8     w=4 l=0.5    ad=1.16 as=1.16 pd=8.58  ps=8.58
XMB0  mirror_s mirror_n vss      vss  sky130_fd_pr__nfet_01v8     w=8 l=2      ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP4  casc_n   core_p   vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=32 l=8     ad=9.28 as=9.28 pd=64.58 ps=64.58
XMCB  casc_n   casc_n   casc_s   vss  sky130_fd_pr__nfet_01v8     w=4 l=0.5    ad=1.16 as=1.16 pd=8.58  ps=8.58
XRC   casc_s   vss      vss           sky130_fd_pr__res_high_po   w=1.41 l=108                                    $ lower sink devices at 0.25 V of Vds (tt)

* sink gate filters
XRG   mirror_n sink_n   vss           sky130_fd_pr__res_high_po   w=1.41 l=200                                    $ with XCG, cuts the sinks' vdd ripple 14 times at 50 MHz
XCG   vss      sink_n   vss      vss  sky130_fd_pr__nfet_01v8     w=10 l=10 m=4 ad=2.9 as=2.9  pd=20.58 ps=20.58
XRGC  casc_n   sink_c   vss           sky130_fd_pr__res_high_po   w=1.41 l=200
XCC   vss      sink_c   vss      vss  sky130_fd_pr__nfet_01v8     w=10 l=10 m=4 ad=2.9 as=2.9  pd=20.58 ps=20.58

* ------------------------------------------------------------------------------
* Sinks
* ------------------------------------------------------------------------------

XMC2  ib_tia2  sink_c   s_tia2   vss  sky130_fd_pr__nfet_01v8     w=4 l=0.5    ad=1.16 as=1.16 pd=8.58  ps=8.58
XMB2  s_tia2   sink_n   vss      vss  sky130_fd_pr__nfet_01v8     w=8 l=2      ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC3  ib_thbuf sink_c   s_thbuf  vss  sky130_fd_pr__nfet_01v8     w=4 l=0.5    ad=1.16 as=1.16 pd=8.58  ps=8.58
XMB3  s_thbuf  sink_n   vss      vss  sky130_fd_pr__nfet_01v8     w=8 l=2      ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC4  ib_disc  sink_c   s_disc   vss  sky130_fd_pr__nfet_01v8     w=4 l=0.5    ad=1.16 as=1.16 pd=8.58  ps=8.58
XMB4  s_disc   sink_n   vss      vss  sky130_fd_pr__nfet_01v8     w=8 l=2      ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC5  ib_rail  sink_c   s_rail   vss  sky130_fd_pr__nfet_01v8     w=4 l=0.5    ad=1.16 as=1.16 pd=8.58  ps=8.58
XMB5  s_rail   sink_n   vss      vss  sky130_fd_pr__nfet_01v8     w=8 l=2      ad=2.32 as=2.32 pd=16.58 ps=16.58

* ------------------------------------------------------------------------------
* TIA1 current
* ------------------------------------------------------------------------------
* The load reference takes a MOS-only current and a knee. The MOS-only current
* holds TIA1's current within a few percent over the resistor, process and
* temperature corners. The knee compares a PTAT current with the Vgs/R
* current, and both follow 1/R, so the temperature at which it turns on does
* not move with the resistor corner. It turns on near 30 C at tt and raises
* TIA1's current to about 4.1 mA at 85 C, where the input device has lost gm.

* Vgs/R loop, folded at vdd so that XMRB keeps its Vds at 1.7 V and cold
XMRP  ref_y    core_p   vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=32 l=8        ad=9.28 as=9.28  pd=64.58  ps=64.58
XMRA  ref_y    ref_x    vss      vss  sky130_fd_pr__nfet_01v8     w=40 l=2 nf=4   ad=5.8  as=7.25  pd=46.9   ps=58.6
XMRB  vgs_p    ref_y    ref_x    vss  sky130_fd_pr__nfet_01v8     w=40 l=0.5 nf=4 ad=5.8  as=8.7   pd=46.6   ps=69.9
XRR   ref_x    vss      vss           sky130_fd_pr__res_high_po   w=1.41 l=240
XCRY  vss      ref_y    vss      vss  sky130_fd_pr__nfet_01v8     w=10 l=10       ad=2.9  as=2.9   pd=20.58  ps=20.58
XMRV  vgs_p    vgs_p    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=40 l=8 nf=5   ad=6.96 as=6.96  pd=49.74  ps=49.74 $ five units of 2.1 uA

* PTAT loop, 8:1 pair in weak inversion
XPT1  ptat_p   ptat_p   vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=8         ad=2.32 as=2.32  pd=16.58  ps=16.58
XPT2  ptat_n   ptat_p   vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=8         ad=2.32 as=2.32  pd=16.58  ps=16.58
XPT3  ptat_n   ptat_n   vss      vss  sky130_fd_pr__nfet_01v8     w=20 l=1 nf=4   ad=2.9  as=4.35  pd=21.16  ps=31.74
XPTC  ptat_p   casc_n   ptat_c   vss  sky130_fd_pr__nfet_01v8     w=10 l=1        ad=2.9  as=2.9   pd=20.58  ps=20.58 $ holds the pair's Vds, 0.9 %/V of supply
XPT4  ptat_c   ptat_n   ptat_s   vss  sky130_fd_pr__nfet_01v8     w=160 l=1 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86
XPTR  ptat_s   vss      vss           sky130_fd_pr__res_high_po   w=1.41 l=144.4                                       $ 2.0 uA at tt, sets the knee

* PTAT loop start-up
XPS1  ptat_k   vss      vdd      vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=20     ad=0.12 as=0.12  pd=1.42   ps=1.42  $ weak pull-up
XPS2  ptat_k   ptat_n   vss      vss  sky130_fd_pr__nfet_01v8     w=40 l=1 nf=8   ad=5.8  as=7.25  pd=42.32  ps=52.9  $ twice the loop's diode, because ptat_n sits near threshold
XPS3  ptat_p   ptat_k   vss      vss  sky130_fd_pr__nfet_01v8     w=1 l=1         ad=0.29 as=0.29  pd=2.58   ps=2.58

* MOS-only loop
* The 8:1 pair puts a PTAT voltage across XMO7, which works in triode on the
* gate of the saturated diode XMO6, so the current holds no resistor. XMO6
* and XMO7 take fingers of 2 um and more. With 1 um fingers the narrow-width
* shift of their thresholds gives the loop a spread of about 15 % over the
* corners instead of 4 %.
XMO1  mos_p    mos_p    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=6 l=6         ad=1.74 as=1.74  pd=12.58  ps=12.58 $ L of 6, because the gates on mos_p set the loop's start-up time
XMO2  mos_n    mos_p    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=6 l=6         ad=1.74 as=1.74  pd=12.58  ps=12.58
XMO3  mos_h    mos_p    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=6 l=6         ad=1.74 as=1.74  pd=12.58  ps=12.58
XMO4  mos_n    mos_n    vss      vss  sky130_fd_pr__nfet_01v8     w=40 l=1 nf=8   ad=5.8  as=7.25  pd=42.32  ps=52.9
XMOC  mos_p    mos_h    mos_c    vss  sky130_fd_pr__nfet_01v8     w=40 l=0.5 nf=2 ad=5.8  as=11.6  pd=40.58  ps=81.16 $ holds the pair's Vds, 4 %/V of supply instead of 22 %/V
XMO5  mos_c    mos_n    mos_x    vss  sky130_fd_pr__nfet_01v8     w=320 l=1 nf=64 ad=46.4 as=47.85 pd=338.56 ps=349.14
XMO6  mos_h    mos_h    vss      vss  sky130_fd_pr__nfet_01v8     w=4 l=8 nf=2    ad=0.58 as=1.16  pd=4.58   ps=9.16
XMO7  mos_x    mos_h    vss      vss  sky130_fd_pr__nfet_01v8     w=8 l=8 nf=2    ad=1.16 as=2.32  pd=8.58   ps=17.16 $ triode, 55 to 80 mV across it

* MOS-only loop start-up
XOS1  mos_k    vss      vdd      vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=20     ad=0.12 as=0.12  pd=1.42   ps=1.42  $ weak pull-up
XOS2  mos_k    mos_h    vss      vss  sky130_fd_pr__nfet_01v8     w=1 l=2         ad=0.29 as=0.29  pd=2.58   ps=2.58  $ weak, so that the kick lasts until the loop is near its current
XOS3  mos_p    mos_k    vss      vss  sky130_fd_pr__nfet_01v8     w=1 l=1         ad=0.29 as=0.29  pd=2.58   ps=2.58

* Vgs/R mirror
XKV   vgs_n    vgs_p    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=2   ad=2.32 as=4.64  pd=16.58  ps=33.16
XKD   vgs_n    vgs_n    vss      vss  sky130_fd_pr__nfet_01v8     w=2 l=8         ad=0.58 as=0.58  pd=4.58   ps=4.58

* knee, the excess of twice the PTAT current over 0.4 Vgs/R
XKP   hot      ptat_p   vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=2   ad=2.32 as=4.64  pd=16.58  ps=33.16
XKS   hot      vgs_n    vss      vss  sky130_fd_pr__nfet_01v8     w=2 l=8         ad=0.58 as=0.58  pd=4.58   ps=4.58
XKH   hot      hot      vss      vss  sky130_fd_pr__nfet_01v8     w=4 l=4         ad=1.16 as=1.16  pd=8.58   ps=8.58

* MOS-only mirror
XSM   sum_n    mos_p    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=12 l=6        ad=3.48 as=3.48  pd=24.58  ps=24.58
XSD   sum_n    sum_n    vss      vss  sky130_fd_pr__nfet_01v8     w=4 l=8         ad=1.16 as=1.16  pd=8.58   ps=8.58

* sink gate filters
* The loops are far noisier than a Vgs/R reference, and vpb's own filter
* passes part of their noise to the load near 1 MHz. The MOS-only filter
* takes 2 ps off the jitter at tt and the knee's filter 12 ps at ff_hot. The
* start-up circuit shorts both, as it does the other gate filters, because
* their charge would otherwise set the start-up time.
XRFS  sum_n    sum_g    vss           sky130_fd_pr__res_high_po   w=1.41 l=500
XSFN  sum_n    bypass   sum_g    vss  sky130_fd_pr__nfet_01v8     w=4 l=0.15      ad=1.16 as=1.16  pd=8.58   ps=8.58
XSFP  sum_n    hold_b   sum_g    vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35      ad=1.16 as=1.16  pd=8.58   ps=8.58
XCFS  vss      sum_g    vss      vss  sky130_fd_pr__nfet_01v8     w=20 l=20 m=2   ad=5.8  as=5.8   pd=40.58  ps=40.58
XRFH  hot      hot_g    vss           sky130_fd_pr__res_high_po   w=1.41 l=500
XHFN  hot      bypass   hot_g    vss  sky130_fd_pr__nfet_01v8     w=4 l=0.15      ad=1.16 as=1.16  pd=8.58   ps=8.58
XHFP  hot      hold_b   hot_g    vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35      ad=1.16 as=1.16  pd=8.58   ps=8.58
XCFH  vss      hot_g    vss      vss  sky130_fd_pr__nfet_01v8     w=20 l=20       ad=5.8  as=5.8   pd=40.58  ps=40.58

* sinks into the load reference
* Cascodes on these sinks would wait for casc_n at start-up, which costs more
* than a microsecond at ss_cold.
XSO   ib_tia1  sum_g    vss      vss  sky130_fd_pr__nfet_01v8     w=5.42 l=8      ad=1.57 as=1.57  pd=11.42  ps=11.42 $ 10.7 uA at tt
XHO   ib_tia1  hot_g    vss      vss  sky130_fd_pr__nfet_01v8     w=20.2 l=4 nf=4 ad=2.93 as=4.39  pd=21.36  ps=32.04 $ 5.3 uA at ff_hot

* ------------------------------------------------------------------------------
* TIA1 gate references
* ------------------------------------------------------------------------------
* Every gate is filtered near 100 kHz. Bias noise would otherwise reach the
* input through gds of the input device and the load, and the shaper passes
* it undivided above 1 MHz. The replica takes the same gates. The start-up
* circuit shorts the filter resistors until the channel has settled, because
* their 3 us time constant would otherwise set the start-up time.

* load reference, 1/260 of the load
XR5   vdd_fe dsrc  vss           sky130_fd_pr__res_high_po   w=1.41 l=45.7                                          $ matches the load's source drop
XM5   ib_tia1 ib_tia1 dsrc vdd_fe sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=4 ad=1.2 as=1.7 pd=9.2 ps=11.6
XR6   ib_tia1 vpb  vss           sky130_fd_pr__res_high_po   w=1.41 l=500
XS6N  ib_tia1 bypass vpb vss     sky130_fd_pr__nfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS6P  ib_tia1 hold_b vpb vdd     sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC6   vdd_fe vpb   vdd_fe vdd_fe sky130_fd_pr__pfet_01v8     w=20 l=20 m=16 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ filter resistor noise at the load gate under 1 %

* NMOS reference
XR7   vdd_fe msrc  vss           sky130_fd_pr__res_high_po   w=1.41 l=45.7
XM7   nref  ib_tia1 msrc vdd_fe  sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5  nf=4 ad=1.2  as=1.7  pd=9.2  ps=11.6
XM8   nref  nref   vss   vss     sky130_fd_pr__nfet_01v8     w=2  l=1    ad=0.58 as=0.58 pd=4.6 ps=4.6

* PMOS cascode gate
XR9   vdd_fe csrc  vss           sky130_fd_pr__res_high_po   w=1.41 l=200                                          $ 0.5 V at tt, the load's Vds and source drop together
XM9   vcp_raw vcp_raw csrc vdd_fe sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.44 as=0.44 pd=3.6 ps=3.6
* XM9 takes 0.45 of TIA1's reference current and 0.55 of the Vgs/R current.
* The drop across XR9 then grows less than the load's at 85 C, and the load
* and its cascode keep equal margins at 1.7 V.
XM10  vcp_raw nref vss   vss     sky130_fd_pr__nfet_01v8     w=0.9 l=1   ad=0.26 as=0.26 pd=2.38 ps=2.38
XM10B vcp_raw vgs_n vss  vss     sky130_fd_pr__nfet_01v8     w=2.75 l=8  ad=0.8  as=0.8  pd=6.08 ps=6.08
XR10  vcp_raw vcp  vss           sky130_fd_pr__res_high_po   w=1.41 l=500
XS10N vcp_raw bypass vcp vss     sky130_fd_pr__nfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS10P vcp_raw hold_b vcp vdd     sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC10  vdd_fe vcp   vdd_fe vdd_fe sky130_fd_pr__pfet_01v8     w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ small, so that vcp follows its high-impedance source within a microsecond at start-up

* NMOS cascode gate
XR11  vdd_fe msrc2 vss           sky130_fd_pr__res_high_po   w=1.41 l=45.7
XM11  vcn_raw ib_tia1 msrc2 vdd_fe sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=4 ad=1.2 as=1.7 pd=9.2 ps=11.6
XM12  vcn_raw vcn_raw nsrc vss   sky130_fd_pr__nfet_01v8     w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
XR12  nsrc  vss    vss           sky130_fd_pr__res_high_po   w=1.41 l=120                                          $ sets the input device at about 0.27 V of Vds
XR13  vcn_raw vcn  vss           sky130_fd_pr__res_high_po   w=1.41 l=500
XS13N vcn_raw bypass vcn vss     sky130_fd_pr__nfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS13P vcn_raw hold_b vcn vdd     sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC12  vss   vcn    vss   vss     sky130_fd_pr__nfet_01v8     w=20 l=20 m=2 ad=5.8 as=5.8 pd=40.6 ps=40.6

* ------------------------------------------------------------------------------
* Replica
* ------------------------------------------------------------------------------
* TIA1's input branch at 1/16, same fingers at a sixteenth of the width, on TIA1's
* own gates. Edit both cells together.

XM1   casc     vref_raw vss      vss    sky130_fd_pr__nfet_01v8     w=240 l=0.35 nf=48 ad=34.8 as=35.53 pd=254.4 ps=259.7
XM2   vref_raw vcn      casc     vss    sky130_fd_pr__nfet_01v8     w=50  l=0.25 nf=10 ad=7.25 as=14.5 pd=53    ps=106
XR3   vdd_fe   lsrc     vss             sky130_fd_pr__res_high_po   w=1.41 l=16.7 m=7
XM3   ldrn     vpb      lsrc     vdd_fe sky130_fd_pr__pfet_01v8_lvt w=130 l=0.5  nf=65 ad=30.16 as=37.7 pd=171.6 ps=218.4
XM4   vref_raw vcp      ldrn     vdd_fe sky130_fd_pr__pfet_01v8_lvt w=80  l=0.5  nf=16 ad=11.6 as=23.2 pd=84.8  ps=169.6

* ------------------------------------------------------------------------------
* vref filter
* ------------------------------------------------------------------------------

* 150 kOhm and 6 pF
XRF1  vref_raw rf1      vss  sky130_fd_pr__res_high_po  w=1.41 l=163
XRF2  rf1      rf2      vss  sky130_fd_pr__res_high_po  w=1.41 l=163
XRF3  rf2      rf3      vss  sky130_fd_pr__res_high_po  w=1.41 l=163
XRF4  rf3      vref     vss  sky130_fd_pr__res_high_po  w=1.41 l=163
XCF   vref     vss           sky130_fd_pr__cap_mim_m3_1 w=55 l=55                                                  $ corner 167 kHz at tt, 135 to 211 kHz at the corners

* bypass
XSW   vref_raw bypass   vref     vss  sky130_fd_pr__nfet_01v8     w=4 l=0.15   ad=1.16 as=1.16 pd=8.58  ps=8.58
XSWP  vref_raw hold_b   vref     vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35   ad=1.16 as=1.16 pd=8.58  ps=8.58  $ lvt passes 0.7 V at ss_cold

* ------------------------------------------------------------------------------
* Settle detector
* ------------------------------------------------------------------------------
* The bypasses open once vref_raw has stopped moving: a 0.16 us copy of it
* (sense) has stayed within about 40 mV of it on either side for about
* 3.5 us, the time a small current takes to charge delay. The dwell covers the
* rail, which recovers from the step of TIA1's current after vref_raw has settled.
* delay is held at vss while kick is high or while vref_raw is low, so that
* the equal inputs of an unpowered channel do not count. At the trip XMF
* pulls delay to vdd, which latches the open state.

* sensing filter
XRS1  vref_raw sense    vss           sky130_fd_pr__res_high_po   w=1.41 l=434                                        $ 100 kOhm
XCS   sense    vss           sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* window comparator, cmp_b low while sense lies above vref_raw less the
* offset, cmp_c low while it lies below vref_raw plus the offset. The 3:1
* pairs set about 40 mV each way, several times their mismatch.
XMKT  cmp_tail core_p   vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=8      ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2.5 uA
XMK1  cmp_a    vref_raw cmp_tail cmp_tail sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=4 ad=3.48 as=5.22 pd=27.5 ps=41.2
XMK2  cmp_b    sense    cmp_tail cmp_tail sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMK3  cmp_a    cmp_a    vss      vss  sky130_fd_pr__nfet_01v8     w=4 l=4      ad=1.16 as=1.16 pd=8.58  ps=8.58
XMK4  cmp_b    cmp_a    vss      vss  sky130_fd_pr__nfet_01v8     w=4 l=4      ad=1.16 as=1.16 pd=8.58  ps=8.58
XMKU  cmp_tail2 core_p  vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=8      ad=2.32 as=2.32 pd=16.58 ps=16.58
XMK5  cmp_d    sense    cmp_tail2 cmp_tail2 sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=4 ad=3.48 as=5.22 pd=27.5 ps=41.2
XMK6  cmp_c    vref_raw cmp_tail2 cmp_tail2 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMK7  cmp_d    cmp_d    vss      vss  sky130_fd_pr__nfet_01v8     w=4 l=4      ad=1.16 as=1.16 pd=8.58  ps=8.58
XMK8  cmp_c    cmp_d    vss      vss  sky130_fd_pr__nfet_01v8     w=4 l=4      ad=1.16 as=1.16 pd=8.58  ps=8.58

* comparator outputs to full swing. cmp_b and cmp_c rise only to the tail,
* 0.95 V at ff_hot, so the first inverters switch near 0.5 V.
XKB1N ok_b     cmp_b    vss      vss  sky130_fd_pr__nfet_01v8     w=2 l=0.5    ad=0.58 as=0.58 pd=4.58  ps=4.58
XKB1P ok_b     cmp_b    vdd      vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=2   ad=0.12 as=0.12 pd=1.42  ps=1.42
XKB2N gate_b   ok_b     vss      vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42  ps=1.42
XKB2P gate_b   ok_b     vdd      vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26  ps=2.26
XKC1N ok_c     cmp_c    vss      vss  sky130_fd_pr__nfet_01v8     w=2 l=0.5    ad=0.58 as=0.58 pd=4.58  ps=4.58
XKC1P ok_c     cmp_c    vdd      vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=2   ad=0.12 as=0.12 pd=1.42  ps=1.42
XKC2N gate_c   ok_c     vss      vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42  ps=1.42
XKC2P gate_c   ok_c     vdd      vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26  ps=2.26

* guard, high while vref_raw is low
XMG1  guard    vref_raw vss      vss  sky130_fd_pr__nfet_01v8     w=2 l=1      ad=0.58 as=0.58 pd=4.58  ps=4.58
XMG2  guard    vss      vdd      vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=20  ad=0.12 as=0.12 pd=1.42  ps=1.42  $ weak pull-up

* latch
XMP5  charge   core_p   vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=4      ad=0.29 as=0.29 pd=2.58  ps=2.58  $ 0.6 uA
XMP6  window   gate_b   charge   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=1   ad=0.12 as=0.12 pd=1.42  ps=1.42
XMP7  delay    gate_c   window   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=1   ad=0.12 as=0.12 pd=1.42  ps=1.42
XCD   delay    vss           sky130_fd_pr__cap_mim_m3_1 w=35 l=35                                                  $ about 3.5 us inside the window
XMR   delay    kick     vss      vss  sky130_fd_pr__nfet_01v8     w=1 l=0.5    ad=0.29 as=0.29 pd=2.58  ps=2.58
XMRG  delay    guard    vss      vss  sky130_fd_pr__nfet_01v8     w=1 l=0.5    ad=0.29 as=0.29 pd=2.58  ps=2.58
XMF   delay    hold     vdd      vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=1   ad=0.12 as=0.12 pd=1.42  ps=1.42

* drivers
XI1N  hold     delay    vss      vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
XI1P  hold     delay    vdd      vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=1    ad=0.24 as=0.24 pd=2.26 ps=2.26
XI2N  hold_b   hold     vss      vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2P  hold_b   hold     vdd      vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI3N  bypass   hold_b   vss      vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI3P  bypass   hold_b   vdd      vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26


* ------------------------------------------------------------------------------
* vbl buffer
* ------------------------------------------------------------------------------
* The pin takes up to 100 kOhm and 10 pF. A native follower inside the loop
* sources the load current, so the pair stays balanced and its offset alone
* separates vbl from vref.

* tail, two reference units
XMVT  buf_tail core_p   vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=32 l=8 m=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* input pair
XMV1  buf_d    vref     buf_tail buf_tail sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=16 ad=11.6 as=13.05 pd=92 ps=103.5 $ 320 um2 each for the lvt mismatch
XMV2  buf_g    vbl      buf_tail buf_tail sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=16 ad=11.6 as=13.05 pd=92 ps=103.5

* mirror
XMV3  buf_d    buf_d    vss      vss  sky130_fd_pr__nfet_01v8     w=12 l=10 nf=2 ad=1.74 as=3.48 pd=13.2 ps=26.4 $ Vgs near the follower gate, 0.3 V left to the pair at ff_hot
XMV4  buf_g    buf_d    vss      vss  sky130_fd_pr__nfet_01v8     w=12 l=10 nf=2 ad=1.74 as=3.48 pd=13.2 ps=26.4

* follower and its sink
XMVF  vdd      buf_g    vbl      vss  sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XMVS  vbl      sink_n   vss      vss  sky130_fd_pr__nfet_01v8     w=8 l=2 m=4  ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 40 uA

* dominant pole at the follower gate, below the pin's 10 pF pole
XCVG  buf_g    vss           sky130_fd_pr__cap_mim_m3_1 w=70 l=70

.ends bias
