* headroom_fake.sp    Known drain voltages for the headroom measurement
* Three saturated devices and one in triode (XMT), two levels down as in a
* channel.

.param vda=0.3 vdb=0.15 vdp=1.6 vdt=0.05

.subckt sky130_fd_pr__nfet_01v8 d g s b
msky130_fd_pr__nfet_01v8 d g s b nmodel w=10u l=1u
.model nmodel nmos level=54
.ends
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b
msky130_fd_pr__pfet_01v8_lvt d g s b pmodel w=10u l=1u
.model pmodel pmos level=54
.ends

.subckt cell da db dp dt vdd vss
XMA   da  gn  vss vss sky130_fd_pr__nfet_01v8
XMB   db  gn  vss vss sky130_fd_pr__nfet_01v8
XMT   dt  vdd vss vss sky130_fd_pr__nfet_01v8
XMP   dp  gp  vdd vdd sky130_fd_pr__pfet_01v8_lvt
Vgn   gn  vss 0.5
Vgp   gp  vss 1.3
.ends
.subckt top da db dp dt vdd vss
Xcell da db dp dt vdd vss cell
.ends

Vdd   vdd 0 1.8
Vda   da  0 {vda}
Vdb   db  0 {vdb}
Vdp   dp  0 {vdp}
Vdt   dt  0 {vdt}
Xdut  da db dp dt vdd 0 top

.control
op
set hr_vds = 10
set hr_margin = 10
set hr_path = xdut.xcell
set hr_saturated = 1
set hr_model = msky130_fd_pr__nfet_01v8
set hr_list = ( xma xmb )
source benches/include/headroom.ngs
set hr_model = msky130_fd_pr__pfet_01v8_lvt
set hr_list = ( xmp )
source benches/include/headroom.ngs
set hr_model = msky130_fd_pr__nfet_01v8
set hr_saturated = 0
set hr_list = ( xmt )
source benches/include/headroom.ngs
echo vds_min = $hr_vds
echo margin_min = $hr_margin
echo vds_at $hr_vds_at
echo margin_at $hr_margin_at
let vdsat_b = @m.xdut.xcell.xmb.msky130_fd_pr__nfet_01v8[vdsat]
echo vdsat_b = $&vdsat_b
.endc
.end
