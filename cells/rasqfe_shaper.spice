* rasqfe_shaper: CR-RC^2 shaper, tau1 = taup = tau2 = 300 ns (res_high_po x MIM), two rasqfe_ota.
* INT1: virtual ground pz held at vref; the CSA's Cpz (N x Cf) injects N x the signal charge, R1 || C1
* make the differentiator: i1 steps up by N Q / C1 and decays with R1 C1.
* Passive RC: Rp from i1 to x, Cp from x to vss (a return to vref would push the signal current into
* the CSA's vref replica, which is also INT1's + input).
* INT2: R_in2 from x to its - input, R2 || C2 feedback to shp; its + input vp comes from a divider
* between vref and vref2 (weights near G2 : 1, G2 = R2 / (Rp + R_in2) = 6.1 the DC gain from i1,
* corrected below for the OTAs' DC input error), so that shp's DC baseline is vref2 at every corner;
* shp falls by about 9.8 mV/fC.
* Gain split: INT1 takes most of the gain (C1 = 1.2 pF, i1 rises about 0.22 V at 40 fC) so that INT2
* needs only G2 = 6.1; the noise entering at INT2's input (R_in2, Rp, R2, the divider, INT2's OTA)
* reaches shp with a noise gain of about 1 + G2 and is referred to a larger signal at i1.
* Time-constant resistors are res_high_po at w = 0.35 um (995 ohm/um + 964 ohm of heads at tt),
* capacitors cap_mim_m3_1 plates (2.02 fF/um2 with the edge).
* Ports: pz INT1's input (virtual ground, from the CSA's Cpz || Mpz); i1 INT1's output; shp the shaper
* output; vref the CSA's input-level replica; vref2 shp's baseline; ib_int1, ib_int2 1 uA bias
* currents sourced into the block; vdd, vss.
.subckt rasqfe_shaper pz i1 shp vref vref2 ib_int1 ib_int2 vdd vss

* INT1, the differentiator
XA1 vref pz i1 ib_int1 vdd vss rasqfe_ota
* R1 = 250 kohm = tau / C1: as large as C1 allows, since its current noise at pz is referred to N Q.
XR1 i1 pz vss sky130_fd_pr__res_high_po w=0.35 l=250.29
* C1 = 1.20 pF: i1 rises about 0.22 V at 40 fC (tt), under the 0.25 V of room at ff_hot with cap low;
* a smaller C1 would cut R1's noise further but clip INT1's simple-mirror output at ff_hot.
XC1 i1 pz sky130_fd_pr__cap_mim_m3_1 w=24.37 l=24.37

* Passive RC: taup = (Rp || R_in2) Cp, DC division R_in2 / (Rp + R_in2) = 0.5.
* Rp = 61.6 kohm = R_in2: a lighter load on INT1 (its gain then depends less on the OTA's gm and
* INT1 stays linear at ff_hot) for a little more of R_in2's noise than an Rp of 0.3 (Rp + R_in2).
XRp i1 x vss sky130_fd_pr__res_high_po w=0.35 l=60.94
* Cp = 9.6 pF = taup / (Rp || R_in2), taup = 296 ns (Rp trimmed for the gain), one plate to vss.
XCp x vss sky130_fd_pr__cap_mim_m3_1 w=68.94 l=68.94

* INT2, the second integration with gain G2
XA2 vp n2 shp ib_int2 vdd vss rasqfe_ota
* R_in2 = 61.6 kohm: with Rp, Rp + R_in2 = R2 / G2 = 123 kohm.
XRin2 x n2 vss sky130_fd_pr__res_high_po w=0.35 l=60.94
* R2 = 750 kohm = tau / C2.
XR2 shp n2 vss sky130_fd_pr__res_high_po w=0.35 l=752.80
* C2 = 0.40 pF: a larger C2 (smaller R2, Rp, R_in2) lowers the resistors' noise but loads INT1
* harder; 1 pF put i1 at 0.10 V at 40 fC (INT1 cannot drive Rp + R_in2 = 48 kohm).
XC2 shp n2 sky130_fd_pr__cap_mim_m3_1 w=14.07 l=14.07
* Cs = 2.0 pF at shp: INT2's loop crosses over well below its OTA's mirror poles (phase margin
* 37 deg without it, noise peaking near 10 MHz), and it stops the OTA's wide-band noise at shp.
XCs shp vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* vp divider between vref and vref2: Ra = 60 kohm to vref, Rb = 4.8 Ra = 288 kohm to vref2. Weights
* of G2 : 1 would put shp at vref2 with ideal OTAs; the DC current (vp - vref) / (Rp + R_in2) that the
* two OTAs carry needs I / gm at each OTA's input, which G2 multiplies (+51 mV at ff_hot with 6 : 1);
* the weight 4.8 : 1 cancels that to within 15 mV for vref from 0.78 to 1.5 V.
* 348 kohm in all: at most 1.2 uA from the references at ss_cold (vref - vref2 = -0.42 V).
XRa vref vp vss sky130_fd_pr__res_high_po w=0.35 l=59.33
XRb vp vref2 vss sky130_fd_pr__res_high_po w=0.35 l=288.48
* Cvp = 30 pF: filters the divider's noise (corner 107 kHz with Ra || Rb), which INT2 multiplies by 1 + G2.
XCvp vp vss sky130_fd_pr__cap_mim_m3_1 w=121.87 l=121.87
.ends rasqfe_shaper
