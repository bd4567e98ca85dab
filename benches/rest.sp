* rest: shp's resting level before any charge, for the spread under mismatch (run with --samples 30;
* no row: information for the threshold's setting, design review E1 and E2). The whole channel as
* the pulse bench has it, at 1 nA leakage, with no charge: the operating point, then 5 us of
* transient. Printed: shp_rest_v (shp at 4.95 us), vref2_v (the bias's reference for shp's
* baseline), shp_minus_vref2_mv (what the baseline holder leaves: its offset and the rest), and
* shp_drift_uv (shp at 4.95 us less shp at 1.95 us), which shows that the level read is at rest.
.include $ROOT/cells/rasqfe_shaper.spice
.include $ROOT/cells/rasqfe.spice
.include $ROOT/benches/lib/rasqfe_bench.spice
.param dvth = 0.010
.include $ROOT/benches/lib/rasqfe_chain.spice
.include $ROOT/benches/lib/rasqfe_track.spice

.control
set num_threads=1
save v(xdut.shp) v(xdut.vref2)
tran 5n 5u 0 10n
meas tran s1 find v(xdut.shp) at=1.95u
meas tran s2 find v(xdut.shp) at=4.95u
meas tran r2 find v(xdut.vref2) at=4.95u
let d_mv = (s2 - r2)*1e3
let drift_uv = (s2 - s1)*1e6
echo "shp_rest_v = $&s2"
echo "vref2_v = $&r2"
echo "shp_minus_vref2_mv = $&d_mv"
echo "shp_drift_uv = $&drift_uv"
.endc
.end
