# rasqfe datasheet

Charge-sensitive pulse-height channel, SKY130 1.8 V devices.

Figures are from "run F": `signoff run signoff/rasqfe.toml` on 2026-12-24 at this revision (the
README names its commit), with the charge amplifier's drawn core extracted (rasqfe_csa: devices and
capacitance by Magic; "extracted core") and every other block as schematic, simulated in ngspice
with the kit's models, unless a line names another run. "Run C" is the clean-clone CI of the
revision before the recovery pair (commit 48387ba, 2026-12-23); "review" is `make review`, the
design review's runs outside CI, at a revision before run C; "stream" is `make stream` (2026-12-24,
this revision, extracted core). A figure from an earlier revision says so. The detector bench's
10 kohm cathode resistor is noiseless: a real bias network of that value adds about 56 e rms at tt
(the noise bench of an earlier revision). Where a figure comes from a block bench of a designer
rather than from the project's benches, it says so.

## Pins

| Pin | Direction | Function |
|---|---|---|
| in | input | detector anode (the detector's cathode is tied to vdd through 10 kohm and decoupled to vdd by 1 nF); a virtual ground at vdd - VSG of the input device |
| vth | input | discriminator threshold, analog; set by a threshold scan 3.3 to 5.7 mV below the shaper's resting level (Use limits, Threshold) |
| out | output | tracked, then held peak voltage for the ADC; falls from the baseline by about 10 mV/fC |
| trig | output | discriminator: high while shp is below vth |
| clk | input | sequencer clock, 10 MHz |
| rst_n | input | sequencer reset, active low; the reset state is the re-arm state |
| done | input | the ADC's conversion done (four-phase handshake with ready) |
| ready | output | the held value may be sampled |
| err | output | with ready high: ready has waited 4096 clocks for done (warning; the frame still waits for done; clears on done). With ready low: the channel is held silent, 1024 clocks (102.4 us) in the re-arm state without re-arming (trig or done never falls); clears when the channel re-arms, or at rst_n |
| vdd, vss | supply | 1.62 to 1.98 V |

## Operation

1. Armed: the peak detector tracks the shaper's output (pd_rst high). A charge makes shp fall.
2. trig rises when shp crosses vth. The peak detector enters peak mode at once on trig (it keeps
   the lowest value), and the sequencer releases it (pd_rst low) after its two-flop synchroniser.
3. 16 clocks (1.6 us) after the synchronised trig, hold rises: the held value is frozen.
4. The next clock, ready rises if done is low. The ADC samples `out` (4 pF through a transmission
   gate) for at least 1.0 us (Use limits, Sampling), converts and raises done.
5. On done's synchronised rise, ready and hold fall and the peak detector tracks again (pd_rst
   high), climbing back from the held value at its 1 uA track current.
6. Re-arm once trig and done have both been low for 24 clocks (2.4 us) in a row; a trig in that
   time restarts the count. The 24 clocks cover out's return from full scale at the slowest corner.
7. Held silent: a trig that never falls (an overload, a threshold set inside the baseline or the
   noise) or a done left high keeps the channel from re-arming. After 1024 clocks (102.4 us) in the
   re-arm state, counted from its start, err rises with ready low; it falls on the clock that
   re-arms the channel. The longest legitimate stay, a 150 fC overload holding trig for 5 to 7 us
   plus the 2.4 us re-arm count, is under a tenth of that.

The charge amplifier's return (design review F1, F2, G4). The reset Mf is servoed to VSD = 1.37 UT,
where it carries 1.34 times the leakage: 0.34 I_leak of headroom returns csa_out from small charges,
with a small-signal time constant of about 14 us at 1 nA. While csa_out is more than about 18 mV
below the servo's target, a comparator on the servo's own inputs (csa_out against the target)
turns on the recovery pair: a bounded current sink on `in` (11 nA at tt; 7 to 17 nA over the
corners) and twelve copies on pz. The copies take from pz twelve times what the sink takes from `in`,
so shp sees none of it but the copies' mismatch; the servo's output is opened meanwhile, so it does
not wind up. After 40 fC csa_out is back within 10 mV of its rest within the recovery row's time
(Performance), the pair turning on once; a charge beyond csa_out's room (an overload) saturates the
amplifier, and the pair returns `in` and csa_out at its bounded current.

