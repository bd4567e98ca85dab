* settle: the whole channel's start-up and overload recovery (design review E4). Two copies of the
* channel in one transient from no operating point (uic): A with a supply ramp of 1 us from 0 V, B
* with a ramp of 1 ms. Each copy has its detector (cathode network on the same ramped supply) and
* static controls (peak detector tracking), each through 1 kohm. Printed: the time from the supply
* at 90 % to shp within 1 mV of its end value, for each ramp (us), and the worse; then a 150 fC
* charge into A at 6.1 ms: the time from the charge to trig's fall (us), and as information the time
* csa_out spends more than 20 mV below its level after it (trig falls as soon as the clipped pulse
* has passed shp, while the CSA may still sit at its floor). End values: A at 6 ms, B at 7.6 ms (the
* row allows 5 ms from the supply at 90 %). Thresholds: B's is
* at 0 V (trig never fires, so the discriminator does not toggle on shp's moving level during the
* ramp, which slowed a whole-chain ramp to minutes per simulated ms); A's is 0 V until 6.05 ms and
* then shp's level sampled from 6.03 to 6.05 ms less 10 mV, as in the other benches. Only the measured nodes are saved.
* A channel that is not settled prints no settling figure (its rows then fail): each copy's shp must
* move less than 0.5 mV over the last 0.5 ms before its end value, and its CSA must be alive and
* regulated there: csa_out within 20 mV of the servo's target x and less than 5 mV peak to peak (an
* oscillating CSA or one stuck at a rail fails). These checks and their values are printed.
.include $ROOT/cells/rasqfe_shaper.spice
.include $ROOT/cells/rasqfe.spice
.include $ROOT/benches/lib/rasqfe_bench.spice
.param tov = 6.1m

* ---- channel A: 1 us ramp, then the overload
vdda vdda 0 pwl(0 0 1u {vdd})
xa ina vtha outa triga holda pdrsta vdda 0 rasqfe
xdeta ina catha vdda rasqfe_det
rholda holda 0 1k
rpdrsta vdda pdrsta 1k
* 150 fC: 3.75 uA trapezoid, 10 ns edges, 30 ns top
iqa catha ina pwl(0 0 {tov} 0 {tov + 10n} 3.75u {tov + 40n} 3.75u {tov + 50n} 0)
* threshold: 0 V, then shp's level sampled from 6.03 to 6.05 ms less 10 mV (bench source, 1 kohm)
bvtsa vtsa 0 v = v(xa.shp) - 0.010
vsctla sctla 0 pwl(0 0 6.03m 0 6.0301m 1 6.05m 1 6.0501m 0)
ssha vtsa vhsa sctla 0 swsh
.model swsh sw vt=0.5 vh=0.1 ron=100 roff=1e13
chsa vhsa 0 1n ic=0
vsela sela 0 pwl(0 0 6.051m 0 6.0511m 1)
bvtha vthsrca 0 v = v(sela)*v(vhsa)
rvtha vthsrca vtha 1k

* ---- channel B: 1 ms ramp, threshold at 0 V
vddb vddb 0 pwl(0 0 1m {vdd})
xb inb vthb outb trigb holdb pdrstb vddb 0 rasqfe
xdetb inb cathb vddb rasqfe_det
rholdb holdb 0 1k
rpdrstb vddb pdrstb 1k
rvthb vthb 0 1k

* KLU, ngspice's other sparse solver: the same circuit and tolerances in less CPU time (design
* review E8)
.option klu

