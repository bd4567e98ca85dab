* rasqfe_ota: two-stage Miller OTA, nfet_01v8_lvt input pair, PMOS common-source output.
* Why two stages: in the channel INT1 drives the passive RC (Rp, about 86 kohm) and sees the CSA's
* Cpz and the reset devices' capacitance at its input (feedback factor about 0.25). A single-stage OTA
* of 12 uA had a loop gain of only 2..6 at the signal frequencies there, so the channel's gain followed
* the OTA's gm over the corners (ff/ss spread 1.47 against 1.26 from the MIM corner alone). Two stages
* give a DC gain of about 80 dB whatever the resistive load; the loss at the signal frequencies is then
* set by GBW = gm1/Cc and stays near 1 % at every corner.
* Polarity: the mirror's diode is on the inn side, stage 1 is taken at d1 (falls when inp rises) and the
* PMOS output stage inverts again, so o is non-inverting from inp, as in the shaper's integrators.
* Swing: the output stage reaches about 0.15 V from either rail (INT1 rises up to 0.35 V above vref at
* 40 fC; vref is 0.60 V at ss_cold and 1.22 V at ff_hot, vdd - 0.38 V there).
* Current at tt with ib = 1 uA: 1 (reference) + 6 (tail) + 10 (output stage) = 17 uA
* (the bias delivers about 1.13 uA at tt: 19 uA measured per OTA).
* Ports: inp, inn inputs; o output; ib bias current (sourced into the port, 1 uA); vdd, vss.
.subckt rasqfe_ota inp inn o ib vdd vss

* Reference: the 1 uA bias terminated in a diode of two 2/2 um units; moderate inversion so that
* the tail keeps its current with about 0.1 V across it at ss_cold (INT1's pair sources at 0.10 V).
XMb ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Tail: 12 units of the same device (ratio 12:2), 6 uA: slew gm1-side I/Cc = 10 V/us, twice what
* INT1 needs on the 60 ns CSA edge at 40 fC (0.35 V).
XMt tail ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Input pair: lvt, 40/1 um each in 8 fingers, weak inversion at 3 uA (gm about 80 uS at tt) for the
* most gm per uA (noise, GBW) and the lowest VGS (common mode down to 0.60 V at ss_cold);
* 40 um2 of gate against flicker.
XM1 d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XM2 d2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* Mirror load, 6/2 um lvt units (a pfet_01v8 diode needs about 1.15 V): diode XP2 on the inn side,
* XP1 the first stage's output. Separate instances (own mismatch draws).
XP2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP1 d1 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Output stage: 5 units of the mirror's device at 10 uA, the same current density as XP1 (d1 sits at
* d2's level: no systematic offset); gm2 about 0.2 mS, well above gm1 for the second pole, and it
* sources several times its idle current on the rising edge.
XP3 o d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 m=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Output sink: 20 units of the reference device, 10 uA: carries i1's return through Rp and C1 on the
* falling side (at most about 4 uA at 40 fC).
XN3 o ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Miller compensation: Cc = 0.58 pF (GBW = gm1/(2 pi Cc) about 20 MHz): phase margin 60 deg or more
* in INT2 (feedback factor near 1 at high frequency through C2, 0.5 pF at shp) at every corner;
* 0.3 pF left 25 deg at ff_hot. Rz = 30 kohm (about 6/gm2) puts the compensation zero in the left
* half plane near 11 MHz, which adds phase to both loops.
XRz d1 cz vss sky130_fd_pr__res_high_po w=0.35 l=29.2
XCc cz o sky130_fd_pr__cap_mim_m3_1 w=17.0 l=17.0
.ends rasqfe_ota