The reader's sampling switch must pass the whole range of `out` ([vref2 - 0.5 V, vref2 + 0.05 V])
at 1.62 V and -40 C: a pfet_01v8/nfet_01v8 transmission gate does not (it is off between about 0.9
and 1.05 V there: the peak detector's block bench, schematic, ss_cold, where the ADC read 62 mV low at
20 fC); the project's benches use low-VT devices.

## Performance

Run F, each column a locked corner (tt: 1.8 V, 27 C; ss_cold: 1.62 V, -40 C, res and cap high;
ss_hot: 1.62 V, 85 C, res and cap high; ff_hot: 1.98 V, 85 C, res and cap low), extracted core. A
cell shows the worst value of the row at that corner (one value per loop for the phase margins);
made by `python3 tools/results_table.py build/signoff/rasqfe/spec/values.csv`. The hold error is the 30-sample mismatch run's
mean - 3 sigma / mean + 3 sigma at tt; the pole-zero rows are the worst of 30 samples at tt. The
droop row is at 85 C for each process corner. The power row is the analog supply alone (the
sequencer's share: Power). The logic and flow rows run once (no analog corner; the flow times its
own slow and fast Liberty corners): their column is tt. Outside the locked corners (design review
record, section Crossings): peaking was met at the six crossings of the specification's ranges at
the revision before the recovery pair (3 to 9 ns of margin; not run again); at this revision
late_event is met at all six, and recovery misses at one (slow devices, res and cap low, 1.62 V,
85 C: 24.8 us). The peaking time is counted from the start of the 20 fC charge pulse (0.5 uA, 10 ns
edges, 30 ns top) to the shaper's peak. A shorter pulse gives a shorter figure: with a 10 ns top it
falls below 0.75 us at fast devices, low passives, 1.98 V and -40 C.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| ENC, 10 pF, 1 nA (e rms) | <= 700 | 426.1 | 385.8 | 452 | 460.7 |
| ENC at tt, stretch (e rms) | <= 450 | 426.1 |  |  |  |
| Peaking time, 20 fC (us) | 0.75..1.30 | 0.9915 | 1.229 | 1.291 | 0.7916 |
| Peaking time, 20 fC, ff with low passives at -40 C (us) | 0.75..1.30 |  |  |  | 0.7571 |
| Gain at out, 0.5..40 fC (mV/fC) | 8..12 | 9.683 | 8.548 | 8.553 | 10.75 |
| Nonlinearity (% FS) | <= 1 | 0.5748 | 0.4288 | 0.6198 | 0.7002 |
| Hold error at 20 fC, mean -+ 3 sigma (mV) | -8..8 | -4.46 / +3.95 |  |  |  |
| Undershoot after 40 fC (% of peak) | <= 2 | 0.4151 | 0.7902 | 0.3558 | 0.4141 |
| Power, idle (mW) | <= 0.5 | 0.4559 |  |  |  |
| Hold droop over 20 us at 85 C, stretch (mV) | <= 1 | 0.104 | 0.1721 | 0.1721 | 0.0694 |
| Frames held, read and reset (of 4), tt | >= 4 | 4 |  |  |  |
| Frames held, read and reset (of 4) | >= 4 | 4 | 4 | 4 | 4 |
| Phase margin, CSA (deg) | >= 45 | 84.63 | 82.31 | 90.55 | 89.12 |
| Phase margin, INT1 and INT2 (deg) | >= 45 | 55.15 | 58.66 | 55 | 52.56 |
| Phase margin, peak detector loops (deg) | >= 45 | 73.6 | 74.79 | 75.51 | 71.36 |
| Bias start-up (us) | <= 20 | 0.5772 | 0.8317 | 0.7777 | 0.4631 |
| Event at 94% of its peak: held - extreme (mV) | -3..3 | -0.6086 | -0.303 | -0.7583 | 7.61 |
| Sequencer bench failures | 0 | 0 |  |  |  |
| Sequencer reset test: unknown outputs | 0 | 0 |  |  |  |
| Model ENC against the transistors' (%) | <= 15 | 0.28 | 1.049 | 1.474 | 0.3254 |
| Sequencer flow: routing and rule violations | 0 | 0 |  |  |  |
| Sequencer flow: setup slack (ns) | >= 0 | 76.2 |  |  |  |
| Sequencer flow: hold slack (ns) | >= 0 | 0.098 |  |  |  |
| Frames at leakage 0.3 and 2 nA, threshold fixed (of 4) | >= 4 | 4 | 4 | 4 | 4 |
| 5 fC at 5.5..8 us after 40 fC: not read or within 20 % (of 5) | >= 5 | 5 | 5 | 5 | 5 |
| Undershoot after 2 fC (% of peak) | <= 2 | 0.00507 | 0.2054 | 0.05227 | 0.01363 |
| Undershoot after 40 fC, pole-zero mismatch, 30 samples (%) | <= 2 | 0.9257 |  |  |  |
| Undershoot after 2 fC, pole-zero mismatch, 30 samples (%) | <= 2 | 0.0713 |  |  |  |
| Settling from a supply ramp, shp within 1 mV (ms) | <= 5 | 1.895 | 1.955 | 3.053 | 3.041 |
| csa_out back within 10 mV after 40 fC (us) | <= 20 | 15.41 | 18.92 | 20.84 | 11.32 |
| Recovery pair's switch-ons after 40 fC | 1 | 1 | 1 | 1 | 1 |
| Phase margin, reset servo at 0.1, 1, 2 nA (deg) | >= 45 | 87.48 | 84.44 | 88.65 | 87.56 |
| Ten 20 fC 10 us apart: largest read deviation (%) | <= 3 | 0.117 | 0.289 | 0.316 | 0.03126 |
| The same at 0.1 nA of leakage (%) | <= 3 | 0.02771 |  | 0.6018 |  |
| 100 fC overload: its peak to trig's fall (us) | <= 10 | 8.214 | 8.728 | 9.95 | 6.131 |
| 5 and 20 fC after 100 fC: read deviation (%) | <= 5 | 0.1124 | 0.498 | 0.7293 | 0.1231 |

