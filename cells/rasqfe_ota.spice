* rasqfe_ota: single-stage OTA (current-mirror, or symmetrical, OTA), nfet_01v8_lvt input pair.
* One gain stage: the pair's drain currents are mirrored 1:1 to a single high-impedance node `o`
* (a pfet copy sources the inp side's current, an nfet copy sinks the inn side's). The level above
* compensates `o` with a capacitor and drives its resistive load through a source follower on `o`
* (the shaper: an nfet follower for INT1, whose output rises above vref; a pfet follower for INT2,
* whose output falls below vref2), biased from this block's lines: ib (the reference diode's gate,
* for nfet sinks) and pb (for pfet sources).
* Why this form: o's range is set by the output mirrors alone (about 0.15 V from either rail), not by
* the inputs' common mode (vref = 0.59..1.23 V for INT1, 0.73..1.21 V for INT2's + input): a
* five-transistor OTA's output cannot go below its pair's sources (about 0.95 V at ff_hot), which
* INT2's pfet follower needs. No resistive load hangs on `o`: A0 = gm1 (ro5 || ro8), about 45 dB,
* and the integrators' loop gain in their band is set by gm1 / C_comp, not by the passive RC's load
* as it was for the single stage that drove Rp directly.
* Polarity: o rises when inp rises (non-inverting from inp).
* Current at tt with ib = 1 uA (the bias delivers about 1.13 uA): 1 (reference) + 12 (pair) + 12 (two
* output branches) + 0.5 (pfet bias line) = 25.5 uA; the follower in the level above adds its own.
* The architecture's budget was 12 uA: the pair runs at 6 uA a side for the ENC (design review E7).
* Noise: in the channel the pair gives about 50..55 e rms a device at tt, the nfet mirror about 40
* (half of it flicker), the pfet mirror 20..35. The reference diode's noise is kept out of the tail by
* an RC filter (copied twelvefold into the tail it leaked out through the unequal mirror paths).
* Ports: inp, inn inputs; o the high-impedance output; pb the pfet bias line (an 8/2 lvt diode at
* 0.5 uA); ib the bias current sourced into the block (1 uA), which ends in the reference diode here,
* so ib is also the nfet bias line (0.5 uA a 2/2 unit); vdd, vss.
.subckt rasqfe_ota inp inn o pb ib vdd vss

* Reference: the 1 uA bias terminated in a diode of two 2/2 um units; moderate inversion so that
* the tail keeps its current with about 0.1 V across it at ss_cold (INT1's pair sources at 0.10 V).
XMb ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Tail: 24 units of the same device (ratio 24:2), 12 uA
XMt tail tg vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=24 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the tail's gate line filtered (1 Mohm, 4 pF: 40 kHz)
XRt1 ib tg1 vss sky130_fd_pr__res_high_po w=0.35 l=250
XRt2 tg1 tg2 vss sky130_fd_pr__res_high_po w=0.35 l=250
XRt3 tg2 tg3 vss sky130_fd_pr__res_high_po w=0.35 l=250
XRt4 tg3 tg vss sky130_fd_pr__res_high_po w=0.35 l=250
XCt tg vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* Input pair: lvt, 40/1 um each in 8 fingers, weak inversion at 6 uA (gm about 0.15 mS at tt) for
* the most gm per uA (noise) and the lowest VGS (common mode down to 0.59 V at ss_cold); 40 um2 of
* gate against flicker.
XM1 d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XM2 d2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* pfet mirror of the inp side, lvt 36/2 um in 3 fingers: XP5 drives o, whose top must reach about
* vdd - 0.15 V (INT1's follower gate, 1.83 V at ff_hot and 40 fC), so this pair runs near weak
* inversion for the lowest VSD_sat (12/2 compressed 40 fC by 4.7 % at ff_hot, 36/2 by 3.0 %)
XP3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=2 nf=3 ad=5.22 as=5.22 pd=39.48 ps=39.48
XP5 o d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=2 nf=3 ad=5.22 as=5.22 pd=39.48 ps=39.48
* pfet mirror of the inn side, lvt 6/4 um: its output m is an nfet diode, no room needed, so W/L is
* four times lower than XP3's: half the gm, half the current noise
XP4 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP6 m d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
* nfet mirror, 3/8 um (strong inversion; VDSAT about 0.3 V at 6 uA, o's lower limit: INT2's
* follower gate sits at shp - VSG, 0.45 V or more); separate instances (own mismatch draws)
XN7 m m vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN8 o m vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58

* pfet bias line pb: one reference unit (0.5 uA) into an 8/2 lvt diode; INT2's follower source
* copies it (through its own filter in the shaper)
XNp pb ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPp pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends rasqfe_ota
