* ------------------------------------------------------------------------------
* tia2.spice    second TIA, Miller OTA with R2 || C2
* ------------------------------------------------------------------------------

.subckt tia2 in out vref ibias pz0 pz1 pz2 pz3 vdd vss

* ------------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------------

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
* much of its noise current. They drop 0.08 V at ff_hot, which leaves the pair
* 0.34 V of Vsd there and 0.32 V at 1.7 V and 85 C. Twice the resistance left
* it 0.21 V, where its output resistance fell by half and slowed the loop.
XM3 first_n first_n src3 vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
XM4 first   first_n src4 vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
XR3 src3    vss     vss sky130_fd_pr__res_high_po w=5.64 l=10 $ 650 Ohm
XR4 src4    vss     vss sky130_fd_pr__res_high_po w=5.64 l=10 $ 650 Ohm

* output stage
* XM5 with two resistor units is half of XM4 at half its current, and the pull-up
* is a quarter of the tail, so first stays at first_n over the corners.
XM5   out    first  src5   vss sky130_fd_pr__nfet_01v8 w=80 l=1   nf=8 ad=11.6 as=14.5 pd=82.3 ps=102.9
XR5_1 src5   src5_1 vss        sky130_fd_pr__res_high_po w=5.64 l=10
XR5_2 src5_1 vss    vss        sky130_fd_pr__res_high_po w=5.64 l=10
XM6   out    bias_p vdd    vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8  pd=34.3 ps=42.9 $ 48 uA

* compensation
* Rz and Cc set the loop gain between 1 and 10 MHz, where TIA2's own loop still
* shapes the pulse, so they move the pole-zero code at each corner. Cc of 5
* units left the trim at code 15 at ff_hot and 1.9 mV of baseline at ss_cold,
* 3 units take both back inside. Cl rolls the loop off above that, where the
* pulse has little energy and TIA1's noise still rises. Each unit of Cl less
* gains about 4 ps of jitter at tt and adds about 0.06 fC of ENC at ff_hot.
XRz_1 first  zero_1 vss sky130_fd_pr__res_high_po w=1.41 l=16.7 $ Rz, 5 units of 4.12 kOhm
XRz_2 zero_1 zero_2 vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRz_3 zero_2 zero_3 vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRz_4 zero_3 zero_4 vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XRz_5 zero_4 zero   vss sky130_fd_pr__res_high_po w=1.41 l=16.7
XCc_1 zero   out    sky130_fd_pr__cap_mim_m3_1 w=27   l=27   $ Cc, 3 units, 4.4 pF
XCc_2 zero   out    sky130_fd_pr__cap_mim_m3_1 w=27   l=27
XCc_3 zero   out    sky130_fd_pr__cap_mim_m3_1 w=27   l=27
XCl_1 out    vss    sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ Cl, 5 units, 10 pF
XCl_2 out    vss    sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCl_3 out    vss    sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCl_4 out    vss    sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCl_5 out    vss    sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* ------------------------------------------------------------------------------
* Feedback
* ------------------------------------------------------------------------------
* R2 is three copies of tia1's pole-zero string, switches included: copy A in
* series with B and C in parallel, so R2 is 1.5 Rpz at every code and the
* switch resistance cancels in the ratio. Every copy must stay identical to
* tia1's string.
* The string's poly and switch capacitance to vss acts as a negative
* capacitance across R2 and lags the loop. Six copies (two branches of three)
* rang by 19 % on a step with 3 units of C2, so R2 uses the fewest copies that
* give 1.5. C2 is 4 units of 0.11 pF, scaled with Cpz so that R2 C2 and the
* gain stay as they were with 11 units of Cpz.

XC2_1  out  in  sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
XC2_2  out  in  sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
XC2_3  out  in  sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
XC2_4  out  in  sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39

