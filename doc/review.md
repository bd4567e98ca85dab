# Design review record

One table of the findings of three reviews, each with the run or test that shows where it stands,
its result and the run's date: "rasqfe design review of the plan" (D1..D12), a second review of the
plan and the specification (R1..R6, cases found by reading, nothing simulated by the reviewers),
and the review of the first landed channel (E1..E11). Words used below:

- "run A": `signoff run signoff/rasqfe.toml`, the whole channel at its four corners, 2026-12-23, at
  the revision before the shaper's time-constant resistors were widened and the start-up mode's
  second attempt (rows that quote it were not all run again; the figures those changes moved are
  given from "run C" or "sim" where the row says so);
- "run C": the clean-clone CI of this revision (`CI=true bash .ci/run`, commit 48387ba,
  2026-12-23), whose figures are those of the results table in the README and of the datasheet;
- "run B": `signoff run signoff/rasqfe_csa.toml`, the drawn core alone, 2026-12-23;
- "review": `make review`, the design review's runs outside CI, 2026-12-23, this revision (lines in
  build/review.txt);
- "crossings": `make crossings` (section Crossings below);
- "sim": `signoff sim signoff/rasqfe.toml BENCH --corner C`, one bench at one corner while building;
- "model bench": `signoff sim signoff/rasqfe.toml model` at the four corners (the model of noise and
  errors against the transistors, row model_enc), 2026-12-23, this revision.

Corners are written tt / ss_cold / ss_hot / ff_hot. Every figure of the whole channel is from the
schematic with the CSA's drawn core extracted (capacitance by Magic, "extracted core"); runs marked
"schematic" had the core as a schematic. Runs not done say so.

