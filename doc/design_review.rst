Design review record
====================

One table of the findings of the design reviews, each with the run or test that covers it: the
plan (D1..D12), a second reading of the plan and the specification (R1..R6, cases found by
reading, nothing simulated by the reviewers), the first landed channel (E1..E11), and the channel
in a stream with the plan beyond the specification (F1..F9, G1..G5). No limit is eased by any fix.

Severity is the finding's effect on a dosimeter's user: high, the channel goes silent or misreads
many events; medium, some events are lost or misread, or a margin is thin; low, no effect on a
reading (a check, a record or a bench).

Runs
----

Runs on 2026-12-23 unless named otherwise. A figure of the whole channel is from the schematic with the charge
amplifier's drawn core extracted (capacitance by Magic: "extracted core") unless its cell says
model or schematic. Corners are written tt / ss_cold / ss_hot / ff_hot.

- run A: ``signoff run signoff/rasqfe.toml``, the whole channel at its four corners, at the
  revision before the shaper's time-constant resistors were widened and the start-up mode's second
  attempt;
- run B: ``signoff run signoff/rasqfe_csa.toml``, the drawn core alone;
- run C: the clean-clone CI of commit 48387ba (``CI=true bash .ci/run``), whose figures are the
  datasheet's;
- review: ``make review``, the design review's runs outside CI, at run A's revision;
- crossings: ``make crossings`` (section Crossings below);
- sim: ``signoff sim signoff/rasqfe.toml BENCH --corner C``, one bench at a time;
- model: the model bench (``signoff sim signoff/rasqfe.toml model``, four corners) and
  ``make model-sweep``;
- sizing: ``make enc-parts`` and ``make sizing``;
- third review: runs of the landed channel made for the third review (tt unless noted);
- reading: the third review's reading of the revised plan (estimates; nothing simulated);
- run F: ``signoff run signoff/rasqfe.toml`` on 2026-12-24 at the revision with the recovery pair
  (every row, the extracted core of this revision); the README's and datasheet's figures;
- stream: ``make stream`` on 2026-12-24 (burst bench at 3 and 4 nA of signal, leak_step bench),
  extracted core;
- crossings 2026-12-24: the late and recovery benches at the six crossings, extracted core, at the
  revision with the recovery pair: late_error_mv -0.43 / -0.55 / -0.45 / -1.09 / +0.10 / -0.79 mV
  and recovery_us 17.6 / 9.9 / 19.3 / 24.8 / 5.5 / 4.2 us, in the order of section Crossings' columns
  (recovery missed at the fourth: pending).

Findings
--------

"In work": a fix being made now; its rows are named and its result waits for their run. "Open":
left for later work, not mended here.

