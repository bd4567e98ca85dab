* pileup: two 40 fC charges 100 us apart (design review D7; run at ss_cold by `make review`, not a
* row): shp's amplitude for the second against the first, and the CSA output's lowest point.
.include $ROOT/cells/rasqfe_shaper.spice
.include $ROOT/cells/rasqfe.spice
.include $ROOT/benches/lib/rasqfe_bench.spice
.param dvth = 0.010
.include $ROOT/benches/lib/rasqfe_chain.spice
.include $ROOT/benches/lib/rasqfe_track.spice
iq cath in pwl(0 0 5u 0 5.01u 1u 5.04u 1u 5.05u 0 105u 0 105.01u 1u 105.04u 1u 105.05u 0)

.control
set num_threads=1
save v(xdut.shp) v(xdut.csa_out)
tran 5n 112u 0 50n
meas tran vb1 find v(xdut.shp) at=4.9u
meas tran vp1 min v(xdut.shp) from=5u to=10u
meas tran vb2 find v(xdut.shp) at=104.9u
meas tran vp2 min v(xdut.shp) from=105u to=110u
meas tran cmin min v(xdut.csa_out) from=5u to=112u
let a1 = (vb1 - vp1)*1e3
let a2 = (vb2 - vp2)*1e3
let rel = (a2/a1 - 1)*100
echo "first_mv = $&a1"
echo "second_mv = $&a2"
echo "second_vs_first_pct = $&rel"
echo "csa_out_lowest_v = $&cmin"
.endc
.end