| Finding | What the design does now | Run or test | Result | Run, date |
|---|---|---|---|---|
| D1 reset current below the leakage | the reset Mf is held at VSD = 2 UT by a slow servo, so its current follows the leakage | pulse bench at leakage 0.1, 1 and 2 nA, tt and ss_cold | vref - csa_out 51.0 / 51.4 / 51.6 mV at 0.1 / 1 / 2 nA (tt; 2 UT = 51.7 mV), 41.3 / 41.9 / 42.1 mV (ss_cold; 40.1 mV); gain at shp 9.75 / 9.74 / 9.73 mV/fC and peaking 1.001..1.006 us (tt), 8.57 / 8.57 / 8.56 mV/fC and 1.210..1.218 us (ss_cold); shp's baseline 1.2071 V at all three leakages (tt) and 1.2726 V (ss_cold), held by the baseline holder (E1): closed | review, 2026-12-23 |
| D2 peaking spread of the RC | time-constant resistors at w = 1.4 um (the width term of the kit's model cut to +-0.8 %), C1 and C2 drawn larger by R1's and R2's distributed substrate capacitance, resistors re-centred so that the fast and slow extremes sit equally inside the window | rows peaking (four corners) and peaking_cold; the pulse bench at the six crossings | met at the four corners (0.991 / 1.232 / 1.292 / 0.795 us, peaking_cold 0.759 us) and at the six crossings (0.753..1.289 us), with margins of 3 to 9 ns, about the pulse bench's own 10 ns step; three attempts in the design failures record | sim at this revision, 2026-12-23 |
| D3 Mpz on a virtual ground | Mpz and Cpz end on INT1's virtual ground; undershoot at 2 fC as well as 40 fC | rows inl, undershoot, undershoot_2fc | met: INL 0.20 / 0.17 / 0.41 / 0.51 % FS; undershoot after 40 fC 0.11 / 0.41 / 0.06 / 0.09 %, after 2 fC 0.23 / 0.19 / 0.22 / 0.16 % | run A, 2026-12-23 |
| D4 readers' input range | the peak detector and discriminator take [vref2 - 0.5, vref2 + 0.05] V | rows gain, inl, function at ss_cold; readers bench at ss_cold and ff_hot | met: gain, INL and frames at ss_cold (run A); readers bench: peak detector tracking error at most 1.70 mV (ss_cold) and 1.60 mV (ff_hot), no wrong discriminator decision over the range (review) | run A; review, 2026-12-23 |
| D5 INT1's room at ff_hot | C1 = 1.5 pF, INT1 with an nfet follower | row inl at ff_hot; INT1's rise printed by the pulse bench | met: INL 0.51 % FS at ff_hot; INT1 rises 146 mV at 20 fC at ff_hot (pulse bench) | run A, 2026-12-23 |
| D6 gain centred on the lossless formula | the gain set from the measured chain at tt | row gain | met: 9.66 / 8.46 / 8.46 / 10.80 mV/fC at out (linearity bench); the spread follows the MIM corner | run A, 2026-12-23 |
| D7 stacked charges | the datasheet states the spacing | pileup bench: 40 fC twice, 100 us apart, ss_cold | the second 40 fC reads -0.45 % against the first at ss_cold, csa_out lowest 0.345 V (it was -0.03 % with the two-stage shaper); the datasheet states the spacing | review, 2026-12-23 |
| D8 supply step looks like charge | (measured and stated) | supply bench: 1 mV step, 100 uV ripple at 0.1 and 1 MHz, as equivalent charge | 1 mV step: 0.48..0.54 fC equivalent at the four corners (0.20..0.21 fC with the earlier shaper: the holder ties INT2's + input to vref and vref2 by capacitors, so a supply step reaches shp through both); 100 uV ripple: at most 0.055 fC (0.1 MHz) and 0.033 fC (1 MHz) | review, 2026-12-23 |
| D9 the peak detector caught the previous tail | the detector tracks until re-armed; frames 2, 40, 2, 20 fC | rows function_tt and function (frame bench) | met: 4 of 4 frames at every corner | run A, 2026-12-23 |
| D10 sequencer edges and exits | synchronisers, a four-phase handshake, the reset state is the re-arm state | logic bench (row logic_bench: done high at the frame's start, done never, a done glitch shorter than a clock, rst_n released with trig high, a trig during the reset) and reset test (row logic_reset) | met: 0 failures, 0 unknown outputs | run A, 2026-12-23 |
| D11 the peak detector's loop had no operating point | the track loop biased by 20 nA and 2 uA into the hold node, the buffer with 4 pF | rows stability_pkd (loop_pkd bench) | met: least phase margin 73.7 / 74.9 / 75.6 / 71.4 deg | run A, 2026-12-23 |
| D12 the ENC budget | the input device at W = 620 um, L = 0.35 um, 80 uA (drawn); the sizing record, remade with measured parts (E11), now chooses W 991 um at 106.2 uA (423 e by its objective against 441 e at the drawn point); the drawn core does not follow (it is drawn, extracted and signed off; the gain is the current's, not the width's) | rows enc and enc_typ (noise bench, whole-chain .noise); `make enc-parts`, `make sizing` | ENC 440.3 / 398.2 / 466.7 / 474.0 e (row 700 e; stretch 450 e at tt met); the model of noise and errors agrees within 0.3..1.1 % (row model_enc) | run A; sizing and model bench, 2026-12-23 |
| R1 hysteresis keeps trig high | 0.14..0.16 mV of hysteresis; re-arm only after trig and done low for 24 clocks; the linearity row runs 0.5, 1, 2 fC in a row with vth at half of 0.5 fC | rows gain and inl (linearity bench), logic_bench | met: gain and INL at every corner with 0.5, 1, 2 fC in a row; logic_bench 0 failures. The hysteresis figure (0.14..0.16 mV) is from the discriminator's designer's bench, not a project bench | run A, 2026-12-23 |
| R2 timeout aborts without done | the timeout only raises err; ready, hold and the held value stay until done; err clears on done | logic bench's "done never" case against the reference model (row logic_bench) | met: 0 failures, the "done never" case among them | run A, 2026-12-23 |
| R3 late release reads low | the peak detector enters peak mode on trig through its own gates | row late_event (late bench, event at 94 % of its peak), planted fault pkd_trig_unwired | met at 94 %: -0.86 / -0.45 / -1.00 / -1.32 mV; the planted fault caught. Open: at 97 % (the discriminator's delay, stated in the datasheet) and at the slow low-passive crossings (+9.95 mV at 85 C, not read at -40 C; section Crossings) | run A; crossings, 2026-12-23 |
| R4 INT2 can't swing low at ff_hot | single-stage current-mirror OTAs whose output node swings to within 0.15 V of either rail, with followers | rows gain and inl at ff_hot | met: gain 10.80 mV/fC and INL 0.51 % FS at ff_hot | run A, 2026-12-23 |
| R5 the vref replica carries the shaper's signal current | Cp returns to vss; vref carries no DC load (the baseline holder replaced the divider) | rows gain, inl, undershoot; loop_refs | met: gain, INL and undershoot rows at every corner; vref replica phase margin 81.6..93.1 deg (loop_refs, sim) | run A; sim, 2026-12-23 |
| R6 no check of the drawn core | rasqfe_csa drawn (layout/rasqfe_csa.py), configuration of kind analog | run B: DRC, LVS, csa_loop at four corners, planted layout fault | SIGNOFF PASS: DRC zero (KLayout and Magic), LVS match, csa_loop 84.9 / 83.5 / 89.0 / 88.4 deg, the planted layout fault caught by LVS | run B, 2026-12-23 |
| E1 leakage moves shp's level past a fixed threshold | a nA baseline holder on INT2's + input (40 pF) keeps shp at vref2 | row leak_frames (frame_leak bench: threshold fixed from the 1 nA level, leakage 0.3 and 2 nA); pulse bench at 0.1..2 nA | met: 4 of 4 frames at 0.3 and at 2 nA at every corner; shp's baseline 1.2071 V at 0.1, 1 and 2 nA (tt) | run A; review, 2026-12-23 |
| E2 threshold inside the noise and offset spread | the noise bench prints shp's rms noise and its crossing rate; disc_offset and rest benches; a threshold scan replaces the fixed rule (datasheet, Use limits, Threshold) | noise bench; disc_offset and rest, 30 samples at the four corners; tools/threshold.py; the model's Rice table (`make model-sweep`) | shp noise 0.688 / 0.547 / 0.641 / 0.836 mV rms, crossing rate 3.65 / 3.28 / 3.80 / 3.94 MHz; 1 noise frame a second at 3.78 / 3.00 / 3.53 / 4.61 mV below the resting level (model 3.85 / 3.07 / 3.57 / 4.67); offset mean -0.84 / -1.20 / -0.86 / -0.74 mV, sigma 1.45 / 1.52 / 1.47 / 1.41 mV; shp - vref2 sigma 3.9..5.5 mV, drift -0.96 mV/K: a fixed threshold cannot serve every part, the scan sets the trip point 3.3..5.7 mV below the resting level and catches every charge from 0.57..0.66 fC. The discriminator's hysteresis is 0.03..0.05 mV, not a few mV: open (departures) | sim and `make model-sweep`, 2026-12-23 |
| E3 re-arm while the peak detector is low | track currents 1 uA; re-arm after 24 clocks with trig and done low | row rearm (40 fC, then 5 fC at 5.5, 6, 6.5, 7, 8 us); planted fault seq_rearm_on_trig | met: 5 of 5 at every corner; the planted fault seq_rearm_on_trig caught | run A, 2026-12-23 |
| E4 power-up and overload recovery | a power-on window ties the reset gates to a diode-connected replica of Mf at about 1 nA, then, in its last part, lets the replica go and runs the servo about 10 times faster (3.3..6 nA added to its tail); off afterwards | row settle_ms (settle bench: ramps of 1 us and 1 ms from 0 V with no operating point; 150 fC overload) | met at every corner: 1.76 / 1.76 / 2.21 / 2.30 ms (attempt 2; attempt 1 gave no figure at ss_hot and ff_hot); at 0.1 nA 2.55 ms (tt) and 4.91 ms (ss_hot), near the row (not a row). 150 fC to trig's fall 5.2 / 6.0 / 6.5 / 4.4 us; csa_out then stays at its floor for 313 / 237 / 422 / 294 us | sim at this revision, 2026-12-23 |
| E5 vref's load spoils the pole-zero ratio | no DC load on vref | rows undershoot_2fc (four corners), pz_mismatch_40fc and pz_mismatch_2fc (30 samples, tt) | met: after 2 fC 0.23 / 0.19 / 0.22 / 0.16 %; under mismatch (30 samples, tt) at most 0.18 % (40 fC) and 0.51 % (2 fC) | run A, 2026-12-23 |
| E6 two-stage OTAs | rasqfe_ota is one gain stage with a follower for the resistive load | row stability_shaper (loop_shaper: INT1, INT2, holder); rows gain, power | met: INT1, INT2 and holder least 55.8 / 59.5 / 56.1 / 53.1 deg; gain met; power 0.431 mW at tt (aim 0.45); each OTA draws 25.5 uA against the plan's 12 uA | run A, 2026-12-23 |
| E7 the shaper's noise | noise bench prints the ENC's parts by block; the detector bench's cathode resistor noiseless (its share stated in the datasheet) | row enc, enc_typ | ENC 440.3 / 398.2 / 466.7 / 474.0 e; parts at tt: CSA 352, INT1 with R1 160, RC with INT2 and holder 180, bias 61, peak detector 21, discriminator 24, detector 84 e. The aim of 420 e is not reached: C1 = 1.2 pF gave 420 e but INL 2.1 % at ff_hot | run A, 2026-12-23 |
| E8 CI timed out on a busy machine | bench clocks as PULSE windows with pulse counts; ngspice's KLU solver in the hold, frame, frame_leak, late, rearm and tail decks; the hold deck ends after the ADC's sampling | CPU time of the long benches at tt (`/usr/bin/time signoff sim ...`); run A's and CI's wall time | CPU s at tt a run, before / after the solver change (machine shared): hold 100 / 78 a sample, tail 44 / 34, late 228 / 186, frame 580 / 467, rearm 711 / 738, linearity 1007 (unchanged); run A's spec check took 2878 s on 8 cores (make review beside it for its first 40 minutes), the last CI 3243 s whole; the clean-clone CI of this revision 44 min whole, the long benches' wall time a corner there linearity 18..19, frame_leak 12..13, rearm 9..11, frame 8, settle 1..6 min (limits 60, 40, 30, 30, 20). The aim of 30 minutes is not reached | sim; run A, 2026-12-23 |
| E9 loops with no stability figure | loop benches for the reset servo, vref replica, vref2 follower, baseline holder and the drawn core | loop_servo (0.1, 1, 2 nA), loop_refs, loop_shaper (holder), csa_loop | servo 80.2 / 88.2 / 88.7 deg at tt (0.1 / 1 / 2 nA; least 73.3 deg over corners and crossings); vref replica 81.6..93.1; vref2 follower 65.2..71.4; holder 89.2..89.6 deg; csa_loop 84.9 / 83.5 / 89.0 / 88.4 deg | sim; run A; run B, 2026-12-23 |
| E10 garbled review rows | this record rewritten from the runs, one table | this file | done: every row above names its run | 2026-12-23 |
| E11 sizing record not physical in weak inversion | device noise read where the device's gain is flat (drain current noise through a CCVS below f_T/10, flat band found per point); the objective takes its other parts from the model's block simulations at tt (design/enc_parts_tt.csv, generated by the model bench) | `make enc-parts`, `make sizing`; tests: white e_n^2 W falls as the current density rises at L 0.35 and 1 um, K_f steps under 2x between neighbours | white e_n^2 W from 8.2e-13 to 2.6e-16 V^2 um/Hz as I/W rises from 0.55 nA/um to 12.6 uA/um (L 0.35 um), gamma 0.49..1.05; chosen point moves more than 10 % (W 991 um, 106.2 uA against 620 um, 80.2 uA); the drawn core does not follow (D12) | sizing, 2026-12-23 |

Long benches, CPU time at tt (single thread, `/usr/bin/time signoff sim ... --corner tt`, 2026-12-23,
extracted core, the machine shared with other runs): linearity 1007 s, frame 580 s, rearm 711 s,
late 228 s, hold 100 s a sample, tail 57.5 s before design review E8's solver change; after it see
the E8 row (the design failures record, section "CI time", has the figures before and after).
settle: about 8 min CPU at tt, 3 min at ss_cold (its designer's runs).

## The drawn core

`signoff run signoff/rasqfe_csa.toml` (run B): DRC zero (KLayout and Magic), LVS match, area 25,106 um2, in-to-csa_out
wiring 6.3 fF beside Cf's MIM, step at csa_out 4.71 / 4.20 / 4.17 / 5.28 mV/fC, csa_loop 84.9 / 83.5 /
89.0 / 88.4 deg at tt / ss_cold / ss_hot / ff_hot (extracted core), the planted layout fault (dummy
rows strapped to pz) caught by LVS: SIGNOFF PASS, 2026-12-23.

## Where the design departs from the architecture page

The architecture page is the plan; the blocks as built differ from it where a run showed the plan
could not hold. Each point's evidence is in the design failures record.

| Point | Plan | As built | Why |
|---|---|---|---|
| OTA | single-stage, simple-mirror output, <= 12 uA | single-stage current-mirror OTA (nfet_01v8_lvt pair, 6 uA a side) whose high-impedance node drives the resistive load through a source follower; 25.5 uA each | a five-transistor output cannot swing below its pair's sources (R4); the pair's current is set by the ENC (E7) |
| CSA output | the folded cascode drives csa_out | an nfet_01v8_lvt source follower drives csa_out, the loop compensated on the gain node | csa_out carries Cpz (2.16 pF): one stage rose in 0.3..0.47 us, costing gain and peaking |
| Reset device | long-channel PMOS | pfet_01v8_lvt, 40/4 um, its n-well on its own source (`in` for Mf, pz for each Mpz) | a pfet_01v8's gate would sit below vss at ss_cold |
| CSA cell | one cell with the servo and vref | the drawn core (amplifier, Cf, Mf, 12 Cpz and Mpz) and a schematic leaf rasqfe_csa_bias (bias lines, vref replica, 2 UT target, servo, start-up mode) | the core is what matching and parasitics decide; the leaf holds the slow circuits |
| Levels | in 0.77 V (ss_cold) to 1.5 V (ff_hot) | in 0.59 V (ss_cold) to 1.23 V (ff_hot) | the input device at its sizing point; INT1 has the room at these levels |
| Shaper | tau 0.45 us, C1 2.4 pF, C2 >= 1 pF, INT2's + input on a divider | tau about 0.42 us, C1 1.5 pF, C2 0.58 pF, time-constant resistors at w = 1.4 um, Cp to vss, INT2's + input from the baseline holder | noise (more gain in INT1), INL at ff_hot, the second review's R5, E1, the crossings' peaking |
| Peak detector | ports shp out hold pd_rst ib_pkd | adds `trig`: peak mode starts on trig itself; track currents 1 uA | the second review's R3; E3 |
| Sequencer | a timeout aborts the frame and resets the peak detector | the timeout only raises err; the frame waits for done; re-arm after 24 clocks | the second review's R2; E3 |
| Currents | CSA <= 140 uA, OTAs <= 12 uA each, 0.43 mW | CSA with its leaf 138 uA, OTAs 25.5 uA each, 0.431 mW at tt | noise and loop gain; the power row (0.5 mW) holds |
| Sequencer status | err: a ready with no done (timeout) | err also rises with ready low after 1024 clocks in the re-arm state without re-arming (a trig or done that never falls), and clears on re-arming | a channel held silent must be visible to the microcontroller |
| Discriminator | a few mV of hysteresis | 0.03..0.05 mV (disc_offset bench, 30 samples, four corners); the cell has no intentional hysteresis | not mended: a noise crossing can toggle trig several times, which the sequencer takes as one frame with a longer reset count (dead time, not extra frames); open |
| Sizing | the chosen point of the sizing record | the drawn point (620 um, 80.2 uA); the record, remade with measured parts, chooses 991 um at 106.2 uA (4 % less ENC by its objective) | the core was drawn and signed off before the record was remade (E11) |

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

The table above is from the shaper before its time-constant resistors were widened. After that
change (pulse and late benches at the six crossings, `--samples 0`, sim, 2026-12-23; design
failures, "Crossings of the specification's ranges and shp's resting level", attempts 1 to 3):
- peaking 1.204 / 0.805 / 0.753 / 0.797 / 1.234 / 1.289 us (the six crossings in the table's
  order), all met; at the four corners 0.991 / 1.232 / 1.292 / 0.795 us and peaking_cold 0.759 us.
  The spread, about 1.71, leaves the window 1.3 % in all: margins of 3 ns (slow devices, res and
  cap low, 1.62 V, -40 C) and 8 ns (ss_hot), about the pulse bench's 10 ns step at the peak.
- late_event -0.548 / -0.862 / no value / -1.134 / -0.450 / -0.846 mV: met but at slow devices with
  res and cap low, 1.62 V, -40 C, where the second event is still not read. Cause (the bench's deck
  run again with more nodes saved): csa_out has not come back 20 us after the first event (0.397
  against 0.526 V), the second step is compressed (143 against 155 mV) and the second pulse at shp
  is 7.8 % smaller, so the threshold set at 94 % of the first is never crossed: the CSA's output
  range at that crossing, not the discriminator. Open (the CSA's cell), on signoff/pending.
- The other benches of the table were not run again after the change.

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
