* burst: ten 20 fC charges 10 us apart, 2 nA of signal, read through the sequencer (design review
* F1, F4, F9; rows burst, burst_low_leak). Threshold 3.5 mV below shp's rest. Each charge is read as
* the frame bench reads it: out's tracked baseline just before the charge less the value the bench
* ADC holds after its first sampling in the charge's 10 us (read after samp's fall has settled).
* Printed: one line `burst_read K MV` a charge (`burst_missed K` when it was not read);
* burst_dev_pct, the largest |read_k / read_1 - 1| in %, a charge not read counting as 100 %;
* one line `burst_shp K V` a charge with shp's level just before it, and burst_shp_shift_mv, the
* largest shift of that level from the first charge's (a magnitude); burst_csa_out_lowest_v, the
* charge amplifier's lowest level over the burst (information).
.include $ROOT/cells/rasqfe_shaper.spice
.include $ROOT/cells/rasqfe.spice
.include $ROOT/benches/lib/rasqfe_bench.spice
.param dvth = 0.0035
.include $ROOT/benches/lib/rasqfe_chain.spice
.include $ROOT/benches/lib/rasqfe_logic.spice
* the clock runs throughout
vclk clksrc 0 pulse(0 {vdd} 0 2n 2n 48n 100n)
* charges: trapezoids with 10 ns edges and a 30 ns top, area iqb x 40 ns: 0.5 uA is 20 fC (the rows);
* `make stream` raises it to find the largest signal current the channel reads within 3 %
.param iqb = 0.5u
iq cath in pwl(0 0 5u 0 5.01u {iqb} 5.04u {iqb} 5.05u 0
+ 15u 0 15.01u {iqb} 15.04u {iqb} 15.05u 0
+ 25u 0 25.01u {iqb} 25.04u {iqb} 25.05u 0
+ 35u 0 35.01u {iqb} 35.04u {iqb} 35.05u 0
+ 45u 0 45.01u {iqb} 45.04u {iqb} 45.05u 0
+ 55u 0 55.01u {iqb} 55.04u {iqb} 55.05u 0
+ 65u 0 65.01u {iqb} 65.04u {iqb} 65.05u 0
+ 75u 0 75.01u {iqb} 75.04u {iqb} 75.05u 0
+ 85u 0 85.01u {iqb} 85.04u {iqb} 85.05u 0
+ 95u 0 95.01u {iqb} 95.04u {iqb} 95.05u 0)

* KLU, ngspice's other sparse solver: the same circuit and tolerances in less CPU time; the figures
* move by rounding only (design review E8)
.option klu

.control
set num_threads=1
save v(vddb) v(xdut.shp) v(out) v(cadc) v(samp) v(xdut.csa_out)
tran 5n 101u 0 20n
let vh = vecmax(v(vddb))/2
let n = 10
let k = 0
let read1 = 0
let dev = 0
let shift = 0
while k lt n
  let tk = 5u + k*10u
  let tb = tk - 0.2u
  let te = tk + 10u
  if te gt 100.9u
    let te = 100.9u
  end
  let ts1 = 0
  meas tran ts1 when v(samp)=vh fall=1 td=$&tk
  meas tran vb find v(out) at=$&tb
  meas tran vs find v(xdut.shp) at=$&tb
  let j = k + 1
  if k eq 0
    let vs1 = vs
  end
  let sh = abs(vs - vs1)*1e3
  if sh gt shift
    let shift = sh
  end
  echo "burst_shp $&j $&vs"
  let dk = 100
  if (ts1 gt tk) * (ts1 lt te)
    * the capacitor is held from samp's fall: read it once the 2 ns edge has settled
    let tr = ts1 + 30n
    meas tran vr find v(cadc) at=$&tr
    let amv = (vb - vr)*1e3
    echo "burst_read $&j $&amv"
    if k eq 0
      let read1 = amv
    end
    if read1 gt 0
      let dk = abs(amv/read1 - 1)*100
    end
  else
    echo "burst_missed $&j"
  end
  if dk gt dev
    let dev = dk
  end
  let k = k + 1
end
meas tran cmin min v(xdut.csa_out) from=5u to=100.9u
echo "burst_csa_out_lowest_v = $&cmin"
echo "burst_shp_shift_mv = $&shift"
echo "burst_dev_pct = $&dev"
wrdata burst_waves.txt v(xdut.shp) v(out) v(xdut.csa_out) v(samp)
.endc
.end
