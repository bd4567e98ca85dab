* rasqfe_csa_bias: bias lines, vref replica, 1.37 UT target, reset servo and recovery driver of the charge amplifier
* rasqfe_csa (leaf block, schematic; the drawn core is rasqfe_csa alone). SKY130 1.8 V devices.
*
* Ports
*   csa_out  the CSA's output, sensed by the servo
*   vref     replica of the DC level of in, trimmed about 9 mV low, so that pz (vref plus the first
*            integrator's offset) sits 4.7..6.1 mV below in over the corners; 4 pF MIM decoupling inside
*   v2ut     2 UT reference: a PTAT current I_2ut (0.60 uA at tt) SOURCED by rasqfe_bias, equal to
*            half the bias core current V_Rb/R_b. It ends in an nfet diode here; a 3:2 copy sinks
*            through R2 (2 units of res_high_po w = 0.35 l = 20, the same units as the bias's R_b) hung
*            from vref, so node x = vref - (1/2) V_Rb = vref - 1.37 UT. The servo forces csa_out = x.
*   ib_csa   2 uA (tt) sourced by rasqfe_bias; ends in the nfet diode xnd
*   vgf      the reset gate (Mf and the 12 Mpz in rasqfe_csa), driven by the servo
*   vgr      the recovery pair's steering gate (high: the sinks draw from in and pz)
*   vbr      the recovery pair's bias line (the gate of its long nfet stacks)
*   nbf      filtered nfet mirror line: the CSA's fold sink xms (its degeneration R_s sits with it in
*            rasqfe_csa and matches R_d here: equal drops) and follower sink xsfs
*   vbpf     filtered pfet load line; vcp the pfet cascode gate; vcnf the filtered nfet cascode gate
*   vdd vss  supply
*
* Slow servo: a one-stage nA OTA integrating on the reset gates drives vgf (down to turn the reset
* on) so that csa_out = x, i.e. VSD(Mf) = 1.37 UT; it stops while the recovery pair acts.
* Recovery driver: a comparator on the servo's own inputs (csa_out against x) turns the recovery pair
* on while csa_out is more than about 20 mV below x; the pair's bounded current returns csa_out.
* Noise: bias lines RC-filtered (1 Mohm/20 pF, 0.5 Mohm/10 pF, 0.5 Mohm/5 pF).
* Start-up mode (design review E4): a power-on window (about 2.2 ms at tt); in its first part vgf is
* set from a replica of Mf, in its last part the servo runs with a tail 10..30 times its own; it
* draws nothing once the window has closed (below, "start-up mode").
* Supply current at tt: 24 uA (bias branches 7, replica 14, servo < 0.1, and the incoming ib_csa and
* v2ut, 2.9 uA, counted in rasqfe_bias).

.subckt rasqfe_csa_bias csa_out vref v2ut ib_csa vgf vgr vbr nbf vbpf vcp vcnf vdd vss

* ======== bias ========
* xnd: termination of ib_csa; same L as the fold sink; every device on nbf except xms has its source
*      on snd (R_d = one 3.7 kohm unit carrying 20 uA), xms on sms (R_s = 4.25 of the same units: four
*      in parallel with one of four times the length, carrying 93 uA): about equal drops, so the ratio
*      holds with the degeneration
xnd ib_csa ib_csa snd vss sky130_fd_pr__nfet_01v8 w=6.9 l=8 ad=2 as=2 pd=14.4 ps=14.4
* filter of the nfet mirror line: 1 Mohm (10 x 107 um) and 20 pF, corner 8 kHz
xrn1 ib_csa n1 vss sky130_fd_pr__res_high_po w=0.35 l=107
xrn2 n1 n2 vss sky130_fd_pr__res_high_po w=0.35 l=107
xrn3 n2 n3 vss sky130_fd_pr__res_high_po w=0.35 l=107
xrn4 n3 n4 vss sky130_fd_pr__res_high_po w=0.35 l=107
xrn5 n4 n5 vss sky130_fd_pr__res_high_po w=0.35 l=107
xrn6 n5 n6 vss sky130_fd_pr__res_high_po w=0.35 l=107
xrn7 n6 n7 vss sky130_fd_pr__res_high_po w=0.35 l=107
xrn8 n7 n8 vss sky130_fd_pr__res_high_po w=0.35 l=107
xrn9 n8 n9 vss sky130_fd_pr__res_high_po w=0.35 l=107
xrn10 n9 nbf vss sky130_fd_pr__res_high_po w=0.35 l=107
xcnb nbf vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
* xn1/xpd: pfet load bias vbp (2.26 uA into 8 load fingers of 2/4, 0.28 uA a finger); sources at
*      vdd: no load degeneration, since hz needs the room under vdd (about 0.32 V at ss_hot) for
*      xpl and xpc; the load then adds about 3 % to the output noise at tt
xn1 vbp nbf snd vss sky130_fd_pr__nfet_01v8 w=6.9 l=8 ad=2 as=2 pd=14.4 ps=14.4
xpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=8 ad=2.32 as=2.32 pd=24 ps=24
* filter of vbp: 0.5 Mohm and 10 pF to vdd
xrbp1 vbp bp1 vss sky130_fd_pr__res_high_po w=0.35 l=107
xrbp2 bp1 bp2 vss sky130_fd_pr__res_high_po w=0.35 l=107
xrbp3 bp2 bp3 vss sky130_fd_pr__res_high_po w=0.35 l=107
xrbp4 bp3 bp4 vss sky130_fd_pr__res_high_po w=0.35 l=107
xrbp5 bp4 vbpf vss sky130_fd_pr__res_high_po w=0.35 l=107
xcbp vbpf vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* xn2/xcpd: pfet cascode gate vcp = vdd - R_cp I - VSG(xcpd); xcpd is xpc at the same current density
*      (24/1 at 2.26 uA against 144/1 at 13 uA), so xpl's VSD = R_cp I = 0.18 V at tt (VDSAT 0.12),
*      0.15 V ss_cold, 0.23 V ss_hot; the rest of the room under hz goes to xpc (0.10 V at ss_hot)
xn2 vcp nbf snd vss sky130_fd_pr__nfet_01v8 w=6.9 l=8 ad=2 as=2 pd=14.4 ps=14.4
xcpd vcp vcp scp vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=6 ad=3.5 as=3.5 pd=26 ps=26
* xp3/xcnd/R_f: nfet cascode gate vcn = VGS(xcnd) + 2.26 uA x R_f; R_f = 9 units of 19.5 kohm
*      plus one 38 um unit, so f sits at 0.38 V (ss_cold), 0.51 V (tt), 0.59 V (ss_hot), 0.62 V
*      (ff_hot): xms saturated; xmc's drain is hz (0.88 V or more even after two 40 fC charges)
xp3 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=8 ad=2.32 as=2.32 pd=24 ps=24
xcnd vcn vcn sr vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=2.9 pd=24 ps=24
xrf1 sr f1 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrf2 f1 f2 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrf3 f2 f3 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrf4 f3 f4 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrf5 f4 f5 vss sky130_fd_pr__res_high_po w=0.35 l=38
xrf6 f5 f6 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrf7 f6 f7 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrf8 f7 f8 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrf9 f8 f9 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrf10 f9 vss vss sky130_fd_pr__res_high_po w=0.35 l=20
* filter of vcn: 0.5 Mohm and 5 pF
xrcn1 vcn cn1 vss sky130_fd_pr__res_high_po w=0.35 l=107
xrcn2 cn1 cn2 vss sky130_fd_pr__res_high_po w=0.35 l=107
xrcn3 cn2 cn3 vss sky130_fd_pr__res_high_po w=0.35 l=107
xrcn4 cn3 cn4 vss sky130_fd_pr__res_high_po w=0.35 l=107
xrcn5 cn4 vcnf vss sky130_fd_pr__res_high_po w=0.35 l=107
xccn vcnf vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* ======== vref: the input stage at about 1/8.7 scale in unity gain ========
* xri: 7 fingers of 12.5 um at 11.7 uA (current density within 4 % of xin's, the rest trimmed by
*      xrs2; the same VSD through the same fold level)
xri fr vref vdd vdd sky130_fd_pr__pfet_01v8 w=87.5 l=0.35 nf=7 ad=12.7 as=12.7 pd=89.5 ps=89.5
* xrs: 2 fingers of the fold sink's L; xrs2 (10 um) trims vref about 9 mV below in: pz - in =
*      -5.3 / -5.4 / -6.1 / -4.7 mV (tt, ss_cold, ss_hot, ff_hot), each Mpz about 20 % under Mf at rest
xrs fr nbf snd vss sky130_fd_pr__nfet_01v8 w=40 l=8 nf=2 ad=5.8 as=5.8 pd=84 ps=84
xrs2 fr nbf snd vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrc vref vcnf fr vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=2.9 pd=24 ps=24
* xrpl: 10 load fingers at xpl's density (2.8 uA) so that the cascode branch survives 0.5 uA of
*      external load; xrpc at xpc's density
xrpl rpl vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 nf=10 ad=2.9 as=2.9 pd=28 ps=28
xrpc vref vcp rpl vdd sky130_fd_pr__pfet_01v8 w=28 l=1 nf=7 ad=4.1 as=4.1 pd=30 ps=30
* 4 pF decoupling of vref (noise); the replica loop stays single-pole (crossover about 8 MHz)
xcr vref vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* ======== 1.37 UT target x = vref - 1.5 I_2ut R2 ========
* xvd1,2: termination of I_2ut (2 units 2/4); xvs1..3: 3 units sink 1.5 I_2ut = 0.85 uA (tt) from x
xvd1 v2ut v2ut vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
xvd2 v2ut v2ut vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
xvs1 x v2ut vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
xvs2 x v2ut vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
xvs3 x v2ut vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
* R2: 2 units w = 0.35 l = 20, the bias's R_b units (the match that makes 1.5 I_2ut R2 = (1/2) V_Rb)
xr21 vref r21 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr22 r21 x vss sky130_fd_pr__res_high_po w=0.35 l=20

* ======== slow servo on vgf ========
* nA reference: xnx (0.42/15 on nbf, source on snd) about 60 nA into xpn (16/1); the tail is a
* stack of four 0.42/15 copies: 0.26 nA (tt), 0.72 nA (ss_cold), 0.29 nA (ff_hot)
xnx nr1 nbf snd vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xpn nr1 nr1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=2.32 pd=17.2 ps=17.2
xst1 st1 nr1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xst2 st2 nr1 st1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xst3 st3 nr1 st2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xst4 st nr1 st3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.4 ps=1.4
* one-stage OTA: pfet pair 4/8 (wells on their source; input common mode 0.54..1.16 V), nfet
* mirror 2/8; output vgf, integrating on the gate capacitance of Mf/Mpz (4 pF) and xcg.
* Sign: csa_out low (VSD too large) -> vgf down -> more reset current.
* Servo crossover about 0.1..0.3 kHz, below the reset's own pole (g_ds/Cf: 0.5 kHz at 0.1 nA,
* 5 kHz at 1 nA); a tail of a fraction of a nA also limits the windup after a 40 fC charge
* (vgf moves 4 mV at tt); a faster two-stage servo oscillated with the pfet reset
xsa oa csa_out st st sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.6 ps=8.6
xsb so x st st sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.6 ps=8.6
xsl1 oa oa vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.6 ps=4.6
xsl2 so oa vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.6 ps=4.6
* xsfz: opens the servo's output while the recovery acts (fz low), so the servo does not wind up
xsfz vgf fz so vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
* xcg: 9.8 pF MIM on vgf, the servo's integrating capacitor with the reset gates
xcg vgf vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* ======== start-up mode: a power-on window that sets the reset gates from a replica of Mf ========
* From a supply ramp the reset gates start where the gate capacitances put them (about 0.29 V, the
* divider of Mf/Mpz's 4 pF to in against xcg), 0.4 V below their level at tt: the reset is then far
* too strong, the CSA oscillates through it and the 0.26 nA servo needs tens of ms. During the
* window, vgf is tied to vrep, the gate of a diode-connected copy of the reset (8 units of Mf,
* source and n-well at vref = in) carrying 8 x 1.25 nA: the VSG at which one Mf carries its
* saturation current for about 1 nA, i.e. the gate level for VSD = 2 UT at 1 nA (1.16 x I_leak). Set
* from no feedback of the CSA, so the channel's loops see no extra path. The replica's current
* follows the nA reference (0.9..2.5 nA a unit over the corners), so it leaves vgf 10..95 mV from
* the servo's level (ff_hot the worst), each mV of which moves csa_out about 3 mV: the window's last
* part (from the early inverter's threshold to the first inverter's) releases vgf from the replica
* and adds xbt to the servo's tail, and the servo trims the rest there in a fraction of a ms instead
* of the several ms of its own tail at the hot corners (0.11 nA at ss_hot). After the window the
* switch is off (gate at vss, both sides above 0.16 V), the replica's sink, the boost and the
* timer's current are off: no static current and no small-signal path into vgf (only the switch's
* 1 um2 of junction and overlap); the boost's off branch leaks about 1 pA into the tail (0.2 % of it at
* tt, 1 % at ss_hot; vgf's level moves < 0.01 mV).
* Timer: a stack of four 0.42/15 pfets on nr1, the servo tail's own unit (0.26 nA at tt, 0.72 nA
* ss_cold, 0.29 nA ff_hot), charges the 0.75 pF MIM xcpw from the moment the nA reference runs (after
* the bias core has started); the window ends when pwc crosses the first inverter (0.60..0.73 V).
* From a 1 us ramp (transient of the settle deck's channel A, enr and en at 0.8 V) the replica's
* part ends and the window closes at 1.51 and 2.23 ms (tt), 0.81 and 0.96 ms (ss_cold), 2.85 and
* 4.59 ms (ss_hot, where the stack's current is least, 0.11 nA) and 1.06 and 1.89 ms (ff_hot);
* 1 pF gave windows about 1.3 times as long. On a 1 ms ramp the bias starts only near the ramp's
* middle, so the window closes after the supply is up. xpwf then latches pwc at vdd. If vdd falls,
* pwc follows it through the stack's drain junction (n-well at vdd): a later power-up gets its window.
* (A single 0.5/1 copy of xpn, about 2 nA at tt, gave windows of 0.13 ms at ff_hot and 0.7 ms at tt,
* shorter than a 1 ms ramp: the reset gates froze at a level set from a supply still rising.)
xpt1 pt1 nr1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xpt2 pt2 nr1 pt1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xpt3 pt3 nr1 pt2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xpt4 pwc nr1 pt3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xcpw pwc vss sky130_fd_pr__cap_mim_m3_1 w=19.3 l=19.3
xpwf pwc en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
* first inverter: long channels (0.42/4) so that its crossing current, while pwc passes mid-supply
* once, stays near a uA; en = 1 during the window
xpi1 en pwc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.4 ps=1.4
xni1 en pwc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.4 ps=1.4
* second inverter: enb = 0 during the window
xpi2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
xni2 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
* replica current: xpr (2.7/1 on nr1, 1/6 of xpn: about 10 nA) through the switch xprs (on while
* enb = 0) into the nfet diode xnr1; xnr2 (1:1) sinks it from vrep; xnr3 holds xnr1's gate at vss
* after the window. xnr2 stays saturated down to vrep = 0.16 V (weak inversion, VDSAT about 0.1 V)
xpr rq nr1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=1 ad=0.78 as=0.78 pd=6.98 ps=6.98
xprs rqd enb rq vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xnr1 rqd rqd vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr2 vrep rqd vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr3 rqd enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
* the replica: 8 units of Mf in one device (W = 8 x 40, L = 4, pfet_01v8_lvt), diode-connected;
* 8 units, not one, so that it pulls vgf down (10 nA into the 14 pF of xcg, the reset gates and its
* own 11 pF) at about 0.4 V/ms; upwards it sources as much as vgf's error asks
xrep vrep vrep vref vref sky130_fd_pr__pfet_01v8_lvt w=320 l=4 nf=64 ad=46.4 as=46.4 pd=338.6 ps=338.6
* the switch: nfet 1/1, on with enr at vdd (VGS 0.7 V or more at 1.62 V and vgf up to 0.9 V, ff_hot)
* during the window's first part only
xsw vgf enr vrep vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* early inverter: enr = 1 while pwc is below its threshold, 0.40..0.50 V over the corners (DC sweep:
*      0.47 tt, 0.50 ss_cold, 0.40 ss_hot, 0.44 ff_hot), against 0.60..0.73 V for the first inverter,
*      so the replica holds vgf for the first 55..85 % of the window. Strong nfet (8/0.5) against a
*      weak pfet (0.42/16): the threshold sits near the nfet's VT, and the crossing current is the
*      weak pfet's (peak 0.03..0.42 uA over the corners, DC sweep, once while pwc passes); after
*      the window pwc = vdd turns the pfet off (2..4 pA of leakage)
xpi3 enr pwc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.4 ps=1.4
xni3 enr pwc vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* servo boost for the whole window: xbt (0.42/2 on nr1) adds 4.7 nA (tt; 3.3 ss_hot, 5.7
*      ss_cold, 6.0 ff_hot; operating points with the window held on) to the 0.11..0.6 nA tail,
*      through the switch xbs (on while enb = 0): vgf slews at about 0.4 V/ms on its 14 pF (ff_hot)
*      and is at its level within 0.5 ms of the replica's release, while the servo's crossover
*      (about 2 kHz at tt from gm/C and the reset's gain, an estimate, not a loop run) stays below
*      the reset's pole at 1 nA (5 kHz). While the replica holds vgf the boosted servo only shifts
*      vgf by 4..6 mV towards its level. xbs on the source side: after the window the node bs, off,
*      leaks about 1 pA (its junctions) through xbt into the tail
xbs bs enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xbt st nr1 bs vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.4 ps=1.4

* ---- degeneration and level resistors (res_high_po w = 0.35: 4 um units 3.7 kohm, 22 um units
*      20 kohm); R_cp = 4 units in series ----
xrd snd vss vss sky130_fd_pr__res_high_po w=0.35 l=4
xrcp1 vdd rcp1 vss sky130_fd_pr__res_high_po w=0.35 l=22
xrcp2 rcp1 rcp2 vss sky130_fd_pr__res_high_po w=0.35 l=22
xrcp3 rcp2 rcp3 vss sky130_fd_pr__res_high_po w=0.35 l=22
xrcp4 rcp3 scp vss sky130_fd_pr__res_high_po w=0.35 l=22

* ======== recovery driver ========
* comparator on the servo's inputs: pfet pair at 120 nA (8 units of nr1), 64 um2 each for a 0.6 mV offset
xrt rt1 nr1 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=4.64 as=4.64 pd=40 ps=40
xra na csa_out rt1 rt1 sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4 ad=2.32 as=2.32 pd=18.3 ps=18.3
xrb nb x rt1 rt1 sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4 ad=2.32 as=2.32 pd=18.3 ps=18.3
* loads 4/8, equal drains; xnf copies csa_out's side against xpf's 5/8 of the tail: the trip point is
* nUT ln(5/3), about 18 mV below x at tt
xna na na vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnf fz na vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpf fz nr1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=2.9 as=2.9 pd=25 ps=25
* fz low = recovery: the inverter drives the steering gates (13 small nfet and pfet gates, tens of fF)
xif1 vgr fz vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
xif2 vgr fz vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
* the pair's bias: about 0.24 uA from the nbf mirror (0.84/8 on snd) into a 10-unit pfet diode
xq1 q1 nbf snd vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 ad=0.24 as=0.24 pd=2.4 ps=2.4
xq2 q1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=10 ad=2.9 as=2.9 pd=24 ps=24
* a weak copy (1/1.5) sets the sinks' current: 11 nA at tt (7 ss_cold, 10 ss_hot, 17 ff_hot)
xpbr vbr q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* diode stack of the sinks' unit (3 x 2/20); 0.2 pF keeps vbr quiet while the pair steers
xnbr vbr vbr nb1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbr2 nb1 vbr nb2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbr3 nb2 vbr vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcbr vbr vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends rasqfe_csa_bias
