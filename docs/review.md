# Design review record

The project's table of the findings of "rasqfe design review of the plan" (D1..D12) and of a second
review of the plan and the specification (R1..R6): for each, the run or test that shows it closed,
its result, and the command that made it. Every figure is from the schematic (no block is drawn
yet). "CI" means the row is judged by `signoff run signoff/rasqfe.toml` on every landing; "review"
means `make review`, run by hand outside CI, whose lines are in build/review.txt. Runs not done
are marked so.

## First review (D1..D12)

| Finding | Run or test | Result | Command, date |
|---|---|---|---|
| D1 reset current below the leakage | pulse bench at leakage 0.1, 1 and 2 nA, tt and ss_cold: CSA DC point, peaking, gain | RESULT_D1 | `make review`, 2026-12-23 |
| D2 peaking spread of the RC | rows peaking at the four corners; outside CI ff with res and cap low at -40 C | RESULT_D2 | CI; `make review`, 2026-12-23 |
| D3 Mpz on a virtual ground | rows inl at the four corners; tail at 2 fC as well as 40 fC | RESULT_D3 | CI |
| D4 readers' input range | rows gain, inl, function at ss_cold; readers bench at ss_cold and ff_hot | RESULT_D4 | CI; `make review`, 2026-12-23 |
| D5 INT1's room at ff_hot | row inl at ff_hot, INT1's rise at 40 fC printed by the linearity bench | RESULT_D5 | CI |
| D6 gain centred on the lossless formula | row gain at the four corners | RESULT_D6 | CI |
| D7 stacked charges | pileup bench: 40 fC twice, 100 us apart, ss_cold | RESULT_D7 | `make review`, 2026-12-23 |
| D8 supply step looks like charge | supply bench: 1 mV step, 100 uV ripple at 0.1 and 1 MHz, as equivalent charge | RESULT_D8 | `make review`, 2026-12-23 |
| D9 the peak detector caught the previous tail | frame bench (2, 40, 2, 20 fC), rows function_tt and function | RESULT_D9 | CI |
| D10 sequencer edges and exits | logic bench (row logic_bench), startup bench | RESULT_D10 | CI (startup); the logic bench is not built yet |
| D11 the peak detector's loop had no operating point | loop_pkd bench: 20 nA and 2 uA into the hold node, the output buffer with 4 pF | RESULT_D11 | CI |
| D12 the ENC budget | design/sizing.md's record; the noise bench | RESULT_D12 | `make sizing`; CI |

## Second review (R1..R6)

Cases found by reading the plan and the specification (nothing simulated by the reviewers). Each
entry says, in the project's words, what the case was and what the design now does.

| Case | What it was | Status | Run or test |
|---|---|---|---|
| R1 hysteresis keeps trig high | a few mV of hysteresis with vth 2.45 mV below the baseline leaves trig high at the baseline after an event, and the sequencer never re-arms | RESULT_R1 | discriminator block bench (designer's, outside the project's benches); linearity bench runs consecutive small charges with vth at half of 0.5 fC |
| R2 timeout aborts without done | the timeout reset the peak detector and dropped ready; a late done then discarded the next event | RESULT_R2 | rtl/rasqfe_seq.sv; the logic bench that will show it is not built yet |
| R3 late release reads low | the synchronised release comes up to 0.3 us after the crossing, after the peak of an event just above threshold | RESULT_R3 | rasqfe_pkd's trig input; no bench of an event just above threshold yet |
| R4 INT2 can't swing low at ff_hot | a five-transistor OTA's output stays above its pair's sources (about 1.0 V) | RESULT_R4 | rows gain and inl at ff_hot |
| R5 the vref replica carries the shaper's signal current | Cp returned to vref pushed about 6 uA into the replica, which is INT1's + input | RESULT_R5 | rows gain, inl, undershoot |
| R6 no check of the drawn core | the plan had no configuration of kind analog, no DRC, LVS or extracted-netlist rows | RESULT_R6 | signoff/pending |
