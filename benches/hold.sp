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

* KLU, ngspice's other sparse solver: the same circuit and tolerances in less CPU time; the figures
* move by rounding only (design review E8)
.option klu

.control
set num_threads=1
save v(vddb) v(xdut.shp) v(cadc) v(samp) v(out)
* to 10.5 us: the ADC's sampling ends at 9.1 us, clock-locked to the charge at 5 us; nothing later is
* measured (a run whose sampling falls later loses ts1 and fails)
tran 5n 10.5u 0 20n
let vh = vecmax(v(vddb))/2
meas tran ts1 when v(samp)=vh fall=1
* the capacitor is held from samp's fall: read it once the 2 ns edge has settled (design review F9)
let tr1 = ts1 + 30n
meas tran vr1 find v(cadc) at=$&tr1
meas tran vpk min v(xdut.shp) from=5u to=8u
meas tran vb find v(xdut.shp) at=4.8u
let err = (vr1 - vpk)*1e3
let amp = (vb - vpk)*1e3
echo "error_mv = $&err"
echo "shp_amplitude_mv = $&amp"
.endc
.end
