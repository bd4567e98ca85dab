* frame: the whole channel with its sequencer in d_cosim (rows function_tt, function).
* Charges of 2, 40, 2 and 20 fC at 5, 25, 45 and 65 us; each frame counts when its value as the
* bench ADC reads it lies within 20% of 10 mV/fC x Q below the tracked baseline, ready rose once for
* it, and the peak detector was reset and released from hold before the next charge. A ready in the
* quiet window (75..100 us) makes frames_ok 0.
.include $ROOT/cells/rasqfe_shaper.spice
.include $ROOT/cells/rasqfe.spice
.include $ROOT/benches/lib/rasqfe_bench.spice

.param dvth = 0.010
.include $ROOT/benches/lib/rasqfe_chain.spice
.include $ROOT/benches/lib/rasqfe_logic.spice
* charges: trapezoids with 10 ns edges and a 30 ns top, area I x 40 ns
iq cath in pwl(0 0 5u 0 5.01u 50n 5.04u 50n 5.05u 0
+ 25u 0 25.01u 1u 25.04u 1u 25.05u 0
+ 45u 0 45.01u 50n 45.04u 50n 45.05u 0
+ 65u 0 65.01u 0.5u 65.04u 0.5u 65.05u 0)

.control
set num_threads=1
save v(vddb) v(xdut.shp) v(out) v(cadc) v(readyin) v(samp) v(pd_rst) v(hold) v(trig) v(xdut.in) v(xdut.csa_out)
tran 5n 100u 0 20n
let vh = vecmax(v(vddb))/2
let q1 = 2e-15
let q2 = 40e-15
let q3 = 2e-15
let q4 = 20e-15
meas tran tr1 when v(readyin)=vh rise=1
meas tran tr2 when v(readyin)=vh rise=2
meas tran tr3 when v(readyin)=vh rise=3
meas tran tr4 when v(readyin)=vh rise=4
meas tran trl when v(readyin)=vh rise=last
meas tran ts1 when v(samp)=vh fall=1
meas tran ts2 when v(samp)=vh fall=2
meas tran ts3 when v(samp)=vh fall=3
meas tran ts4 when v(samp)=vh fall=4
meas tran vr1 find v(cadc) at=ts1
meas tran vr2 find v(cadc) at=ts2
meas tran vr3 find v(cadc) at=ts3
meas tran vr4 find v(cadc) at=ts4
meas tran vb1 find v(out) at=4.8u
meas tran vb2 find v(out) at=24.8u
meas tran vb3 find v(out) at=44.8u
meas tran vb4 find v(out) at=64.8u
meas tran pr1 find v(pd_rst) at=24.5u
meas tran pr2 find v(pd_rst) at=44.5u
meas tran pr3 find v(pd_rst) at=64.5u
meas tran pr4 find v(pd_rst) at=84.5u
meas tran hd1 find v(hold) at=24.5u
meas tran hd2 find v(hold) at=44.5u
meas tran hd3 find v(hold) at=64.5u
meas tran hd4 find v(hold) at=84.5u
let a1 = vb1 - vr1
let a2 = vb2 - vr2
let a3 = vb3 - vr3
let a4 = vb4 - vr4
let ok1 = (abs(a1 - 1e13*q1) le 0.2*1e13*q1) * (tr1 gt 5u) * (tr1 lt 15u) * (pr1 gt vh) * (hd1 lt vh)
let ok2 = (abs(a2 - 1e13*q2) le 0.2*1e13*q2) * (tr2 gt 25u) * (tr2 lt 35u) * (pr2 gt vh) * (hd2 lt vh)
let ok3 = (abs(a3 - 1e13*q3) le 0.2*1e13*q3) * (tr3 gt 45u) * (tr3 lt 55u) * (pr3 gt vh) * (hd3 lt vh)
let ok4 = (abs(a4 - 1e13*q4) le 0.2*1e13*q4) * (tr4 gt 65u) * (tr4 lt 75u) * (pr4 gt vh) * (hd4 lt vh)
let quiet = trl lt 75u
let frames = (ok1 + ok2 + ok3 + ok4) * quiet
let g1 = a1/q1*1e-12
let g2 = a2/q2*1e-12
let g3 = a3/q3*1e-12
let g4 = a4/q4*1e-12
echo "frame1_mv_fc = $&g1"
echo "frame2_mv_fc = $&g2"
echo "frame3_mv_fc = $&g3"
echo "frame4_mv_fc = $&g4"
let m1 = a1*1e3
let m2 = a2*1e3
let m3 = a3*1e3
let m4 = a4*1e3
echo "frame_read 1 2 $&m1"
echo "frame_read 2 40 $&m2"
echo "frame_read 3 2 $&m3"
echo "frame_read 4 20 $&m4"
echo "frames_ok = $&frames"
* waveforms for `make run`'s plot, into this run's own folder
wrdata frame_waves.txt v(xdut.shp) v(out) v(trig) v(readyin)
.endc
.end