* copy A
XARP1  out    a_rp1  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XARP2  a_rp1  a_rp2  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XARP3  a_rp2  a_rp3  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XARP4  a_rp3  a_rp4  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XARP5  a_rp4  a_rp5  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XARP6  a_rp5  a_rp6  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XARP7  a_rp6  a_rp7  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XARP8  a_rp7  a_rp8  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XARP9  a_rp8  a_rp9  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XARP10 a_rp9  a_rp10 vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XARP11 a_rp10 a_rp11 vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XARP12 a_rp11 a_rp12 vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XARP13 a_rp12 a_seg0 vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XARS0A a_seg0 a_seg1 vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XAS0N  a_seg0 pz0_b  a_seg1 vss    sky130_fd_pr__nfet_01v8     w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XARS1A a_seg1 a_s1a  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XARS1B a_s1a  a_seg2 vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XAS1N  a_seg1 pz1_b  a_seg2 vss    sky130_fd_pr__nfet_01v8     w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XARS2A a_seg2 a_s2a  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XARS2B a_s2a  a_s2b  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XARS2C a_s2b  a_s2c  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XARS2D a_s2c  a_seg3 vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XAS2N  a_seg2 pz2_b  a_seg3 vss    sky130_fd_pr__nfet_01v8     w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XARS3A a_seg3 a_s3a  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XARS3B a_s3a  a_s3b  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XARS3C a_s3b  a_s3c  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XARS3D a_s3c  a_s3d  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XARS3E a_s3d  a_s3e  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XARS3F a_s3e  a_s3f  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XARS3G a_s3f  a_s3g  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XARS3H a_s3g  mid    vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XAS3N  a_seg3 pz3_b  mid    vss    sky130_fd_pr__nfet_01v8     w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* copy B
XBRP1  mid    b_rp1  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XBRP2  b_rp1  b_rp2  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XBRP3  b_rp2  b_rp3  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XBRP4  b_rp3  b_rp4  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XBRP5  b_rp4  b_rp5  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XBRP6  b_rp5  b_rp6  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XBRP7  b_rp6  b_rp7  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XBRP8  b_rp7  b_rp8  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XBRP9  b_rp8  b_rp9  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XBRP10 b_rp9  b_rp10 vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XBRP11 b_rp10 b_rp11 vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XBRP12 b_rp11 b_rp12 vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XBRP13 b_rp12 b_seg0 vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XBRS0A b_seg0 b_seg1 vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XBS0N  b_seg0 pz0_b  b_seg1 vss    sky130_fd_pr__nfet_01v8     w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XBRS1A b_seg1 b_s1a  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XBRS1B b_s1a  b_seg2 vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XBS1N  b_seg1 pz1_b  b_seg2 vss    sky130_fd_pr__nfet_01v8     w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XBRS2A b_seg2 b_s2a  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XBRS2B b_s2a  b_s2b  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XBRS2C b_s2b  b_s2c  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XBRS2D b_s2c  b_seg3 vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XBS2N  b_seg2 pz2_b  b_seg3 vss    sky130_fd_pr__nfet_01v8     w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XBRS3A b_seg3 b_s3a  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XBRS3B b_s3a  b_s3b  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XBRS3C b_s3b  b_s3c  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XBRS3D b_s3c  b_s3d  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XBRS3E b_s3d  b_s3e  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XBRS3F b_s3e  b_s3f  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XBRS3G b_s3f  b_s3g  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XBRS3H b_s3g  in     vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XBS3N  b_seg3 pz3_b  in     vss    sky130_fd_pr__nfet_01v8     w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* copy C
XCRP1  mid    c_rp1  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XCRP2  c_rp1  c_rp2  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XCRP3  c_rp2  c_rp3  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XCRP4  c_rp3  c_rp4  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XCRP5  c_rp4  c_rp5  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XCRP6  c_rp5  c_rp6  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XCRP7  c_rp6  c_rp7  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XCRP8  c_rp7  c_rp8  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XCRP9  c_rp8  c_rp9  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XCRP10 c_rp9  c_rp10 vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XCRP11 c_rp10 c_rp11 vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XCRP12 c_rp11 c_rp12 vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XCRP13 c_rp12 c_seg0 vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XCRS0A c_seg0 c_seg1 vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XCS0N  c_seg0 pz0_b  c_seg1 vss    sky130_fd_pr__nfet_01v8     w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XCRS1A c_seg1 c_s1a  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XCRS1B c_s1a  c_seg2 vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XCS1N  c_seg1 pz1_b  c_seg2 vss    sky130_fd_pr__nfet_01v8     w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XCRS2A c_seg2 c_s2a  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XCRS2B c_s2a  c_s2b  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XCRS2C c_s2b  c_s2c  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XCRS2D c_s2c  c_seg3 vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XCS2N  c_seg2 pz2_b  c_seg3 vss    sky130_fd_pr__nfet_01v8     w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XCRS3A c_seg3 c_s3a  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XCRS3B c_s3a  c_s3b  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XCRS3C c_s3b  c_s3c  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XCRS3D c_s3c  c_s3d  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XCRS3E c_s3d  c_s3e  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XCRS3F c_s3e  c_s3f  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XCRS3G c_s3f  c_s3g  vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XCRS3H c_s3g  in     vss           sky130_fd_pr__res_high_po w=1.41 l=16.7
XCS3N  c_seg3 pz3_b  in     vss    sky130_fd_pr__nfet_01v8     w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* ------------------------------------------------------------------------------
* Switch drivers
* ------------------------------------------------------------------------------
* As in tia1, the pin is received on vdd and two inverters on vdd_sw drive the
* switch gates. vdd_sw is vdd through a 320 kHz RC, which keeps supply ripple
* off the switch channels and so off the summing node.

XRSW  vdd  vdd_sw vss     sky130_fd_pr__res_high_po w=1.41 l=250                                      $ 50 kOhm
XCSW  vss  vdd_sw vss vss sky130_fd_pr__nfet_01v8   w=60 l=20 nf=3 ad=11.6 as=11.6 pd=81.2 ps=81.2 $ 10 pF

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

.ends tia2
