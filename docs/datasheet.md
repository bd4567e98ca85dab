# rasqfe datasheet

Charge-sensitive pulse-height channel, SKY130 1.8 V devices.

Figures are from `signoff run signoff/rasqfe.toml` on 2026-12-23 at this revision ("run A"), with
the charge amplifier's drawn core extracted (rasqfe_csa: devices and capacitance by Magic; "extracted
core") and every other block as schematic, simulated in ngspice with the kit's models, unless a line
names another run. `make review` ("review") is the design review's runs outside CI, same date and
revision. The detector bench's 10 kohm cathode resistor is noiseless: a real bias network of that
value adds about 56 e rms at tt (the noise bench of an earlier revision). Where a figure comes from a
block bench of a designer rather than from the project's benches, it says so.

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
| err | output | with ready high: ready has waited 4096 clocks for done (warning; the frame still waits for done; clears on done). With ready low: the channel is held silent, 1024 clocks (102.4 us) in the re-arm state without re-arming (trig or done never falls); clears when the channel re-arms, or at rst_n |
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
7. Held silent: a trig that never falls (an overload, a threshold set inside the baseline or the
   noise) or a done left high keeps the channel from re-arming. After 1024 clocks (102.4 us) in the
   re-arm state, counted from its start, err rises with ready low; it falls on the clock that
   re-arms the channel. The longest legitimate stay, a 150 fC overload holding trig for 5 to 7 us
   plus the 2.4 us re-arm count, is under a tenth of that.

The reader's sampling switch must pass the whole range of `out` ([vref2 - 0.5 V, vref2 + 0.05 V])
at 1.62 V and -40 C: a pfet_01v8/nfet_01v8 transmission gate does not (it is off between about 0.9
and 1.05 V there: the peak detector's block bench, schematic, ss_cold, where the ADC read 62 mV low at
20 fC); the project's benches use low-VT devices.

## Performance

Run A, each column a locked corner (tt: 1.8 V, 27 C; ss_cold: 1.62 V, -40 C, res and cap high;
ss_hot: 1.62 V, 85 C, res and cap high; ff_hot: 1.98 V, 85 C, res and cap low), extracted core. A
cell shows the worst value of the row at that corner (one value per loop for the phase margins);
made by `python3 tools/results_table.py build/signoff/rasqfe/spec/values.csv`, the settling line
from the settle bench's log (at ss_hot and ff_hot the bench prints no figure because csa_out is
still off the servo's target at its end: open). The hold error is the 30-sample mismatch run's
mean - 3 sigma / mean + 3 sigma at tt; the pole-zero rows are the worst of 30 samples at tt. The
droop row is at 85 C for each process corner. The power is the analog supply alone; the sequencer's
own power comes from its flow, which is not built yet. Outside the locked corners, two crossings of
the specification's ranges miss the peaking window and two miss late_event (design review record,
section Crossings).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| ENC, 10 pF, 1 nA (e rms) | <= 700 | 440.3 | 398.2 | 466.7 | 474 |
| ENC at tt, stretch (e rms) | <= 450 | 440.3 |  |  |  |
| Peaking time, 20 fC (us) | 0.75..1.30 | 1.001 | 1.211 | 1.276 | 0.8195 |
| Peaking time, 20 fC, ff with low passives at -40 C (us) | 0.75..1.30 |  |  |  | 0.7753 |
| Gain at out, 0.5..40 fC (mV/fC) | 8..12 | 9.658 | 8.456 | 8.457 | 10.8 |
| Nonlinearity (% FS) | <= 1 | 0.1963 | 0.1693 | 0.4126 | 0.5101 |
| Hold error at 20 fC, mean -+ 3 sigma (mV) | -8..8 | -4.13 / +3.30 |  |  |  |
| Undershoot after 40 fC (% of peak) | <= 2 | 0.1131 | 0.4121 | 0.06101 | 0.08714 |
| Power, idle (mW) | <= 0.5 | 0.4314 |  |  |  |
| Hold droop over 20 us at 85 C, stretch (mV) | <= 1 | 0.1153 | 0.1902 | 0.1902 | 0.0482 |
| Frames held, read and reset (of 4), tt | >= 4 | 4 |  |  |  |
| Frames held, read and reset (of 4) | >= 4 | 4 | 4 | 4 | 4 |
| Phase margin, CSA (deg) | >= 45 | 84.85 | 83.48 | 89.03 | 88.43 |
| Phase margin, INT1 and INT2 (deg) | >= 45 | 55.83 | 59.54 | 56.07 | 53.14 |
| Phase margin, peak detector loops (deg) | >= 45 | 73.68 | 74.88 | 75.58 | 71.44 |
| Bias start-up (us) | <= 20 | 0.5772 | 0.8317 | 0.7777 | 0.4631 |
| Event at 94% of its peak: held - extreme (mV) | -3..3 | -0.8624 | -0.449 | -1.004 | -1.315 |
| Sequencer bench failures | 0 | 0 |  |  |  |
| Sequencer reset test: unknown outputs | 0 | 0 |  |  |  |
| Frames at leakage 0.3 and 2 nA, threshold fixed (of 4) | >= 4 | 4 | 4 | 4 | 4 |
| 5 fC at 5.5..8 us after 40 fC: not read or within 20 % (of 5) | >= 5 | 5 | 5 | 5 | 5 |
| Undershoot after 2 fC (% of peak) | <= 2 | 0.2304 | 0.1916 | 0.2196 | 0.158 |
| Undershoot after 40 fC, pole-zero mismatch, 30 samples (%) | <= 2 | 0.177 |  |  |  |
| Undershoot after 2 fC, pole-zero mismatch, 30 samples (%) | <= 2 | 0.5081 |  |  |  |
| Settling from a supply ramp, shp within 1 mV (ms) | <= 5 | 1.473 | 1.725 | no value | no value |

