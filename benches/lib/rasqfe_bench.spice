* Bench models for rasqfe (architecture, "Bench models"). Not part of the IP: ideal elements here
* stand for the detector, the charge, the ADC's reference and the outside world only.

* Detector: 10 pF PIN diode, anode at `in`. Its reverse leakage ileak (1 nA) flows into `in`; the diode
* element makes the 2qI shot noise that .noise sees. No temperature dependence (XTI = EG = 0).
* The cathode is held at vdd through 10 kohm and AC-referenced to vdd by 1 nF, so a supply step
* moves both ends of the 10 pF together (design review D8). The 10 kohm is noiseless: the
* specification's detector is 10 pF with the leakage's shot noise; a real bias network's share
* (56 e rms at tt for this 10 kohm) is stated in the datasheet.
* c_det (10 pF) is a parameter so that the model's sweep can read the transistors at 2 and 20 pF.
.param ileak = 1n
.param c_det = 10p
.subckt rasqfe_det in cath vdd
cdet in cath {c_det}
ddet in cath dleak
rcath cath vdd 10k noisy=0
ccath cath vdd 1n
.model dleak d is={ileak} n=1 xti=0 eg=0 cjo=0 rs=0 bv=100
.ends rasqfe_det

* ADC sampling network: a 4 pF sampling capacitor behind a transmission gate of kit devices,
* precharged to vdd/2 through a second one. samp and prech come from the ADC model's bridges;
* the gates' complements come from inverters here. The gates are low-VT devices: a pfet_01v8 and
* nfet_01v8 gate at 1.62 V and -40 C does not pass 0.9..1.05 V (the middle of out's range).
.subckt rasqfe_adcnet out samp prech cadc vdd vss
xis sampb samp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip sampb samp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn cadc samp out vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp cadc sampb out vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xjs prechb prech vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xjp prechb prech vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn cadc prech vmid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp cadc prechb vmid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
emid vmid vss vdd vss 0.5
cadc cadc vss 4p
.ends rasqfe_adcnet
