* tail: undershoot after 40 fC (row undershoot): the largest excursion of shp past its baseline
* after the peak, over a window of more than 5 tau_f (130 us), as a magnitude in % of the peak.
* Then, as information for design review D3, the same after 2 fC (window 60 us).
.include $ROOT/cells/rasqfe_shaper.spice
.include $ROOT/cells/rasqfe.spice
.include $ROOT/benches/lib/rasqfe_bench.spice
.param dvth = 0.010
.include $ROOT/benches/lib/rasqfe_chain.spice
.include $ROOT/benches/lib/rasqfe_track.spice
* 40 fC: 1 uA trapezoid, 10 ns edges, 30 ns top, starting at 2 us
iq cath in pwl(0 0 2u 0 2.01u 1u 2.04u 1u 2.05u 0 135u 0 135.01u 50n 135.04u 50n 135.05u 0)

* KLU, ngspice's other sparse solver: the same circuit and tolerances in less CPU time; the figures
* move by rounding only (design review E8)
.option klu

.control
set num_threads=1
save v(xdut.shp)
* max step 50 ns: 100 and 250 ns moved shp's 40 fC peak by 1.6 and 1.3 mV and the 2 fC undershoot by
* 2 % (design review E8)
tran 5n 195u 0 50n
meas tran vb find v(xdut.shp) at=1.95u
meas tran vpk min v(xdut.shp) from=2u to=8u
meas tran tpk min_at v(xdut.shp) from=2u to=8u
meas tran vover max v(xdut.shp) from=tpk to=132u
meas tran vend find v(xdut.shp) at=132u
let us = abs(vover - vb)/(vb - vpk)*100
let resid = (vend - vb)*1e3
meas tran vb2 find v(xdut.shp) at=134.95u
meas tran vpk2 min v(xdut.shp) from=135u to=140u
meas tran tpk2 min_at v(xdut.shp) from=135u to=140u
meas tran vover2 max v(xdut.shp) from=tpk2 to=195u
let us2 = abs(vover2 - vb2)/(vb2 - vpk2)*100
echo "undershoot_pct = $&us"
echo "undershoot_2fc_pct = $&us2"
echo "residual_end_mv = $&resid"
.endc
.end
