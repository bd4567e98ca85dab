* linearity: gain and nonlinearity at the held output (rows gain, inl). Charges of 0.5, 1, 2, 5,
* 10, 20, 30 and 40 fC, 200 us apart (the CSA's reset takes 100..250 us to recover from a large
* charge: design review D7; the datasheet states the spacing), each held and read by the bench ADC
* through the sequencer; the clock runs from 3.9 us before each charge to 15 us after it, with no edges between;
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
* the clock: 10 MHz windows from about 4 us before each charge to 15 us after it, one PULSE source
* with a pulse count a window, in series (their sum); no edges between windows
vclk0 clksrc c1 pulse(0 {vdd} 0 2n 2n 48n 100n 201)
vclk1 c1 c2 pulse(0 {vdd} 201.1u 2n 2n 48n 100n 190)
vclk2 c2 c3 pulse(0 {vdd} 401.1u 2n 2n 48n 100n 190)
vclk3 c3 c4 pulse(0 {vdd} 601.1u 2n 2n 48n 100n 190)
vclk4 c4 c5 pulse(0 {vdd} 801.1u 2n 2n 48n 100n 190)
vclk5 c5 c6 pulse(0 {vdd} 1001.1u 2n 2n 48n 100n 190)
vclk6 c6 c7 pulse(0 {vdd} 1201.1u 2n 2n 48n 100n 190)
vclk7 c7 0 pulse(0 {vdd} 1401.1u 2n 2n 48n 100n 190)
* charges: trapezoids with 10 ns edges and a 30 ns top, area I x 40 ns
iq cath in pwl(0 0 5u 0 5.01u 12.5n 5.04u 12.5n 5.05u 0
+ 205u 0 205.01u 25n 205.04u 25n 205.05u 0
+ 405u 0 405.01u 50n 405.04u 50n 405.05u 0
+ 605u 0 605.01u 125n 605.04u 125n 605.05u 0
+ 805u 0 805.01u 250n 805.04u 250n 805.05u 0
+ 1005u 0 1005.01u 500n 1005.04u 500n 1005.05u 0
+ 1205u 0 1205.01u 750n 1205.04u 750n 1205.05u 0
+ 1405u 0 1405.01u 1u 1405.04u 1u 1405.05u 0)

.control
set num_threads=1
save v(vddb) v(out) v(cadc) v(samp) v(xdut.i1)
tran 5n 1425u 0 50n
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
  let tk = 5u + k*200u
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
    * the capacitor is held from samp's fall: read it once the 2 ns edge has settled (design review F9)
    let tr = ts1 + 30n
    meas tran vr find v(cadc) at=$&tr
    let amv = (vb - vr)*1e3
    echo "lin_point $&qfc $&amv"
  else
    echo "lin_missed $&qfc"
  end
  let k = k + 1
end
meas tran i1b find v(xdut.i1) at=1404.8u
meas tran i1max max v(xdut.i1) from=1405u to=1410u
let i1rise = (i1max - i1b)*1e3
echo "int1_rise_40fc_mv = $&i1rise"
echo "int1_top_40fc_v = $&i1max"
.endc
.end
