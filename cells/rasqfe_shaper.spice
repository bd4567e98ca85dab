* rasqfe_shaper: CR-RC^2 shaper, tau1 = taup = tau2 = 0.40 us (res_high_po x MIM), two single-stage
* rasqfe_ota integrators, each driving its resistive load through a source follower on the OTA's
* high-impedance node (as the CSA does), and a slow baseline holder that keeps shp's resting level at
* vref2 (design review E1, E5, E6, E7).
* INT1: virtual ground pz held at vref; the CSA's Cpz (N x Cf) injects N x the signal charge, R1 || C1
* make the differentiator: i1 steps up by N Q / C1 and decays with R1 C1.
* Passive RC: Rp from i1 to x, Cp from x to vss (a return to vref would push the signal current into
* the CSA's vref replica, which is also INT1's + input).
* INT2: R_in2 from x to its - input, R2 || C2 feedback to shp (G2 = R2 / (Rp + R_in2) = 5.2, the DC
* gain from i1); its + input vp is the holder's output; shp falls by about 9.8 mV/fC at tt.
* Holder: a nA current-mirror OTA compares shp (through an 80 kHz RC) with vref2 and integrates the
* difference on vp, which is tied by capacitors to vref (weight about G2 / (1 + G2)) and to vref2
* (through a 16 kHz RC; the rest of the weight): the capacitive form of the old vref/vref2 divider.
* At power-up vp therefore starts where the divider put it (shp = vref2 less the offsets); a supply
* step or vref's noise moves vp as the divider did (cancelling in shp); at DC the holder trims vp
* until shp = vref2 whatever the leakage (12 Mpz copies pass 12 I_leak through R1: 4 mV at i1 and
* 16 mV at shp per nA without the holder), the OTAs' offsets and the supply. vref carries no DC load
* (a gate and a capacitor).
* Holder loop: T = (1 + G2) gm_h / (s C_h), crossover 85..490 Hz over the corners (tau_h 0.3..1.9 ms):
* blind to pulses (a 2 fC pulse has about 1.6 us of area per unit of peak, so it leaves an undershoot
* of 1.6 us / tau_h; a large pulse saturates the holder, whose output current is at most its tail of
* about 0.8 nA). Its crossover sits near the bottom of the noise bench's band (100 Hz), so its own
* noise, integrated on C_h, adds little (C_h = 40 pF: half the noise power of 20 pF).
* Time-constant resistors (R1, Rp, R_in2, R2) are res_high_po at w = 1.4 um (232.3 ohm/um + 280 ohm
* a segment at tt), capacitors cap_mim_m3_1 plates (2.02 fF/um2 with the edge). Peaking over the
* specification's ranges spans 1.71 : 1 against the window's 1.30 / 0.75 = 1.73 (the sheet and MIM
* corners, 1.34 x 1.26, and the body's +514 ppm/K, less the parts that do not scale): the RC is
* centred so that the longest case (ff or ss, res and cap high, 85 C: 1.29 us) and the shortest (ss
* or ff, res and cap low, -40 C: 0.753..0.759 us) sit equally inside it. In the kit's model the
* body's width moves +-0.011 um with the transistor corner: +-0.8 % of R at 1.4 um, against +-3.4 %
* at the first 0.35 um, which added to the sheet corner where the two corners cross (fast devices
* with res high, slow with res low). At 1.4 um the fast devices' longer R matches their faster
* OTAs, so the fast and slow extremes come out equal (design review record, Crossings).
* Ports: pz INT1's input (virtual ground, from the CSA's Cpz || Mpz); i1 INT1's output; shp the shaper
* output; vref the CSA's input-level replica; vref2 shp's baseline; ib_int1, ib_int2 1 uA bias
* currents sourced into the block; vdd, vss.
.subckt rasqfe_shaper pz i1 shp vref vref2 ib_int1 ib_int2 vdd vss

