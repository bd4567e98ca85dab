* rasqfe_pkd: OTA peak detector for negative-going pulses, with track, peak and hold modes.
*
* Ports
*   shp     input from the shaper, baseline vref2 (1.1..1.3 V), pulses fall from it
*   out     held (or tracked) value, unity-gain buffered, drives the ADC's 4 pF sampling capacitor
*   hold    1 = HOLD: the discharge path is cut, out frozen whatever shp does
*   pd_rst  1 = reset (armed): with trig = 0 the cell tracks shp both ways
*   trig    discriminator output; 1 = peak mode at once (the direct term, ahead of the sequencer)
*   ib_pkd  1 uA sourced into the cell by the bias, terminated in a diode-connected nfet_01v8
*   vdd vss supplies
*
* Modes: track = pd_rst & !trig & !hold: out follows shp both ways.
*        peak  = otherwise (hold = 0): out follows shp downward only, keeps the most negative value.
*        hold  = 1: frozen.
*
* Topology. A folded-cascode OTA with an nfet_01v8_lvt pair compares shp (Mb) with out (Ma), so the
* output buffer's offset is inside the loop. Its output current (I_Ma - I_Mb) feeds a diode Md at
* node x; Mo (same size as Md, k = 1) mirrors it and discharges the hold capacitor. When shp rises
* above out the current reverses, the bottom mirror pulls x to vss and Mo turns off: the node only
* goes down. In track mode a PMOS current I_b into x and an equal current I_up into the hold node
* are switched on, so the loop sinks I_up at balance and can pull the node up at I_up/Ch.
* HOLD grounds x through Msh. The buffer is a unity-gain follower (lvt pair, pfet_01v8_lvt mirror).
* Loop: unity gain at gm1/Ch (about 2 MHz); the pole at x (gm(Md)/Cx) is the only one that moves
* with the hold current (it sets the phase margin at 20 nA), the fold nodes carry fixed currents.
* Supply current at tt: 18.5 uA from vdd plus the 1 uA of ib_pkd.

.subckt rasqfe_pkd shp out hold pd_rst trig ib_pkd vdd vss

* ---------------- bias: ib_pkd terminated in a diode, mirrored (L = 2 um, weak inversion for headroom)
* ratios are unit copies (m): narrow-width effects make a W ratio miss by up to 30%
XMB0  ib_pkd ib_pkd vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* OTA tail 4 uA (x4): 1.3 V/us into 3 pF, above the 40 fC pulse's 1.05 V/us at ff_hot, and still
* above its mean slope at 0.7x bias
XMT   tail ib_pkd vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
* buffer tail 5 uA (x5): 5 uA into the ADC's 4 pF = 1.25 V/us for the kick-back
XMTB  btail ib_pkd vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
* PMOS reference 1 uA: sink into the pfet_01v8 diode MP0
XMB1  pb ib_pkd vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP0  pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascode gate: 0.5 uA into a long, narrow pfet_01v8 diode, so vcp = vdd - 1.4 V and the fold nodes
* sit about 0.4 V under vdd (vcp + Vsg of the wide cascodes) at every corner
XMB2  vcp ib_pkd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1  vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------- OTA: lvt input pair, W L = 80 um2 each (sigma dVt about 0.61 mV a device)
* Ma: gate = out (feedback); Mb: gate = shp. Wide and at 2 uA: weak inversion, so the pair works
* with shp down to 0.6 V at ss_cold (tail node about 0.1 V)
XMa   fa out tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMb   fb shp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* folding sources 5 uA each (x5 of MP0), above the 4 uA tail so that a side never starves when the
* pair is fully steered; L = 8 um, W L = 128 um2 a side, strong inversion (mismatch referred to the
* input by about 0.4 of its sigma dVt)
XMFa  fa pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
XMFb  fb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
* PMOS cascodes, wide and short: low Vsg, so the fold nodes fa/fb stay high
XMCa  na vcp fa vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCb  x  vcp fb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bottom mirror, 2.5 uA, W L = 32 um2 (mismatch referred to the input by about 0.5)
XMNa  na na vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNb  x  na vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------- discharge path: diode Md at x, Mo the same size (k = 1) onto the hold node
* W L = 4 um2: their mismatch sets the track error (I_b vs I_up), their gate area sets Cx (the pole
* that moves with the hold current); L = 2 um keeps Mo's off-leakage in pA at 85 C
XMd   x x vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo   hn x vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* HOLD: x to vss
XMsh  x hld vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------- track currents, 1 uA each (MP0's unit, 1:1), switched by trk_b (active low)
* I_b into x and I_up into the hold node are equal, so at balance the pair is balanced; their size
* sets the track error (their and Md/Mo's mismatch over gm1) against the upward slew, I_up/Ch:
* 1 uA into 3 pF is 0.3 V/us at tt, so out is back from a full-scale 0.45 V within 2 us at the
* slowest corner and the sequencer's reset (RESET_CYCLES) covers it (design review E3; at 0.5 uA
* the return took 1.9 us at tt)
XMPb  sb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSb  x trk_b sb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPu  su pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* small switch onto the hold node: little charge injection; pfet_01v8 (high Vt) for low off-leakage
XMSu  hn trk_b su vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------- hold capacitor, MIM 39 x 39 um = 3.0 pF: against 2 pF it lowers gm1/Ch, which
* lifts the phase margin at 20 nA from 47 to 59 deg, and it cuts droop and injection by a third
XCh   hn vss sky130_fd_pr__cap_mim_m3_1 w=39 l=39

* ---------------- output buffer: unity-gain follower hn -> out, 5 uA
* lvt pair W L = 10 um2 (its offset is inside the peak loop); pfet_01v8_lvt mirror (low Vsg keeps
* the diode side's drain above the tail node with hn at 1.35 V and vdd = 1.62 V)
XMBa  bd hn btail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBb  out out btail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBPa bd bd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBPb out bd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---------------- control logic, own inverters (no static current)
* hld = hold (two inverters); trig_b = !trig; rst = pd_rst (two inverters)
XIh1n hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIh1p hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIh2n hld hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIh2p hld hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIt1n trig_b trig vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIt1p trig_b trig vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIr1n rst_b pd_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIr1p rst_b pd_rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIr2n rst rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIr2p rst rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* trk_b = NAND(rst, trig_b, hold_b): low (switches on) only in track mode
XIn1  trk_b rst n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIn2  n1 trig_b n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIn3  n2 hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIp1  trk_b rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIp2  trk_b trig_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIp3  trk_b hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends rasqfe_pkd