Each row's worst value over the corners, where it was, and its margin to the nearer bound (`python3 tools/results_table.py --worst`, same run):

| Row | Limit | Worst | Where | Margin |
|---|---|---|---|---|
| ENC, 10 pF, 1 nA (e rms) | <= 700 | 460.7 | ff_hot | +239.3 (+34.2 %) |
| ENC at tt, stretch (e rms) | <= 450 | 426.1 | tt | +23.91 (+5.3 %) |
| Peaking time, 20 fC (us) | 0.75..1.30 | 1.291 | ss_hot | +0.00948 (+0.7 %) |
| Peaking time, 20 fC, ff with low passives at -40 C (us) | 0.75..1.30 | 0.7571 | ff_hot temp=-40 | +0.007108 (+0.9 %) |
| Gain at out, 0.5..40 fC (mV/fC) | 8..12 | 8.548 | ss_cold | +0.5484 (+6.9 %) |
| Nonlinearity (% FS) | <= 1 | 0.7002 | ff_hot | +0.2998 (+30.0 %) |
| Hold error at 20 fC, mean -+ 3 sigma (mV) | -8..8 | -4.457 | tt, 3sigma of 30 samples | +3.543 (+44.3 %) |
| Undershoot after 40 fC (% of peak) | <= 2 | 0.7902 | ss_cold | +1.21 (+60.5 %) |
| Power, idle (mW) | <= 0.5 | 0.4559 | tt | +0.04408 (+8.8 %) |
| Hold droop over 20 us at 85 C, stretch (mV) | <= 1 | 0.1721 | ss_cold temp=85 | +0.8279 (+82.8 %) |
| Frames held, read and reset (of 4), tt | >= 4 | 4 | tt | +0 (+0.0 %) |
| Frames held, read and reset (of 4) | >= 4 | 4 | tt | +0 (+0.0 %) |
| Phase margin, CSA (deg) | >= 45 | 82.31 | ss_cold | +37.31 (+82.9 %) |
| Phase margin, INT1 and INT2 (deg) | >= 45 | 52.56 | ff_hot | +7.56 (+16.8 %) |
| Phase margin, peak detector loops (deg) | >= 45 | 71.36 | ff_hot | +26.36 (+58.6 %) |
| Bias start-up (us) | <= 20 | 0.8317 | ss_cold | +19.17 (+95.8 %) |
| Event at 94% of its peak: held - extreme (mV) | -3..3 | 7.61 | ff_hot | -4.61 (-153.7 %) |
| Sequencer bench failures | 0 | 0 | tt | +0 |
| Sequencer reset test: unknown outputs | 0 | 0 | tt | +0 |
| Model ENC against the transistors' (%) | <= 15 | 1.474 | ss_hot | +13.53 (+90.2 %) |
| Sequencer flow: routing and rule violations | 0 | 0 | tt | +0 |
| Sequencer flow: setup slack (ns) | >= 0 | 76.2 | tt | +76.2 |
| Sequencer flow: hold slack (ns) | >= 0 | 0.098 | tt | +0.098 |
| Frames at leakage 0.3 and 2 nA, threshold fixed (of 4) | >= 4 | 4 | tt | +0 (+0.0 %) |
| 5 fC at 5.5..8 us after 40 fC: not read or within 20 % (of 5) | >= 5 | 5 | tt | +0 (+0.0 %) |
| Undershoot after 2 fC (% of peak) | <= 2 | 0.2054 | ss_cold | +1.795 (+89.7 %) |
| Undershoot after 40 fC, pole-zero mismatch, 30 samples (%) | <= 2 | 0.9257 | tt sample 29 | +1.074 (+53.7 %) |
| Undershoot after 2 fC, pole-zero mismatch, 30 samples (%) | <= 2 | 0.0713 | tt sample 28 | +1.929 (+96.4 %) |
| Settling from a supply ramp, shp within 1 mV (ms) | <= 5 | 3.053 | ss_hot | +1.947 (+38.9 %) |
| csa_out back within 10 mV after 40 fC (us) | <= 20 | 20.84 | ss_hot | -0.8366 (-4.2 %) |
| Recovery pair's switch-ons after 40 fC | 1 | 1 | tt | +0 (+0.0 %) |
| Phase margin, reset servo at 0.1, 1, 2 nA (deg) | >= 45 | 84.44 | ss_cold | +39.44 (+87.6 %) |
| Ten 20 fC 10 us apart: largest read deviation (%) | <= 3 | 0.316 | ss_hot | +2.684 (+89.5 %) |
| The same at 0.1 nA of leakage (%) | <= 3 | 0.6018 | ss_hot ileak=0.1n | +2.398 (+79.9 %) |
| 100 fC overload: its peak to trig's fall (us) | <= 10 | 9.95 | ss_hot | +0.04988 (+0.5 %) |
| 5 and 20 fC after 100 fC: read deviation (%) | <= 5 | 0.7293 | ss_hot | +4.271 (+85.4 %) |

