* ------------------------------------------------------------------------------
* disc.spice    continuous-time discriminator with hysteresis
* ------------------------------------------------------------------------------

.subckt disc inp inn out ibias vdd vss

* bias
XMb    ibias    ibias    vdd      vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=2   ad=2.9    as=5.8    pd=20.58  ps=41.16  $ standard Vt keeps the lvt decoupling cap inverted
XMt1   tail     ibias    vdd      vdd  sky130_fd_pr__pfet_01v8     w=200   l=1    nf=20  ad=29     as=31.9   pd=205.8  ps=226.4  $ 100 uA, 0.13 V headroom at ss_cold and 0.85 V input
XMt2   tail2    ibias    vdd      vdd  sky130_fd_pr__pfet_01v8     w=100   l=1    nf=10  ad=14.5   as=17.4   pd=102.9  ps=123.5  $ 50 uA
XMcb   vdd      ibias    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=20    l=5    nf=1   ad=5.8    as=5.8    pd=40.58  ps=40.58  $ about 0.8 pF to vdd

* input stage
XM1    first_n  inp      tail     tail sky130_fd_pr__pfet_01v8_lvt w=180   l=1    nf=18  ad=26.1   as=29     pd=185.2  ps=205.8  $ 180 um2 each for lvt mismatch, bulk on tail keeps vdd off the inputs
XM2    first_p  inn      tail     tail sky130_fd_pr__pfet_01v8_lvt w=180   l=1    nf=18  ad=26.1   as=29     pd=185.2  ps=205.8
XR1    first_n  vss      vss           sky130_fd_pr__res_high_po   w=1.41  l=43.4 $ about 10 kOhm, stage gain 5.3 to 7.6
XR2    first_p  vss      vss           sky130_fd_pr__res_high_po   w=1.41  l=43.4
XC1    first_n  vss                    sky130_fd_pr__cap_mim_m3_1  w=13.2  l=13.2 $ 0.35 pF, first stage near 40 MHz
XC2    first_p  vss                    sky130_fd_pr__cap_mim_m3_1  w=13.2  l=13.2

* hysteresis stage
XM5    latch_a  first_p  tail2    vdd  sky130_fd_pr__pfet_01v8_lvt w=16    l=1    nf=2   ad=2.32   as=4.64   pd=16.58  ps=33.16
XM6    latch_b  first_n  tail2    vdd  sky130_fd_pr__pfet_01v8_lvt w=16    l=1    nf=2   ad=2.32   as=4.64   pd=16.58  ps=33.16
XM7    latch_a  latch_a  vss      vss  sky130_fd_pr__nfet_01v8     w=3     l=1    nf=1   ad=0.87   as=0.87   pd=6.58   ps=6.58
XM8    latch_b  latch_b  vss      vss  sky130_fd_pr__nfet_01v8     w=3     l=1    nf=1   ad=0.87   as=0.87   pd=6.58   ps=6.58
XM9    latch_a  latch_b  vss      vss  sky130_fd_pr__nfet_01v8     w=3.35  l=1    nf=1   ad=0.9715 as=0.9715 pd=7.28   ps=7.28   $ 1.12 times the diode sets the hysteresis
XM10   latch_b  latch_a  vss      vss  sky130_fd_pr__nfet_01v8     w=3.35  l=1    nf=1   ad=0.9715 as=0.9715 pd=7.28   ps=7.28

* single-ended stage
XM11   mirror   latch_a  vss      vss  sky130_fd_pr__nfet_01v8     w=3     l=1    nf=1   ad=0.87   as=0.87   pd=6.58   ps=6.58
XM12   third    latch_b  vss      vss  sky130_fd_pr__nfet_01v8     w=3     l=1    nf=1   ad=0.87   as=0.87   pd=6.58   ps=6.58
XM13   mirror   mirror   vdd      vdd  sky130_fd_pr__pfet_01v8     w=4     l=1    nf=1   ad=1.16   as=1.16   pd=8.58   ps=8.58
XM14   third    mirror   vdd      vdd  sky130_fd_pr__pfet_01v8     w=4     l=1    nf=1   ad=1.16   as=1.16   pd=8.58   ps=8.58

* output inverters
XM15   inv1     third    vss      vss  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 nf=1   ad=0.145  as=0.145  pd=1.58   ps=1.58
XM16   inv1     third    vdd      vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
XM17   inv2     inv1     vss      vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
XM18   inv2     inv1     vdd      vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15 nf=1   ad=0.58   as=0.58   pd=4.58   ps=4.58
XM19   out      inv2     vss      vss  sky130_fd_pr__nfet_01v8     w=2     l=0.15 nf=1   ad=0.58   as=0.58   pd=4.58   ps=4.58
XM20   out      inv2     vdd      vdd  sky130_fd_pr__pfet_01v8     w=4     l=0.15 nf=1   ad=1.16   as=1.16   pd=8.58   ps=8.58

.ends disc
