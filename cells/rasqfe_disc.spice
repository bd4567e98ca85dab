* rasqfe_disc: leading-edge discriminator, trig = 1 (vdd) while shp < vth.
*
* Ports
*   shp     shaper output, baseline vref2 (1.1..1.3 V), pulses fall from it
*   vth     threshold from the pin (through 1 kohm), baseline minus half the smallest charge
*   trig    rail-to-rail CMOS output to the logic bridge and the peak detector's trig input
*   ib_disc 1 uA sourced into the cell by the bias, terminated in a diode-connected nfet_01v8
*   vdd vss supplies
*
* Topology: open-loop comparator, no intentional hysteresis (the rising and falling thresholds must
* both sit between the baseline and vth, within 1 mV). Stage 1: nfet_01v8_lvt pair (weak inversion,
* works with both inputs from 0.55 to 1.4 V at every corner) with a long pfet_01v8_lvt mirror load;
* stage 2: pfet_01v8_lvt common source with an nfet_01v8 current-sink load; then three inverters.
* Stage 2's PMOS is sized so that at balance it carries its sink's current with o1 near the diode's
* voltage; what is left over is divided by stage 1's gain.

.subckt rasqfe_disc shp vth trig ib_disc vdd vss

* ---------------- bias (L = 2 um, unit copies with m for the ratios)
XMB0  ib_disc ib_disc vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* stage-1 tail 5 uA (speed: about 0.35 uA steered into o1 at 5 mV overdrive, delay under 100 ns)
XMT   tail ib_disc vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
* stage-2 sink, about 0.4 uA: a narrow device, so that o2's rail-to-rail swing couples little charge
* (its Cgd) into the bias node that also sets the tail current (a wide sink made the comparator chatter
* at slow crossings); its exact current does not matter, a mismatch here is divided by stage 1's gain
XMS   o2 ib_disc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* decoupling on the bias node, 0.5 pF MIM: what charge still couples in moves the tail current little
XCb   ib_disc vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ---------------- stage 1: pair W L = 40 um2 each (sigma dVt about 0.86 mV a device), weak inversion
* M1: gate vth, diode side; M2: gate shp, output o1 (o1 rises when shp < vth)
XM1   d1 vth tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2   o1 shp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* mirror load: pfet_01v8_lvt, W/L = 5 (low Vsg keeps d1 above the tail node with both inputs at 1.35 V
* and vdd = 1.62 V at ss_cold; W/L = 1 put M1 in triode there), W L = 80 um2
XM3   d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4   o1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---------------- stage 2: common source, W/L = 0.15 of the diode (about its sink's current at balance)
* and a small gate, so that o1 carries little capacitance
XM5   o2 o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.44 as=0.44 pd=3.58 ps=3.58

* ---------------- output: three inverters (o2 low while shp < vth, so trig = !o2 after three)
* first inverter long-channel: little crossover current while o2 passes mid-rail slowly
XI1n  t1 o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI1p  t1 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI2n  t2 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2p  t2 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* output inverter sized to drive the wire and the logic bridge
XI3n  trig t2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI3p  trig t2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends rasqfe_disc
