* supply_fake.sp    Known device currents for the supply sum
* Diodes fed by current sources and a resistor across a fixed voltage.

.param in=20u ip=30u vr=1

.subckt sky130_fd_pr__nfet_01v8 d g s b
msky130_fd_pr__nfet_01v8 d g s b nmodel w=10u l=1u
.model nmodel nmos level=54
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b
msky130_fd_pr__pfet_01v8 d g s b pmodel w=10u l=1u
.model pmodel pmos level=54
.ends
.subckt sky130_fd_pr__res_high_po r0 r1 b
rbody r0 r1 1k
.ends

.subckt cell dn dp vr vdd vss
XMN   dn  dn  vss vss sky130_fd_pr__nfet_01v8
XMP   dp  dp  vdd vdd sky130_fd_pr__pfet_01v8
XR    vr  vss vss     sky130_fd_pr__res_high_po
.ends
.subckt top dn dp vr vdd vss
Xcell dn dp vr vdd vss cell
.ends

Vdd   vdd 0 1.8
In    vdd dn {in}
Ip    dp  0  {ip}
Vr    vr  0  {vr}
Xdut  dn dp vr vdd 0 top

.control
op
set su_sum = 0
set su_path = xdut.xcell
set su_param = id
set su_model = msky130_fd_pr__nfet_01v8
set su_list = ( xmn )
source benches/include/supply.ngs
let current_n = $su_sum
set su_model = msky130_fd_pr__pfet_01v8
set su_list = ( xmp )
source benches/include/supply.ngs
let current_np = $su_sum
set su_model = rbody
set su_param = i
set su_list = ( xr )
source benches/include/supply.ngs
let current_all = $su_sum
echo current_n = $&current_n
echo current_np = $&current_np
echo current_all = $&current_all
.endc
.end
