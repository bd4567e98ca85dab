* pulse: peaking time at 20 fC (row peaking): start of the charge pulse to shp's extreme.
* Also prints, as information, shp's amplitude per fC, the CSA's step and INT1's rise, and the CSA's
* DC point (design review D1 runs this bench at leakages of 0.1, 1 and 2 nA: `make review`).
.include $ROOT/cells/rasqfe_shaper.spice
.include $ROOT/cells/rasqfe.spice
.include $ROOT/benches/lib/rasqfe_bench.spice
.param dvth = 0.010
.include $ROOT/benches/lib/rasqfe_chain.spice
.include $ROOT/benches/lib/rasqfe_track.spice
* 20 fC: 0.5 uA trapezoid, 10 ns edges, 30 ns top, starting at 2 us
iq cath in pwl(0 0 2u 0 2.01u 0.5u 2.04u 0.5u 2.05u 0)

.control
set num_threads=1
save v(xdut.shp) v(xdut.csa_out) v(xdut.i1) v(in) v(xdut.vref)
tran 2n 8u 0 10n
meas tran vb find v(xdut.shp) at=1.95u
meas tran vpk min v(xdut.shp) from=2u to=8u
meas tran tpk min_at v(xdut.shp) from=2u to=8u
meas tran cb find v(xdut.csa_out) at=1.95u
meas tran cmin min v(xdut.csa_out) from=2u to=8u
meas tran ib find v(xdut.i1) at=1.95u
meas tran imax max v(xdut.i1) from=2u to=8u
meas tran vin find v(in) at=1.95u
meas tran vref find v(xdut.vref) at=1.95u
let peaking = (tpk - 2u)*1e6
let dvcsa = (vref - cb)*1e3
let shpgain = (vb - vpk)/20*1e3
let csagain = (cb - cmin)/20*1e3
let int1rise = (imax - ib)*1e3
echo "peaking_us = $&peaking"
echo "shp_mv_fc = $&shpgain"
echo "csa_mv_fc = $&csagain"
echo "int1_rise_mv = $&int1rise"
echo "shp_baseline_v = $&vb"
echo "csa_in_v = $&vin"
echo "csa_out_v = $&cb"
echo "vref_minus_csa_out_mv = $&dvcsa"
* shp's waveform for the datasheet's plot (tools/datasheet_plots.py), into this run's own folder
wrdata pulse_waves.txt v(xdut.shp)
.endc
.end
