* bias.sp    Reference headroom and supply current by block

.param lg=0 b0=0 b1=1 b2=1 b3=0 vthv=0.68

* supply
Vsup   vdd 0 {vdd}

* channel, threshold 20 mV below vbl, no hit
.include benches/include/channel.sp

.control
set thr = 0.02
source benches/include/threshold.ngs
op

* ------------------------------------------------------------------------------
* Reference headroom
* ------------------------------------------------------------------------------

set hr_vds = 10
set hr_margin = 10
set hr_path = xdut.xbias
set hr_saturated = 1

* core, sink references and sinks
set hr_model = msky130_fd_pr__nfet_01v8
set hr_list = ( xmn1 xmn2 xmc0 xmb0 xmcb xmc2 xmb2 xmc3 xmb3 xmc4 xmb4 xmc5 xmb5 )
source benches/include/headroom.ngs
set hr_model = msky130_fd_pr__pfet_01v8_lvt
set hr_list = ( xmp1 xmp2 xmp3 xmp4 )
source benches/include/headroom.ngs

* Vgs/R, PTAT and MOS-only loops
set hr_model = msky130_fd_pr__nfet_01v8
set hr_list = ( xmra xmrb xpt3 xptc xpt4 xmo4 xmoc xmo5 xmo6 )
source benches/include/headroom.ngs
set hr_model = msky130_fd_pr__pfet_01v8_lvt
set hr_list = ( xmrp xmrv xpt1 xpt2 xmo1 xmo2 xmo3 )
source benches/include/headroom.ngs

* mirrors, knee and sinks into the load reference
set hr_model = msky130_fd_pr__nfet_01v8
set hr_list = ( xkd xkh xsd xso xho )
source benches/include/headroom.ngs
set hr_model = msky130_fd_pr__pfet_01v8_lvt
set hr_list = ( xkv xkp xsm )
source benches/include/headroom.ngs

* Below the knee XKS sinks more than XKP gives and falls into triode, which
* holds hot low. That is the knee's off state, so XKS has no margin to keep.
set hr_model = msky130_fd_pr__nfet_01v8
set hr_saturated = 0
set hr_list = ( xks )
source benches/include/headroom.ngs
set hr_saturated = 1

* TIA1 gate references
set hr_list = ( xm8 xm10 xm10b xm12 )
source benches/include/headroom.ngs
set hr_model = msky130_fd_pr__pfet_01v8_lvt
set hr_list = ( xm5 xm7 xm9 xm11 )
source benches/include/headroom.ngs

echo vds_min = $hr_vds
echo smallest Vds at $hr_vds_at
echo margin_min = $hr_margin
echo smallest saturation margin at $hr_margin_at

* XMO7 works in triode by design, and its Vds is the PTAT voltage that sets
* the MOS-only current rather than headroom, so it is printed on its own.
let vds_triode = @m.xdut.xbias.xmo7.msky130_fd_pr__nfet_01v8[vds]
echo vds_triode = $&vds_triode

* ------------------------------------------------------------------------------
* Supply current by block
* ------------------------------------------------------------------------------
* Device currents are read with @, which finds devices only in cells that are
* simulated from their schematics. The drawn tia1 is renumbered by extraction,
* so its current is vdd_fe's total less the bias cell's share. The switch
* drivers and logic gates draw leakage only and are left out, and
* current_rest (uA) is what the lists miss, total less the blocks.

set su_param = id

* rail, its pass device carries all of vdd_fe
set su_sum = 0
set su_path = xdut.xrail
set su_model = msky130_fd_pr__pfet_01v8_lvt
set su_list = ( xmp )
source benches/include/supply.ngs
let fe_total = $su_sum
set su_list = ( xm3 xm4 xh1 )
source benches/include/supply.ngs
set su_model = rbody
set su_param = i
set su_list = ( xrt )
source benches/include/supply.ngs
let rail = $su_sum
set su_param = id

* bias cell on vdd_fe, its TIA1 gate references and replica
set su_sum = 0
set su_path = xdut.xbias
set su_model = msky130_fd_pr__pfet_01v8_lvt
set su_list = ( xm5 xm7 xm9 xm11 xm3 )
source benches/include/supply.ngs
let fe_bias = $su_sum
let tia1 = fe_total - fe_bias

* bias cell on vdd
set su_sum = 0
set su_list = ( xmp1 xmp2 xmp3 xmp4 xmrp xmrv xpt1 xpt2 xmo1 xmo2 xmo3 xkv xkp xsm xmkt xmku xmp5 xmvt )
source benches/include/supply.ngs
set su_model = msky130_fd_pr__pfet_01v8
set su_list = ( xms1 xps1 xos1 xmg2 xmf )
source benches/include/supply.ngs
set su_model = msky130_fd_pr__nfet_03v3_nvt
set su_list = ( xmvf )
source benches/include/supply.ngs
let bias = $su_sum

* shaper, threshold buffer, discriminator
set su_sum = 0
set su_path = xdut.xtia2
set su_model = msky130_fd_pr__pfet_01v8
set su_list = ( xmb xmc xmtd xmt xm6 )
source benches/include/supply.ngs
let tia2 = $su_sum

set su_sum = 0
set su_path = xdut.xthbuf
set su_model = msky130_fd_pr__pfet_01v8_lvt
set su_list = ( xmb xmt )
source benches/include/supply.ngs
let thbuf = $su_sum

set su_sum = 0
set su_path = xdut.xdisc
set su_model = msky130_fd_pr__pfet_01v8
set su_list = ( xmb xmt1 xmt2 xm13 xm14 xm16 xm18 xm20 )
source benches/include/supply.ngs
let disc = $su_sum

* figures in mA and mW, with no sense resistor in the supply
let total = -i(vsup)
let rest = total - rail - bias - tia2 - thbuf - disc
let current_tia1 = tia1 * 1000
let current_rail = rail * 1000
let current_bias = bias * 1000
let current_tia2 = tia2 * 1000
let current_thbuf = thbuf * 1000
let current_disc = disc * 1000
let current_total = total * 1000
let current_rest = rest * 1e6
let power = total * v(vdd) * 1000
echo current_tia1 = $&current_tia1
echo current_rail = $&current_rail
echo current_bias = $&current_bias
echo current_tia2 = $&current_tia2
echo current_thbuf = $&current_thbuf
echo current_disc = $&current_disc
echo current_total = $&current_total
echo current_rest = $&current_rest
echo power = $&power
.endc

.end
