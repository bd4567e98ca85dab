# Design review record

The project's table of the findings of "rasqfe design review of the plan" (D1..D12) and of a second
review of the plan and the specification (R1..R6): for each, the run or test that shows it closed,
its result, and the command that made it. Every figure is from the schematic (no block is drawn
yet). "CI" means the row is judged by `signoff run signoff/rasqfe.toml` on every landing; "review"
means `make review`, run by hand outside CI, whose lines are in build/review.txt. Runs not done
are marked so. The figures below are from the `make review` run and the `signoff run` of this
revision (2026-12-23).

## First review (D1..D12)

| Finding | Run or test | Result | Command, date |
|---|---|---|---|
| D1 reset current below the leakage | pulse bench at leakage 0.1, 1 and 2 nA, tt and ss_cold: CSA DC point, peaking, gain | closed: vref - csa_out 51.3 / 51.8 / 51.9 mV at 0.1 / 1 / 2 nA (tt; 2 UT = 51.7 mV), 41.4 / 42.0 / 42.2 mV (ss_cold; 40.1 mV); gain 9.82 / 9.80 / 9.79 mV/fC and peaking 1.002..1.005 us at tt, 8.73..8.67 mV/fC and 1.207..1.209 us at ss_cold; the baseline of shp moves 35 mV (tt) and 62 mV (ss_cold) over that leakage range | `make review`, 2026-12-23 |
| D2 peaking spread of the RC | rows peaking at the four corners and peaking_cold (ff, res and cap low, -40 C) | met in CI at the four corners: 0.812 (ff_hot) .. 1.273 us (ss_hot). Outside CI first, ff with res and cap low at -40 C read 0.748 us with tau = 420 ns, under the 0.75 us limit; tau is now 430 ns and that crossing is the project's row peaking_cold in CI: 0.776 us | CI; `make review`, 2026-12-23 |
| D3 Mpz on a virtual ground | rows inl at the four corners; tail at 2 fC as well as 40 fC | met: nonlinearity 0.04..0.12 % FS at the four corners (charges 200 us apart); undershoot 0.004..0.04 % after 40 fC; the tail bench also prints the undershoot after 2 fC as information (0.09 % at tt, `signoff sim signoff/rasqfe.toml tail --corner tt`) | CI |
| D4 readers' input range | rows gain, inl, function at ss_cold; readers bench at ss_cold and ff_hot | met: gain, nonlinearity and frames at ss_cold in CI; readers bench: peak detector tracking error at most 1.26 mV and no wrong discriminator decision over [vref2 - 0.5, vref2 + 0.05] V at ss_cold and ff_hot | CI; `make review`, 2026-12-23 |
| D5 INT1's room at ff_hot | row inl at ff_hot, INT1's rise at 40 fC printed by the linearity bench | met: INL 0.10 % at ff_hot; INT1 rises about 0.34 V at 40 fC at its largest (vref is 0.60..1.22 V with the input at the sizing point, so i1 tops out at 1.56 V at ff_hot); the first review's 0.25 V rule was drawn for vref = 1.5 V | CI |
| D6 gain centred on the lossless formula | row gain at the four corners | met: 9.76 (tt), 8.61 (ss_cold), 8.67 (ss_hot), 11.02 (ff_hot) mV/fC; the spread is the MIM corner's alone after the two-stage OTAs | CI |
| D7 stacked charges | pileup bench: 40 fC twice, 100 us apart, ss_cold | closed: the second 40 fC reads -0.03 % against the first at ss_cold, csa_out lowest 0.386 V; the datasheet states the spacing (the reset recovers in 100..250 us) | `make review`, 2026-12-23 |
| D8 supply step looks like charge | supply bench: 1 mV step, 100 uV ripple at 0.1 and 1 MHz, as equivalent charge | 1 mV step: 0.20..0.21 fC equivalent at the four corners; 100 uV ripple: at most 0.023 fC (0.1 MHz) and 0.012 fC (1 MHz) | `make review`, 2026-12-23 |
| D9 the peak detector caught the previous tail | frame bench (2, 40, 2, 20 fC), rows function_tt and function | met: 4 frames at every corner, a 2 fC read within 20 % after 40 fC | CI |
| D10 sequencer edges and exits | logic bench (row logic_bench: done high at the frame's start, done never, a done glitch shorter than a clock, rst_n released with trig high, a trig during the reset), reset test (row logic_reset) | met: 0 failures, 0 unknown outputs (`signoff sim signoff/rasqfe.toml logic --corner tt`, 2026-12-23, sequencer with the re-arm of E3) | CI |
| D11 the peak detector's loop had no operating point | loop_pkd bench: 20 nA and 2 uA into the hold node, the output buffer with 4 pF | met: least phase margin 73.8 (tt), 75.2 (ss_cold), 75.7 (ss_hot), 71.6 deg (ff_hot), peak detector with 1 uA track currents (`signoff sim ... loop_pkd`, each corner, 2026-12-23) | CI |
| D12 the ENC budget | the sizing record (`make sizing`); the noise bench | the sizing record chooses L = 0.35 um, W = 620 um, 81.0 uA (budget total 330 e at tt with the shaper's part as budgeted, tau 0.43 us, the shaper as built), and the CSA runs there (80.2 uA); the channel measures 451 e at tt and 405..488 e over the corners (whole-chain .noise): the shaper's own part is about 260 e instead of the budgeted 132 e, and the CSA's gm/ID in the cell is 16.5 against the record's 17.6. Per-group contributions are not printed by the noise bench yet | `make sizing`; CI |

## Second review (R1..R6)

Cases found by reading the plan and the specification (nothing simulated by the reviewers). Each
entry says, in the project's words, what the case was and what the design now does.

| Case | What it was | Status | Run or test |
|---|---|---|---|
| R1 hysteresis keeps trig high | a few mV of hysteresis with vth 2.45 mV below the baseline leaves trig high at the baseline after an event, and the sequencer never re-arms | handled: the discriminator has 0.14..0.16 mV of hysteresis at every corner (designer's bench), and the sequencer re-arms only after trig and done have been low for 4 clocks; the linearity row runs 0.5, 1, 2 fC in a row with vth at half of 0.5 fC | discriminator block bench (designer's, outside the project's benches); linearity bench runs consecutive small charges with vth at half of 0.5 fC |
| R2 timeout aborts without done | the timeout reset the peak detector and dropped ready; a late done then discarded the next event | fixed: the timeout only raises err as a warning; ready, hold and the held value stay until done, and err clears on done. The logic bench's "done never" case checks it against the reference model | rtl/rasqfe_seq.sv; the logic bench that will show it is not built yet |
| R3 late release reads low | the synchronised release comes up to 0.3 us after the crossing, after the peak of an event just above threshold | fixed for events crossing at 94 % of their peak or lower: the peak detector enters peak mode on trig through its own gates (row late_event: -0.46..-1.19 mV at every corner; a planted fault that unwires it reads +17.6 mV at ff_hot). Still open closer to the peak: at 97 % the discriminator's delay lets it read +9 mV (tt) and +17 mV (ff_hot); stated in the datasheet | rasqfe_pkd's trig input; no bench of an event just above threshold yet |
| R4 INT2 can't swing low at ff_hot | a five-transistor OTA's output stays above its pair's sources (about 1.0 V) | fixed: the OTAs are two-stage (first a current-mirror OTA, then two-stage Miller after the channel showed the single stage's loop gain too low); shp reaches 0.44 V below its baseline at ff_hot with 0.10 % nonlinearity | rows gain and inl at ff_hot |
| R5 the vref replica carries the shaper's signal current | Cp returned to vref pushed about 6 uA into the replica, which is INT1's + input | fixed: Cp returns to vss; the CSA's header states vref's output resistance (4.4..5.7 kohm) and its load (0.3..0.8 uA from the divider) | rows gain, inl, undershoot |
| R6 no check of the drawn core | the plan had no configuration of kind analog, no DRC, LVS or extracted-netlist rows | not built yet: the drawn core and its configuration of kind analog are on signoff/pending | signoff/pending |

## Where the design departs from the architecture page

The architecture page is the plan; the blocks as built differ from it where a run showed the plan
could not hold. Each point names its evidence in docs/failures.md.

| Point | Plan | As built | Why |
|---|---|---|---|
| OTA | single-stage, simple-mirror output | two-stage Miller OTA, nfet_01v8_lvt pair, pfet_01v8_lvt mirror and output stage | the single stage's loop gain in the integrators (1..5) made the gain follow gm: 6.9 mV/fC at ss_cold |
| CSA output | the folded cascode drives csa_out | an nfet_01v8_lvt source follower drives csa_out, the loop compensated on the gain node | csa_out carries Cpz (2.16 pF): one stage rose in 0.3..0.47 us, costing gain and peaking |
| Reset device | long-channel PMOS | pfet_01v8_lvt, 40/4 um, its n-well on its own source (`in` for Mf, pz for each Mpz) | a pfet_01v8's gate would sit below vss at ss_cold |
| Levels | in 0.77 V (ss_cold) to 1.5 V (ff_hot) | in 0.58 V (ss_cold) to 1.22 V (ff_hot); i1 rises up to 0.34 V at 40 fC | the input device at its sizing point; INT1 has the room at these levels |
| Shaper | tau 0.45 us, C1 2.4 pF, C2 >= 1 pF, Cp to vref | tau 0.43 us, C1 1.2 pF, C2 0.655 pF, Cp to vss | noise (more gain in INT1), the two-stage OTA's stability, the second review's R5 |
| Peak detector | ports shp out hold pd_rst ib_pkd | adds `trig`: peak mode starts on trig itself | the second review's R3 |
| Sequencer | a timeout aborts the frame and resets the peak detector | the timeout only raises err; the frame waits for done | the second review's R2 |
| Currents | CSA <= 140 uA, OTAs <= 12 uA each, 0.41 mW | CSA 138 uA, OTAs about 20 uA each, 0.38 mW at tt | speed and loop gain; the power row (0.5 mW) still holds |

## Review of the first landed channel (E1..E11)

Each row names the run that shows where the finding stands; all runs of 2026-12-23 at this revision
or the one before it (named), schematic unless marked "extracted core" (the CSA's drawn core,
capacitance extracted by Magic, inside the schematic channel). `signoff sim` runs are one bench at
one corner, made while building; the CI column is what `signoff run` judges on every landing.

| Finding | Run or test | Result | Where |
|---|---|---|---|
| E1 leakage moves shp's level past a fixed threshold | frame_leak bench (threshold fixed from the 1 nA level, leakage 0.3 and 2 nA), project row leak_frames; the shaper's baseline holder (a nA OTA on INT2's + input, 40 pF) replaces the vref/vref2 divider | tt: 4 of 4 at 0.3 nA and at 2 nA; ss_cold 0.3 nA: 4 of 4; ss_cold 2 nA: the deck's operating point does not converge (open, on signoff/pending); ss_hot, ff_hot: run only by the signoff run of this landing | `signoff sim ... frame_leak` (tt, ss_cold); CI |
| E2 threshold inside the noise and offset spread | noise bench prints shp's rms noise and its zero-crossing rate; disc_offset bench, 30 samples a corner | shp noise 0.682 / 0.542 / 0.637 / 0.828 mV rms and zero-crossing rate 3.68 / 3.31 / 3.82 / 3.97 MHz (tt / ss_cold / ss_hot / ff_hot, schematic); discriminator offset mean -0.84 / -1.20 / -0.86 / -0.74 mV, sigma 1.45 / 1.52 / 1.47 / 1.41 mV. The datasheet's noise-frame rate against threshold comes with the model (next part of the work) | `signoff sim ... noise`, `disc_offset --samples 30` |
| E3 re-arm while the peak detector is low | peak detector track currents 1 uA (out back from 0.39 V in 1.1 us at tt); re-arm only after trig and done low for 24 clocks with the detector tracking; rearm bench, project row rearm (40 fC, then 5 fC at 5.5..8 us) | rearm_ok 5 of 5 at the four corners: 5.5, 6, 6.5 us not read; 7 and 8 us read 49.0 / 43.7 / 43.8 / 55.9 mV (within 20 % of the channel's own 5 fC reading); logic bench 0 failures | `signoff sim ... rearm`, each corner (before the shaper merge); CI |
| E4 power-up and overload recovery | benches/settle.sp (whole channel from a supply ramp, 150 fC overload) | open: the channel does not start from a 1 us ramp within 1 ms at tt (the CSA oscillates near 115 kHz, the servo's gate drifts the wrong way); a tried start-up path settled in 0.17..3.3 ms and recovered from 150 fC in 4..50 us, but broke the CSA's loop bench, so it is not in the cell (docs/failures.md); on signoff/pending | designer's runs |
| E5 vref's load spoils the pole-zero ratio | the divider removed (vref carries no DC load); project row undershoot_2fc at every corner; rows pz_mismatch_40fc and pz_mismatch_2fc (30 samples, tt) | undershoot after 2 fC 0.17 / 0.23 / 0.14 / 0.10 % (schematic, new shaper); mismatch, before the shaper merge: at most 0.06 % (40 fC) and 0.31 % (2 fC) in 30 samples | `signoff sim ... tail`; CI |
| E6 two-stage OTAs | rasqfe_ota is one gain stage (current-mirror OTA, nfet_01v8_lvt pair) with a follower for the resistive load | INT1 / INT2 / holder phase margins 53.3 / 65.0 / 89.2 (tt), 57.7 / 71.9 / 89.5 (ss_cold), 53.8 / 65.5 / 89.4 (ss_hot), 50.0 / 66.1 / 89.2 deg (ff_hot); gain at shp 9.83 / 8.63 / 8.66 / 11.11 mV/fC. Each OTA draws 25.5 uA against the plan's 12 uA (the pair at 6 uA a side for the noise); power 0.430 mW at tt | `signoff sim ... loop_shaper`, `pulse`, `power` |
| E7 the shaper's noise | noise bench: ENC parts by block; cathode resistor noiseless (its share, 56 e at tt, stated in the datasheet) | ENC 440.3 / 398.2 / 466.8 / 474.0 e on the extracted core (`signoff run` of this revision, noise bench; stretch enc_typ met at tt), 432 / 392 / 459 / 464 e on the schematic; at tt CSA 347, INT1 with R1 151, passive RC with INT2 and holder 179, bias 61, peak detector 21, discriminator 24, detector 84 e. The aim of 420 e is not reached: C1 = 1.2 pF gave 420 e but compressed 40 fC at ff_hot (INL 2.1 %); C1 = 1.5 pF keeps INL (docs/failures.md) | `signoff sim ... noise` |
| E8 CI timed out on a busy machine | bench clocks as PULSE windows with pulse counts (no edges while stopped); ngspice's KLU solver in the hold, frame, frame_leak, late, rearm and tail decks; the hold deck ends at 10.5 us, after the ADC's sampling | CPU s at tt a run, before / after: hold 100 / 78 a sample (30 samples), tail 44.4 / 33.8 (34 runs; ngspice alone, back to back), late 228 / 186, rearm 711 / 738 (five runs, no gain seen), frame 580 / 467, frame_leak 1036 after (not timed before), linearity 1007 (unchanged: KLU moved its 1 fC point by 0.8 mV); figures within 0.02 mV. Open: a whole run within 30 minutes is not shown | `/usr/bin/time signoff sim ...`, tt |
| E9 loops with no stability figure | loop_servo (0.1, 1, 2 nA), loop_refs (vref replica, vref2 follower), holder in loop_shaper; csa_loop on the extracted core | servo 84.3 / 88.9 / 89.1 deg at tt (74.1 deg least, ff_hot 0.1 nA); vref replica 81.6..93.1 deg; vref2 follower 65.2..71.4 deg; holder 89.2..89.5 deg; csa_loop on the extracted core 82.6 / 79.1 / 89.5 / 87.7 deg | `signoff sim ... loop_servo`, `loop_refs`, `loop_shaper`; `signoff run signoff/rasqfe_csa.toml` |
| E10 garbled review rows | D10 and D11 above rewritten from their runs; R2 and R3 below the first table stand as written in the earlier revision | done for D10, D11; R2, R3 are stale (their benches exist: logic, late) | this file |
| E11 sizing record not physical in weak inversion | not run in this revision | open: comes with the model (next part of the work) | |

Peaking on the extracted core, same run: 1.001 / 1.211 / 1.273 / 0.810 us (tt / ss_cold / ss_hot / ff_hot).

The drawn core (R6): `signoff run signoff/rasqfe_csa.toml`, 2026-12-23: DRC zero (KLayout and Magic),
LVS match, area 25,106 um2, wiring 1,977 fF, in-to-csa_out wiring 6.3 fF beside Cf, step at csa_out
4.73 / 4.18 / 4.18 / 5.33 mV/fC (extracted core; schematic 5.00 at tt), csa_loop met at every
corner, the planted layout fault (dummy rows strapped to pz) caught by LVS: SIGNOFF PASS.

Long benches, CPU time at tt (single thread, `/usr/bin/time signoff sim ... --corner tt`, 2026-12-23,
extracted core, the machine shared with other runs): linearity 1007 s, frame 580 s, rearm 711 s,
late 228 s, hold 100 s a sample, tail 57.5 s before design review E8's solver change; after it see
the E8 row (the failures record, section "CI time", has the figures before and after).

## Crossings

The crossings of the specification's ranges that the locked corners do not take (specification,
"The check"; review/crossings.toml): each block's shortest bench once at each crossing, judged
against the same rows, 2026-12-23, at this revision: `make crossings` (`signoff sim
review/crossings.toml BENCH --corner X -j 1 --samples 0`, two benches at a time); startup, loop_csa
and pulse came from a first run of the target before it had `-j 1 --samples 0` (those benches have no
sampled rows), loop_servo and loop_refs from the same command by hand. Figures are from the
extracted core for rasqfe_csa (capacitance extracted by Magic, as in CI) and from the schematic for
the other blocks. Each cell: the figure as printed, met or missed against its row. Crossing:
process, vdd, temp, res, cap.

| Bench: figure (row, limit) | x_ss_cold_hv<br>(ss, 1.98 V, -40 C, high, high) | x_ff_hot_lv<br>(ff, 1.62 V, 85 C, low, low) | x_ss_lowrc_cold<br>(ss, 1.62 V, -40 C, low, low) | x_ss_lowrc_hot<br>(ss, 1.62 V, 85 C, low, low) | x_ff_highrc_cold<br>(ff, 1.98 V, -40 C, high, high) | x_ff_highrc_hot<br>(ff, 1.98 V, 85 C, high, high) |
|---|---|---|---|---|---|---|
| startup: settle_us (row startup, at most 20 us) | 0.5689, met | 0.5625, met | 0.7497, met | 0.6859, met | 0.5348, met | 0.5272, met |
| loop_csa: pm_deg (row stability_csa, at least 45 deg) | 82, met | 88.46, met | 88.59, met | 94, met | 82.51, met | 84.07, met |
| pulse: peaking_us (row peaking, 0.75..1.30 us) | 1.19, met | 0.8205, met | 0.7381, missed | 0.779, met | 1.273, met | 1.333, missed |
| pulse: shp_mv_fc (information) | 8.689 | 10.84 | 10.75 | 10.69 | 8.7 | 8.757 |
| tail: undershoot_pct after 40 fC (row undershoot, at most 2 %) | 0.623, met | 0.0825, met | 0.276, met | 0.0548, met | 0.209, met | 0.107, met |
| tail: undershoot_2fc_pct (row undershoot_2fc, at most 2 %) | 0.602, met | 0.17, met | 0.0184, met | 0.134, met | 0.321, met | 0.239, met |
| noise: enc_e (row enc, at most 700 e) | 387.9, met | 482.4, met | 402.9, met | 470.6, met | 395.1, met | 467.9, met |
| loop_shaper: pm_deg, INT1..holder (row stability_shaper, at least 45 deg) | 59.37..88.55, met | 54.81..89.23, met | 57.31..89.78, met | 53.34..89.29, met | 59.9..89, met | 56.56..89.35, met |
| loop_pkd: pm_deg (row stability_pkd, at least 45 deg) | 75.47..90.54, met | 71.12..90.22, met | 70.28..90.71, met | 70.51..90.32, met | 75.9..90.46, met | 76.31..90.15, met |
| late: late_error_mv (row late_event, -3..3 mV) | -0.594, met | -0.9881, met | no value, not measured | 9.95, missed | -0.5593, met | -0.9046, met |
| frame: frames_ok (row function, at least 4) | 4, met | 4, met | 4, met | 4, met | 4, met | 4, met |
| loop_servo: pm_deg, 0.1 / 1 / 2 nA (no row; 45 deg as the stability rows) | 73.25..88.55, above 45 | 78.65..88.34, above 45 | 75.76..88.67, above 45 | 82.51..88.66, above 45 | 81.42..89.15, above 45 | 76.18..88.26, above 45 |
| loop_refs: pm_deg, vref replica and vref2 follower (no row; 45 deg as the stability rows) | 64.75..83.48, above 45 | 66.89..82.5, above 45 | 68.6..81.11, above 45 | 70.37..81.99, above 45 | 63.19..83.96, above 45 | 63.68..84.36, above 45 |

Also run: the pulse bench took each crossing at -40 C for the project's row peaking_cold as well;
the only new point is fast devices, res and cap low, 1.62 V, -40 C: 0.792 us, met. The noise bench
judged the stretch row enc_typ (typical only) at the crossings too: not a row there.

Not run at the crossings: mismatch samples (the tail bench's 30-sample rows are CI's, at tt), and
the longer or review-only benches (linearity, hold, power, droop, rearm, frame_leak, disc_offset,
pileup, supply, readers).

Missed, both open and not mended here (the shaper's and the discriminator's cells; design
failures, "Crossings of the specification's ranges and shp's resting level"):
- peaking, 0.738 us at slow devices with res and cap low, 1.62 V, -40 C, and 1.333 us at fast devices
  with res and cap high, 1.98 V, 85 C. Cause: the time-constant resistors (res_high_po, w = 0.35 um)
  take their width from the transistors' corner in the kit's model (sw_polycd +5.5 nm at ss, -5.5 nm
  at ff: R -3.3 / +3.5 %); on the locked corners it offsets the sheet corner, at these crossings it
  adds (R1 x1.178 at ff with res high, x0.825 at ss with res low, against x1.101 and x0.882 on the
  locked corners). Measured: fast devices peak 7.0 % later than slow ones at equal passives, supply
  and temperature (1.273 against 1.190 us). The spread, 1.333 / 0.738 = 1.81, is wider than the
  window's 1.73, so no centring holds both; wider resistors alone leave it at about the window's
  width (estimate 0.754..1.308 us). The project's row peaking_cold says that fast devices with low
  passives at -40 C give the shortest peaking; slow devices with low passives at -40 C are shorter.
- late_event, +9.95 mV at slow devices with res and cap low, 1.62 V, 85 C; at -40 C the second event
  was not read at all (no value). Likely cause, not confirmed by a waveform: the shortest peaking
  (0.779, 0.738 us) with the slow corner's discriminator: at 94 % of its peak the event stays past
  the threshold for about 0.36 us and crosses about 0.18 us before the peak.

## Mismatch

shp's resting level before any charge under mismatch: the rest bench (the whole channel at 1 nA
leakage, no charge, operating point and 5 us of transient; no row), `signoff sim signoff/rasqfe.toml
rest --corner C --samples 30 -j 1`, 2026-12-23, 30 fixed-seed samples a corner, extracted core for
rasqfe_csa, schematic elsewhere. shp moved at most 1 uV over the last 3 us of every sample (at rest).

| Corner | shp - vref2 (mV): mean, sigma, min, max | shp (V): mean, sigma, min, max | vref2 (V): mean, sigma |
|---|---|---|---|
| tt | -3.55, 3.86, -10.92, +3.49 | 1.2058, 0.0087, 1.1847, 1.2237 | 1.2093, 0.0079 |
| ss_cold | -1.62, 5.82, -12.58, +12.25 | 1.2721, 0.0101, 1.2502, 1.2949 | 1.2737, 0.0079 |
| ff_hot | -5.77, 4.22, -13.54, +1.84 | 1.1546, 0.0089, 1.1337, 1.1728 | 1.1604, 0.0080 |

What the baseline holder leaves of shp - vref2 spreads 3.9 mV (tt), 5.8 mV (ss_cold) and 4.2 mV
(ff_hot), sigma, about means of -3.6, -1.6 and -5.8 mV (its pair's offset and the rest: not
separated by this bench); vref2 itself spreads 7.9..8.0 mV (sigma) under mismatch, so shp's
absolute level spreads 8.7 / 10.1 / 8.9 mV.
A threshold set as a fixed offset from vref2 would carry the holder's spread on top of the
discriminator's (sigma 1.45 mV at tt); a threshold set from shp's own level (the microcontroller's
threshold scan) does not.
