* ------------------------------------------------------------------------------
* tia2.spice    second TIA, Miller OTA with R2 || C2
* ------------------------------------------------------------------------------

.subckt tia2 in out vref ibias vdd vss

* bias
* The ibias node sits about 1.3 V below vdd (1.4 V at ss, 1.7 V and -20 C), so
* the sink that feeds it must work with about 0.3 V across it.
XMb  ibias   ibias  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.5 nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ high Vov unit
XMc  bias_n  ibias  vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 nf=1  ad=0.145 as=0.145 pd=1.58   ps=1.58
XMnd bias_n  bias_n vss vss sky130_fd_pr__nfet_01v8 w=2   l=2   nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
XMns bias_d  bias_n vss vss sky130_fd_pr__nfet_01v8 w=2   l=2   nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
XMtd bias_d  bias_d vdd vdd sky130_fd_pr__pfet_01v8 w=4   l=0.5 nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ low Vov unit for the tail
XMt  tail    bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=0.5 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86 $ 180 uA, saturated at ss_cold

* bias filter
* The tail and the pull-up multiply the noise of the bias chain 32 and 8 times.
* This RC (about 500 kHz) keeps that noise off bias_p and holds its Vsg to vdd.
XRf  bias_d  bias_p vss sky130_fd_pr__res_high_po w=0.35 l=100

* decoupling
XMdb vdd ibias  vdd vdd sky130_fd_pr__pfet_01v8 w=20  l=5  nf=4 ad=2.9  as=4.35 pd=21.2 ps=31.7
XMdp vdd bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=20  l=5  nf=4 ad=2.9  as=4.35 pd=21.2 ps=31.7
XMdf vdd bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=20  l=20 nf=1 ad=5.8  as=5.8  pd=40.6 ps=40.6
XMdn vss bias_n vss vss sky130_fd_pr__nfet_01v8 w=10  l=5  nf=2 ad=1.45 as=2.9  pd=10.6 ps=21.2
* Supply edges reach the tail through the tail source's drain capacitance and
* then reach in through the pair's gate capacitance. This cap holds the tail.
XMct vss tail   vss vss sky130_fd_pr__nfet_01v8 w=240 l=5  nf=8 ad=34.8 as=43.5 pd=242  ps=303  $ about 10 pF

* pair well
* The pair's well is tied to vdd, not to the tail. Its body effect lifts the tail
* by about 0.1 V, which keeps the pair out of triode at ff_hot with the
* degenerated mirror below it. The well is filtered (about 200 kHz), because
* ripple on it couples straight into pzo.
XRw  vdd  well vss sky130_fd_pr__res_high_po w=0.35 l=215
XMdw vss  well vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6

* input pair
XM1 first_n in   tail well sky130_fd_pr__pfet_01v8_lvt w=480 l=0.6 nf=48 ad=69.6 as=72.5 pd=494 ps=515 $ 290 um2 for 1.0 mV offset sigma
XM2 first   vref tail well sky130_fd_pr__pfet_01v8_lvt w=480 l=0.6 nf=48 ad=69.6 as=72.5 pd=494 ps=515 $ 290 um2 for 1.0 mV offset sigma

* mirror
* At equal gm, nfet_01v8 makes about three times the channel noise of the lvt
* pair, so the mirror is wide (weak inversion, low Vgs) and the resistors take
* most of its noise current. The 0.17 V across them at ff_hot leaves the pair
* 0.34 V.
XM3 first_n first_n src3 vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
XM4 first   first_n src4 vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
XR3 src3    vss     vss sky130_fd_pr__res_high_po w=2.82 l=10 $ 1.3 kOhm, area for 0.3 mV offset
XR4 src4    vss     vss sky130_fd_pr__res_high_po w=2.82 l=10 $ 1.3 kOhm, area for 0.3 mV offset

* output stage
* XM5 with two resistor units is half of XM4 at half its current, and the pull-up
* is a quarter of the tail, so first stays at first_n over the corners.
XM5   out    first  src5   vss sky130_fd_pr__nfet_01v8 w=80 l=1   nf=8 ad=11.6 as=14.5 pd=82.3 ps=102.9
XR5_1 src5   src5_1 vss        sky130_fd_pr__res_high_po w=2.82 l=10
XR5_2 src5_1 vss    vss        sky130_fd_pr__res_high_po w=2.82 l=10
XM6   out    bias_p vdd    vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8  pd=34.3 ps=42.9 $ 48 uA

* compensation
* Rz and Cc set the loop gain between 1 and 10 MHz, where it shapes the pulse
* and its pole-zero trim. Cl rolls the loop off above that, where the pulse has
* little energy, so that the OTA's noise is not passed up to 100 MHz.
XRz_1 first  zero_1 vss sky130_fd_pr__res_high_po w=1.41 l=16.7 $ Rz, 5 units of 4.12 kOhm
XRz_2 zero_1 zero_2 vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRz_3 zero_2 zero_3 vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRz_4 zero_3 zero_4 vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRz_5 zero_4 zero   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XCc_1 zero   out    sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ Cc, 4 units, 5.9 pF
XCc_2 zero   out    sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCc_3 zero   out    sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCc_4 zero   out    sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCl_1 out    vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ Cl, 4 units, 7.3 pF
XCl_2 out    vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCl_3 out    vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCl_4 out    vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* feedback
* R2 is 30 units of 4.12 kOhm (124 kOhm), the unit of tia1's Rf and Rpz, so the
* gain follows a resistor ratio. C2 is 3 units of 0.1 pF.
XR2_1   out    r2_1   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XR2_2   r2_1   r2_2   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XR2_3   r2_2   r2_3   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XR2_4   r2_3   r2_4   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XR2_5   r2_4   r2_5   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XR2_6   r2_5   r2_6   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XR2_7   r2_6   r2_7   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XR2_8   r2_7   r2_8   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XR2_9   r2_8   r2_9   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XR2_10  r2_9   r2_10  vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XR2_11  r2_10  r2_11  vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XR2_12  r2_11  r2_12  vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XR2_13  r2_12  r2_13  vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XR2_14  r2_13  r2_14  vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XR2_15  r2_14  r2_15  vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XR2_16  r2_15  r2_16  vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XR2_17  r2_16  r2_17  vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XR2_18  r2_17  r2_18  vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XR2_19  r2_18  r2_19  vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XR2_20  r2_19  r2_20  vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XR2_21  r2_20  r2_21  vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XR2_22  r2_21  r2_22  vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XR2_23  r2_22  r2_23  vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XR2_24  r2_23  r2_24  vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XR2_25  r2_24  r2_25  vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XR2_26  r2_25  r2_26  vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XR2_27  r2_26  r2_27  vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XR2_28  r2_27  r2_28  vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XR2_29  r2_28  r2_29  vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XR2_30  r2_29  in     vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XC2_1  out  in       sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XC2_2  out  in       sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XC2_3  out  in       sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

.ends tia2
