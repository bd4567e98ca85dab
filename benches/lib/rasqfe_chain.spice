* The channel under test with its detector, as every bench of the whole chain uses it (included by
* the decks, which add the charge `iq cath in ...`, the controls and the analyses).
* .param dvth: how far below shp's baseline the threshold sits (half the smallest charge's signal).
* The IP's own supply `vdd` feeds the channel alone, so its current is the channel's; the bench
* models (detector, ADC network, threshold source) have `vddb`.
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
xdut in vth out trig hold pd_rst vdd 0 rasqfe
xdet in cath vddb rasqfe_det

* vth: shp's baseline sampled over the first 2 us, less dvth, from an ideal bench source
* through 1 kohm (architecture, "Bench models")
bvts vts 0 v = v(xdut.shp) - {dvth}
vsctl sctl 0 pwl(0 1 2u 1 2.01u 0)
ssh vts vhs sctl 0 swsh
.model swsh sw vt=0.5 vh=0.1 ron=100 roff=1e13
chs vhs 0 1n
evth vthsrc 0 vhs 0 1
rvth vthsrc vth 1k
