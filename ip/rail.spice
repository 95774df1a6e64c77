* ------------------------------------------------------------------------------
* rail.spice    Regulated local supply for TIA1 and the replica
* ------------------------------------------------------------------------------

.subckt rail vdd_fe ib_rail vdd vss

* ------------------------------------------------------------------------------
* Pass device
* ------------------------------------------------------------------------------
* The gate has no capacitor of its own. The 60 pF of Cgs hold it to vdd at
* 50 MHz, so the device stays a current source for supply ripple and only its
* gds and drain junction reach vdd_fe. Any other device on the gate must be
* high impedance or referred to vdd.

XMP   vdd_fe  gate    vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=20   l=1  nf=4 m=1000 ad=2.9  as=4.35 pd=21.16 ps=31.74 $ saturated with 0.14 V across it at 4.5 mA, shared drains halve the junction to the well

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------

* divider, one twelfth of vdd
* A larger drop lowers gds of XMP and the ripple on vdd_fe, but TIA1 loses
* gain at ff_hot once vdd_fe falls below about 1.74 V.
XRT   vdd     ref     vss          sky130_fd_pr__res_high_po   w=0.69 l=120
XRB1  ref     div1    vss          sky130_fd_pr__res_high_po   w=0.69 l=120
XRB2  div1    div2    vss          sky130_fd_pr__res_high_po   w=0.69 l=120
XRB3  div2    div3    vss          sky130_fd_pr__res_high_po   w=0.69 l=120
XRB4  div3    div4    vss          sky130_fd_pr__res_high_po   w=0.69 l=120
XRB5  div4    div5    vss          sky130_fd_pr__res_high_po   w=0.69 l=120
XRB6  div5    div6    vss          sky130_fd_pr__res_high_po   w=0.69 l=120
XRB7  div6    div7    vss          sky130_fd_pr__res_high_po   w=0.69 l=120
XRB8  div7    div8    vss          sky130_fd_pr__res_high_po   w=0.69 l=120
XRB9  div8    div9    vss          sky130_fd_pr__res_high_po   w=0.69 l=120
XRB10 div9    div10   vss          sky130_fd_pr__res_high_po   w=0.69 l=120
XRB11 div10   vss     vss          sky130_fd_pr__res_high_po   w=0.69 l=120

* filter, near 1 MHz
XCR   vss     ref     vss     vss  sky130_fd_pr__nfet_01v8     w=10   l=10      m=4    ad=2.9  as=2.9  pd=20.58 ps=20.58

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------

* degenerated pair, tail is the ib_rail sink
XM1   mirror  vdd_fe  src_fb  vss  sky130_fd_pr__nfet_01v8     w=4    l=4                 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ W/L of 1 keeps the sources below the gate at ss_cold
XM2   gate    ref     src_ref vss  sky130_fd_pr__nfet_01v8     w=4    l=4                 ad=1.16 as=1.16 pd=8.58  ps=8.58
XR1   src_fb  ib_rail vss          sky130_fd_pr__res_high_po   w=1.41 l=60
XR2   src_ref ib_rail vss          sky130_fd_pr__res_high_po   w=1.41 l=60

* mirror
XM3   mirror  mirror  vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=1                 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4   gate    mirror  vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=1                 ad=2.32 as=2.32 pd=16.58 ps=16.58

* compensation
* XCM feeds vdd_fe into the source of XM2 rather than into the gate. It
* splits the poles as a Miller capacitor would and leaves the gate tied to
* vdd at 50 MHz.
XCM   vdd_fe  src_ref              sky130_fd_pr__cap_mim_m3_1  w=55   l=55                                                    $ 6 pF, phase margin above 80 degrees at every corner

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* The amplifier has no tail current until the bias cell runs, and the gate
* rides up with vdd on its own Cgs. XH1 conducts while vdd_fe lags vdd by
* more than a threshold and XH2 then pulls the gate down. Both are off at the
* normal drop.

XH1   help    vdd_fe  vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=2                 ad=0.58 as=0.58 pd=4.58  ps=4.58
XRH   help    vss     vss          sky130_fd_pr__res_high_po   w=0.69 l=400
XH2   gate    help    vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=1                 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ weak, so that vdd_fe follows the ramp without overshoot

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------
* vdd_fe has almost no conductance of its own, so at 50 MHz this capacitor
* alone divides the ripple current of XMP.

XCD   vss     vdd_fe  vss     vss  sky130_fd_pr__nfet_01v8     w=20   l=10      m=240  ad=5.8  as=5.8  pd=40.58 ps=40.58 $ 400 pF, l=10 keeps the channel resistance low up to 250 MHz

.ends rail
