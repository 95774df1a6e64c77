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
* The input device's current is Vgs(XMRA)/XRR, which moves far less over the
* corners than the constant-gm current (1/R squared and the mobility). XMRB
* holds Vgs of XMRA across XRR and passes that current to the load reference.

XMRP  ref_y    core_p   vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=32 l=8     ad=9.28 as=9.28 pd=64.58 ps=64.58
XMRA  ref_y    ref_x    vss      vss  sky130_fd_pr__nfet_01v8     w=40 l=2 nf=4 ad=5.8 as=7.25 pd=46.9 ps=58.6
XMRB  ib_tia1  ref_y    ref_x    vss  sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=46.6 ps=69.9 $ lvt and wide, so that it still conducts with 20 mV across it at ss, 1.7 V, cold
XRR   ref_x    vss      vss           sky130_fd_pr__res_high_po   w=1.41 l=240
XCRY  vss      ref_y    vss      vss  sky130_fd_pr__nfet_01v8     w=10 l=10    ad=2.9 as=2.9 pd=20.58 ps=20.58

* ------------------------------------------------------------------------------
* TIA1 gate references
* ------------------------------------------------------------------------------
* Every gate is filtered near 100 kHz. Bias noise would otherwise reach the
* input through gds of the input device and the load, and the shaper passes
* it undivided above 1 MHz. The replica takes the same gates. The start-up
* circuit shorts the filter resistors until the channel has settled, because
* their 3 us time constant would otherwise set the start-up time.

* load reference, 1/260 of the load
XR5   vdd_fe dsrc  vss           sky130_fd_pr__res_high_po   w=1.41 l=64                                           $ matches the load's source drop
XM5   ib_tia1 ib_tia1 dsrc vdd_fe sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=4 ad=1.2 as=1.7 pd=9.2 ps=11.6
XR6   ib_tia1 vpb  vss           sky130_fd_pr__res_high_po   w=1.41 l=500
XS6N  ib_tia1 bypass vpb vss     sky130_fd_pr__nfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS6P  ib_tia1 hold_b vpb vdd     sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC6   vdd_fe vpb   vdd_fe vdd_fe sky130_fd_pr__pfet_01v8     w=20 l=20 m=16 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ filter resistor noise at the load gate under 1 %

* NMOS reference
XR7   vdd_fe msrc  vss           sky130_fd_pr__res_high_po   w=1.41 l=64
XM7   nref  ib_tia1 msrc vdd_fe  sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5  nf=4 ad=1.2  as=1.7  pd=9.2  ps=11.6
XM8   nref  nref   vss   vss     sky130_fd_pr__nfet_01v8     w=2  l=1    ad=0.58 as=0.58 pd=4.6 ps=4.6

* PMOS cascode gate
XR9   vdd_fe csrc  vss           sky130_fd_pr__res_high_po   w=1.41 l=200                                          $ 0.4 V keeps the load out of triode
XM9   vcp_raw vcp_raw csrc vdd_fe sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.44 as=0.44 pd=3.6 ps=3.6
XM10  vcp_raw nref vss   vss     sky130_fd_pr__nfet_01v8     w=2  l=1    ad=0.58 as=0.58 pd=4.6 ps=4.6
XR10  vcp_raw vcp  vss           sky130_fd_pr__res_high_po   w=1.41 l=500
XS10N vcp_raw bypass vcp vss     sky130_fd_pr__nfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS10P vcp_raw hold_b vcp vdd     sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC10  vdd_fe vcp   vdd_fe vdd_fe sky130_fd_pr__pfet_01v8     w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ small, so that vcp follows its high-impedance source within a microsecond at start-up

* NMOS cascode gate
XR11  vdd_fe msrc2 vss           sky130_fd_pr__res_high_po   w=1.41 l=64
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
XM2   vref_raw vcn      casc     vss    sky130_fd_pr__nfet_01v8     w=30  l=0.15 nf=6  ad=4.35 as=8.7  pd=31.8  ps=63.6
XR3   vdd_fe   lsrc     vss             sky130_fd_pr__res_high_po   w=1.41 l=16.7 m=5
XM3   ldrn     vpb      lsrc     vdd_fe sky130_fd_pr__pfet_01v8_lvt w=130 l=0.5  nf=65 ad=30.16 as=37.7 pd=171.6 ps=218.4
XM4   vref_raw vcp      ldrn     vdd_fe sky130_fd_pr__pfet_01v8_lvt w=30  l=0.35 nf=6  ad=4.35 as=8.7  pd=31.8  ps=63.6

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
