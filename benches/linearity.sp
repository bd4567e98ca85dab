* linearity: gain and nonlinearity at the held output (rows gain, inl). Charges of 0.5, 1, 2, 5,
* 10, 20, 30 and 40 fC, sp = 25 us apart (the recovery pair returns csa_out within 10 us of 40 fC,
* row recovery; the datasheet states the rates), each held and read by the bench ADC
* through the sequencer; the clock runs from 1.1 us before each charge to 12.6 us after it, with no edges between;
* the amplitude is the tracked baseline at `out` just before the charge less the value the ADC
* read in that charge's window. A charge that the channel did not read in its window (no trigger)
* prints as missed. benches/linfit.py fits the line (post script). Threshold: half of 0.5 fC below
* the baseline. INT1's highest point at 40 fC is printed for design review D5.
.include $ROOT/cells/rasqfe_shaper.spice
.include $ROOT/cells/rasqfe.spice
.include $ROOT/benches/lib/rasqfe_bench.spice
.param dvth = 0.0025
* the spacing of the charges: their times, the clock's windows and the measures' windows follow it
* (at least 20 us: a clock window runs from 1.1 us before its charge to 12.6 us after it, and a
* charge's measures to 19.5 us after it)
.param sp = 25u
.csparam sp = {sp}
.include $ROOT/benches/lib/rasqfe_chain.spice
.include $ROOT/benches/lib/rasqfe_logic.spice
* the clock: 10 MHz windows from 1.1 us before each charge to 12.6 us after it (each frame is read,
* reset and re-armed by then), one PULSE source with a pulse count a window, in series (their sum);
* no edges between windows (design review E8)
vclk0 clksrc c1 pulse(0 {vdd} 0 2n 2n 48n 100n 176)
vclk1 c1 c2 pulse(0 {vdd} {3.9u + 1*sp} 2n 2n 48n 100n 137)
vclk2 c2 c3 pulse(0 {vdd} {3.9u + 2*sp} 2n 2n 48n 100n 137)
vclk3 c3 c4 pulse(0 {vdd} {3.9u + 3*sp} 2n 2n 48n 100n 137)
vclk4 c4 c5 pulse(0 {vdd} {3.9u + 4*sp} 2n 2n 48n 100n 137)
vclk5 c5 c6 pulse(0 {vdd} {3.9u + 5*sp} 2n 2n 48n 100n 137)
vclk6 c6 c7 pulse(0 {vdd} {3.9u + 6*sp} 2n 2n 48n 100n 137)
vclk7 c7 0 pulse(0 {vdd} {3.9u + 7*sp} 2n 2n 48n 100n 137)
* charges: trapezoids with 10 ns edges and a 30 ns top, area I x 40 ns
iq cath in pwl(0 0 5u 0 5.01u 12.5n 5.04u 12.5n 5.05u 0
+ {5u + 1*sp} 0 {5u + 1*sp + 10n} 25n {5u + 1*sp + 40n} 25n {5u + 1*sp + 50n} 0
+ {5u + 2*sp} 0 {5u + 2*sp + 10n} 50n {5u + 2*sp + 40n} 50n {5u + 2*sp + 50n} 0
+ {5u + 3*sp} 0 {5u + 3*sp + 10n} 125n {5u + 3*sp + 40n} 125n {5u + 3*sp + 50n} 0
+ {5u + 4*sp} 0 {5u + 4*sp + 10n} 250n {5u + 4*sp + 40n} 250n {5u + 4*sp + 50n} 0
+ {5u + 5*sp} 0 {5u + 5*sp + 10n} 500n {5u + 5*sp + 40n} 500n {5u + 5*sp + 50n} 0
+ {5u + 6*sp} 0 {5u + 6*sp + 10n} 750n {5u + 6*sp + 40n} 750n {5u + 6*sp + 50n} 0
+ {5u + 7*sp} 0 {5u + 7*sp + 10n} 1u {5u + 7*sp + 40n} 1u {5u + 7*sp + 50n} 0)

* KLU, ngspice's other sparse solver: the same circuit and tolerances in less CPU time (design
* review E8)
.option klu

.control
set num_threads=1
save v(vddb) v(out) v(cadc) v(samp) v(xdut.i1)
* the last charge's window: 20 us
let tstop = 5u + 7*sp + 20u
tran 5n $&tstop 0 50n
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
  let tk = 5u + k*sp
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
let t40 = 5u + 7*sp
let t40b = t40 - 0.2u
let t40e = t40 + 5u
meas tran i1b find v(xdut.i1) at=$&t40b
meas tran i1max max v(xdut.i1) from=$&t40 to=$&t40e
let i1rise = (i1max - i1b)*1e3
echo "int1_rise_40fc_mv = $&i1rise"
echo "int1_top_40fc_v = $&i1max"
.endc
.end