## Further figures (review, extracted core, outside CI)

| What | Where | Figure |
|---|---|---|
| Leakage 0.1 / 1 / 2 nA: vref - csa_out (the reset servo's 2 UT) | tt | 51.0 / 51.4 / 51.6 mV (2 UT = 51.7 mV) |
| same | ss_cold | 41.3 / 41.9 / 42.1 mV (2 UT = 40.1 mV) |
| Leakage 0.1 / 1 / 2 nA: gain at shp, peaking | tt | 9.75 / 9.74 / 9.73 mV/fC; 1.001 / 1.001 / 1.006 us |
| same | ss_cold | 8.57 / 8.57 / 8.56 mV/fC; 1.210 / 1.211 / 1.218 us |
| Leakage 0.1 / 1 / 2 nA: shp's baseline | tt; ss_cold | 1.2071 V at each; 1.2726 V at each (the baseline holder) |
| Two 40 fC charges 100 us apart: second against first at shp | ss_cold | -0.45 %; csa_out's lowest point 0.345 V |
| 1 mV supply step with a 10 ns edge, as input charge | tt, ss_cold, ss_hot, ff_hot | 0.51, 0.53, 0.54, 0.48 fC |
| 100 uV supply ripple at 0.1 / 1 MHz, as input charge (amplitude) | worst corner | 0.055 / 0.033 fC |
| Readers' input range [vref2 - 0.5 V, vref2 + 0.05 V]: peak detector tracking error, discriminator wrong decisions at +-5 mV | ss_cold; ff_hot | 1.70 mV, none; 1.60 mV, none |
| Peaking, ff with res and cap low at -40 C | ff, 1.98 V, -40 C | 0.775 us |
| Peaking; frames | ff, 1.62 V, 85 C (fast and hot at low supply) | 0.821 us; 4 of 4 |
| shp's rms noise; its zero-crossing rate (noise bench, run A) | tt / ss_cold / ss_hot / ff_hot | 0.688 / 0.547 / 0.641 / 0.836 mV; 3.65 / 3.28 / 3.80 / 3.94 MHz |
| ENC by block at tt (noise bench, run A) | tt | CSA 352, INT1 with R1 160, RC with INT2 and holder 180, bias 61, peak detector 21, discriminator 24, detector 84 e |
| shp - vref2 under mismatch, 30 samples: mean, sigma (rest bench, sim) | tt / ss_cold / ff_hot | -3.55, 3.86 / -1.62, 5.82 / -5.77, 4.22 mV |
| 150 fC overload: trig's fall after the charge; csa_out at its floor after that (settle bench, run A) | tt / ss_cold / ss_hot / ff_hot | 5.2 / 6.0 / 6.9 / 4.6 us; 293 / 238 / 250 / 51 us |

## Use limits

- Rate: the PMOS reset recovers from a large charge at (I_F - I_leak): csa_out took 100 to 250 us to
  come back after 40 fC (pileup and tail benches, schematic, an earlier revision; not re-measured on
  this one). The gain and nonlinearity rows are measured with charges 200 us apart; two 40 fC charges
  100 us apart read -0.45 % (second against first) at ss_cold (review, extracted core). Charges 20 us apart that add up to
  more than about 60 fC drive csa_out below its floor at the slow corners (measured: 40 fC after
  68 fC of smaller charges at 20 us spacing read 6 % low at ss_cold: the linearity bench with charges
  20 us apart, schematic, one shaper revision before this one).
- Threshold: vth at most half the smallest charge's signal below the baseline (2.5 mV for 0.5 fC).
  The discriminator's hysteresis is 0.14..0.16 mV (its designer's block bench, schematic); its
  offset under mismatch has a mean of -0.74..-1.20 mV and a sigma of 1.41..1.52 mV at the four
  corners (disc_offset bench, 30 samples, sim, schematic, before the shaper's last revision).
  An event whose peak lies within about 6 % of vth crosses it less than the discriminator's delay
  (about 0.1 us) before its peak and is held high: at 94 % the error is under 1.2 mV at every corner,
  at 97 % it is +9 mV at tt and +17 mV at ff_hot (late bench, schematic, an earlier revision). At 94 %
  run A reads -0.45..-1.32 mV at the four corners; at two slow, low-passive crossings it misses
  (+9.95 mV at 85 C, not read at -40 C; design review record, Crossings).
- After power-up the channel needs 1.5 ms (tt) and 1.7 ms (ss_cold) before shp is within 1 mV of its
  resting level (run A, settle bench: supply ramps of 1 us and 1 ms from 0 V; the start-up mode's
  power-on window sets the reset from a replica and the slow servo finishes). At ss_hot and ff_hot
  shp is within 1 mV after 2.1 and 2.9 ms, but csa_out is still 27 and 58 mV off its target at the
  bench's end (the reset too strong): not yet settled, open. After rst_n alone the sequencer re-arms 24
  clocks later, with the peak detector tracking.
- After an overload (150 fC, beyond csa_out's room) trig falls 4.6 to 6.9 us after the charge, but
  csa_out stays at its floor and the channel is blind for 51 to 293 us more while the reset brings it
  back (run A, settle bench).
- The reader's sampling switch must pass out's whole range at 1.62 V and -40 C (see Operation).

## Area (information)

The drawn core rasqfe_csa: 25,106 um2 from its layout (`signoff run signoff/rasqfe_csa.toml`).
The other blocks, device area from the netlists (`python3 tools/area.py`, 2026-12-23): the sum of
MOS gate, MIM plate and poly resistor areas, not a layout (wiring, spacing, wells and guard rings
come on top; a layout is typically 2 to 4 times this): CSA leaf rasqfe_csa_bias 27957, shaper 53279
(two OTAs of 2730 each inside, and the holder's 40 pF), bias 3241, peak detector 2305,
discriminator 549 um2; the core's own device area is 7511 um2 of the 25,106 drawn. The sequencer's
area comes from its flow (not built yet).

## Plots

Generated by `python3 tools/datasheet_plots.py build/signoff/rasqfe/spec docs` from run A
(extracted core). `make run` draws build/frame_tt.png; docs/frame_tt.png is a copy from an earlier
revision's `make run` (2026-12-23, schematic, the two-stage shaper), not remade for this one.

![shp after 20 fC at each corner](pulse_corners.png)

![held amplitude and its residual against charge](linearity_corners.png)

![the frame bench at tt: shp, out, trig, ready](frame_tt.png)
