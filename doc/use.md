# Using the channel: threshold, sampling, droop, detector bias, rates

The detail behind the datasheet's use limits. Every figure here comes from `signoff sim
signoff/rasqfe.toml BENCH --corner C -j 1` on 2026-12-23, at this revision's cells (sections 1 to 3;
sections 4 to 7 and the lines marked so ran before the shaper's time-constant resistors were
widened, which does not touch the peak detector or the sequencer), with the charge amplifier's drawn
core extracted (rasqfe_csa, capacitance only) and every other block as schematic ("extracted core"),
unless a line says otherwise. The discriminator's offset bench holds the bias and the discriminator
alone (schematic). Corners: tt 1.8 V, 27 C; ss_cold 1.62 V, -40 C; ss_hot 1.62 V, 85 C; ff_hot 1.98
V, 85 C (res and cap high at ss, low at ff). Mismatch runs are 30 fixed-seed samples (`--samples
30`).

## 1. Noise frames against threshold

A threshold u below shp's baseline is crossed by shp's noise alone at Rice's rate

    nu(u) = f0 exp(-u^2 / (2 sigma^2))   frames per second,

with sigma shp's rms noise and f0 = sqrt(int f^2 S df / int S df) over shp's noise spectrum S. The
noise bench prints both (noise_shp_mv_rms; shp_zero_cross_hz, which is f0: the rate of crossings of
the mean in one direction, half of all its zero crossings). The frames are the down-crossings, so f0
enters once. The formula holds while nu is well below one frame per dead time (section 7).

Made by `python3 tools/threshold.py` from the noise runs (`signoff sim signoff/rasqfe.toml noise
--corner C -j 1`, one corner at a time, extracted core); the gain is shp's peak per charge from the
same run's 10 fC transient.

| Corner | shp noise (mV rms) | f0, one direction (MHz) | gain at shp (mV/fC) |
|---|---|---|---|
| tt | 0.6942 | 3.487 | 9.807 |
| ss_cold | 0.5535 | 3.131 | 8.694 |
| ss_hot | 0.6475 | 3.62 | 8.669 |
| ff_hot | 0.842 | 3.763 | 10.98 |

| Threshold below baseline (mV) | tt: fC; frames/s | ss_cold: fC; frames/s | ss_hot: fC; frames/s | ff_hot: fC; frames/s |
|---|---|---|---|---|
| 2.0 | 0.204; 5.5e+04 | 0.230; 4.58e+03 | 0.231; 3.07e+04 | 0.182; 2.24e+05 |
| 2.5 | 0.255; 5.33e+03 | 0.288; 117 | 0.288; 2.1e+03 | 0.228; 4.58e+04 |
| 3.0 | 0.306; 307 | 0.345; 1.31 | 0.346; 78.9 | 0.273; 6.59e+03 |
| 3.5 | 0.357; 10.5 | 0.403; 6.52e-03 | 0.404; 1.64 | 0.319; 666 |
| 4.0 | 0.408; 0.215 | 0.460; 1.44e-05 | 0.461; 1.87e-02 | 0.364; 47.3 |
| 4.5 | 0.459; 2.62e-03 | 0.518; 1.40e-08 | 0.519; 1.17e-04 | 0.410; 2.36 |
| 5.0 | 0.510; 1.90e-05 | 0.575; 6.01e-12 | 0.577; 4.07e-07 | 0.456; 8.28e-02 |
| 5.5 | 0.561; 8.18e-08 | 0.633; 1.14e-15 | 0.634; 7.76e-10 | 0.501; 2.04e-03 |
| 6.0 | 0.612; 2.10e-10 | 0.690; 9.63e-20 | 0.692; 8.16e-13 | 0.547; 3.54e-05 |

Thresholds for a stated noise-frame rate (mV below the baseline; fC at that corner's gain):

| Rate | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 1 frame/s | 3.81 mV; 0.389 fC | 3.03; 0.348 | 3.56; 0.410 | 4.63; 0.422 |
| 1 frame/hour | 4.73; 0.483 | 3.77; 0.433 | 4.42; 0.510 | 5.75; 0.524 |

The rates rise steeply: at ff_hot each 0.5 mV nearer the baseline multiplies them by 10 to 30.

f0 is an upper bound for frames. It is set by the spectrum's tail up to the bench's 100 MHz: cut at
3 MHz (`--fmax 3e6`, about the discriminator's bandwidth; the noise runs before the shaper's last
revision) the spectra gave f0 = 0.46..0.62 MHz and sigma 1.4..2 % lower, and the thresholds for 1
frame/s and 1 frame/hour come out 0.21..0.37 mV lower (tt 3.47 and 4.42 mV, ff_hot 4.23 and 5.38
mV). A wiggle that crosses a few times within the discriminator's delay makes one frame, not
several. The tables keep the bench's f0 (the conservative side). Not in these figures: noise on the
vth pin itself (the microcontroller's DAC and its wiring) adds to sigma in quadrature.

## 2. The discriminator's offset and hysteresis, shp's resting level under mismatch

`signoff sim signoff/rasqfe.toml disc_offset --corner C -j 1 --samples 30` (bias and discriminator,
schematic). disc_offset_mv is shp at trig's rise less vth (shp falling), so a
negative offset puts the trip point further below vth. disc_hyst_mv is the level at trig's fall less
the level at its rise, with shp ramping at 0.1 mV/us. The comparator's delay of about 0.1 us adds
about 0.02 mV to that.

| Corner | disc_offset_mv: mean, sigma, least, greatest | disc_hyst_mv: mean, sigma, least, greatest |
|---|---|---|
| tt | -0.844, 1.447, -3.970, +2.249 | +0.034, 0.002, +0.030, +0.036 |
| ss_cold | -1.203, 1.519, -4.347, +2.017 | +0.044, 0.003, +0.039, +0.048 |
| ss_hot | -0.861, 1.471, -4.007, +2.278 | +0.036, 0.002, +0.034, +0.039 |
| ff_hot | -0.742, 1.411, -3.859, +2.294 | +0.028, 0.001, +0.026, +0.030 |

The cell has no intentional hysteresis (0.03..0.05 mV; a few mV were planned: open). With about 0.03
mV, a noise crossing can toggle trig several times. The sequencer takes the first toggle as the
frame and restarts its reset count on each later one, so this costs dead time, not extra frames.

shp's resting level under mismatch (`signoff sim signoff/rasqfe.toml rest --corner C -j 1 --samples
30`, whole channel, 1 nA, no charge), all four corners at this revision.

| Corner | shp_minus_vref2_mv: mean, sigma, least, greatest (mV) | samples |
|---|---|---|
| tt | -4.600, 3.873, -12.160, +2.520 | 30 |
| ss_cold | -3.205, 4.818, -11.735, +4.847 | 30 |
| ss_hot | -5.299, 4.399, -14.080, +2.971 | 30 |
| ff_hot | -6.871, 4.263, -15.310, +1.108 | 30 |

shp's baseline against temperature and supply (rest bench before the shaper's last revision, tt
devices, no mismatch, `--at
temp=-40,0,27,50,85` and `--at vdd=1.62,1.8,1.98`): 1.2725 / 1.2330 / 1.2071 / 1.1854 / 1.1531 V,
-0.96 mV/K; 1.2009 / 1.2071 / 1.2129 V, +33 mV/V.

## 3. Usable threshold range and how to set it

The trip point lies d = (shp's rest - vth) - disc_offset below shp's resting level. The chip has no
pin for vref2 or shp. Across the corners the baseline spans about 1.12..1.29 V, with sigma 10 mV within
a corner, and it moves by -0.96 mV/K. A fixed vth from the microcontroller therefore cannot be right
for every part. The threshold is set per part, by a scan.

**What a reference would need (for comparison).** Suppose a threshold were set a fixed V below
vref2, as an on-chip threshold DAC referred to vref2 would do. To keep every part under the stated
rate at every corner with 3 sigma of the baseline holder's shp - vref2 and of the discriminator's
offset (independent, added in quadrature), it needs
V = max over corners of (u_R - mean(shp - vref2) + mean(offset) + 3 sqrt(sb^2 + so^2)):
`tools/threshold.py` gives V = 24.2 mV for 1 frame/s and 25.4 mV for 1 frame/hour (set by ff_hot:
the holder's mean of -6.9 mV and the largest noise). The trip point then spreads over 4.6..37.4 mV
(1 frame/s; 5.8..38.5 mV for 1 frame/hour), and the smallest charge held
right everywhere is 3.1 to 4.7 fC (the spread's far end, divided by 0.94 and the gain). That is far
from the 0.5 fC at which the gain row starts. The spread, not the noise, is the limit.

**Threshold scan (the procedure).** With no charge expected (or at the background rate only), the
microcontroller starts vth near the baseline and lowers it in steps. At each step it counts frames
over a fixed gate. The noise edge is the first step at which the count falls below 100 in 1 s (100
frames/s). Then it sets vth the margin below that edge. The scan sees the real trip point, offset
and baseline included, so the mismatch spread drops out. From Rice's formula (tool, `--edge 100`),
the margin beyond the 100 frames/s edge is:

| Corner | edge at 100 frames/s (mV below baseline) | margin for 1 frame/s (mV) | margin for 1 frame/hour (mV) |
|---|---|---|---|
| tt | 3.175 | 0.635 | 1.559 |
| ss_cold | 2.519 | 0.509 | 1.248 |
| ss_hot | 2.967 | 0.592 | 1.452 |
| ff_hot | 3.865 | 0.768 | 1.886 |

The microcontroller does not know its corner, so it takes the largest margin: 0.8 mV for 1 frame/s
and 1.9 mV for 1 frame/hour, plus one step of its DAC. The result at each corner:

| Rate aimed at | corner | trip below baseline (mV) | noise frames/s | smallest charge (fC): at the trip point (caught half the time); held right (peak beyond the trip point by 6 %); caught with 3 sigma of noise |
|---|---|---|---|---|
| 1 /s | tt | 3.94 | 0.343 | 0.402; 0.428; 0.614 |
| 1 /s | ss_cold | 3.29 | 6.90e-02 | 0.378; 0.402; 0.569 |
| 1 /s | ss_hot | 3.73 | 0.215 | 0.431; 0.458; 0.655 |
| 1 /s | ff_hot | 4.63 | 1 | 0.422; 0.449; 0.652 |
| 1 /h | tt | 5.06 | 9.99e-06 | 0.516; 0.549; 0.728 |
| 1 /h | ss_cold | 4.41 | 5.55e-08 | 0.507; 0.539; 0.698 |
| 1 /h | ss_hot | 4.85 | 2.29e-06 | 0.560; 0.596; 0.784 |
| 1 /h | ff_hot | 5.75 | 2.78e-04 | 0.524; 0.557; 0.754 |

"Held right" uses the late bench's finding: an event whose peak lies within about 6 % of the trip
point crosses it less than the discriminator's delay before its peak, and is held high. "Caught with
3 sigma" adds 3 sigma of shp's noise to the trip point. The usable range is then a trip point of
3.3..5.8 mV below the baseline. Every charge from 0.57..0.66 fC (1 frame/s) or 0.70..0.78 fC (1 frame/hour)
up is caught. Charges of 0.4..0.6 fC are caught only part of the time.

**Temperature after the scan.** The baseline moves by -0.96 mV/K (tt) and vth does not. Warming by
1 K moves the trip point 0.96 mV nearer the baseline, and at ff_hot that takes 1 frame/hour to about
0.4 frame/s. The scan must be repeated whenever the temperature has changed by about 1 K. A way
around this, not simulated here: out tracks shp while the channel is armed. The microcontroller
could read out's resting level with its ADC, keep vth a fixed distance below it (the distance found
by the scan), and so follow the baseline. The peak detector's track offset is then a constant of the
part.

## 4. Sampling time: out's settling after the ADC's switch closes

Bench `benches/sampling.sp` (no row). The channel holds qfc; pd_rst and hold come from bench
sources, as in the droop bench. The bench ADC network (4 pF behind the low-VT transmission gate,
precharged to vdd/2) closes at 8.0 us, 1.1 us into HOLD, and stays closed 6 us. Run with `signoff
sim signoff/rasqfe.toml sampling --corner C -j 1 --at qfc=2,40`; at ss_cold also `--at qfc=0.5`.
Times run from the switch's gate edge to the last time the 4 pF is outside the band around its end
value (6 us later). "At 0.8 us" is the 4 pF's voltage when the bench ADC opens its switch, less the
end value.

| Corner | charge (fC) | held value (V) | 4 pF before closing less end (mV) | within 1 mV after (ns) | within 0.1 mV after (ns) | error at 0.8 us (mV) |
|---|---|---|---|---|---|---|
| tt | 2 | 1.1867 | -287 | 483 | 653 | -0.011 |
| tt | 40 | 0.8202 | +80 | 322 | 504 | +0.016 |
| ss_cold | 0.5 | 1.2676 | -458 | 804 | 1008 | -1.049 |
| ss_cold | 2 | 1.2547 | -445 | 791 | 993 | -0.913 |
| ss_cold | 40 | 0.9328 | -123 | 513 | 719 | -0.027 |
| ss_hot | 2 | 1.1340 | -324 | 559 | 747 | -0.049 |
| ss_hot | 40 | 0.8135 | -3 | 93 | 697 | +0.087 |
| ff_hot | 2 | 1.1322 | -142 | 307 | 443 | +0.006 |
| ff_hot | 40 | 0.7234 | +267 | 384 | 530 | +0.008 |

The worst case is a small charge at ss_cold. Out sits near 1.26 V there and the 4 pF starts from
0.81 V, so the buffer first slews (5 uA into 4 pF) and then settles. The ADC needs a sampling
time of at least 0.80 us for 1 mV and 1.01 us for 0.1 mV. The bench ADC's 0.8 us window reads 0.9
to 1.05 mV low at ss_cold for 0.5..2 fC (about 2 LSB of a 12-bit ADC at 1.8 V). The reader must
sample for at least 1.0 us. Or precharge the sampling capacitor nearer out's range, which makes the
kick smaller (not simulated).

## 5. Droop against the delay from ready to sampling

Bench `benches/droop_delay.sp` (no row). It is the droop bench's set-up read out to 1 ms in
HOLD: `signoff sim signoff/rasqfe.toml droop_delay --corner C -j 1 --at qfc=2,20,40`, with tt at 85 C
by `--at temp=85`. The drift is out less out at 1 us into HOLD (where the ADC samples). The rate is
the slope from 200 to 1000 us.

| Corner, temperature | charge (fC) | drift after 5 / 20 / 200 / 1000 us (mV) | rate (mV/ms) | delay to 0.44 mV (1 LSB) | delay to 1 mV |
|---|---|---|---|---|---|
| tt, 27 C | 2 | -0.010 / -0.013 / -0.048 / -0.204 | -0.20 | > 1 ms | > 1 ms |
| tt, 27 C | 20 | -0.088 / -0.089 / -0.103 / -0.165 | -0.08 | > 1 ms | > 1 ms |
| tt, 27 C | 40 | -0.066 / -0.065 / -0.057 / -0.018 | +0.05 | > 1 ms | > 1 ms |
| tt, 85 C | 2 | -0.013 / -0.024 / -0.154 / -0.730 | -0.72 | 0.60 ms | > 1 ms |
| tt, 85 C | 20 | -0.107 / -0.114 / -0.198 / -0.572 | -0.47 | 0.72 ms | > 1 ms |
| tt, 85 C | 40 | -0.108 / -0.113 / -0.172 / -0.435 | -0.33 | > 1 ms | > 1 ms |
| ss_hot | 2 | -0.017 / -0.025 / -0.119 / -0.538 | -0.52 | 0.81 ms | > 1 ms |
| ss_hot | 20 | -0.188 / -0.194 / -0.257 / -0.536 | -0.35 | 0.72 ms | > 1 ms |
| ss_hot | 40 | -0.266 / -0.270 / -0.313 / -0.509 | -0.24 | 0.72 ms | > 1 ms |
| ff_hot | 2 | -0.009 / -0.026 / -0.230 / -1.132 | -1.13 | 0.39 ms | 0.88 ms |
| ff_hot | 20 | -0.037 / -0.048 / -0.181 / -0.769 | -0.74 | 0.55 ms | > 1 ms |
| ff_hot | 40 | -0.027 / -0.035 / -0.134 / -0.569 | -0.54 | 0.76 ms | > 1 ms |

The delays are linear interpolations between the reads, from the ADC's usual sampling point. The
drift has two parts. A step of up to 0.27 mV comes within the first 5 us of HOLD (ss_hot, 40 fC).
After it, a steady droop of at most 1.1 mV/ms at 85 C (ff_hot, 2 fC) and 0.2 mV/ms at 27 C. Out
falls, so the charge reads high. The droop row's 20 us figure (0.19 mV at ss_hot) is mostly that
step. Longest delay from ready to sampling, worst case of those run: 0.39 ms for 1 LSB (0.44 mV) and
0.88 ms for 1 mV (ff_hot, 2 fC). ss_cold (-40 C) was not run to 1 ms.

## 6. The detector's reverse bias

vdd - in (the cathode sits at vdd through 10 kohm, 10 uV at 1 nA), from the operating point at the
start of each noise run (extracted core):

| Corner | vdd (V) | in (V) | cathode - in (V) |
|---|---|---|---|
| tt | 1.80 | 0.919 | 0.881 |
| ss_cold | 1.62 | 0.588 | 1.032 |
| ss_hot | 1.62 | 0.835 | 0.785 |
| ff_hot | 1.98 | 1.227 | 0.753 |

The specification's 10 pF is the detector's capacitance at this bias, 0.75..1.03 V. A PIN diode's
data sheet usually gives its capacitance at a higher reverse bias. Below full depletion the
capacitance rises roughly as 1/sqrt(V + Vbi) (abrupt junction, estimate). A diode of 10 pF at 5 V is
then about 2 times that at 0.75 V (Vbi about 0.6 V), and the series noise grows with it. A detector
must be chosen by its capacitance at 0.75 V. The alternative is to bias its cathode from a higher,
quiet supply through the 10 kohm and 1 nF network; that network is outside the IP. Any step on that
supply arrives through the detector's capacitance as charge. Not simulated here: a cathode above
vdd.

## 7. Rate limits

Dead time of one frame, from the sequencer (rtl/rasqfe_seq.sv: HOLD_CYCLES 16, RESET_CYCLES 24,
10 MHz) with the bench ADC (ready to done 2.0 us, done low 0.2 us after ready falls). Logic bench
`benches/logic/deadtime_tb.sv` (no row; `iverilog -g2012 -o build/deadtime.vvp rtl/rasqfe_seq.sv
benches/lib/rasqfe_adc.v benches/logic/deadtime_tb.sv && vvp -n build/deadtime.vvp`). Times from
trig's rise, with trig rising 37 ns after a clock edge:

| trig width (us) | hold | ready | ADC samples | done | ready falls | done falls | armed again |
|---|---|---|---|---|---|---|---|
| 0.1, 1, 3 | 1.863 | 1.963 | 3.063..3.863 | 3.963 | 4.263 | 4.463 | 7.063 |
| 5 | same | | | | | | 7.563 |
| 8 | same | | | | | | 10.563 |

So the dead time is max(7.06 us, trig width + 2.56 us), within one clock, with this ADC timing. With
another ADC, the 2.0 us from ready to done becomes its own. trig's width at a 5 mV threshold, from
the pulse bench's shp at 20 fC (tt and ss_hot, extracted core), scaled to the charge: 2.1 / 2.7 /
3.6 / 4.0 us at tt for 2 / 5 / 20 / 40 fC, and 2.6 / 3.5 / 4.7 / 5.3 us at ss_hot. This ignores the
discriminator's delay. The dead time is therefore 7.1 us for most charges and 7.8 us for 40 fC at
ss_hot. For 10 % of events lost to dead time, the event rate is about 0.1 / 7.8 us, or 13,000
events/s.

At the revision with the recovery pair the charge amplifier is no longer the limit at these rates:
the gain and linearity rows are met with charges 25 us apart, and ten 20 fC charges 10 us apart
(2 nA of signal) read within 3 % at every corner (the datasheet, Use limits, Rate, with the larger
currents that `make stream` ran). No run here measures a spectrum of charges at random times; that
needs a pile-up run with a stated charge spectrum.
