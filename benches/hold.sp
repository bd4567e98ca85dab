* hold: peak-hold error at 20 fC (row hold_error, 30 fixed-seed mismatch samples at tt): the value
* the bench ADC reads from `out` in HOLD, through the sequencer, less shp's extreme, in mV.
.include $ROOT/cells/rasqfe_shaper.spice
.include $ROOT/cells/rasqfe.spice
.include $ROOT/benches/lib/rasqfe_bench.spice
.param dvth = 0.010
.include $ROOT/benches/lib/rasqfe_chain.spice
.include $ROOT/benches/lib/rasqfe_logic.spice
* the clock runs throughout
vclk clksrc 0 pulse(0 {vdd} 0 2n 2n 48n 100n)
* 20 fC: 0.5 uA trapezoid, 10 ns edges, 30 ns top, at 5 us
iq cath in pwl(0 0 5u 0 5.01u 0.5u 5.04u 0.5u 5.05u 0)

.control
set num_threads=1
save v(vddb) v(xdut.shp) v(cadc) v(samp) v(out)
tran 5n 13u 0 20n
let vh = vecmax(v(vddb))/2
meas tran ts1 when v(samp)=vh fall=1
meas tran vr1 find v(cadc) at=ts1
meas tran vpk min v(xdut.shp) from=5u to=8u
meas tran vb find v(xdut.shp) at=4.8u
let err = (vr1 - vpk)*1e3
let amp = (vb - vpk)*1e3
echo "error_mv = $&err"
echo "shp_amplitude_mv = $&amp"
.endc
.end
