* extracted_fake.spice    A small extraction in Magic's style for merge.py
.subckt tia1 in pre vss
X0 pre in vss vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X1 vss in pre vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X2 pre in vss vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X3 pre vss vss sky130_fd_pr__res_high_po_1p41 l=16.7
X4 vss pre vss sky130_fd_pr__res_high_po_1p41 l=16.7
X5 pre vss sky130_fd_pr__cap_mim_m3_1 l=7.07 w=7.07
X6 pre vss sky130_fd_pr__cap_mim_m3_1 l=7.07 w=7.07
Cw0 pre in 1.5e-14
.ends