## Further figures (extracted core, outside CI)

| What | Where | Figure |
|---|---|---|
| Leakage 0.1 / 1 / 2 nA: gain at shp, peaking (review) | tt | 9.75 / 9.74 / 9.73 mV/fC; 1.001 / 1.001 / 1.006 us |
| same | ss_cold | 8.57 / 8.57 / 8.56 mV/fC; 1.210 / 1.211 / 1.218 us |
| Leakage 0.1 / 1 / 2 nA: shp's baseline (review) | tt; ss_cold | 1.2071 V at each; 1.2726 V at each (the baseline holder) |
| 1 mV supply step with a 10 ns edge, as input charge (review) | tt, ss_cold, ss_hot, ff_hot | 0.51, 0.53, 0.54, 0.48 fC |
| 100 uV supply ripple at 0.1 / 1 MHz, as input charge (amplitude; review) | worst corner | 0.055 / 0.033 fC |
| Readers' input range [vref2 - 0.5 V, vref2 + 0.05 V]: peak detector tracking error, discriminator wrong decisions at +-5 mV (review) | ss_cold; ff_hot | 1.70 mV, none; 1.60 mV, none |
| ENC by block at tt (noise bench, 2026-12-23, this revision) | tt | CSA 354, INT1 with R1 161, RC with INT2 and holder 180, bias 61, peak detector 20, discriminator 22, detector 82 e |
| shp - vref2 under mismatch, 30 samples: mean, sigma (rest bench, 2026-12-23, this revision) | tt / ss_cold / ss_hot / ff_hot | -4.60, 3.87 / -3.21, 4.82 / -5.30, 4.40 / -6.87, 4.26 mV |

## The model of noise and errors

