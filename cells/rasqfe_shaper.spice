* rasqfe_shaper: CR-RC^2 shaper, tau1 = taup = tau2 = 430 ns (res_high_po x MIM), two rasqfe_ota.
* INT1: virtual ground pz held at vref; the CSA's Cpz (N x Cf) injects N x the signal charge, R1 || C1
* make the differentiator: i1 steps up by N Q / C1 and decays with R1 C1.
* Passive RC: Rp from i1 to x, Cp from x to vss (a return to vref would push the signal current into
* the CSA's vref replica, which is also INT1's + input).
* INT2: R_in2 from x to its - input, R2 || C2 feedback to shp; its + input vp comes from a divider
* between vref and vref2 (weights near G2 : 1, G2 = R2 / (Rp + R_in2) = 3.73 the DC gain from i1),
* so that shp's DC baseline is vref2 at every corner; shp falls by about 9.8 mV/fC at tt.
* Gain: with two-stage OTAs both integrators lose about 1 % at every corner, so the channel's gain
* spread is the MIM corner's alone (1/C1: x0.89 at cap high, x1.13 at cap low); the tt gain is
* centred at 9.8 mV/fC so that both ends stay inside 8.6..11.4 mV/fC.
* tau = 430 ns: peaking 1.00 us at tt with the CSA's rise and the OTAs' lag; the RC corners then give
* about 1.25 us at ss_hot, 0.80 us at ff_hot and 0.77 us at ff with low passives at -40 C (design
* review D2's cold crossing, which read 0.748 us with tau = 420 ns).
* Time-constant resistors are res_high_po at w = 0.35 um (995 ohm/um + 964 ohm of heads at tt),
* capacitors cap_mim_m3_1 plates (2.02 fF/um2 with the edge).
* Ports: pz INT1's input (virtual ground, from the CSA's Cpz || Mpz); i1 INT1's output; shp the shaper
* output; vref the CSA's input-level replica; vref2 shp's baseline; ib_int1, ib_int2 1 uA bias
* currents sourced into the block; vdd, vss.
.subckt rasqfe_shaper pz i1 shp vref vref2 ib_int1 ib_int2 vdd vss

* INT1, the differentiator
XA1 vref pz i1 ib_int1 vdd vss rasqfe_ota
* R1 = 358 kohm = tau / C1: as large as C1 allows, since its current noise at pz is referred to N Q.
XR1 i1 pz vss sky130_fd_pr__res_high_po w=0.35 l=358.4
* C1 = 1.20 pF: i1 rises about 0.30 V at 40 fC (tt), 0.34 V at ff_hot with cap low, to 1.56 V there:
* the output stage has room to vdd - 0.15 V (vref is 0.60..1.22 V over the corners).
XC1 i1 pz sky130_fd_pr__cap_mim_m3_1 w=24.37 l=24.37

* Passive RC: taup = (Rp || R_in2) Cp, DC division R_in2 / (Rp + R_in2) = 0.5.
* Rp = 87.8 kohm = R_in2: a light resistive load on INT1 for a modest share of the noise.
XRp i1 x vss sky130_fd_pr__res_high_po w=0.35 l=87.2
* Cp = 9.8 pF = taup / (Rp || R_in2), one plate to vss.
XCp x vss sky130_fd_pr__cap_mim_m3_1 w=69.65 l=69.65

* INT2, the second integration with gain G2
XA2 vp n2 shp ib_int2 vdd vss rasqfe_ota
* R_in2 = 87.8 kohm: with Rp, Rp + R_in2 = R2 / G2 = 176 kohm.
XRin2 x n2 vss sky130_fd_pr__res_high_po w=0.35 l=87.2
* R2 = 655 kohm = tau / C2, trimmed for 9.8 mV/fC at tt (G2 = 3.73).
XR2 shp n2 vss sky130_fd_pr__res_high_po w=0.35 l=657.5
* C2 = 0.655 pF = tau / R2.
XC2 shp n2 sky130_fd_pr__cap_mim_m3_1 w=18.01 l=18.01
* Cs = 0.50 pF at shp: limits the OTA's wide-band noise at shp; larger lowers the two-stage OTA's
* second pole in INT2 (2 pF with a 0.3 pF Cc left 25 deg at ff_hot).
XCs shp vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* vp divider between vref and vref2: Ra = 60 kohm to vref, Rb = 205 kohm to vref2 (3.42 : 1 against
* G2 = 3.73; the rest of the weight cancels i1's DC offset N I_leak R1 and the OTAs' offsets):
* shp's baseline within +17 / -17 mV of vref2 for vref from 0.60 to 1.22 V (measured).
* 265 kohm in all: at most 2.5 uA from the references at ss_cold (vref - vref2 = -0.68 V).
XRa vref vp vss sky130_fd_pr__res_high_po w=0.35 l=59.33
XRb vp vref2 vss sky130_fd_pr__res_high_po w=0.35 l=205.0
* Cvp = 30 pF: filters the divider's noise (corner 34 kHz with Ra || Rb), which INT2 multiplies by 1 + G2.
XCvp vp vss sky130_fd_pr__cap_mim_m3_1 w=121.87 l=121.87
.ends rasqfe_shaper