.. list-table::
   :header-rows: 1
   :widths: 12 22 6 22 16 22

   * - Finding
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
     - Result (run)
   * - D1 reset current below the leakage
     - ss_cold: a mirrored I_F falls below 1 nA, csa_out runs to its floor, every row fails
     - high
     - a slow servo holds the reset Mf at VSD = 2 UT
     - pulse bench at 0.1, 1, 2 nA, tt and ss_cold
     - vref - csa_out 51.0 / 51.4 / 51.6 mV (tt; 2 UT = 51.7 mV), 41.3 / 41.9 / 42.1 mV (ss_cold;
       40.1 mV); gain at shp 9.75 / 9.74 / 9.73 (tt) and 8.57 / 8.57 / 8.56 mV/fC (ss_cold): closed (review). The
       target moves to 1.37 UT (35 mV at 27 C) with F1's fix
   * - D2 peaking spread of the RC
     - ss_hot: 1.30..1.39 us with wide resistors
     - medium
     - time-constant resistors at w = 1.4 um, C1 and C2 drawn larger by R1's and R2's substrate
       capacitance, re-centred (three attempts: design failures record)
     - rows peaking, peaking_cold; pulse bench at the six crossings
     - met: 0.991 / 1.232 / 1.292 / 0.795 us, peaking_cold 0.759 us, crossings 0.753..1.289 us;
       margins 3 to 9 ns (sim). See F7
   * - D3 Mpz on the CR node, not a virtual ground
     - tt, ss_cold: 0.5..0.65 % FS of nonlinearity from Mpz alone
     - medium
     - Cpz and Mpz end on INT1's virtual ground
     - rows inl, undershoot, undershoot_2fc
     - met: INL 0.20 / 0.17 / 0.41 / 0.51 % FS; undershoot after 40 fC 0.11 / 0.41 / 0.06 /
       0.09 %, after 2 fC 0.23 / 0.19 / 0.22 / 0.16 % (run A)
   * - D4 readers' input range
     - ss_cold: shp at 0.78 V falling to 0.42 V, where no reader's input pair works
     - high
     - shp's baseline at vref2; nfet_01v8_lvt pairs; a low-VT gate in the bench ADC
     - rows gain, inl, function at ss_cold; readers bench at ss_cold and ff_hot
     - met (run A); peak detector tracking error at most 1.70 mV (ss_cold) and 1.60 mV (ff_hot),
       no wrong discriminator decision (review)
   * - D5 INT1's room at ff_hot
     - ff_hot, 40 fC: INT1 rises to 1.76 V, where a cascoded output clips
     - medium
     - C1 = 1.5 pF; INT1 through an nfet follower
     - row inl at ff_hot; INT1's rise (pulse bench)
     - met: INL 0.51 % FS; INT1 rises 146 mV at 20 fC (run A)
   * - D6 gain centred on the lossless formula
     - ss_cold, ss_hot: 7.5..8.0 mV/fC against the row's 8
     - medium
     - the gain set from the measured chain at tt
     - row gain
     - met: 9.66 / 8.46 / 8.46 / 10.80 mV/fC at out (run A)
   * - D7 stacked charges
     - ss_cold: a second 40 fC 10 us after the first takes csa_out below the NMOS cascode
     - medium
     - Cf = 180 fF; the datasheet states the spacing
     - pileup bench: 40 fC twice, 100 us apart, ss_cold
     - second against first -0.45 %, csa_out's lowest 0.345 V (review). Closer charges: F1
   * - D8 a supply step looks like charge
     - any supply step: 1 mV pushes 10 fC through the detector
     - high
     - the detector's far terminal AC-tied to vdd (bench: 10 kohm and 1 nF)
     - supply bench: 1 mV step; 100 uV ripple at 0.1 and 1 MHz
     - step 0.48..0.54 fC; ripple at most 0.055 fC (0.1 MHz) and 0.033 fC (1 MHz) (review): the
       detector's path closed, the rest is F3 (open)
   * - D9 the peak detector caught the previous tail
     - ss_hot, 40 fC then 2 fC: the 2 fC reads as about 6 fC
     - high
     - the detector tracks shp while armed, peak mode on trig
     - rows function_tt, function (frames of 2, 40, 2, 20 fC)
     - met: 4 of 4 at every corner (run A)
   * - D10 sequencer edges and exits
     - done high at a frame's start, done never, a done glitch, rst_n released with trig high
     - high
     - synchronisers, a four-phase handshake, err on a timeout, the reset state is the re-arm state
     - rows logic_bench, logic_reset
     - met: 0 failures, 0 unknown outputs (run A)
   * - D11 the peak detector's loop had no operating point
     - loop_pkd at every corner: no crossover
     - low
     - 20 nA and 2 uA into the hold node from the bench; the buffer with 4 pF on its own line
     - row stability_pkd
     - met: least 73.7 / 74.9 / 75.6 / 71.4 deg (run A)
   * - D12 the ENC budget did not add up
     - 80 e of series white at 13.5 pF needs about 1 mW; INT2's resistors were missing
     - medium
     - budget redone (about 330 e at tt, input current at most 120 uA). The drawn input device
       (620 um, 80 uA) is not moved to the remade sizing record's point (991 um, 106.2 uA, 423
       against 441 e): the core is drawn and signed off
     - rows enc, enc_typ, model_enc; sizing
     - ENC 440.3 / 398.2 / 466.7 / 474.0 e, stretch 450 e at tt met (run A); model within
       0.3..1.1 % (model)
   * - R1 hysteresis keeps trig high
     - a few mV of hysteresis with vth 2.45 mV below the baseline leaves trig high after an event,
       and the sequencer never re-arms
     - high
     - re-arm only after trig and done have been low for 24 clocks; the linearity row runs 0.5, 1,
       2 fC in a row with vth at half of 0.5 fC
     - rows gain, inl, logic_bench
     - met with 0.5, 1, 2 fC in a row; logic_bench 0 failures (run A). Hysteresis 0.03..0.05 mV
       (E2), not the 0.14..0.16 mV of a designer's block bench
   * - R2 a timeout aborts without done
     - the timeout reset the peak detector and dropped ready; a late done then discarded the next
       event
     - medium
     - the timeout only raises err; ready, hold and the held value stay until done; err clears on
       done
     - logic bench's "done never" case (row logic_bench)
     - met: 0 failures (run A)
   * - R3 a late release reads low
     - the synchronised release comes up to 0.3 us after the crossing, past the peak of an event
       just above threshold
     - medium
     - peak mode on trig through the detector's own gates
     - row late_event (event at 94 % of its peak); planted fault pkd_trig_unwired
     - met at 94 %: -0.86 / -0.45 / -1.00 / -1.32 mV; the fault caught (run A). Open at 97 % (the
       discriminator's delay, stated in the datasheet); at one crossing see F8
   * - R4 INT2 can't swing low at ff_hot
     - a five-transistor OTA's output stays above its pair's sources, about 1.0 V
     - high
     - current-mirror OTAs whose output swings within 0.15 V of either rail, with followers
     - rows gain, inl at ff_hot
     - met: 10.80 mV/fC, INL 0.51 % FS (run A)
   * - R5 the vref replica carries the shaper's signal
     - Cp returned to vref pushes about 6 uA into the replica, INT1's + input
     - medium
     - Cp to vss; no DC load on vref
     - rows gain, inl, undershoot; loop_refs
     - met (run A); vref replica 81.6..93.1 deg (sim)
   * - R6 no check of the drawn core
     - no configuration of kind analog: no DRC, LVS or extracted rows
     - medium
     - rasqfe_csa drawn by its klayout.db script, with a configuration of kind analog
     - run B: DRC, LVS, csa_loop, planted layout fault
     - SIGNOFF PASS: DRC zero (KLayout, Magic), LVS match, csa_loop 84.9 / 83.5 / 89.0 / 88.4 deg,
       the layout fault caught by LVS (run B)
   * - E1 leakage moves shp past a fixed threshold
     - tt, ss_cold: 18 and 33 mV per nA; a rise of 0.08..0.14 nA holds trig high and nothing is
       counted
     - high
     - a slow baseline holder on INT2's + input (40 pF) keeps shp at vref2
     - row leak_frames (threshold fixed at the 1 nA level, 0.3 and 2 nA); pulse bench at 0.1..2 nA
     - met: 4 of 4 at every corner (run A); shp 1.2071 V at 0.1, 1 and 2 nA, tt (review). The
       holder in a stream: F4
   * - E2 threshold inside the noise and the offset spread
     - a 2.5 mV threshold is 2.9..3.5 sigma: 0.4..1.2 kHz of noise frames (estimate)
     - high
     - shp's noise and crossing rate printed; a threshold scan by the microcontroller
       (datasheet, Use limits)
     - noise, disc_offset and rest benches (30 samples); threshold tool; the model's Rice table
     - shp noise 0.688 / 0.547 / 0.641 / 0.836 mV rms; 1 noise frame a second at 3.78 / 3.00 /
       3.53 / 4.61 mV (model 3.85 / 3.07 / 3.57 / 4.67); offset sigma 1.41..1.52 mV; the scan's
       trip point 3.3..5.7 mV below rest catches every charge from 0.57..0.66 fC (sim; model).
       Hysteresis 0.03..0.05 mV, not a few mV: open
   * - E3 re-arm while the peak detector climbs back
     - tt, 40 fC frame: out still about 133 mV low at re-arm
     - medium
     - track currents 1 uA; re-arm after 24 clocks with trig and done low
     - row rearm (5 fC at 5.5..8 us after 40 fC); planted fault seq_rearm_on_trig
     - met: 5 of 5 at every corner; the fault caught (run A)
   * - E4 power-up and overload recovery
     - power-up 10..40 ms (estimate); an overload holds trig about 0.4 ms per 70 fC
     - high
     - a power-on window sets the reset from a replica of Mf, then runs the servo about 10 times
       faster
     - row settle_ms (ramps of 1 us and 1 ms from 0 V; 150 fC overload)
     - met: 1.76 / 1.76 / 2.21 / 2.30 ms; at 0.1 nA 2.55 ms (tt) and 4.91 ms (ss_hot), not a row.
       150 fC: trig falls after 5.2 / 6.0 / 6.5 / 4.4 us, csa_out at its floor 313 / 237 / 422 /
       294 us more (sim): F2
   * - E5 vref's load spoils the pole-zero ratio
     - ss_cold: undershoot after 2 fC 1.73 % (0.09 % at tt)
     - medium
     - no DC load on vref
     - rows undershoot_2fc, pz_mismatch_40fc, pz_mismatch_2fc
     - met: 0.23 / 0.19 / 0.22 / 0.16 %; under mismatch (30 samples, tt) at most 0.18 % (40 fC)
       and 0.51 % (2 fC) (run A)
   * - E6 two-stage OTAs
     - the specification names single-stage integrators; the second stage adds 83 and 51 e at tt
     - low
     - one gain stage with a follower for the resistive load
     - row stability_shaper; rows gain, power
     - met: least 55.8 / 59.5 / 56.1 / 53.1 deg; power 0.431 mW at tt; each OTA 25.5 uA against
       the plan's 12 uA (run A)
   * - E7 the shaper's noise
     - tt: the shaper 260 e of 451 e
     - medium
     - the shaper's impedance level and OTAs; the bench's cathode resistor noiseless (its share in
       the datasheet); ENC parts by block
     - rows enc, enc_typ
     - ENC 440.3 / 398.2 / 466.7 / 474.0 e; at tt CSA 352, INT1 with R1 160, RC with INT2 and
       holder 180 e (run A). The aim of 420 e is not reached: C1 = 1.2 pF gave 420 e but INL
       2.1 % at ff_hot
   * - E8 CI timed out on a busy machine
     - linearity at its 20-minute limit at all four corners
     - low
     - bench clocks with no edges while stopped; KLU in the long decks but linearity
     - the clean-clone CI's wall time
     - 44 min whole: the aim of 30 minutes is not reached (run C; CPU figures in the design
       failures record, "CI time"); 26.6 min (d166f1a), 80 min on a slower machine (db4abec,
       2026-12-24): open
   * - E9 loops with no stability figure
     - the reset servo (which once oscillated), the vref replica, the vref2 follower
     - medium
     - a loop bench for each, the servo at 0.1, 1, 2 nA; the holder; the drawn core
     - loop_servo, loop_refs, loop_shaper, csa_loop
     - servo 80.2 / 88.2 / 88.7 deg at tt (0.1 / 1 / 2 nA; least 73.3 deg over corners and
       crossings); vref replica 81.6..93.1; vref2 follower 65.2..71.4; holder 89.2..89.6 deg (sim,
       run A); csa_loop 84.9 / 83.5 / 89.0 / 88.4 deg (run B)
   * - E10 garbled review rows
     - D10 and D11 held D1's result; R2 and R3 were stale
     - low
     - the record rewritten from the runs
     - this record
     - done: every row names its run
   * - E11 the sizing record not physical in weak inversion
     - white e_n^2 W rose with current; K_f jumped fiftyfold
     - low
     - noise read where the device's gain is flat; the objective fed with the model's measured
       parts
     - sizing; tests on e_n^2 W and K_f
     - e_n^2 W falls from 8.2e-13 to 2.6e-16 V^2 um/Hz as the current density rises; the chosen
       point W 991 um at 106.2 uA, not followed by the drawn core (D12) (sizing)
   * - F1 clusters and rate walk csa_out out of its range
     - about 150 fC within 80 us takes csa_out from 0.87 to 0.23 V; 5 of 14 reads 12 to 32 % low;
       a train carrying 1 nA of signal halves the gain (third review)
     - high
     - closed: the servo's target lowered to 1.37 UT, and a recovery pair (a bounded sink on
       ``in`` and twelve copies on pz) turned on by a comparator on the servo's inputs (departures)
     - rows recovery, recovery_once, burst, burst_low_leak, stability_servo
     - recovery 15.4 / 18.9 / 20.8 / 11.3 us, missed at ss_hot (pending; the trade with the small
       charges' read, design failures record); one switch-on at every corner; burst 0.12 / 0.29 /
       0.32 / 0.03 %, at 0.1 nA 0.03 % (tt) and 0.60 % (ss_hot); servo 84.4 deg least (run F). 3 and
       4 nA of signal read within 0.33 and 1.19 % at 1 nA, 0.43 and 1.21 % at 0.1 nA (stream)
   * - F2 an overload blinds the channel and winds up the servo
     - several times full scale: trig high for tens of us, the next charges 26 to 53 % low,
       csa_out back after about 300 us, then 15 mV over for more than 0.8 ms (third review)
     - high
     - closed: the recovery pair returns ``in`` and csa_out at its bounded current; the servo's
       output opens while it acts
     - rows overload_trig, overload; planted fault recovery_inputs_swapped (row recovery)
     - overload_trig 8.2 / 8.7 / 9.95 / 6.1 us, met (0.5 % of margin at ss_hot); overload 0.11 /
       0.50 / 0.73 / 0.12 %, met; the planted fault caught (run F). 150 fC: csa_out more than 20 mV
       below its level for 9..20 us, against 237..422 us (run F, settle bench)
   * - F3 supply ripple makes false frames
     - tt, ss_cold: 1 mV of ripple in the shaper's band gives 8.5 mV peak to peak on shp and a
       false frame each cycle at a 3.5 mV threshold; a 1 mV step reads 0.48..0.54 fC (third
       review)
     - high
     - open, later work: the fold node's level referred to vdd, then ``in``'s capacitance to the
       substrate and the holder's tie
     - rows supply step (at most 0.2 fC) and ripple
     - not built; open
   * - F4 the holder integrates the pulses
     - a train at 0.5 nA of signal moves shp's rest by +2.2 mV (third review)
     - medium
     - open, later work: the holder gated by the sequencer's state
     - the burst row's baseline figure
     - not built; open
   * - F5 the ADC's sampling kicks shp
     - -7 to -11 mV on shp for a few ns each time the switch closes onto out (third review)
     - medium
     - open, later work: the path through the peak detector found and cut
     - row kick
     - not built; open
   * - F6 a fast leakage step makes a long false event
     - a step of a fraction of a nA in tens of us moves shp several mV and holds trig about 0.5 ms
       (third review)
     - medium
     - stated, not mended: the leakage reaches shp through the pole-zero copies until the baseline
       holder follows; the datasheet states the fastest change that makes no false trigger
     - ``make stream`` (leak_step bench: 0.5 nA along ramps of 0.1 to 10 ms)
     - tt, schematic core, at the revision with a 1 UT target (sim 2026-12-24): 0.2 nA in 10 us moves
       shp 3.2 mV, no trigger; 0.5 nA moves it 7.9 / 7.4 / 4.5 / 1.8 / 0.5 mV over 0.01 / 0.1 / 1 /
       3 / 10 ms, a false trigger up to 1 ms: about 0.2 nA/ms is the limit at a 3.5 mV threshold.
       ``make stream``'s four corners on the extracted core were not finished for this record
   * - F7 peaking has 0.8 % of margin
     - ss_hot: 1.289 us against 1.30 us; the RC spread (1.71:1) nearly fills the window (1.73:1),
       so drawing the shaper can push it out
     - low
     - open, later work: less spread (the resistors' temperature term), re-centred
     - peaking rows and the crossings on the drawn shaper
     - met on the schematic shaper: 1.289 us at ss_hot, +0.8 % (run C); the shaper is not drawn
       yet: open
   * - F8 late_event fails at one crossing
     - slow devices, res and cap low, 1.62 V, -40 C: csa_out not back 20 us after the first event
       (0.397 against 0.526 V), the second never read (crossings)
     - medium
     - closed: F1's recovery
     - ``make crossings`` (late bench)
     - met at the six crossings: -1.09..+0.10 mV, at the one above -0.45 mV (crossings
       2026-12-24); closed
   * - F9 the bench ADC reads within samp's edge
     - identical sampling times scatter the reads by 0.8 mV (47.7 to 48.5 mV for one charge)
       (third review)
     - low
     - closed: every deck reads the bench ADC 30 ns after samp's fall, while the capacitor is held
       (frame, linearity, late, hold, rearm; frame_leak through the frame deck)
     - the burst row's 3 % band
     - met: burst within 0.32 % at every corner (run F); the read after the edge includes the
       sampling switch's charge, 0.6 mV at 2 fC, ss_hot (sim)
   * - G1 the low-gain range makes the CSA unstable
     - the feedback factor rises from 0.017 to about 0.14: 26 to 38 deg of margin (reading)
     - high
     - open, later work: about 3.7 pF more compensation on hz, switched with the range
     - the CSA's loop row in the low-gain range, every corner
     - not built; open
   * - G2 a holder frozen on trig, or one-sided, can lock the channel
     - a range change at 1 nA moves shp by -14 mV; a one-sided holder cannot follow a diode
       warming from 1 to 2 nA (-15.6 mV) (reading)
     - high
     - open, later work: a two-sided linear holder gated by the sequencer's armed state, released
       once trig outlasts the longest pulse, boosted in the start-up window
     - the range-change row; leak_frames
     - not built; open. leak_frames met on the present holder (run C)
   * - G3 an overflow flag from trig's width cannot work
     - 40 to 60 fC adds 0.2 us of width, less than the corners' spread (reading)
     - medium
     - open, later work: no flag; overflow read from the value, beyond full scale at every corner
     - row overflow (60, 150 and 400 fC in the present range)
     - not built; open
   * - G4 neither recovery alone meets its budgets
     - a pair at 2 UT leaves Mf's 28..45 us decay; 1 UT alone leaves 0.58 nA of headroom at 1 nA
       and 0.06 nA at 0.1 nA; a dead zone winds the servo up (reading)
     - high
     - closed with departures: both, at a 1.37 UT target (1 UT cost small charges 2.6 % at ss_hot);
       the pair a bounded sink with twelve copies, its comparator on the servo's inputs (its own
       pair: the servo's pair runs at 0.1..0.7 nA), the servo stopped while the pair acts
     - rows recovery, recovery_once, burst, overload, stability_servo, enc_typ, pz_mismatch_40fc
     - recovery met at tt, ss_cold, ff_hot, missed at ss_hot (20.8 us, pending); burst, overload and
       stability_servo met; ENC at tt 426.1 e (441.8 in run C; stretch 450 e met); pz_mismatch_40fc
       0.93 % at worst (run F)
   * - G5 the low-gain range's units are not inert in the present range
     - tied from csa_out to vref they draw about 8.6 Q at each charge (a 22 mV dip, +0.2 to +0.7 %
       of INL); in the low-gain range their wells add about 0.3 pF on ``in`` (reading)
     - medium
     - open, later work: their node tied to csa_out in the present range, a T-switch to ``in``,
       wells from vref
     - the present range's rows with the units present; the supply rows
     - not built; open

Where the design departs from the architecture
----------------------------------------------

The blocks as built differ from the plan where a run showed the plan could not hold; each point's
evidence is in the design failures record.

.. list-table::
   :header-rows: 1
   :widths: 14 26 32 28

   * - Point
     - Plan
     - As built
     - Why
   * - OTA
     - single-stage, simple-mirror output, at most 12 uA
     - single-stage current-mirror OTA (nfet_01v8_lvt pair, 6 uA a side), a source follower for
       the resistive load; 25.5 uA each
     - a five-transistor output cannot swing below its pair's sources (R4); the ENC sets the pair's
       current (E7)
   * - CSA output
     - the folded cascode drives csa_out
     - an nfet_01v8_lvt source follower drives csa_out, the loop compensated on the gain node
     - csa_out carries Cpz (2.16 pF): one stage rose in 0.3..0.47 us, costing gain and peaking
   * - Reset device
     - long-channel PMOS
     - pfet_01v8_lvt, 40/4 um, its n-well on its own source
     - a pfet_01v8's gate would sit below vss at ss_cold
   * - CSA cell
     - one cell with the servo and vref
     - the drawn core (amplifier, Cf, Mf, 12 Cpz and Mpz, the recovery pair) and a schematic leaf
       rasqfe_csa_bias (bias lines, vref replica, 1.37 UT target, servo, recovery comparator, start-up
       mode)
     - matching and parasitics decide the core; the leaf holds the slow circuits
   * - Recovery pair (G4)
     - a pfet unit Mr beside Mf and twelve copies beside the Mpz on one gate, a bounded current,
       driven from the servo's own input pair
     - a bounded current sink on ``in`` and twelve copies on pz (three nfet_01v8 2/20 in series a
       unit, the unit on ``in`` 1.25 % wider), each unit with its own steering pair (an nfet to
       ``in`` or pz, a weak pfet from vdd while off); a comparator of its own (pfet pair at
       120 nA) on the servo's inputs, csa_out against the servo's target x, trips about 18 mV below
       x and also opens the servo's output
     - the pfet pair's current is exponential in each unit's VSG against its own source, and pz -
       ``in`` has a sigma of 2.5 mV: 7 % of the pair's current reached shp (pz_mismatch_40fc
       missed); its 1.5 pF of gates could not be turned on within microseconds; with its wells at
       vdd it stayed off at ss_cold. The servo's own pair runs at 0.1..0.7 nA, too little to switch
       anything within microseconds: the comparator shares the servo's inputs and target, not its
       devices (design failures record)
   * - vref
     - a replica of ``in``
     - a replica of ``in`` trimmed about 9 mV low: pz (vref plus the first integrator's offset) sits
       4.7 to 6.1 mV below ``in``, each Mpz about 20 % under Mf at rest
     - small charges at ss_hot read within the frame rows' 20 % band only with the pole-zero copies
       a little weak (design failures record, the servo's target); the cost is late_event at
       ff_hot and recovery at ss_hot (pending)
   * - Levels
     - in 0.77 V (ss_cold) to 1.5 V (ff_hot)
     - in 0.59 V (ss_cold) to 1.23 V (ff_hot)
     - the input device at its sizing point
   * - Shaper
     - tau 0.45 us, C1 2.4 pF, C2 at least 1 pF, INT2's + input on a divider
     - tau about 0.42 us, C1 1.5 pF, C2 0.58 pF, time-constant resistors at w = 1.4 um, Cp to vss,
       INT2's + input from the baseline holder
     - noise, INL at ff_hot, R5, E1, the crossings' peaking
   * - Peak detector
     - ports shp out hold pd_rst ib_pkd
     - adds trig (peak mode on trig itself); track currents 1 uA
     - R3; E3
   * - Sequencer
     - a timeout aborts the frame; err on a timeout only
     - the timeout only raises err; err also rises after 1024 clocks in the re-arm state without
       re-arming; re-arm after 24 clocks
     - R2; E3; a channel held silent must be visible to the microcontroller
   * - Currents
     - CSA at most 140 uA, OTAs 12 uA each, 0.43 mW
     - CSA with its leaf 138 uA, OTAs 25.5 uA each, 0.431 mW at tt
     - noise and loop gain; the power row (0.5 mW) holds
   * - Discriminator
     - a few mV of hysteresis
     - 0.03..0.05 mV (disc_offset bench); no intentional hysteresis
     - not mended: a noise crossing can toggle trig several times, which costs dead time, not extra
       frames; open
   * - Sizing
     - the sizing record's chosen point
     - the drawn point (620 um, 80.2 uA); the remade record chooses 991 um at 106.2 uA
     - the core was drawn and signed off before the record was remade (E11)

Crossings
---------

The crossings of the specification's ranges that the locked corners do not take (specification,
"The check"): each block's shortest bench once at each crossing, judged against the same rows
(crossings; extracted core for rasqfe_csa, schematic elsewhere). Crossing: process, vdd, temp,
res, cap. Each cell: the figure as printed, met or missed.

.. csv-table::
   :header-rows: 1
   :delim: |

   Bench: figure (row, limit) | ss, 1.98 V, -40 C, high, high | ff, 1.62 V, 85 C, low, low | ss, 1.62 V, -40 C, low, low | ss, 1.62 V, 85 C, low, low | ff, 1.98 V, -40 C, high, high | ff, 1.98 V, 85 C, high, high
   startup: settle_us (startup, at most 20 us) | 0.5689, met | 0.5625, met | 0.7497, met | 0.6859, met | 0.5348, met | 0.5272, met
   loop_csa: pm_deg (stability_csa, at least 45) | 82, met | 88.46, met | 88.59, met | 94, met | 82.51, met | 84.07, met
   pulse: peaking_us (peaking, 0.75..1.30), after the shaper's change (sim) | 1.204, met | 0.805, met | 0.753, met | 0.797, met | 1.234, met | 1.289, met
   tail: undershoot_pct after 40 fC (undershoot, at most 2 %) | 0.623, met | 0.0825, met | 0.276, met | 0.0548, met | 0.209, met | 0.107, met
   tail: undershoot_2fc_pct (undershoot_2fc, at most 2 %) | 0.602, met | 0.17, met | 0.0184, met | 0.134, met | 0.321, met | 0.239, met
   noise: enc_e (enc, at most 700 e) | 387.9, met | 482.4, met | 402.9, met | 470.6, met | 395.1, met | 467.9, met
   loop_shaper: pm_deg (stability_shaper, at least 45) | 59.37..88.55, met | 54.81..89.23, met | 57.31..89.78, met | 53.34..89.29, met | 59.9..89, met | 56.56..89.35, met
   loop_pkd: pm_deg (stability_pkd, at least 45) | 75.47..90.54, met | 71.12..90.22, met | 70.28..90.71, met | 70.51..90.32, met | 75.9..90.46, met | 76.31..90.15, met
   late: late_error_mv (late_event, -3..3 mV), after the shaper's change (sim) | -0.548, met | -0.862, met | no value: the second event is not read (F8) | -1.134, met | -0.450, met | -0.846, met
   frame: frames_ok (function, at least 4) | 4, met | 4, met | 4, met | 4, met | 4, met | 4, met
   loop_servo: pm_deg, 0.1 / 1 / 2 nA (no row) | 73.25..88.55 | 78.65..88.34 | 75.76..88.67 | 82.51..88.66 | 81.42..89.15 | 76.18..88.26
   loop_refs: pm_deg, vref replica and vref2 follower (no row) | 64.75..83.48 | 66.89..82.5 | 68.6..81.11 | 70.37..81.99 | 63.19..83.96 | 63.68..84.36

Rows other than those marked "after the shaper's change" are from the shaper before its
time-constant resistors were widened and were not run again. The pulse bench also took each
crossing at -40 C for the row peaking_cold; the only new point, fast devices with res and cap low
at 1.62 V and -40 C, gave 0.792 us, met. Not run at the crossings: mismatch samples and the longer
or review-only benches (linearity, hold, power, droop, rearm, frame_leak, disc_offset, pileup,
supply, readers).