A Python model (model/) whose parameters come from block simulations at each corner on the same
netlist: the CSA with its bias and the detector, its input device's gate parted for AC (open-loop
gain A, the feedback's and the pole-zero pair's admittances, the admittance on `in`, each device's
input-referred noise), the shaper's transfer and its own noise with the peak detector and the
discriminator, and the peak detector's static transfer. Its equations (model/enc.py): ENC from the
series (white and flicker), parallel, pole-zero and shaper noise through the measured chain, the
finite-gain factor (1 + C_tot/(A0 C_f)), the gain at shp and at out, the tail and the pole-zero
mismatch. Run: `signoff sim signoff/rasqfe.toml model` at the four corners, 2026-12-23, extracted
core (the model bench), at the revision before the recovery pair; the table below is from it. This
revision's agreement with the transistors is the row model_enc in Performance (run F: 0.28 to
1.47 %).

| Figure (model; the transistors' ENC and the agreement are in Performance) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| ENC, model (e rms) | 443.1 | 401.6 | 471.6 | 480.5 |
| series / parallel / pole-zero / shaper parts (e) | 350 / 125 / 27 / 240 | 296 / 138 / 30 / 232 | 350 / 144 / 32 / 279 | 393 / 111 / 24 / 252 |
| gain at shp; at out (mV/fC) | 9.94; 9.91 | 8.81; 8.79 | 8.69; 8.67 | 11.09; 11.07 |
| peaking (us) | 0.99 | 1.23 | 1.29 | 0.79 |
| tail after the peak (% of peak) | 0.22 | 0.50 | 0.12 | 0.17 |
| pole-zero mismatch, (g_pz/C_pz)/(g_f/C_f) - 1 (%) | +1.8 | +1.1 | +2.0 | +2.4 |
| finite-gain factor; A0 at 1 kHz | 1.015; 3980 | 1.016; 3374 | 1.027; 1943 | 1.017; 3821 |
| C_tot on `in` (pF); C_f with its parallel parts (fF); reset time constant (us) | 12.04; 204; 33.7 | 12.06; 228; 27.6 | 12.08; 229; 44.9 | 12.03; 180; 39.2 |
| shp's noise (mV rms) | 0.705 | 0.567 | 0.656 | 0.854 |
| shp's crossings in one direction (MHz) | 3.42 | 3.04 | 3.56 | 3.69 |

The model's records (`make model-sweep`, 2026-12-23, extracted core; generated tables in "The
model's records"): ENC against detector capacitance from 2 to 20 pF at each corner, within 2.2 % of
the transistors at 2, 10 and 20 pF (plot below); at 20 pF the ENC is 697 / 605 / 704 / 766 e
(transistors); the largest detector that keeps 700 e at every corner is about 17 pF (model: 620 /
543 / 642 / 683 e at 17 pF, ff_hot 713 e at 18 pF). A planted circuit fault (INT2's C2 drawn with
C1's side) moves the model's peaking from 0.99 to 1.28 us and its gain at shp from 9.94 to
6.18 mV/fC at tt, and the peaking row catches it (1.58 and 1.67 us at ss_cold and ss_hot).

## The sequencer and its flow

rtl/rasqfe_seq.sv through the kit's stock OpenROAD flow on sky130hd by one script (flow/run.sh;
`signoff sim signoff/rasqfe.toml flow`, 2026-12-23): 172 standard cells, 2,023 um2 of cells in a
58.9 x 59.8 um core (70 x 70 um die), routed with no violation (router DRC and antenna). Timing on
the routed database with its extracted parasitics, 10 MHz, a 5 % derate, one Liberty corner at a
time: setup slack 76.20 ns at slow (ss, 1.60 V, 100 C) and 78.44 ns at fast (ff, 1.95 V, -40 C);
hold slack 0.765 ns at slow and 0.098 ns at fast. Power 25.5 uW at typical (10 MHz clock, inputs
toggling 0.1 a clock, 38 % of it in the clock tree). The flow's router check and check_antennas are
its only rule checks: no KLayout or Magic DRC and no LVS of the sequencer's GDS were run.

## Use limits

- Rate (run F; stream at 1 nA, 2026-12-24, extracted core): the recovery pair returns csa_out from
  a charge above about 4 fC at its bounded current (11 nA at tt, 7 to 17 nA over the corners), so the
  charge amplifier no longer limits the rate the sequencer allows (a frame's dead time is about
  7 us: Rates, below). Ten charges 10 us apart read within 0.32 % of the first at 2 nA of signal
  (20 fC each; row burst, every corner), within 0.33 % at 3 nA (30 fC each) and within 1.19 % at
  4 nA (40 fC each; worst ss_cold, where csa_out dipped to 0.358 V). At 0.1 nA of leakage: 0.60 %
  at 2 nA (row burst_low_leak, tt and ss_hot), 0.43 % at 3 nA and 1.21 % at 4 nA (stream, four
  corners): the recovery pair's bounded current does not scale with the leakage. 4 nA (40 fC every
  10 us) is the largest mean signal current run; it keeps every read within 3 % at 0.1 and 1 nA of
  leakage at every corner. The gain and nonlinearity rows
  are measured with charges 25 us apart. While a burst lasts, shp's resting level moves: by 2 to
  4.7 mV at tt, ss_hot and ff_hot and by 13 to 16 mV at ss_cold at 3 and 4 nA of signal (the
  baseline holder integrates the pulses: design review F4, open); each read is taken against out's
  tracked level just before its charge and is not moved by it, but a fixed threshold is.
