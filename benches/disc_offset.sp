* disc_offset: the discriminator's input offset (design review E2, for the datasheet's threshold
* range; run with --samples 30 for its spread under mismatch). The discriminator with the channel's
* bias: vth from a bench source through 1 kohm at the bias's vref2 less 5 mV (where the threshold
* sits under shp's baseline); shp from a slow triangular ramp, 20 mV above vth down to 20 mV below and
* back, at 0.1 mV/us, through 10 kohm (about INT2's closed-loop output resistance at the signal's
* frequencies) with shp's wire and Cs (0.56 pF). Printed: disc_offset_mv, the level of shp at trig's
* rise less vth (shp falling: the crossing that starts a frame), and disc_hyst_mv, the level at
* trig's fall less the level at its rise. At 0.1 mV/us the comparator's 0.1 us delay is 0.01 mV.
xbias vdd 0 ib_csa ib_int1 ib_int2 ib_pkd ib_disc v2ut vref2 rasqfe_bias
xdisc shp vth trig ib_disc vdd 0 rasqfe_disc
vdd vdd 0 {vdd}
* the bias's other outputs end in diodes, as in the blocks
xl1 ib_csa ib_csa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2 ib_int1 ib_int1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl3 ib_int2 ib_int2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl4 ib_pkd ib_pkd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl5 v2ut v2ut 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the threshold and the ramp (bench sources): vth = vref2 - 5 mV; shp = vth + 20 mV - ramp
bvth vthsrc 0 v = v(vref2) - 0.005
rvth vthsrc vth 1k
cvth vth 0 40f
vramp ramp 0 pwl(0 0 20u 0 420u 0.04 820u 0)
bshp shpsrc 0 v = v(vthsrc) + 0.020 - v(ramp)
rshp shpsrc shp 10k
cshp shp 0 0.56p
cw_trig trig 0 40f

.control
set num_threads=1
save v(shp) v(vth) v(trig) v(vdd)
tran 50n 820u 0 200n
let vh = vecmax(v(vdd))/2
meas tran tr when v(trig)=vh rise=1 td=20u
meas tran tf when v(trig)=vh fall=1 td=420u
meas tran sr find v(shp) at=tr
meas tran thr find v(vth) at=tr
meas tran sf find v(shp) at=tf
let disc_offset_mv = (sr - thr)*1e3
let disc_hyst_mv = (sf - sr)*1e3
echo "disc_offset_mv = $&disc_offset_mv"
echo "disc_hyst_mv = $&disc_hyst_mv"
.endc
.end
