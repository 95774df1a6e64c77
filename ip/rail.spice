* ------------------------------------------------------------------------------
* rail.spice    Quiet local supply for TIA1 and the replica
* ------------------------------------------------------------------------------

.subckt rail vdd_fe ib_rail vdd vss

* gate filter, 320 kHz
XR1  vdd  gate vss           sky130_fd_pr__res_high_po w=1.41 l=250                          $ 50 kOhm
XC1  vss  gate vss  vss      sky130_fd_pr__nfet_01v8   w=20 l=20 m=3 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 10 pF, far above the follower's Cgd

* native follower
XM1  vdd  gate vdd_fe vss    sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 m=40 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 0.12 V drop at 2.8 mA, tt

* decoupling
XC2  vss vdd_fe vss vss      sky130_fd_pr__nfet_01v8   w=20 l=20 m=6 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 20 pF

* bias sink, not used by the follower
XMD  ib_rail ib_rail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends rail