- Leakage (stream; design review F6): a step of the detector's leakage reaches shp through the
  pole-zero copies until the baseline holder follows. At tt a rise of 0.2 nA in 10 us moves shp
  3.2 mV (no trigger at a 3.5 mV threshold); a rise of 0.5 nA moves it 7.9 / 7.4 / 4.5 / 1.8 / 0.5 mV
  over 0.01 / 0.1 / 1 / 3 / 10 ms: with the threshold 3.5 mV below rest, 0.5 nA must take 3 ms or
  more (about 0.2 nA/ms) to make no false trigger (schematic core, 2026-12-24, at a revision with
  the servo's target at 1 UT; `make stream` runs the same at the four corners on the extracted
  core, not finished for this datasheet).
- Threshold (the use notes "Using the channel", sections 1 to 3; noise, disc_offset and rest
  benches at the four corners, 30 mismatch samples, 2026-12-23, extracted core). shp's noise is
  0.694 / 0.554 / 0.647 / 0.842 mV rms (tt / ss_cold / ss_hot / ff_hot), crossing its mean 3.1 to
  3.8 million times a second in one direction; by Rice's formula a threshold 3.0..4.6 mV below the
  resting level gives 1 noise frame a second and 3.8..5.8 mV 1 frame an hour. The discriminator's
  offset is -0.74..-1.20 mV mean with a sigma of 1.41..1.52 mV; its hysteresis is only 0.03..0.05 mV
  (a few mV were planned: open, design failures record). shp's resting level spreads under mismatch
  (Further figures) and moves by -0.96 mV/K and +33 mV/V (the shaper before its last revision). A
  fixed threshold cannot serve every part: set vth by a scan. With no charge expected, lower vth
  from the baseline in steps, count frames over 1 s at each, find the step where the count falls
  below 100, and set vth 0.8 mV beyond it for 1 noise frame a second (1.9 mV for 1 an hour), plus
  one step of the DAC. The trip point then lies 3.3..5.8 mV below the resting level, and every
  charge from 0.57..0.66 fC (0.70..0.78 fC for 1 frame an hour) is caught, with 3 sigma of noise.
  Repeat the scan after about 1 K of temperature change. An event whose peak lies within about 6 %
  of the trip point crosses it less than the discriminator's delay (about 0.1 us) before its peak
  and is held high. At 94 % the error is within its row at the four corners (Performance) and
  -0.45..-1.13 mV at five of the six crossings; at slow devices with low passives, 1.62 V and
  -40 C the second event of the bench is not read (design review record, Crossings).
- Sampling (use notes, section 4; sampling bench, 2026-12-23, extracted core): out settles after the
  ADC's switch closes within 1 mV in 0.31..0.80 us and within 0.1 mV in 0.44..1.01 us (slowest: a
  small charge at ss_cold, where the 4 pF starts 0.45 V away). Sample for at least 1.0 us; the bench
  ADC's 0.8 us reads up to 1.05 mV low there.
- Droop against the delay from ready to sampling (use notes, section 5; droop_delay bench to 1 ms,
  2026-12-23, extracted core): a step of at most 0.27 mV within the first 5 us of hold, then at most
  1.1 mV/ms at 85 C (ff_hot, 2 fC) and 0.2 mV/ms at 27 C. Sample within 0.39 ms of ready for 1 LSB
  of a 12-bit ADC at 1.8 V, 0.88 ms for 1 mV (ss_cold not run to 1 ms).