.control
set num_threads=1
save v(vdda) v(vddb) v(xa.shp) v(xb.shp) v(triga) v(xa.vgf) v(xb.vgf) v(xa.csa_out) v(xb.csa_out) v(xa.xcsab.x) v(xb.xcsab.x)
tran 100n 7.6m 0 5u uic
let vtop = vecmax(v(vddb))
let v90 = 0.9*vtop
let vh = vtop/2
meas tran t90a when v(vdda)=v90 rise=1
meas tran t90b when v(vddb)=v90 rise=1
meas tran enda find v(xa.shp) at=6m
meas tran endb find v(xb.shp) at=7.6m
let ea = abs(v(xa.shp) - enda)
let eb = abs(v(xb.shp) - endb)
meas tran tseta when ea=1m cross=last from=0 to=6m
meas tran tsetb when eb=1m cross=last
let set_1us_ramp_us = (tseta - t90a)*1e6
let set_1ms_ramp_us = (tsetb - t90b)*1e6
let settle_worst_us = (set_1us_ramp_us + set_1ms_ramp_us + abs(set_1us_ramp_us - set_1ms_ramp_us))/2
meas tran ttr when v(triga)=vh rise=1 td=6.1m
meas tran ttf when v(triga)=vh fall=1 td=6.1m
let overload_us = (ttf - 6.1m)*1e6
let trig_rise_us = (ttr - 6.1m)*1e6
* drift over the last 0.5 ms before each end value: a settled channel moves far less than 1 mV
meas tran pa find v(xa.shp) at=5.5m
meas tran pb find v(xb.shp) at=7.1m
let drift_a_mv = abs(enda - pa)*1e3
let drift_b_mv = abs(endb - pb)*1e3
meas tran vgfa find v(xa.vgf) at=6m
meas tran vgfb find v(xb.vgf) at=7.6m
* the CSA alive and regulated at each end: csa_out against the servo's target, and its swing
meas tran coa find v(xa.csa_out) at=6m
meas tran cob find v(xb.csa_out) at=7.6m
meas tran xxa find v(xa.xcsab.x) at=6m
meas tran xxb find v(xb.xcsab.x) at=7.6m
meas tran comaxa max v(xa.csa_out) from=5.5m to=6m
meas tran comina min v(xa.csa_out) from=5.5m to=6m
meas tran comaxb max v(xb.csa_out) from=7.1m to=7.6m
meas tran cominb min v(xb.csa_out) from=7.1m to=7.6m
let coerr_a_mv = (coa - xxa)*1e3
let coerr_b_mv = (cob - xxb)*1e3
let copp_a_mv = (comaxa - comina)*1e3
let copp_b_mv = (comaxb - cominb)*1e3
echo "shp_end_a = $&enda"
echo "shp_end_b = $&endb"
echo "vgf_end_a = $&vgfa"
echo "vgf_end_b = $&vgfb"
echo "csa_out_end_a = $&coa"
echo "csa_out_end_b = $&cob"
echo "csa_out_less_x_a_mv = $&coerr_a_mv"
echo "csa_out_less_x_b_mv = $&coerr_b_mv"
echo "csa_out_pp_a_mv = $&copp_a_mv"
echo "csa_out_pp_b_mv = $&copp_b_mv"
echo "drift_a_mv = $&drift_a_mv"
echo "drift_b_mv = $&drift_b_mv"
let oka = (drift_a_mv lt 0.5) and (copp_a_mv lt 5) and (abs(coerr_a_mv) lt 20)
let okb = (drift_b_mv lt 0.5) and (copp_b_mv lt 5) and (abs(coerr_b_mv) lt 20)
if oka and okb
  let settle_ms = settle_worst_us/1000
  echo "settle_1us_ramp_us = $&set_1us_ramp_us"
  echo "settle_1ms_ramp_us = $&set_1ms_ramp_us"
  echo "settle_shp_us = $&settle_worst_us"
  echo "settle_ms = $&settle_ms"
else
  echo "settle: the channel is not settled at its end (drift, csa_out swing or csa_out off its target): no settling figure"
end
* the CSA's own recovery (information): trig falls once shp is back, while csa_out may still sit at
* its floor with the overload's charge on in; the time csa_out spends more than 20 mV below its level
* at 6 ms, from the charge to the end, is the channel's dead time
let lowa = v(xa.csa_out) lt (coa - 0.02)
meas tran deada integ lowa from=6.1m to=7.6m
let overload_csa_dead_us = deada*1e6
echo "overload_csa_dead_us = $&overload_csa_dead_us"
echo "overload_trig_rise_us = $&trig_rise_us"
echo "overload_150fc_us = $&overload_us"
wrdata settle_waves.txt v(xa.shp) v(xb.shp) v(xa.vgf) v(xb.vgf) v(xa.csa_out) v(xb.csa_out) v(triga)
.endc
.end
