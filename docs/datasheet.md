# rasqfe datasheet

Charge-sensitive pulse-height channel, SKY130 1.8 V devices.

Revision note (2026-12-23): the charge amplifier is now drawn (extracted core: capacitance by Magic;
`signoff run signoff/rasqfe_csa.toml`: SIGNOFF PASS, area 25,106 um2, step at csa_out 4.73 mV/fC at
tt), the shaper has single-stage OTA integrators and a baseline holder, and the sequencer re-arms
only after 24 clocks of tracking. The tables below were NOT remade for that revision: they are the
previous revision's signoff run (schematic, two-stage shaper). The figures of this revision, each
with its run, are in the design review record (section "Review of the first landed channel"). The
detector bench's 10 kohm cathode resistor is now noiseless: a real bias network of that value adds
about 56 e rms at tt (the noise bench of the previous revision). Earlier text follows.

Every figure below is from the
schematic (no block was drawn then), simulated in ngspice with the kit's models, junction areas and
estimated wire loads, and names the run that made it. Where a figure comes from a block bench of
a designer rather than from the project's benches, it says so.

## Pins

| Pin | Direction | Function |
|---|---|---|
| in | input | detector anode (the detector's cathode is tied to vdd through 10 kohm and decoupled to vdd by 1 nF); a virtual ground at vdd - VSG of the input device |
| vth | input | discriminator threshold, analog; set below the shaper's baseline by half the smallest charge to be measured |
| out | output | tracked, then held peak voltage for the ADC; falls from the baseline by about 10 mV/fC |
| trig | output | discriminator: high while shp is below vth |
| clk | input | sequencer clock, 10 MHz |
| rst_n | input | sequencer reset, active low; the reset state is the re-arm state |
| done | input | the ADC's conversion done (four-phase handshake with ready) |
| ready | output | the held value may be sampled |
| err | output | ready has waited 4096 clocks for done (warning; the frame still waits for done) |
| vdd, vss | supply | 1.62 to 1.98 V |

## Operation

1. Armed: the peak detector tracks the shaper's output (pd_rst high). A charge makes shp fall.
2. trig rises when shp crosses vth. The peak detector enters peak mode at once on trig (it keeps
   the lowest value), and the sequencer releases it (pd_rst low) after its two-flop synchroniser.
3. 16 clocks (1.6 us) after the synchronised trig, hold rises: the held value is frozen.
4. The next clock, ready rises if done is low. The ADC samples `out` (4 pF through a transmission
   gate, at least 1 us after ready), converts and raises done.
5. On done's synchronised rise, ready and hold fall and the peak detector tracks again (pd_rst
   high), climbing back from the held value at its 1 uA track current.
6. Re-arm once trig and done have both been low for 24 clocks (2.4 us) in a row; a trig in that
   time restarts the count. The 24 clocks cover out's return from full scale at the slowest corner.

The reader's sampling switch must pass the whole range of `out` ([vref2 - 0.5 V, vref2 + 0.05 V])
at 1.62 V and -40 C: a pfet_01v8/nfet_01v8 transmission gate does not (it is off between about 0.9
and 1.05 V there: the peak detector's block bench, schematic, ss_cold, where the ADC read 62 mV low at
20 fC); the project's benches use low-VT devices.

## Performance

Every figure is from the schematic (no block is drawn yet): `signoff run signoff/rasqfe.toml` on
2026-12-23 at the revision that adds this table, each column a locked corner (tt: 1.8 V, 27 C;
ss_cold: 1.62 V, -40 C, res and cap high; ss_hot: 1.62 V, 85 C, res and cap high; ff_hot: 1.98 V,
85 C, res and cap low). A cell shows the worst value of the row at that corner (one value per loop
for the phase margins); the table was made by `python3 tools/results_table.py
build/signoff/rasqfe/spec/values.csv`. The verdict of that run was SIGNOFF OPEN: every binding transistor
row above is met (the stretch ENC at tt, 451 e against 450 e, is missed by 1 e); what stays open (the model of noise and errors, the sequencer's flow, the drawn core
and its faults) is on signoff/pending. The hold error is the 30-sample mismatch run's mean - 3 sigma /
mean + 3 sigma at tt. The droop row is at 85 C for each process corner. The power is the analog
supply alone; the sequencer's own power comes from its flow, which is not built yet.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| ENC, 10 pF, 1 nA (e rms) | <= 700 | 451 | 404.5 | 488.4 | 485.6 |
| ENC at tt, stretch (e rms) | <= 450 | 451 |  |  |  |
| Peaking time, 20 fC (us) | 0.75..1.30 | 1.004 | 1.209 | 1.273 | 0.8121 |
| Peaking time, 20 fC, ff with low passives at -40 C (us) | 0.75..1.30 |  |  |  | 0.7759 |
| Gain at out, 0.5..40 fC (mV/fC) | 8..12 | 9.76 | 8.61 | 8.665 | 11.02 |
| Nonlinearity (% FS) | <= 1 | 0.04039 | 0.1215 | 0.1068 | 0.1042 |
| Hold error at 20 fC, mean -+ 3 sigma (mV) | -8..8 | -4.12 / +3.49 |  |  |  |
| Undershoot after 40 fC (% of peak) | <= 2 | 0.01833 | 0.03509 | 0.004301 | 0.005179 |
| Power, idle (mW) | <= 0.5 | 0.3793 |  |  |  |
| Hold droop over 20 us at 85 C, stretch (mV) | <= 1 | 0.1106 | 0.1894 | 0.1894 | 0.0439 |
| Frames held, read and reset (of 4), tt | >= 4 | 4 |  |  |  |
| Frames held, read and reset (of 4) | >= 4 | 4 | 4 | 4 | 4 |
| Phase margin, CSA (deg) | >= 45 | 84.18 | 81.09 | 89.84 | 88.94 |
| Phase margin, INT1 and INT2 (deg) | >= 45 | 71.56 | 79.28 | 72.56 | 60.71 |
| Phase margin, peak detector loops (deg) | >= 45 | 73.1 | 74.41 | 75.04 | 70.77 |
| Bias start-up (us) | <= 20 | 0.5772 | 0.8317 | 0.7777 | 0.4631 |
| Event at 94% of its peak: held - extreme (mV) | -3..3 | -0.7073 | -0.464 | -0.8402 | -1.186 |
| Sequencer bench failures | 0 | 0 |  |  |  |
| Sequencer reset test: unknown outputs | 0 | 0 |  |  |  |

