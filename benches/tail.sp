* tail: undershoot after 40 fC (row undershoot): the largest excursion of shp past its baseline
* after the peak, over a window of more than 5 tau_f (130 us), as a magnitude in % of the peak.
.include $ROOT/cells/rasqfe_shaper.spice
.include $ROOT/cells/rasqfe.spice
.include $ROOT/benches/lib/rasqfe_bench.spice
.param dvth = 0.010
.include $ROOT/benches/lib/rasqfe_chain.spice
.include $ROOT/benches/lib/rasqfe_track.spice
* 40 fC: 1 uA trapezoid, 10 ns edges, 30 ns top, starting at 2 us
iq cath in pwl(0 0 2u 0 2.01u 1u 2.04u 1u 2.05u 0)

.control
set num_threads=1
save v(xdut.shp)
tran 5n 132u 0 50n
meas tran vb find v(xdut.shp) at=1.95u
meas tran vpk min v(xdut.shp) from=2u to=8u
meas tran tpk min_at v(xdut.shp) from=2u to=8u
meas tran vover max v(xdut.shp) from=tpk to=132u
meas tran vend find v(xdut.shp) at=132u
let us = abs(vover - vb)/(vb - vpk)*100
let resid = (vend - vb)*1e3
echo "undershoot_pct = $&us"
echo "residual_end_mv = $&resid"
.endc
.end
