* droop: the held output's change over 20 us in HOLD after 20 fC (stretch row droop, at 85 C).
* Controls as the sequencer gives them, from bench sources through 1 kohm: pd_rst falls 0.3 us
* after the charge (peak mode), hold rises 1.6 us later; out is read 1 us into HOLD and 20 us later.
.include $ROOT/cells/rasqfe_shaper.spice
.include $ROOT/cells/rasqfe.spice
.include $ROOT/benches/lib/rasqfe_bench.spice
.param dvth = 0.010
.include $ROOT/benches/lib/rasqfe_chain.spice
vholdsrc holdsrc 0 pwl(0 0 6.9u 0 6.902u {vdd})
rhold holdsrc hold 1k
vpdrsrc pdrsrc 0 pwl(0 {vdd} 5.3u {vdd} 5.302u 0)
rpdrst pdrsrc pd_rst 1k
iq cath in pwl(0 0 5u 0 5.01u 0.5u 5.04u 0.5u 5.05u 0)

.control
set num_threads=1
save v(out)
tran 5n 28.5u 0 50n
meas tran v1 find v(out) at=7.9u
meas tran v2 find v(out) at=27.9u
let d = abs(v2 - v1)*1e3
echo "droop_mv = $&d"
.endc
.end