## Further figures (schematic, `make review` on 2026-12-23, outside CI, this revision)

| What | Where | Figure |
|---|---|---|
| Leakage 0.1 / 1 / 2 nA: vref - csa_out (the reset servo's 2 UT) | tt | 51.3 / 51.8 / 51.9 mV (2 UT = 51.7 mV) |
| same | ss_cold | 41.4 / 42.0 / 42.2 mV (2 UT = 40.1 mV) |
| Leakage 0.1 / 1 / 2 nA: gain at shp, peaking | tt | 9.82 / 9.80 / 9.79 mV/fC; 1.002 / 1.004 / 1.005 us |
| same | ss_cold | 8.73 / 8.70 / 8.67 mV/fC; 1.207 / 1.209 / 1.208 us |
| Leakage 0.1 / 1 / 2 nA: shp's baseline | tt; ss_cold | 1.228 / 1.211 / 1.193 V; 1.315 / 1.285 / 1.253 V |
| Two 40 fC charges 100 us apart: second against first at shp | ss_cold | -0.03 %; csa_out's lowest point 0.386 V |
| 1 mV supply step with a 10 ns edge, as input charge | tt, ss_cold, ss_hot, ff_hot | 0.21, 0.21, 0.20, 0.21 fC |
| 100 uV supply ripple at 0.1 / 1 MHz, as input charge (amplitude) | worst corner | 0.023 / 0.012 fC |
| Readers' input range [vref2 - 0.5 V, vref2 + 0.05 V]: peak detector tracking error, discriminator wrong decisions at +-5 mV | ss_cold; ff_hot | 1.26 mV, none; 1.26 mV, none |
| Peaking, ff with res and cap low at -40 C (design review D2's low-passives cold crossing; now the row peaking_cold) | ff, 1.98 V, -40 C | 0.776 us |
| Peaking; frames | ff, 1.62 V, 85 C (fast and hot at low supply) | 0.819 us; 4 of 4 |

## Use limits

- Rate: the PMOS reset recovers from a large charge at (I_F - I_leak): csa_out takes 100 to 250 us to
  come back after 40 fC. The gain and nonlinearity rows are measured with charges 200 us apart; two
  40 fC charges 100 us apart still read within 0.01 % at ss_cold. Charges 20 us apart that add up to
  more than about 60 fC drive csa_out below its floor at the slow corners (measured: 40 fC after
  68 fC of smaller charges at 20 us spacing read 6 % low at ss_cold: the linearity bench with charges
  20 us apart, schematic, one shaper revision before this one).
- Threshold: vth at most half the smallest charge's signal below the baseline (2.5 mV for 0.5 fC).
  The discriminator's hysteresis is 0.14..0.16 mV and its offset -0.6..-0.9 mV at the four corners
  (its designer's block bench, schematic; not one of the project's benches).
  An event whose peak lies within about 6 % of vth crosses it less than the discriminator's delay
  (about 0.1 us) before its peak and is held high: at 94 % the error is under 1.2 mV at every corner,
  at 97 % it is +9 mV at tt and +17 mV at ff_hot (late bench, schematic).
- After rst_n or power-up, the peak detector needs a few us of tracking before the first event reads
  against a settled baseline.
- The reader's sampling switch must pass out's whole range at 1.62 V and -40 C (see Operation).

## Area (information)

Device area from the netlists (`python3 tools/area.py`): the sum of MOS gate, MIM plate and poly
resistor areas, not a layout (wiring, spacing, wells and guard rings come on top; a layout is
typically 2 to 4 times this). Whole channel 62447 um2: CSA 33808, shaper 22576
(two OTAs of 599 each inside), bias 3241, peak detector 2273,
discriminator 549 um2. The sequencer's area comes from its flow (not built yet).

## Plots

Generated by `python3 tools/datasheet_plots.py build/signoff/rasqfe/spec docs` from the signoff run
named above (schematic); `make run` draws build/frame_tt.png, of which docs/frame_tt.png is a copy.

![shp after 20 fC at each corner](pulse_corners.png)

![held amplitude and its residual against charge](linearity_corners.png)

![the frame bench at tt: shp, out, trig, ready](frame_tt.png)