* ======== INT1, the differentiator ========
XA1 vref pz h1 pb1 ib_int1 vdd vss rasqfe_ota
* nfet_01v8_lvt follower, its p-well on its source (an isolated p-well in deep n-well): i1 = h1 - VGS;
* i1 rises up to vref + 0.35 V at 40 fC (1.58 V at ff_hot), so h1 needs VGS of room under vdd: wide,
* short, weak inversion, no body effect (80/0.15: VGS 0.43 V at tt at the pulse's top, 0.35 V at
* ff_hot; 0.55 V with the body at vss and 40/0.5 left the OTA's output pfet in triode there)
xf1 vdd h1 i1 i1 sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=11.6 pd=88.6 ps=88.6
* follower sink: 8 reference units, 4 uA: carries i1's return through Rp on the falling side
xfs1 i1 nf1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the sink's gate line filtered (1 Mohm, 4 pF: 40 kHz), so that the reference's noise, copied
* eightfold, does not reach i1
xrn1a ib_int1 nf1a vss sky130_fd_pr__res_high_po w=0.35 l=250
xrn1b nf1a nf1b vss sky130_fd_pr__res_high_po w=0.35 l=250
xrn1c nf1b nf1c vss sky130_fd_pr__res_high_po w=0.35 l=250
xrn1d nf1c nf1 vss sky130_fd_pr__res_high_po w=0.35 l=250
xcn1 nf1 vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44
* compensation of h1 (0.53 pF): INT1's feedback factor is about 0.35 (C1 against Cpz and pz's
* wiring): crossover 5.6 MHz, 53 deg at tt (60 deg with C1 = 1.2 pF)
xcc1 h1 vss sky130_fd_pr__cap_mim_m3_1 w=16.1 l=16.1
* R1 = 266 kohm = tau / C1: as large as C1 allows, since its current noise at pz is referred to N Q.
* R1 and R2 are drawn as series segments (4 and 8), so that the kit's substrate capacitance, lumped
* at each instance's ends, falls along the line as in the drawn resistor: a line of capacitance C
* along R passes, between its driven ends, the current of R less that of C / 6, so it takes C / 6
* from the capacitor beside it (R2's 0.54 pF: 0.09 pF of C2; lumped at the ends, as one instance,
* the model showed none). C1 and C2 are drawn larger by that much.
XR1a i1 r1a vss sky130_fd_pr__res_high_po w=1.4 l=285.38
XR1b r1a r1b vss sky130_fd_pr__res_high_po w=1.4 l=285.38
XR1c r1b r1c vss sky130_fd_pr__res_high_po w=1.4 l=285.38
XR1d r1c pz vss sky130_fd_pr__res_high_po w=1.4 l=285.38
* C1 = 1.5 pF (1.53 pF drawn, less R1's 0.17 / 6 pF): i1 rises about 0.24 V at 40 fC (tt), 0.27 V
* at ff_hot with cap low. With 1.2 pF (0.30 / 0.34 V) INT1's follower gate left the OTA's output
* pfet too little room at ff_hot: 40 fC read 3 % (1.4 pF: 1.8 %) below twice 20 fC; 1.5 pF: 1.4 %,
* at 14 e more ENC at tt than 1.2 pF.
XC1 i1 pz sky130_fd_pr__cap_mim_m3_1 w=27.51 l=27.51

* ======== passive RC ========
* taup = (Rp || R_in2) Cp. Rp 47.7 kohm against R_in2 115 kohm: a larger R_in2 lowers both its own
* current noise into INT2's summing node and INT2's noise gain above the passive pole (1 + Z2/R_in2);
* R_in2 = 30 kohm with Rp = 140 kohm gave 479 e against 438 e at tt.
XRp i1 x vss sky130_fd_pr__res_high_po w=1.4 l=204.22
* Cp = 11.8 pF, one plate to vss.
XCp x vss sky130_fd_pr__cap_mim_m3_1 w=76.67 l=76.67

* ======== INT2, the second integration with gain G2 ========
XA2 vp n2 h2 pb2 ib_int2 vdd vss rasqfe_ota
* pfet_01v8_lvt follower, n-well on its source: shp = h2 + VSG; shp sits at vref2 (1.15..1.28 V)
* and falls to 0.7 V; an nfet follower's gate would need more than vdd at ss_cold. 80/0.35, the
* lowest VSG: h2 stays at 0.49 V or more at 40 fC (ss_cold), above the OTA's nfet mirror's VDSAT
xf2 vss h2 shp shp sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=11.6 pd=88.6 ps=88.6
* follower source: 10 copies of the pb line's unit, 5 uA: the follower's output resistance sets how
* much of the peak detector's and discriminator's input noise comes back onto shp above INT2's band
xfp2 shp pf2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
* the source's gate line filtered the same way (1 Mohm, 4 pF to vdd): unfiltered, the pb line's
* noise (the OTA's reference, its 0.5 uA copy and diode), copied tenfold into shp, gave 80 e at tt
xrp2a pb2 pf2a vss sky130_fd_pr__res_high_po w=0.35 l=250
xrp2b pf2a pf2b vss sky130_fd_pr__res_high_po w=0.35 l=250
xrp2c pf2b pf2c vss sky130_fd_pr__res_high_po w=0.35 l=250
xrp2d pf2c pf2 vss sky130_fd_pr__res_high_po w=0.35 l=250
xcp2 pf2 vdd sky130_fd_pr__cap_mim_m3_1 w=44 l=44
* compensation of h2 (2.4 pF): INT2's feedback factor is about 0.6 above its band (C2 against n2's
* own): crossover 4.9 MHz, 65 deg at tt with shp's 1 pF
xcc2 h2 vss sky130_fd_pr__cap_mim_m3_1 w=34.5 l=34.5
* R_in2 = 115 kohm.
XRin2 x n2 vss sky130_fd_pr__res_high_po w=1.4 l=492.1
* R2 = 841 kohm (G2 = 5.2), set for the gain; C2 = 0.49 pF (0.58 pF drawn, less R2's 0.54 / 6 pF).
XR2a shp r2a vss sky130_fd_pr__res_high_po w=1.4 l=451.17
XR2b r2a r2b vss sky130_fd_pr__res_high_po w=1.4 l=451.17
XR2c r2b r2c vss sky130_fd_pr__res_high_po w=1.4 l=451.17
XR2d r2c r2d vss sky130_fd_pr__res_high_po w=1.4 l=451.17
XR2e r2d r2e vss sky130_fd_pr__res_high_po w=1.4 l=451.17
XR2f r2e r2f vss sky130_fd_pr__res_high_po w=1.4 l=451.17
XR2g r2f r2g vss sky130_fd_pr__res_high_po w=1.4 l=451.17
XR2h r2g n2 vss sky130_fd_pr__res_high_po w=1.4 l=451.17
XC2 shp n2 sky130_fd_pr__cap_mim_m3_1 w=16.88 l=16.88

* Cs = 1 pF at shp: the noise that the follower, the peak detector's and the discriminator's inputs
* put on shp above INT2's crossover (ENC at tt 442 -> 438 e; its 0.5 pF pole stays far above)
xcs shp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* ======== baseline holder ========
* nA reference from ib_int2: a 0.42/15 copy of the reference diode (about 25 nA at tt) into an 8/1
* pfet diode, whose 0.42/15 copy (about 0.7 nA) ends in an nfet diode; the tail is one such unit
xhr1 hr1 ib_int2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xhr2 hr1 hr1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xhr3 hn hr1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xhr4 hn hn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xht1 ht hn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pair: nfet_01v8 2/4 (inputs at vref2, 1.15..1.28 V); xh2 senses shp
xh1 ha vref2 ht vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh2 hb shpf ht vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* shp reaches the holder through 1 Mohm and 2 pF (80 kHz): the holder's input device and its
* high-impedance nodes do not couple their noise back into shp
xrh1 shp rh1 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrh2 rh1 rh2 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrh3 rh2 rh3 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrh4 rh3 shpf vss sky130_fd_pr__res_high_po w=0.35 l=250
xchf shpf vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
* current-mirror OTA: vp's range is the mirrors' (vp = 0.73 V at ss_cold is below the pair's
* sources). shp up -> more current in hb -> xh8 sinks more from vp, xh5 sources less -> vp down.
xh3 ha ha vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh4 hb hb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh5 vp ha vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh6 hm hb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh7 hm hm vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh8 vp hm vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* C_h = 40 pF on vp, split as the divider's weights: 0.83 to vref, the rest to vref2 through a
* 1 Mohm / 10 pF filter (16 kHz): vref2's noise reaches shp 1:1 through this capacitor, and
* unfiltered it was the largest part of the bias block's share (153 e at tt). The weight to vref
* is 0.83 against G2 / (1 + G2) = 0.84: vref's feedthrough to shp is -0.06 of its change.
xcha vp vref sky130_fd_pr__cap_mim_m3_1 w=128.7 l=128.7
xchb vp vr2f sky130_fd_pr__cap_mim_m3_1 w=57.6 l=57.6
xrf1 vref2 rf1 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrf2 rf1 rf2 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrf3 rf2 rf3 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrf4 rf3 vr2f vss sky130_fd_pr__res_high_po w=0.35 l=250
xcf vr2f vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
.ends rasqfe_shaper
