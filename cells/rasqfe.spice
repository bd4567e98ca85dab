* rasqfe: the whole analog channel (level above the leaf blocks; architecture, "Blocks").
* Pins: in (detector anode), vth (discriminator threshold), out (held peak, to the ADC), trig
* (discriminator, to the sequencer and the peak detector), hold and pd_rst (from the sequencer),
* vdd, vss. The sequencer (rtl/rasqfe_seq.sv) sits outside this netlist.
* Nets between blocks carry estimated wire loads (cw_*): about 0.1 fF/um of metal 2..3 over the
* substrate for the run each net makes in a floorplan with the blocks in a row, plus via and pin
* capacitance. They are estimates until the channel is drawn. The drawn core rasqfe_csa carries its
* own extracted wiring (csa_out's run to the pole-zero pair is inside it).
.subckt rasqfe in vth out trig hold pd_rst vdd vss
xbias vdd vss ib_csa ib_int1 ib_int2 ib_pkd ib_disc v2ut vref2 rasqfe_bias
xcsa in csa_out pz vgf vgr vbr nbf vbpf vcp vcnf vdd vss rasqfe_csa
xcsab csa_out vref v2ut ib_csa vgf vgr vbr nbf vbpf vcp vcnf vdd vss rasqfe_csa_bias
xshp pz i1 shp vref vref2 ib_int1 ib_int2 vdd vss rasqfe_shaper
xpkd shp out hold pd_rst trig ib_pkd vdd vss rasqfe_pkd
xdisc shp vth trig ib_disc vdd vss rasqfe_disc
* estimated wire loads
cw_in in vss 50f       $ input pad-to-CSA run, 300 um and a pad's share (the detector adds 10 pF)
cw_pz pz vss 30f       $ pole-zero node to INT1, 250 um
cw_vref vref vss 40f   $ vref to INT1 and the INT2 divider, 350 um
cw_i1 i1 vss 20f       $ INT1 to the passive RC, 150 um
cw_shp shp vss 60f     $ shaper to peak detector and discriminator, 500 um
cw_out out vss 50f     $ peak detector to the ADC pin, 400 um
cw_trig trig vss 40f   $ discriminator to the peak detector and the logic, 350 um
cw_ib1 ib_csa vss 30f  $ bias lines, about 250 um each
cw_ib2 ib_int1 vss 30f
cw_ib3 ib_int2 vss 30f
cw_ib4 ib_pkd vss 40f
cw_ib5 ib_disc vss 40f
cw_v2ut v2ut vss 30f
cw_vref2 vref2 vss 40f
cw_vgf vgf vss 20f     $ the CSA's bias block to the drawn core: reset gate and bias lines, 100 um each
cw_nbf nbf vss 20f
cw_vbpf vbpf vss 20f
cw_vcp vcp vss 20f
cw_vcnf vcnf vss 20f
.ends rasqfe
