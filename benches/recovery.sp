* recovery: the charge amplifier's return after 40 fC at 1 nA of leakage (design review F1, G4; row
* recovery). The whole channel in track mode (no sequencer). Printed: csa_out_rest_v, csa_out's level
* just before the charge; csa_out_lowest_v, its lowest level after it; recovery_us, the time from the
* charge until csa_out is back within 10 mV of that rest level for good (the last time it was outside
* the band, over 150 us, long enough to show a slow return); recovery_overshoot_mv, csa_out's largest
* excursion above rest after that return. A csa_out still outside the band at the end of the window
* has not come back: then neither recovery_us nor the overshoot is printed, and the row fails.
* recovery_switch_ons counts the recovery pair's turn-ons after the charge (1; 2 means it chattered).
.include $ROOT/cells/rasqfe_shaper.spice
.include $ROOT/cells/rasqfe.spice
.include $ROOT/benches/lib/rasqfe_bench.spice
.param dvth = 0.010
.include $ROOT/benches/lib/rasqfe_chain.spice
.include $ROOT/benches/lib/rasqfe_track.spice
* 40 fC: 1 uA trapezoid, 10 ns edges, 30 ns top, at 3 us
iq cath in pwl(0 0 3u 0 3.01u 1u 3.04u 1u 3.05u 0)

.option klu

.control
set num_threads=1
save v(xdut.csa_out) v(xdut.vgr) v(vddb)
tran 5n 153.1u 0 100n
let tq = 3u
let band = 10m
meas tran vrest find v(xdut.csa_out) at=2.9u
meas tran vlow min v(xdut.csa_out) from=3u to=153u
meas tran vfin find v(xdut.csa_out) at=153u
let e = abs(v(xdut.csa_out) - vrest)
* the last crossing of the band's edge after the charge: the return for good when csa_out ends
* inside the band, else its last exit (no figure then)
let trec = tq
meas tran trec when e=10m cross=last from=3u to=153u
* the recovery pair's switch-ons after the charge (vgr's rising edges): one, or it chattered
let vh = vecmax(v(vddb))/2
let ton1 = 0
let ton2 = 0
meas tran ton1 when v(xdut.vgr)=vh rise=1 from=3u to=153u
meas tran ton2 when v(xdut.vgr)=vh rise=2 from=3u to=153u
let ons = (ton1 gt tq) + (ton2 gt ton1)*(ton1 gt tq)
echo "recovery_switch_ons = $&ons"
echo "csa_out_rest_v = $&vrest"
echo "csa_out_lowest_v = $&vlow"
let fin_mv = (vfin - vrest)*1e3
echo "csa_out_end_less_rest_mv = $&fin_mv"
if (abs(vfin - vrest) lt band) and (trec gt tq)
  let recovery_us = (trec - tq)*1e6
  meas tran vover max v(xdut.csa_out) from=trec to=153u
  let over_mv = (vover - vrest)*1e3
  echo "recovery_us = $&recovery_us"
  echo "recovery_overshoot_mv = $&over_mv"
else
  echo "recovery: csa_out is not back within 10 mV of its rest level 150 us after the charge: no recovery figure"
end
wrdata recovery_waves.txt v(xdut.csa_out)
.endc
.end
