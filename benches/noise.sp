* noise: ENC of the whole chain (row enc, stretch enc_typ). .noise from the detector's charge
* source to shp, integrated from 100 Hz to 100 MHz, divided by shp's peak per electron from a
* 10 fC transient in the same deck. The detector's diode makes the leakage's 2qI shot noise; its
* cathode network is noiseless (the detector model). Also prints shp's rms noise, and through
* benches/noise_parts.py (the bench's post script) the ENC's parts by block from each device's
* integrated noise (.noise with one summary point) and shp's zero-crossing rate (Rice).
.include $ROOT/cells/rasqfe_shaper.spice
.include $ROOT/cells/rasqfe.spice
.include $ROOT/benches/lib/rasqfe_bench.spice
.param dvth = 0.010
.include $ROOT/benches/lib/rasqfe_chain.spice
.include $ROOT/benches/lib/rasqfe_track.spice
* 10 fC: 0.25 uA trapezoid, 10 ns edges, 30 ns top, starting at 2 us; ac 1 for .noise's input
iq cath in pwl(0 0 2u 0 2.01u 0.25u 2.04u 0.25u 2.05u 0) ac 1

.control
set num_threads=1
save v(xdut.shp)
tran 2n 8u 0 10n
meas tran vb find v(xdut.shp) at=1.95u
meas tran vpk min v(xdut.shp) from=2u to=8u
let vpe = (vb - vpk)/(10e-15/1.602176634e-19)
echo "noise_vpe = $&vpe"
delete all
* the last argument (1 point a summary) keeps each device's integrated noise in noise2
noise v(xdut.shp) iq dec 20 100 100meg 1
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
setplot noise2
print all > noise_parts.txt
let enc = onoise_total/tran1.vpe
let vn = onoise_total*1e3
echo "enc_e = $&enc"
echo "noise_shp_mv_rms = $&vn"
.endc
.end