- Detector (use notes, section 6): its reverse bias is only vdd - in, 0.88 / 1.03 / 0.79 / 0.75 V
  (tt / ss_cold / ss_hot / ff_hot, noise bench's operating point). The 10 pF is the detector's
  capacitance at that bias: choose the diode by its capacitance at 0.75 V (a PIN diode of 10 pF at
  5 V has about twice that at 0.75 V, abrupt-junction estimate), or bias its cathode from a quieter,
  higher supply outside the IP.
- Rates (use notes, section 7; a logic bench of the sequencer with the bench ADC, Icarus): a frame's
  dead time is max(7.06 us, trig's width + 2.56 us) with an ADC that gives done 2.0 us after ready:
  7.1 us for most charges, 7.8 us for 40 fC at ss_hot; 13,000 events a second lose 10 %. Large
  charges are limited by the CSA's reset instead (Rate, above).
- After power-up the channel needs 1.90 / 1.95 / 3.05 / 3.04 ms (tt / ss_cold / ss_hot / ff_hot)
  before shp is within 1 mV of its resting level and csa_out is on the servo's target (settle bench,
  the worse of supply ramps of 1 us and 1 ms from 0 V, run F; project row settle_ms, at most 5 ms).
  At a leakage of 0.1 nA the same start took 2.6 ms at tt and 4.9 ms at ss_hot at the revision
  before the recovery pair; not run at this one. After rst_n alone the sequencer re-arms 24 clocks
  later, with the peak detector tracking.
- After an overload (run F): 100 fC, 2.5 times full scale, lets trig fall 6.1 to 9.95 us after its
  peak at shp (row overload_trig, at most 10 us: 0.5 % of margin at ss_hot), and 5 fC 25 us later
  and 20 fC 45 us later read within 0.73 % of the same charges alone (row overload). 150 fC (settle
  bench): trig falls 7.8 / 15.1 / 10.2 / 5.5 us after the charge, and csa_out is more than 20 mV
  below its level for 13 / 20 / 14 / 9 us (tt / ss_cold / ss_hot / ff_hot; 237 to 422 us before the
  recovery pair).

## Area (information)

The drawn core rasqfe_csa: 25,920 um2 from its layout (`signoff run signoff/rasqfe_csa.toml`,
2026-12-24, with the recovery pair; 25,106 um2 before it).
The other blocks, device area from the netlists (`python3 tools/area.py`, 2026-12-23): the sum of
MOS gate, MIM plate and poly resistor areas, not a layout (wiring, spacing, wells and guard rings
come on top; a layout is typically 2 to 4 times this): CSA leaf rasqfe_csa_bias 28556 (2026-12-24), shaper 53279
(two OTAs of 2730 each inside, and the holder's 40 pF), bias 3241, peak detector 2305,
discriminator 549 um2; the core's own device area is 7511 um2 of the 25,106 drawn. The sequencer:
2,023 um2 of standard cells in a 3,523 um2 core (its flow, above).

## Power (information)

The analog channel 0.456 mW idle at tt (power row, run F; 0.431 mW in run C, before the recovery
pair and the vref trim) and the sequencer 0.0255 mW at tt (its flow's estimate, 10 MHz): 0.482 mW in
all, against the specification's 0.5 mW.

## Plots

Generated by `python3 tools/datasheet_plots.py build/signoff/rasqfe/spec doc` from run C
(extracted core). `make run` draws build/frame_tt.png; doc/frame_tt.png is a copy from an earlier
revision's `make run` (2026-12-23, schematic, the two-stage shaper), not remade for this one.

![shp after 20 fC at each corner](pulse_corners.png)

![held amplitude and its residual against charge](linearity_corners.png)

![the frame bench at tt: shp, out, trig, ready](frame_tt.png)

ENC against detector capacitance, the model at each corner with the transistors at 2, 10 and 20 pF
(`make model-sweep`, 2026-12-23, extracted core):

![ENC against detector capacitance](enc_cdet.png)

The drawn core's layout (layout/rasqfe_csa.py, drawn by its klayout.db script):

![the drawn core](csa_layout.png)
