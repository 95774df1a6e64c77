* ------------------------------------------------------------------------------
* tia2.spice    second TIA, Miller OTA with R2 || C2
* ------------------------------------------------------------------------------

.subckt tia2 in out vref ibias vdd vss

* bias
* The ibias node sits about 1.3 V below vdd (1.4 V at ss, 1.7 V and -20 C), so
* the sink that feeds it must work with about 0.3 V across it.
XMb  ibias   ibias  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.5 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ high Vov unit, keeps XM6 small
XMc  bias_n  ibias  vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMnd bias_n  bias_n vss vss sky130_fd_pr__nfet_01v8 w=2   l=2   nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMns bias_p  bias_n vss vss sky130_fd_pr__nfet_01v8 w=2   l=2   nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMtd bias_p  bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=4   l=0.5 nf=1 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ low Vov unit for the tail
XMt  tail    bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=4   l=0.5 nf=1 ad=1.16  as=1.16  pd=8.58 ps=8.58 m=31 $ 180 uA, saturated at ss_cold

* decoupling
XMdb vdd ibias  vdd vdd sky130_fd_pr__pfet_01v8 w=20  l=5 nf=4 ad=2.9  as=4.35 pd=21.2 ps=31.7
XMdp vdd bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=20  l=5 nf=4 ad=2.9  as=4.35 pd=21.2 ps=31.7
XMdn vss bias_n vss vss sky130_fd_pr__nfet_01v8 w=10  l=5 nf=2 ad=1.45 as=2.9  pd=10.6 ps=21.2
* Supply edges reach the tail through the tail source's drain capacitance and
* then reach in through the pair's gate capacitance. This cap holds the tail.
XMct vss tail   vss vss sky130_fd_pr__nfet_01v8 w=240 l=5 nf=8 ad=34.8 as=43.5 pd=242  ps=303  $ about 10 pF

* input pair
XM1 first_n in  tail tail sky130_fd_pr__pfet_01v8_lvt w=300 l=0.6 nf=30 ad=43.5 as=46.4 pd=309 ps=329 $ area for offset and 1/f
XM2 first   vref tail tail sky130_fd_pr__pfet_01v8_lvt w=300 l=0.6 nf=30 ad=43.5 as=46.4 pd=309 ps=329 $ area for offset and 1/f

* mirror
XM3 first_n first_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2 $ low Vgs for the pair at ff_hot
XM4 first   first_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2

* output stage
XM5 out first vss vss sky130_fd_pr__nfet_01v8 w=16 l=1   nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2 $ current density of XM4
* A wide source on out couples supply edges straight into the output, so the
* pull-up is a small copy of the high Vov ibias unit.
XM6 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1  l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 $ 80 uA

* compensation
XRz first zero vss sky130_fd_pr__res_high_po w=1.41 l=30 $ about 7 kOhm, zero in the left half plane
XCc zero  out      sky130_fd_pr__cap_mim_m3_1 w=38  l=38 $ about 2.9 pF, slows the loop to cut noise above the shaper's band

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
