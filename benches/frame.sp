* frame: the whole channel with its sequencer in d_cosim (rows function_tt, function).
* Charges of 2, 40, 2 and 20 fC at 5, 25, 45 and 65 us; frame k counts when, within its own 20 us
* window, ready rose once (within 10 us of the charge), the bench ADC sampled once, the value it read
* lies within 20% of 10 mV/fC x Q below the baseline that `out` tracked just before the charge, and
* the peak detector was back in reset, out of hold, before the next charge. A ready in the quiet
* window (75..100 us) makes frames_ok 0. Measures that find nothing in a window (a missed frame) keep
* the value set before them and count the frame as failed.
.include $ROOT/cells/rasqfe_shaper.spice
.include $ROOT/cells/rasqfe.spice
.include $ROOT/benches/lib/rasqfe_bench.spice

.param dvth = 0.010
.include $ROOT/benches/lib/rasqfe_chain.spice
.include $ROOT/benches/lib/rasqfe_logic.spice
* the clock: 10 MHz windows from 1.1 us before each charge to 12.6 us after it (each frame is read,
* reset and re-armed by then), and on through the quiet window; one PULSE source with a pulse
* count a window, in series (their sum); no edges between windows (design review E8)
vclk0 clksrc c1 pulse(0 {vdd} 0 2n 2n 48n 100n 176)
vclk1 c1 c2 pulse(0 {vdd} 23.9u 2n 2n 48n 100n 137)
vclk2 c2 c3 pulse(0 {vdd} 43.9u 2n 2n 48n 100n 137)
vclk3 c3 0 pulse(0 {vdd} 63.9u 2n 2n 48n 100n 361)
* charges: trapezoids with 10 ns edges and a 30 ns top, area I x 40 ns
iq cath in pwl(0 0 5u 0 5.01u 50n 5.04u 50n 5.05u 0
+ 25u 0 25.01u 1u 25.04u 1u 25.05u 0
+ 45u 0 45.01u 50n 45.04u 50n 45.05u 0
+ 65u 0 65.01u 0.5u 65.04u 0.5u 65.05u 0)

* KLU, ngspice's other sparse solver: the same circuit and tolerances in less CPU time; the figures
* move by rounding only (design review E8)
.option klu

.control
set num_threads=1
save v(vddb) v(xdut.shp) v(out) v(cadc) v(readyin) v(samp) v(pd_rst) v(hold) v(trig)
tran 5n 100u 0 20n
let vh = vecmax(v(vddb))/2
* the last ready of the run: before 75 us, or the quiet window saw one
let trl = 0
meas tran trl when v(readyin)=vh rise=last
let quiet = trl lt 75u
let frames = 0
let k = 0
let tq = vector(4)
let tq[0] = 5u
let tq[1] = 25u
let tq[2] = 45u
let tq[3] = 65u
let qq = vector(4)
let qq[0] = 2e-15
let qq[1] = 40e-15
let qq[2] = 2e-15
let qq[3] = 20e-15
while k lt 4
  let tk = tq[k]
  let tb = tk - 0.2u
  let te = tk + 19.5u
  let tr1 = 0
  let tr2 = 1
  let ts1 = 0
  let ts2 = 1
  meas tran tr1 when v(readyin)=vh rise=1 td=$&tk
  meas tran tr2 when v(readyin)=vh rise=2 td=$&tk
  meas tran ts1 when v(samp)=vh fall=1 td=$&tk
  meas tran ts2 when v(samp)=vh fall=2 td=$&tk
  meas tran vb find v(out) at=$&tb
  meas tran pr find v(pd_rst) at=$&te
  meas tran hd find v(hold) at=$&te
  let vr = 0
  if ts1 gt tk
    * the capacitor is held from samp's fall: read it once the 2 ns edge has settled (design review F9)
    let tr = ts1 + 30n
    meas tran vr find v(cadc) at=$&tr
  end
  let amp = vb - vr
  let want = 1e13*qq[k]
  let once = (tr1 gt tk) * (tr1 lt tk + 10u) * (ts1 gt tk) * (ts1 lt tk + 15u)
  let single = (tr2 gt te) * (ts2 gt te)
  let ok = once * single * (abs(amp - want) le 0.2*want) * (pr gt vh) * (hd lt vh)
  let frames = frames + ok
  let n = k + 1
  let qfc = qq[k]*1e15
  let amv = amp*1e3
  echo "frame_read $&n $&qfc $&amv $&ok"
  let k = k + 1
end
let frames = frames * quiet
echo "frames_ok = $&frames"
* waveforms for `make run`'s plot, into this run's own folder
wrdata frame_waves.txt v(xdut.shp) v(out) v(trig) v(readyin)
.endc
.end
