* linearity: gain and nonlinearity at the held output (rows gain, inl). Charges of 0.5, 1, 2, 5,
* 10, 20, 30 and 40 fC, 20 us apart, each held and read by the bench ADC through the sequencer;
* the amplitude is the tracked baseline at `out` just before the charge less the value the ADC
* read in that charge's window. A charge that the channel did not read in its window (no trigger)
* prints as missed. benches/linfit.py fits the line (post script). Threshold: half of 0.5 fC below
* the baseline. INT1's highest point at 40 fC is printed for design review D5.
.include $ROOT/cells/rasqfe_shaper.spice
.include $ROOT/cells/rasqfe.spice
.include $ROOT/benches/lib/rasqfe_bench.spice
.param dvth = 0.0025
.include $ROOT/benches/lib/rasqfe_chain.spice
.include $ROOT/benches/lib/rasqfe_logic.spice
* charges: trapezoids with 10 ns edges and a 30 ns top, area I x 40 ns
iq cath in pwl(0 0 5u 0 5.01u 12.5n 5.04u 12.5n 5.05u 0
+ 25u 0 25.01u 25n 25.04u 25n 25.05u 0
+ 45u 0 45.01u 50n 45.04u 50n 45.05u 0
+ 65u 0 65.01u 125n 65.04u 125n 65.05u 0
+ 85u 0 85.01u 250n 85.04u 250n 85.05u 0
+ 105u 0 105.01u 500n 105.04u 500n 105.05u 0
+ 125u 0 125.01u 750n 125.04u 750n 125.05u 0
+ 145u 0 145.01u 1u 145.04u 1u 145.05u 0)

.control
set num_threads=1
save v(vddb) v(out) v(cadc) v(samp) v(xdut.i1)
tran 5n 160u 0 20n
let vh = vecmax(v(vddb))/2
let k = 0
let qq = vector(8)
let qq[0] = 0.5
let qq[1] = 1
let qq[2] = 2
let qq[3] = 5
let qq[4] = 10
let qq[5] = 20
let qq[6] = 30
let qq[7] = 40
while k lt 8
  let tk = 5u + k*20u
  let tb = tk - 0.2u
  let te = tk + 19.5u
  let ts1 = 0
  let ts2 = 1
  meas tran ts1 when v(samp)=vh fall=1 td=$&tk
  meas tran ts2 when v(samp)=vh fall=2 td=$&tk
  meas tran vb find v(out) at=$&tb
  let qfc = qq[k]
  let read = (ts1 gt tk) * (ts1 lt tk + 15u) * ((ts2 gt te) + (ts2 lt tk))
  if read
    meas tran vr find v(cadc) at=$&ts1
    let amv = (vb - vr)*1e3
    echo "lin_point $&qfc $&amv"
  else
    echo "lin_missed $&qfc"
  end
  let k = k + 1
end
meas tran i1b find v(xdut.i1) at=144.8u
meas tran i1max max v(xdut.i1) from=145u to=150u
let i1rise = (i1max - i1b)*1e3
echo "int1_rise_40fc_mv = $&i1rise"
echo "int1_top_40fc_v = $&i1max"
.endc
.end
