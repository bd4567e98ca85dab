* overload: charges read after a 100 fC overload (design review F2; rows overload_trig, overload).
* The whole channel with its sequencer in d_cosim, threshold 3.5 mV below shp's rest. Reference
* charges of 5 fC at 5 us and 20 fC at 15 us, alone; 100 fC at 25 us; then 5 fC at 50 us and 20 fC at
* 70 us (25 and 45 us after the overload). Each is read as the frame bench reads it: out's tracked
* baseline just before the charge less the value the bench ADC holds after its first sampling in the
* charge's window, which ends at the next charge (read after samp's fall has settled). Printed: one line `overload_read Q T MV` a
* charge (`overload_missed Q T` when it was not read); overload_trig_us, the time from the overload's
* peak at shp (its lowest point) to trig's first fall after it, printed only when trig falls within
* the run; overload_dev_pct, the larger of the two later charges' |read / the same charge's reference
* read - 1| in % (a charge not read, or a reference not read: 100); overload_csa_out_lowest_v and
* overload_csa_out_50us_less_rest_mv, where the charge amplifier went (information).
.include $ROOT/cells/rasqfe_shaper.spice
.include $ROOT/cells/rasqfe.spice
.include $ROOT/benches/lib/rasqfe_bench.spice
.param dvth = 0.0035
.include $ROOT/benches/lib/rasqfe_chain.spice
.include $ROOT/benches/lib/rasqfe_logic.spice
* the clock runs throughout
vclk clksrc 0 pulse(0 {vdd} 0 2n 2n 48n 100n)
* charges: trapezoids with 10 ns edges and a 30 ns top, area I x 40 ns: 5, 20, 100, 5 and 20 fC
iq cath in pwl(0 0 5u 0 5.01u 125n 5.04u 125n 5.05u 0
+ 15u 0 15.01u 0.5u 15.04u 0.5u 15.05u 0
+ 25u 0 25.01u 2.5u 25.04u 2.5u 25.05u 0
+ 50u 0 50.01u 125n 50.04u 125n 50.05u 0
+ 70u 0 70.01u 0.5u 70.04u 0.5u 70.05u 0)

* KLU, ngspice's other sparse solver: the same circuit and tolerances in less CPU time; the figures
* move by rounding only (design review E8)
.option klu

.control
set num_threads=1
save v(vddb) v(xdut.shp) v(out) v(cadc) v(samp) v(trig) v(xdut.csa_out)
tran 5n 76u 0 20n
let vh = vecmax(v(vddb))/2
let tend = 75.9u
* the charges: time and charge (fC)
let tq = vector(5)
let tq[0] = 5u
let tq[1] = 15u
let tq[2] = 25u
let tq[3] = 50u
let tq[4] = 70u
let qq = vector(5)
let qq[0] = 5
let qq[1] = 20
let qq[2] = 100
let qq[3] = 5
let qq[4] = 20
let rd = vector(5)
let got = vector(5)
let k = 0
while k lt 5
  let tk = tq[k]
  let tb = tk - 0.2u
  * its window ends at the next charge
  let te = tend
  if k lt 4
    let te = tq[k + 1]
  end
  let ts1 = 0
  meas tran ts1 when v(samp)=vh fall=1 td=$&tk
  meas tran vb find v(out) at=$&tb
  let qfc = qq[k]
  let tus = tk*1e6
  let got[k] = 0
  if (ts1 gt tk) * (ts1 lt te)
    * the capacitor is held from samp's fall: read it once the 2 ns edge has settled
    let tr = ts1 + 30n
    meas tran vr find v(cadc) at=$&tr
    let rd[k] = (vb - vr)*1e3
    let got[k] = 1
    let amv = rd[k]
    echo "overload_read $&qfc $&tus $&amv"
  else
    echo "overload_missed $&qfc $&tus"
  end
  let k = k + 1
end
* each later charge against its own reference: 5 fC (index 3 against 0), 20 fC (4 against 1)
let d5 = 100
let d20 = 100
if got[0] * got[3] * (rd[0] gt 0)
  let d5 = abs(rd[3]/rd[0] - 1)*100
end
if got[1] * got[4] * (rd[1] gt 0)
  let d20 = abs(rd[4]/rd[1] - 1)*100
end
let dev = d5
if d20 gt d5
  let dev = d20
end
echo "overload_dev_5fc_pct = $&d5"
echo "overload_dev_20fc_pct = $&d20"
echo "overload_dev_pct = $&dev"
* trig: its first fall after the overload's peak at shp
meas tran vrest find v(xdut.csa_out) at=4.8u
meas tran tpk min_at v(xdut.shp) from=25u to=30u
let ttf = 0
meas tran ttf when v(trig)=vh fall=1 td=tpk
if ttf gt tpk
  let trig_us = (ttf - tpk)*1e6
  echo "overload_trig_us = $&trig_us"
else
  echo "overload: trig did not fall after the overload within the run: no overload_trig_us"
end
meas tran cmin min v(xdut.csa_out) from=25u to=75.9u
meas tran c50 find v(xdut.csa_out) at=49.8u
let c50_mv = (c50 - vrest)*1e3
echo "overload_csa_out_lowest_v = $&cmin"
echo "overload_csa_out_50us_less_rest_mv = $&c50_mv"
wrdata overload_waves.txt v(xdut.shp) v(out) v(trig) v(xdut.csa_out) v(samp)
.endc
.end
