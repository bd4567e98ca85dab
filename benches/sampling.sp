* sampling: out's settling after the ADC's sampling switch closes (no row; for the datasheet's
* sampling time). The whole channel holds a charge qfc (fC, default 20; run with --at qfc=2,40 for the
* ends of out's range); the controls come from bench sources through 1 kohm as in the droop bench:
* pd_rst falls 0.3 us after the charge (peak mode), hold rises 1.6 us later. The bench's ADC network
* (4 pF behind the low-VT transmission gate, precharged to vdd/2) is driven here by bench sources
* with the bench ADC's timing: precharge opens at 7.9 us and the switch closes at 8.0 us (1.1 us into
* HOLD: one clock to ready, then the ADC's 1 us), and then stays closed for 6 us.
* Printed: samp_kick_mv (the 4 pF's voltage just before closing less its end value: the kick-back
* seen by out), samp_end_v (the 4 pF's voltage 6 us after closing, the end value), samp_t1mv_ns
* and samp_t01mv_ns (from the switch's closing, 50 % of its gate edge, until the 4 pF's voltage is
* within 1 mV and within 0.1 mV of the end value for good), and samp_err08_mv (the 4 pF's voltage
* 0.8 us after the closing, when the bench ADC opens its switch, less the end value). The end value
* carries 6 us of the hold's droop (0.035 mV at 85 C and 20 fC, droop bench), below the 0.1 mV band.
.include $ROOT/cells/rasqfe_shaper.spice
.include $ROOT/cells/rasqfe.spice
.include $ROOT/benches/lib/rasqfe_bench.spice
.param dvth = 0.010
.param qfc = 20
.include $ROOT/benches/lib/rasqfe_chain.spice
vholdsrc holdsrc 0 pwl(0 0 6.9u 0 6.902u {vdd})
rhold holdsrc hold 1k
vpdrsrc pdrsrc 0 pwl(0 {vdd} 5.3u {vdd} 5.302u 0)
rpdrst pdrsrc pd_rst 1k
* the ADC's controls with its bridges' 2 ns edges: prech high (precharging) until 7.9 us, samp from 8 us
vprech prech 0 pwl(0 {vdd} 7.9u {vdd} 7.902u 0)
vsamp samp 0 pwl(0 0 8u 0 8.002u {vdd})
xadc out samp prech cadc vddb 0 rasqfe_adcnet
* the charge: a trapezoid of 10 ns edges and 30 ns top (40 ns of area at its height), at 5 us
iq cath in pwl(0 0 5u 0 5.01u {qfc*1e-15/40e-9} 5.04u {qfc*1e-15/40e-9} 5.05u 0)

.option klu

.control
set num_threads=1
save v(cadc) v(out)
tran 2n 14u 0 2n
meas tran vpre find v(cadc) at=7.99u
meas tran vend find v(cadc) at=14u
meas tran v08 find v(cadc) at=8.801u
let err08 = (v08 - vend)*1e3
let kick = (vpre - vend)*1e3
* the last time after the closing (8.001 us, the gate edge's middle) that the 4 pF is outside each band
let tc = 8.001e-6
let tv = time
let e = abs(v(cadc) - vend)
let n = length(tv)
let t1 = tc
let t01 = tc
let k = 0
while k < n
  if tv[k] > tc
    if e[k] > 1e-3
      let t1 = tv[k]
    end
    if e[k] > 1e-4
      let t01 = tv[k]
    end
  end
  let k = k + 1
end
let t1ns = (t1 - tc)*1e9
let t01ns = (t01 - tc)*1e9
echo "samp_kick_mv = $&kick"
echo "samp_end_v = $&vend"
echo "samp_t1mv_ns = $&t1ns"
echo "samp_t01mv_ns = $&t01ns"
echo "samp_err08_mv = $&err08"
.endc
.end
