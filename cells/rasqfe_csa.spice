* rasqfe_csa: charge-sensitive amplifier of the rasqfe channel (drawn core), SKY130 1.8 V devices.
*
* Ports
*   in       detector anode; virtual ground at VDD - VSG of the input pfet (0.51 V ss_cold, 0.81 V tt,
*            1.10 V ff_hot); charge +Q and the detector leakage flow into it
*   csa_out  output, DC = vref - 2 UT, falls by Q/Cf (about 5 mV/fC at tt)
*   pz       pole-zero node: Cpz || Mpz from csa_out; held at vref by the shaper's first integrator
*   vref     replica of the DC level of in (offset to in < 0.3 mV at tt, ss_cold, ff_hot); output
*            resistance about 5 kohm (1/gm of the replica); largest load current: the shaper's 1 Mohm
*            divider to vref2, 0.4 uA at tt (2.0 mV) and 0.77 uA at ss_cold (4.6 mV, since in sits at
*            0.5 V there); 4 pF MIM decoupling inside
*   v2ut     2 UT reference: a PTAT current I_2ut (0.57 uA at tt) SOURCED by rasqfe_bias, equal to
*            half the bias core current V_Rb/R_b. It ends in an nfet diode here; a 3:2 copy (0.85 uA)
*            sinks through R2 (3 units of res_high_po w = 0.35 l = 20, the same units and number as the
*            bias's R_b) hung from vref, so node x = vref - (3/4) V_Rb = vref - 2.05 UT. The servo
*            forces csa_out = x: vref - csa_out = 2 UT with no resistor corner or tempco in it.
*   ib_csa   2 uA (tt) sourced by rasqfe_bias; ends in the nfet diode xnd
*   vdd vss  supply
*
* Amplifier: folded cascode. pfet input xin (source at vdd, gate at in) folds at node f into the
* nfet cascode xmc; pfet cascode load xpl/xpc; output csa_out. A0 = 5000 at tt with its loads.
* Feedback: Cf = 180 fF MIM and the reset Mf. Mf is an nfet_01v8 0.42/10 (drain in, source csa_out):
* a pfet reset would need its gate about |VT| = 1 V below in (0.5 V at ss_cold), below vss.
* Mpz = 12 separate copies of Mf (drain pz, source csa_out, same gate vgf); Cpz = 12 copies of Cf.
* Slow servo: a two-stage nA amplifier (xsa/xsb pair, xcs) integrating on Cc = 5 pF drives vgf so
* that csa_out = x, i.e. Vds(Mf) = 2 UT; the reset then carries I_F = I_leak/(1 - e^-2).
* Small-signal reset time constant (source of Mf on csa_out): tau_f = Cf UT (1 - e^-2)/I_leak,
* about 4 us at 1 nA; large charges recover faster (Vgs of Mf grows as csa_out falls); Mpz follows
* Mf exactly, so the shaper sees N (Q + I_leak) whatever the reset waveform.
* Node f: set by the cascode gate vcn = VGS + I R_f (PTAT): 0.14 V ss_cold, 0.19 V tt, 0.23 V ff_hot,
* so that csa_out keeps the cascode saturated down to 0.25 V at ss_cold (40 fC, twice).
* Bias lines into the fold sink, the loads and the cascodes are RC-filtered (1 Mohm/20 pF,
* 0.5 Mohm/10 pF, 0.5 Mohm/5 pF) so that the 46:1 mirror does not amplify the bias noise.
* Current at tt: 129 uA (fold sink 107.5, bias branches 7, replica 15, servo < 0.1) plus the
* incoming ib_csa and v2ut (3.1 uA, counted in rasqfe_bias).

.subckt rasqfe_csa in csa_out pz vref v2ut ib_csa vdd vss

* ======== input point (a sizing script will replace these numbers) ========
* xin: input pfet, W = 320 um (32 fingers of 10 um), L = 0.5 um, ID = 100 uA (set by xms - xpl)
xin f in vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=32 ad=46.4 as=46.4 pd=658 ps=658
* xms: fold sink, 107.5 uA = ID + cascode branch; L = 8 for low flicker, W/L = 42 so that it stays
*      saturated with f = 0.14 V at ss_cold (gm 1.3 mS: the second noise source after xin)
xms f nbf vss vss sky130_fd_pr__nfet_01v8 w=334 l=8 nf=16 ad=48.4 as=48.4 pd=710 ps=710

* ======== bias ========
* xnd: termination of ib_csa; same L as the fold sink, W sets the 46:1 ratio to xms
xnd ib_csa ib_csa vss vss sky130_fd_pr__nfet_01v8 w=6.9 l=8 ad=2 as=2 pd=14.4 ps=14.4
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
* xn1/xpd: pfet load bias vbp (2.26 uA into 4 load fingers of 2/4)
xn1 vbp nbf vss vss sky130_fd_pr__nfet_01v8 w=6.9 l=8 ad=2 as=2 pd=14.4 ps=14.4
xpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=4 ad=1.16 as=1.16 pd=12 ps=12
* filter of vbp: 0.5 Mohm and 10 pF to vdd
xrbp1 vbp bp1 vss sky130_fd_pr__res_high_po w=0.35 l=107
xrbp2 bp1 bp2 vss sky130_fd_pr__res_high_po w=0.35 l=107
xrbp3 bp2 bp3 vss sky130_fd_pr__res_high_po w=0.35 l=107
xrbp4 bp3 bp4 vss sky130_fd_pr__res_high_po w=0.35 l=107
xrbp5 bp4 vbpf vss sky130_fd_pr__res_high_po w=0.35 l=107
xcbp vbpf vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* xn2/xcpd: pfet cascode gate vcp = vdd - VSG of a W/L = 0.3 diode (leaves 0.3..0.5 V on the loads)
xn2 vcp nbf vss vss sky130_fd_pr__nfet_01v8 w=6.9 l=8 ad=2 as=2 pd=14.4 ps=14.4
xcpd vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.4 ad=0.12 as=0.12 pd=1.4 ps=1.4
* xp3/xcnd/R_f: nfet cascode gate vcn = VGS(xcnd, at the cascode's current density) + 2.26 uA x 78 kohm
xp3 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=4 ad=1.16 as=1.16 pd=12 ps=12
xcnd vcn vcn sr vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=2.9 pd=24 ps=24
xrf1 sr f1 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrf2 f1 f2 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrf3 f2 f3 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrf4 f3 vss vss sky130_fd_pr__res_high_po w=0.35 l=20
* filter of vcn: 0.5 Mohm and 5 pF
xrcn1 vcn cn1 vss sky130_fd_pr__res_high_po w=0.35 l=107
xrcn2 cn1 cn2 vss sky130_fd_pr__res_high_po w=0.35 l=107
xrcn3 cn2 cn3 vss sky130_fd_pr__res_high_po w=0.35 l=107
xrcn4 cn3 cn4 vss sky130_fd_pr__res_high_po w=0.35 l=107
xrcn5 cn4 vcnf vss sky130_fd_pr__res_high_po w=0.35 l=107
xccn vcnf vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* ======== folded cascode ========
* xmc: nfet cascode, 6.8 uA, W/L = 30 (weak inversion): 1/gm = 5 kohm, well below the fold node's
*      resistance, so the input's signal current reaches csa_out (loop crossover 1 MHz)
xmc csa_out vcnf f vss sky130_fd_pr__nfet_01v8 w=60 l=2 nf=6 ad=8.7 as=8.7 pd=72 ps=72
* xpl: pfet load, 12 fingers of 2/4 = 6.8 uA, strong inversion (low gm, low noise); xpc: pfet cascode
xpl pl vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=4 nf=12 ad=3.5 as=3.5 pd=36 ps=36
xpc csa_out vcp pl vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=6 ad=3.5 as=3.5 pd=36 ps=36

* ======== feedback ========
* Cf = 180 fF: 2 fF/um2 x (9.34 + 0.15)^2; the unit of Cpz
xcf in csa_out sky130_fd_pr__cap_mim_m3_1 w=9.34 l=9.34
* Mf: nfet 0.42/10, drain in, source csa_out, gate vgf (servo): 1.16 nA at Vds = 2 UT for 1 nA leakage
xmf in vgf csa_out vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.4 ps=1.4
* Mpz: N = 12 separate copies of Mf (own mismatch draws), drain pz (held at vref = in), same gate
xmpz1 pz vgf csa_out vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmpz2 pz vgf csa_out vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmpz3 pz vgf csa_out vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmpz4 pz vgf csa_out vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmpz5 pz vgf csa_out vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmpz6 pz vgf csa_out vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmpz7 pz vgf csa_out vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmpz8 pz vgf csa_out vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmpz9 pz vgf csa_out vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmpz10 pz vgf csa_out vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmpz11 pz vgf csa_out vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmpz12 pz vgf csa_out vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.4 ps=1.4
* Cpz: N = 12 copies of the Cf unit
xcpz1 csa_out pz sky130_fd_pr__cap_mim_m3_1 w=9.34 l=9.34
xcpz2 csa_out pz sky130_fd_pr__cap_mim_m3_1 w=9.34 l=9.34
xcpz3 csa_out pz sky130_fd_pr__cap_mim_m3_1 w=9.34 l=9.34
xcpz4 csa_out pz sky130_fd_pr__cap_mim_m3_1 w=9.34 l=9.34
xcpz5 csa_out pz sky130_fd_pr__cap_mim_m3_1 w=9.34 l=9.34
xcpz6 csa_out pz sky130_fd_pr__cap_mim_m3_1 w=9.34 l=9.34
xcpz7 csa_out pz sky130_fd_pr__cap_mim_m3_1 w=9.34 l=9.34
xcpz8 csa_out pz sky130_fd_pr__cap_mim_m3_1 w=9.34 l=9.34
xcpz9 csa_out pz sky130_fd_pr__cap_mim_m3_1 w=9.34 l=9.34
xcpz10 csa_out pz sky130_fd_pr__cap_mim_m3_1 w=9.34 l=9.34
xcpz11 csa_out pz sky130_fd_pr__cap_mim_m3_1 w=9.34 l=9.34
xcpz12 csa_out pz sky130_fd_pr__cap_mim_m3_1 w=9.34 l=9.34

* ======== vref: the input stage at 1/8 scale in unity gain ========
* xri: 4 of xin's fingers at 12.5 uA (same current density, same VSD through the same fold level)
xri fr vref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=84 ps=84
* xrs: 2 fingers of the fold sink's L; xrs2 trims the sink so that the replica's input density equals
*      xin's with the replica's own cascode branch (2.8 uA) and the 2 UT branch (0.85 uA) taken out
xrs fr nbf vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 nf=2 ad=5.8 as=5.8 pd=84 ps=84
xrs2 fr nbf vss vss sky130_fd_pr__nfet_01v8 w=5.1 l=8 ad=1.5 as=1.5 pd=12 ps=12
xrc vref vcnf fr vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=2.9 pd=24 ps=24
* xrpl: 5 load fingers (2.8 uA) so that the cascode branch survives 0.5 uA of external load
xrpl rpl vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 nf=5 ad=1.45 as=1.45 pd=14 ps=14
xrpc vref vcp rpl vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
* 4 pF decoupling of vref (noise); the replica loop stays single-pole (crossover about 8 MHz)
xcr vref vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* ======== 2 UT target x = vref - I_2ut R2 ========
* xvd1,2: termination of I_2ut (2 units 2/4); xvs1..3: 3 units sink 1.5 I_2ut = 0.85 uA (tt) from x
xvd1 v2ut v2ut vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
xvd2 v2ut v2ut vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
xvs1 x v2ut vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
xvs2 x v2ut vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
xvs3 x v2ut vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
* R2: 3 units w = 0.35 l = 20, the bias's R_b units (the match that makes I_2ut R2 = (3/4) V_Rb)
xr21 vref r21 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr22 r21 r22 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr23 r22 x vss sky130_fd_pr__res_high_po w=0.35 l=20

* ======== slow servo on vgf ========
* nA reference: xnx (0.42/15 on the filtered mirror line) about 60 nA into xpn; xst and xcl are
* 0.42/15 copies of xpn (ratio 1/380): a few nA each
xnx nr1 nbf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xpn nr1 nr1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xst st nr1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.4 ps=1.4
* first stage: pfet pair (wells on their source; input common mode 0.47..1.03 V), nfet mirror load
xsa oa csa_out st st sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6
xsb o1 x st st sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6
xsl1 oa oa vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
xsl2 o1 oa vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
* second stage: nfet common source with a nA pfet load; vgf sits 0.6 V above csa_out (1.1..1.6 V)
xcs vgf o1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
xcl vgf nr1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.4 ps=1.4
* Cc = 5 pF Miller integrator: servo crossover a few kHz, below the reset's own pole
xcc vgf o1 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.ends rasqfe_csa
