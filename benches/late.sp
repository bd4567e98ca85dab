* late: an event just above the threshold (second review R3). A first charge of 30 fC, read with
* the usual threshold, gives shp's amplitude A at this corner; the threshold is then moved to 94% of
* A below the baseline, and a second, equal charge 20 us later crosses it only 0.1..0.15 us before
* its peak. The sequencer's synchronised release comes 0.2..0.3 us after the crossing, after that
* peak; the peak detector enters peak mode on trig itself, which the discriminator raises within
* about 0.1 us. Printed: the second value as the ADC reads it less shp's extreme (mV), and as a
* share of A. (Closer to the peak than the discriminator's delay, no design of this kind holds the
* peak: at 97% the error is about +9 mV at tt; the datasheet says so.)
.include $ROOT/cells/rasqfe_shaper.spice
.include $ROOT/cells/rasqfe.spice
.include $ROOT/benches/lib/rasqfe_bench.spice
.param dvth = 0.010
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
xdut in vth out trig hold pd_rst vdd 0 rasqfe
xdet in cath vddb rasqfe_det
.include $ROOT/benches/lib/rasqfe_logic.spice
* the clock runs throughout
vclk clksrc 0 pulse(0 {vdd} 0 2n 2n 48n 100n)
iq cath in pwl(0 0 5u 0 5.01u 0.75u 5.04u 0.75u 5.05u 0 25u 0 25.01u 0.75u 25.04u 0.75u 25.05u 0)
* bench threshold: the baseline sampled over the first 2 us; shp's lowest point over the first
* event caught by an ideal bench peak follower (reset until 4 us); after 20 us the threshold sits at
* 94% of that amplitude below the baseline
bbase vbs 0 v = v(xdut.shp)
vsctl sctl 0 pwl(0 1 2u 1 2.01u 0)
ssh vbs vbase sctl 0 swsh
.model swsh sw vt=0.5 vh=0.1 ron=100 roff=1e13
cbase vbase 0 1n
* peak follower: vmh is pulled down at 0.1 A/V while it is above shp (10 ns on 1 nF), never up
bmin vmh 0 i = 0.1*max(0, v(vmh) - v(xdut.shp))
cmin vmh 0 1n
vrctl rctl 0 pwl(0 1 4u 1 4.01u 0)
sres vmh vbase rctl 0 swsh
vwsel wsel 0 pwl(0 0 20u 0 20.2u 1)
bvth vthsrc 0 v = v(vbase) - (1 - v(wsel))*{dvth} - v(wsel)*0.94*(v(vbase) - v(vmh))
rvth vthsrc vth 1k

* KLU, ngspice's other sparse solver: the same circuit and tolerances in less CPU time; the figures
* move by rounding only (design review E8)
.option klu

.control
set num_threads=1
save v(vddb) v(xdut.shp) v(cadc) v(samp) v(vmh) v(vbase)
tran 5n 33u 0 20n
let vh = vecmax(v(vddb))/2
meas tran vb find v(vbase) at=19u
meas tran vm find v(vmh) at=19u
meas tran ts2 when v(samp)=vh fall=2
* the capacitor is held from samp's fall: read it once the 2 ns edge has settled (design review F9)
let tr2 = ts2 + 30n
meas tran vr2 find v(cadc) at=$&tr2
meas tran vp2 min v(xdut.shp) from=25u to=30u
let amp = (vb - vm)*1e3
let err = (vr2 - vp2)*1e3
let rel = err/amp*100
echo "first_amplitude_mv = $&amp"
echo "late_error_mv = $&err"
echo "late_error_pct = $&rel"
.endc
.end
