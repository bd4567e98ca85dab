* startup: the bias's start-up (row startup): from the supply at 90% to the CSA's reference current
* within 5% of its final value, for supply ramps of 1 us and 1 ms from 0 V (two copies of the bias,
* one transient); the worse is printed. Each bias drives diode-connected nfet_01v8 loads like the
* blocks' own terminations.
vdd1 vdd1 0 pwl(0 0 1u {vdd})
vdd2 vdd2 0 pwl(0 0 1m {vdd})
xbias1 vdd1 0 ibm1 a1 a2 a3 a4 a5 a6 rasqfe_bias
xbias2 vdd2 0 ibm2 b1 b2 b3 b4 b5 b6 rasqfe_bias
vm1 ibm1 ib1 0
vm2 ibm2 ib2 0
xl10 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl11 a1 a1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl12 a2 a2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl13 a3 a3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl14 a4 a4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
rl15 a5 0 100meg
rl16 a6 0 10meg
xl20 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl21 b1 b1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl22 b2 b2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl23 b3 b3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl24 b4 b4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
rl25 b5 0 100meg
rl26 b6 0 10meg

.control
set num_threads=1
save i(vm1) i(vm2) v(vdd1) v(vdd2)
tran 5n 1.06m 0 100n uic
let vtop = vecmax(v(vdd1))
let v90 = 0.9*vtop
meas tran t901 when v(vdd1)=v90 rise=1
meas tran t902 when v(vdd2)=v90 rise=1
meas tran if1 find i(vm1) at=1.06m
meas tran if2 find i(vm2) at=1.06m
let e1 = abs(i(vm1)/if1 - 1)
let e2 = abs(i(vm2)/if2 - 1)
meas tran tset1 when e1=0.05 cross=last
meas tran tset2 when e2=0.05 cross=last
* a reference already within 5% when the supply reaches 90% has settled: 0, not a negative time
let d1 = (tset1 - t901)*1e6
let d2 = (tset2 - t902)*1e6
let s1 = (d1 + abs(d1))/2
let s2 = (d2 + abs(d2))/2
let sw = (s1 + s2 + abs(s1 - s2))/2
let ibu = if1*1e6
echo "settle_1us_ramp_us = $&s1"
echo "settle_1ms_ramp_us = $&s2"
echo "settle_us = $&sw"
echo "ib_csa_ua = $&ibu"
.endc
.end
