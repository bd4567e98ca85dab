* rearm: a small charge soon after a large one (design review E3; row rearm). The whole channel with
* its sequencer in d_cosim: 40 fC at 5 us, then 5 fC dt5 later (benches/rearm.py runs this deck once
* for each dt5 of 5.5, 6, 6.5, 7 and 8 us, each from its own operating point, since one Icarus
* engine runs once in an ngspice process and five cases in one transient would stack 225 fC on the
* CSA, whose reset recovers at 0.16 nA). The 5 fC arrives while the peak detector climbs back from
* the 40 fC's held value; it must either not be read at all (dead time) or be read within 20 % of
* 50 mV below the baseline that `out` tracked before the 40 fC. Printed (raw; rearm.py judges):
*   reads        samplings by the bench ADC from 5 us to the end (1: the 40 fC alone)
*   read1_mv     baseline less the first reading (the 40 fC), mV
*   read2_mv     baseline less the second reading (the 5 fC), mV; -1000 when there is none
*   trig5_us     when trig rose for the 5 fC, after its start (us; the channel saw it)
.include $ROOT/cells/rasqfe_shaper.spice
.include $ROOT/cells/rasqfe.spice
.include $ROOT/benches/lib/rasqfe_bench.spice
.param dvth = 0.010
.param dt5 = 5.5u
.include $ROOT/benches/lib/rasqfe_chain.spice
.include $ROOT/benches/lib/rasqfe_logic.spice
* the clock runs throughout
vclk clksrc 0 pulse(0 {vdd} 0 2n 2n 48n 100n)
* charges: trapezoids with 10 ns edges and a 30 ns top, area I x 40 ns: 40 fC, then 5 fC
iq cath in pwl(0 0 5u 0 5.01u 1u 5.04u 1u 5.05u 0
+ {5u + dt5} 0 {5.01u + dt5} 125n {5.04u + dt5} 125n {5.05u + dt5} 0)

* KLU, ngspice's other sparse solver: the same circuit and tolerances in less CPU time; the figures
* move by rounding only (design review E8)
.option klu

.control
set num_threads=1
save v(vddb) v(out) v(cadc) v(samp) v(trig)
tran 5n 22u 0 20n
let vh = vecmax(v(vddb))/2
* the same delay as .param dt5 (rearm.py sets both)
let dt5 = 5.5u
let t5 = 5u + dt5
meas tran vb find v(out) at=4.8u
let ts1 = 0
let ts2 = 0
let ts3 = 0
meas tran ts1 when v(samp)=vh fall=1 td=5u
meas tran ts2 when v(samp)=vh fall=2 td=5u
meas tran ts3 when v(samp)=vh fall=3 td=5u
let reads = (ts1 gt 5u) + (ts2 gt 5u) + (ts3 gt 5u)
let read1_mv = -1000
let read2_mv = -1000
* the capacitor is held from samp's fall: each reading once the 2 ns edge has settled (design
* review F9)
if ts1 gt 5u
  let tr1 = ts1 + 30n
  meas tran vr1 find v(cadc) at=$&tr1
  let read1_mv = (vb - vr1)*1e3
end
if ts2 gt 5u
  let tr2 = ts2 + 30n
  meas tran vr2 find v(cadc) at=$&tr2
  let read2_mv = (vb - vr2)*1e3
end
let tt5 = 0
meas tran tt5 when v(trig)=vh rise=1 td=$&t5
let trig5_us = (tt5 - t5)*1e6
echo "reads = $&reads"
echo "read1_mv = $&read1_mv"
echo "read2_mv = $&read2_mv"
echo "trig5_us = $&trig5_us"
* out and shp for a look at the return (small: two nodes)
wrdata rearm_waves.txt v(out) v(trig) v(samp)
.endc
.end
