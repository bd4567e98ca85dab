* supply: the channel's response to its supply (design review D8; `make review`, not a row). A 1 mV
* step on vdd with a 10 ns edge, then a 10 fC charge for the gain; the step's largest excursion of
* shp is printed as the charge that would give it. Then .ac from vdd to shp: 100 uV of ripple at
* 0.1 and 1 MHz as equivalent charge (amplitude). The detector's cathode follows vdd through 1 nF.
.include $ROOT/cells/rasqfe_shaper.spice
.include $ROOT/cells/rasqfe.spice
.include $ROOT/benches/lib/rasqfe_bench.spice
.param dvth = 0.010
vdd vdd 0 pwl(0 {vdd} 5u {vdd} 5.01u {vdd+0.001}) ac 1
vddb vddb 0 pwl(0 {vdd} 5u {vdd} 5.01u {vdd+0.001}) ac 1
xdut in vth out trig hold pd_rst vdd 0 rasqfe
xdet in cath vddb rasqfe_det
bvth vthsrc 0 v = v(xdut.shp) - {dvth}
rvth vthsrc vth 1k
.include $ROOT/benches/lib/rasqfe_track.spice
iq cath in pwl(0 0 30u 0 30.01u 0.25u 30.04u 0.25u 30.05u 0)

.control
set num_threads=1
save v(xdut.shp)
tran 5n 36u 0 20n
meas tran vb find v(xdut.shp) at=4.9u
meas tran vmax max v(xdut.shp) from=5u to=29u
meas tran vmin min v(xdut.shp) from=5u to=29u
meas tran vb2 find v(xdut.shp) at=29.9u
meas tran vp min v(xdut.shp) from=30u to=35u
let g = (vb2 - vp)/10
let up = abs(vmax - vb)
let dn = abs(vmin - vb)
let ex = (up + dn + abs(up - dn))/2
let qstep = ex/g
echo "gain_v_per_fc = $&g"
echo "step_1mv_equivalent_fc = $&qstep"
ac dec 10 10k 10meg
meas ac h1 find vm(xdut.shp) at=100k
meas ac h2 find vm(xdut.shp) at=1meg
let q100k = 100e-6*h1/tran1.g
let q1m = 100e-6*h2/tran1.g
echo "ripple_100uv_100khz_equivalent_fc = $&q100k"
echo "ripple_100uv_1mhz_equivalent_fc = $&q1m"
.endc
.end
