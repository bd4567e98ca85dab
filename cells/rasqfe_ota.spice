* rasqfe_ota: single-stage current-mirror (symmetrical) OTA, nfet_01v8_lvt input pair.
* Each pair drain has a diode-connected PMOS; the inp side is mirrored 1:2 straight to the output,
* the inn side 1:2 through an NMOS 1:1 mirror, so o is non-inverting from inp and swings from about
* 0.2 V to vdd - 0.2 V whatever the input common mode (0.75 V at ss_cold to 1.5 V at ff_hot).
* No cascode on the output (room at ff_hot). Current at tt with ib = 1 uA: 1 (reference)
* + 3.5 (tail) + 2 x 3.5 (output branches) = 11.5 uA (11.7 uA measured).
* The PMOS are pfet_01v8_lvt: a pfet_01v8 diode needs VSG of about 1.15 V at 2 uA (|VT| near 1 V
* at these widths), which would leave the pair's drains below its sources at a 1.5 V common mode.
* Measured (follower bench, 0.5 pF): A0 48 dB tt (CM 1.2 V), 48 dB ss_cold (0.78 V), 46 dB ff_hot
* (1.5 V); 11.7 uA at tt, 12.2 uA at ff_hot. Not meant as a unity-gain buffer on a bare 0.5 pF
* (mirror poles near 13 MHz): in the shaper's integrators the Tian-probe phase margin is 100 deg or more.
* Ports: inp, inn inputs; o output; ib bias current (sourced into the port, 1 uA); vdd, vss.
.subckt rasqfe_ota inp inn o ib vdd vss

* Reference: the 1 uA bias terminated in a diode of two 2/2 um units; moderate inversion so that
* the tail keeps its current with about 0.2 V across it at ss_cold (pair sources near 0.22 V).
XMb ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Tail: 7 units of the same 2/2 um device (ratio 7:2), 3.5 uA.
XMt tail ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=7 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Input pair: lvt, 20/1 um each in 4 fingers, weak inversion at 1.75 uA for the most gm per uA
* (noise) and the lowest VGS (common mode down to 0.75 V); 20 um2 of gate against flicker.
XM1 d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=22.9 ps=34.4
XM2 d2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=22.9 ps=34.4

* PMOS loads: diodes of one 6/2 um unit: Vsd(sat) of the output copies about 0.15 V, so that INT1's
* output still has gain 0.25 V above vref at ff_hot (vdd - 0.23 V; 2/4 um units left the triode edge
* at 0.35 V and cost 1.5% INL there); gm stays below the pair's; 12 um2 against flicker.
XP1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Output mirrors, B = 2 (two units): output gm = 2 gm(pair), to drive the passive RC and R2.
XP1o o d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP2o n3 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* NMOS 1:1 mirror, two 2/8 um units each: strong inversion and L = 8 um, so that its thermal and
* flicker current noise stay below the pair's (at L = 1 um it was the OTA's largest noise source)
* and its output resistance matches the PMOS side. o still reaches 0.1 V (measured, 1 Mohm load).
XN3 n3 n3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4 o n3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends rasqfe_ota
