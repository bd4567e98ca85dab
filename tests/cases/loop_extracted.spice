* A small core in the form Magic's extraction gives (devices renumbered, fingers as separate devices,
* wiring as C elements), for the loop bench's connectivity choice. Test input written for
* tests/test_loop.py.
.subckt rasqfe_csa in csa_out pz vgf nbf vbpf vcp vcnf vdd vss
X0 vdd in f vdd sky130_fd_pr__pfet_01v8 ad=1.8 pd=12.7 as=1.8 ps=12.7 w=12.4 l=0.35
X1 f in vdd vdd sky130_fd_pr__pfet_01v8 ad=1.8 pd=12.7 as=1.8 ps=12.7 w=12.4 l=0.35
X2 csa_out vgf in in sky130_fd_pr__pfet_01v8_lvt ad=0.7 pd=5.6 as=0.7 ps=5.6 w=5 l=4
X3 hz vcp pl vdd sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.6 as=0.6 ps=4.6 w=4 l=1
X4 in f vdd vdd sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.6 as=0.6 ps=4.6 w=4 l=1
X5 vdd
+ in f vdd sky130_fd_pr__pfet_01v8 ad=1.8 pd=12.7 as=1.8 ps=12.7 w=12.4 l=0.35
X6 csa_out in sky130_fd_pr__cap_mim_m3_1 l=9.34 w=9.34
X7 f nbf sms vss sky130_fd_pr__nfet_01v8 ad=3 pd=22 as=3 ps=22 w=21.25 l=8
Cw0 csa_out in 1.25e-14
Cw1 in csa_out 0.5f
Cw2 in vdd 3.3e-14
Cw3 csa_out pz 1.6e-13
.ends rasqfe_csa
.subckt other in
X9 vdd in f vdd sky130_fd_pr__pfet_01v8 w=1 l=1
.ends other
