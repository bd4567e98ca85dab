* readers: the input range of the blocks that read shp (design review D4; `make review` at ss_cold
* and ff_hot, not a row). shp is swept by a bench source through 5 kohm (INT2's output) over
* [vref2 - 0.5 V, vref2 + 0.05 V]. The peak detector tracks (pd_rst high, trig and hold low): its
* largest |out - shp| is printed. Two discriminators see vth 5 mV above and 5 mV below shp: the
* number of sweep points where either decides wrongly is printed.
vdd vdd 0 {vdd}
xbias vdd 0 ib_csa ib_int1 ib_int2 ib_pkd ib_disc v2ut vref2 rasqfe_bias
xlcsa ib_csa ib_csa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xli1 ib_int1 ib_int1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xli2 ib_int2 ib_int2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
rl2ut v2ut 0 100meg
* the sweep: shp = vref2 + vs, vs from -0.5 to +0.05 V
vs vsw 0 0
bshp shpsrc 0 v = v(vref2) + v(vsw)
rshp shpsrc shp 5k
vtrk pdr 0 {vdd}
vlo lo 0 0
xpkd shp out lo pdr lo ib_pkd vdd 0 rasqfe_pkd
cadc out 0 4p
bvhi vthhi 0 v = v(shp) + 0.005
bvlo vthlo 0 v = v(shp) - 0.005
xdhi shp vthhi trighi ib_disc vdd 0 rasqfe_disc
xdlo shp vthlo triglo ib_disc2b vdd 0 rasqfe_disc
* the second discriminator gets its 1 uA from a bench source (the bias has one ib_disc)
ib2 vdd ib_disc2b 1u
.control
set num_threads=1
dc vs -0.5 0.05 0.01
let err = abs(v(out) - v(shp))*1e3
let worst = vecmax(err)
let vh = vecmax(v(vdd))/2
let wrong = (v(trighi) lt vh) + (v(triglo) gt vh)
let nwrong = mean(wrong)*length(wrong)
let lo = vecmin(v(shp))
let hi = vecmax(v(shp))
echo "pkd_track_error_max_mv = $&worst"
echo "disc_wrong_points = $&nwrong"
echo "shp_swept_from_v = $&lo"
echo "shp_swept_to_v = $&hi"
.endc
.end
