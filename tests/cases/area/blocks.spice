* Cells with known device areas, for the tests of tools/area.py (written for this project).
.subckt leaf a b vss
x1 a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
x2 a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=5
x3 a b vss sky130_fd_pr__res_high_po w=0.35 l=100
x4 a b vss vss sky130_fd_pr__pfet_01v8 w=1 l=1 m=3
.ends leaf
.subckt top a b vss
xl1 a b vss leaf
xl2 b a vss leaf
c1 a b 1p
.ends top
