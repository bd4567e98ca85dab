* Not wired into signoff/rasqfe.toml yet: with the reset servo as committed the channel oscillates
* after a supply ramp and this transient would run for hours (docs/failures.md, "Re-arm, start-up").
* settle: the whole channel's start-up and overload recovery (design review E4). Two copies of the
* channel in one transient from no operating point (uic): A with a supply ramp of 1 us from 0 V, B
* with a ramp of 1 ms. Each copy has its detector (cathode network on the same ramped supply) and
* static controls (peak detector tracking), each through 1 kohm. Printed: the time from the supply
* at 90 % to shp within 1 mV of its end value, for each ramp (us), and the worse; then a 150 fC
* charge into A at 7 ms: the time from the charge to trig's fall (us). Thresholds: B's is
* at 0 V (trig never fires, so the discriminator does not toggle on shp's moving level during the
* ramp, which slowed a whole-chain ramp to minutes per simulated ms); A's is 0 V until 6.95 ms and
* then shp's level at 6.95 ms less 10 mV, as in the other benches. Only the measured nodes are saved.
.include $ROOT/cells/rasqfe_shaper.spice
.include $ROOT/cells/rasqfe.spice
.include $ROOT/benches/lib/rasqfe_bench.spice
.param tov = 7m

* ---- channel A: 1 us ramp, then the overload
vdda vdda 0 pwl(0 0 1u {vdd})
xa ina vtha outa triga holda pdrsta vdda 0 rasqfe
xdeta ina catha vdda rasqfe_det
rholda holda 0 1k
rpdrsta vdda pdrsta 1k
* 150 fC: 3.75 uA trapezoid, 10 ns edges, 30 ns top
iqa catha ina pwl(0 0 {tov} 0 {tov + 10n} 3.75u {tov + 40n} 3.75u {tov + 50n} 0)
* threshold: 0 V, then shp's level sampled from 6.93 to 6.95 ms less 10 mV (bench source, 1 kohm)
bvtsa vtsa 0 v = v(xa.shp) - 0.010
vsctla sctla 0 pwl(0 0 6.93m 0 6.9301m 1 6.95m 1 6.9501m 0)
ssha vtsa vhsa sctla 0 swsh
.model swsh sw vt=0.5 vh=0.1 ron=100 roff=1e13
chsa vhsa 0 1n ic=0
vsela sela 0 pwl(0 0 6.951m 0 6.9511m 1)
bvtha vthsrca 0 v = v(sela)*v(vhsa)
rvtha vthsrca vtha 1k

* ---- channel B: 1 ms ramp, threshold at 0 V
vddb vddb 0 pwl(0 0 1m {vdd})
xb inb vthb outb trigb holdb pdrstb vddb 0 rasqfe
xdetb inb cathb vddb rasqfe_det
rholdb holdb 0 1k
rpdrstb vddb pdrstb 1k
rvthb vthb 0 1k

.control
set num_threads=1
save v(vdda) v(vddb) v(xa.shp) v(xb.shp) v(triga) v(xa.vgf) v(xb.vgf) v(xa.csa_out) v(xb.csa_out)
tran 100n 9m 0 2u uic
let vtop = vecmax(v(vddb))
let v90 = 0.9*vtop
let vh = vtop/2
meas tran t90a when v(vdda)=v90 rise=1
meas tran t90b when v(vddb)=v90 rise=1
meas tran enda find v(xa.shp) at=6.9m
meas tran endb find v(xb.shp) at=9m
let ea = abs(v(xa.shp) - enda)
let eb = abs(v(xb.shp) - endb)
meas tran tseta when ea=1m cross=last from=0 to=6.9m
meas tran tsetb when eb=1m cross=last
let set_1us_ramp_us = (tseta - t90a)*1e6
let set_1ms_ramp_us = (tsetb - t90b)*1e6
let settle_worst_us = (set_1us_ramp_us + set_1ms_ramp_us + abs(set_1us_ramp_us - set_1ms_ramp_us))/2
meas tran ttr when v(triga)=vh rise=1 td=7m
meas tran ttf when v(triga)=vh fall=1 td=7m
let overload_us = (ttf - 7m)*1e6
let trig_rise_us = (ttr - 7m)*1e6
* drift over the last 0.5 ms before each end value: a settled channel moves far less than 1 mV
meas tran pa find v(xa.shp) at=6.4m
meas tran pb find v(xb.shp) at=8.5m
let drift_a_mv = abs(enda - pa)*1e3
let drift_b_mv = abs(endb - pb)*1e3
meas tran vgfa find v(xa.vgf) at=6.9m
meas tran vgfb find v(xb.vgf) at=9m
echo "shp_end_a = $&enda"
echo "shp_end_b = $&endb"
echo "vgf_end_a = $&vgfa"
echo "vgf_end_b = $&vgfb"
echo "drift_a_mv = $&drift_a_mv"
echo "drift_b_mv = $&drift_b_mv"
echo "settle_1us_ramp_us = $&set_1us_ramp_us"
echo "settle_1ms_ramp_us = $&set_1ms_ramp_us"
echo "settle_shp_us = $&settle_worst_us"
echo "overload_trig_rise_us = $&trig_rise_us"
echo "overload_150fc_us = $&overload_us"
wrdata settle_waves.txt v(xa.shp) v(xb.shp) v(xa.vgf) v(xb.vgf) v(xa.csa_out) v(xb.csa_out) v(triga)
.endc
.end
