* linearity: gain and nonlinearity at the held output (rows gain, inl). Charges of 0.5, 1, 2, 5,
* 10, 20, 30 and 40 fC, 20 us apart, each held and read by the bench ADC through the sequencer;
* the amplitude is the tracked baseline at `out` just before the charge less the value the ADC
* read. benches/linfit.py fits the line (post script). Threshold: half of 0.5 fC below the
* baseline. INT1's highest point at 40 fC is printed for design review D5.
.include $ROOT/cells/rasqfe_shaper.spice
.include $ROOT/cells/rasqfe.spice
.include $ROOT/benches/lib/rasqfe_bench.spice
.param dvth = 0.0025
.include $ROOT/benches/lib/rasqfe_chain.spice
.include $ROOT/benches/lib/rasqfe_logic.spice
* charges: trapezoids with 10 ns edges and a 30 ns top, area I x 40 ns
iq cath in pwl(0 0 5u 0 5.01u 12.5n 5.04u 12.5n 5.05u 0
+ 25u 0 25.01u 25n 25.04u 25n 25.05u 0
+ 45u 0 45.01u 50n 45.04u 50n 45.05u 0
+ 65u 0 65.01u 125n 65.04u 125n 65.05u 0
+ 85u 0 85.01u 250n 85.04u 250n 85.05u 0
+ 105u 0 105.01u 500n 105.04u 500n 105.05u 0
+ 125u 0 125.01u 750n 125.04u 750n 125.05u 0
+ 145u 0 145.01u 1u 145.04u 1u 145.05u 0)

.control
set num_threads=1
save v(vddb) v(out) v(cadc) v(samp) v(xdut.i1)
tran 5n 160u 0 20n
let vh = vecmax(v(vddb))/2
meas tran ts1 when v(samp)=vh fall=1
meas tran ts2 when v(samp)=vh fall=2
meas tran ts3 when v(samp)=vh fall=3
meas tran ts4 when v(samp)=vh fall=4
meas tran ts5 when v(samp)=vh fall=5
meas tran ts6 when v(samp)=vh fall=6
meas tran ts7 when v(samp)=vh fall=7
meas tran ts8 when v(samp)=vh fall=8
meas tran vr1 find v(cadc) at=ts1
meas tran vr2 find v(cadc) at=ts2
meas tran vr3 find v(cadc) at=ts3
meas tran vr4 find v(cadc) at=ts4
meas tran vr5 find v(cadc) at=ts5
meas tran vr6 find v(cadc) at=ts6
meas tran vr7 find v(cadc) at=ts7
meas tran vr8 find v(cadc) at=ts8
meas tran vb1 find v(out) at=4.8u
meas tran vb2 find v(out) at=24.8u
meas tran vb3 find v(out) at=44.8u
meas tran vb4 find v(out) at=64.8u
meas tran vb5 find v(out) at=84.8u
meas tran vb6 find v(out) at=104.8u
meas tran vb7 find v(out) at=124.8u
meas tran vb8 find v(out) at=144.8u
meas tran i1b find v(xdut.i1) at=144.8u
meas tran i1max max v(xdut.i1) from=145u to=150u
* the sampling windows must belong to the frames, one each
let inorder = (ts1 gt 5u)*(ts1 lt 25u)*(ts2 lt 45u)*(ts3 lt 65u)*(ts4 lt 85u)*(ts5 lt 105u)*(ts6 lt 125u)*(ts7 lt 145u)*(ts8 gt 145u)
let a1 = (vb1 - vr1)*1e3
let a2 = (vb2 - vr2)*1e3
let a3 = (vb3 - vr3)*1e3
let a4 = (vb4 - vr4)*1e3
let a5 = (vb5 - vr5)*1e3
let a6 = (vb6 - vr6)*1e3
let a7 = (vb7 - vr7)*1e3
let a8 = (vb8 - vr8)*1e3
let i1rise = (i1max - i1b)*1e3
let i1top = i1max
echo "lin_frames_in_order $&inorder"
echo "lin_point 0.5 $&a1"
echo "lin_point 1 $&a2"
echo "lin_point 2 $&a3"
echo "lin_point 5 $&a4"
echo "lin_point 10 $&a5"
echo "lin_point 20 $&a6"
echo "lin_point 30 $&a7"
echo "lin_point 40 $&a8"
echo "int1_rise_40fc_mv = $&i1rise"
echo "int1_top_40fc_v = $&i1top"
.endc
.end
