* leak_step: how fast the detector's leakage may rise without a false trigger (design review F6; no
* row: `make stream` runs it for the datasheet's use limits). The whole channel in track mode at
* 1 nA, threshold 3.5 mV below shp's rest; from 10 us the leakage rises by dleak along a ramp of
* tramp. Printed: shp_drop_mv, shp's largest fall below its rest after the ramp starts (toward the
* threshold); false_trig, 1 when the discriminator fired (0 when not); trig_high_us, how long it
* stayed high in all.
.include $ROOT/cells/rasqfe_shaper.spice
.include $ROOT/cells/rasqfe.spice
.include $ROOT/benches/lib/rasqfe_bench.spice
.param dvth = 0.0035
.param dleak = 0.5n
.param tramp = 100u
.csparam tstop = {10u + 3*tramp + 300u}
.include $ROOT/benches/lib/rasqfe_chain.spice
.include $ROOT/benches/lib/rasqfe_track.spice
iq cath in pwl(0 0 10u 0 {10u + tramp} {dleak})

.option klu

.control
set num_threads=1
save v(xdut.shp) v(trig) v(vddb)
let tmax = tstop
tran 20n $&tmax 0 1u
let vh = vecmax(v(vddb))/2
meas tran vrest find v(xdut.shp) at=9.9u
meas tran vlow min v(xdut.shp) from=10u to=$&tmax
let drop = (vrest - vlow)*1e3
echo "shp_drop_mv = $&drop"
let thigh = 0
meas tran thigh integ v(trig) from=10u to=$&tmax
let th_us = thigh/vh/2*1e6
let fired = th_us gt 0.05
echo "false_trig = $&fired"
echo "trig_high_us = $&th_us"
.endc
.end
