* tia1_gain.sp    Transimpedance of tia1 alone at 1 MHz, high range

* supplies, vdd_fe 0.12 V below vdd as the rail holds it
Vsup   vdd    0 {vdd}
Vfe    vdd_fe 0 {vdd-0.12}

* gate references, the bias cell's TIA1 branch on its 10 uA sink
Iref   ib_tia1 0 10u
Xref   ib_tia1 vpb vcp vcn vdd_fe 0 tia1_refs

* detector, test current and the virtual ground of tia2 at pzo
Cdet   in  0 50p
Iin    0   in dc 0 ac 1
Cpzo   pzo 0 1u

* high range, every pole-zero segment bypassed
Vlg    low_gain 0 0
Vpz0   pz0 0 0
Vpz1   pz1 0 0
Vpz2   pz2 0 0
Vpz3   pz3 0 0

Xdut   in pre pzo vpb vcp vcn low_gain pz0 pz1 pz2 pz3 vdd_fe vdd 0 tia1

.subckt tia1_refs ib_tia1 vpb vcp vcn vdd_fe vss
XR5   vdd_fe  dsrc    vss             sky130_fd_pr__res_high_po   w=1.41 l=64
XM5   ib_tia1 ib_tia1 dsrc    vdd_fe  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=4 ad=1.2 as=1.7 pd=9.2 ps=11.6
XR6   ib_tia1 vpb     vss             sky130_fd_pr__res_high_po   w=1.41 l=500
XC6   vdd_fe  vpb     vdd_fe  vdd_fe  sky130_fd_pr__pfet_01v8     w=20 l=20 m=8 ad=5.8 as=5.8 pd=40.6 ps=40.6
XR7   vdd_fe  msrc    vss             sky130_fd_pr__res_high_po   w=1.41 l=64
XM7   nref    ib_tia1 msrc    vdd_fe  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=4 ad=1.2 as=1.7 pd=9.2 ps=11.6
XM8   nref    nref    vss     vss     sky130_fd_pr__nfet_01v8     w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XR9   vdd_fe  csrc    vss             sky130_fd_pr__res_high_po   w=1.41 l=200
XM9   vcp_raw vcp_raw csrc    vdd_fe  sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.44 as=0.44 pd=3.6 ps=3.6
XM10  vcp_raw nref    vss     vss     sky130_fd_pr__nfet_01v8     w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XR10  vcp_raw vcp     vss             sky130_fd_pr__res_high_po   w=1.41 l=500
XC10  vdd_fe  vcp     vdd_fe  vdd_fe  sky130_fd_pr__pfet_01v8     w=20 l=20 m=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
XR11  vdd_fe  msrc2   vss             sky130_fd_pr__res_high_po   w=1.41 l=64
XM11  vcn_raw ib_tia1 msrc2   vdd_fe  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=4 ad=1.2 as=1.7 pd=9.2 ps=11.6
XM12  vcn_raw vcn_raw nsrc    vss     sky130_fd_pr__nfet_01v8     w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
XR12  nsrc    vss     vss             sky130_fd_pr__res_high_po   w=1.41 l=120
XR13  vcn_raw vcn     vss             sky130_fd_pr__res_high_po   w=1.41 l=500
XC12  vss     vcn     vss     vss     sky130_fd_pr__nfet_01v8     w=20 l=20 m=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
.ends tia1_refs

.control
save v(pre)
ac lin 1 1meg 1meg
let zt = abs(v(pre)) / 1000
echo transimpedance = $&zt
.endc

.end
