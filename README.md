# rasqfe

rasqfe is an analog pulse-height channel on SKY130 (1.8 V devices) for the microcontroller of a
personal dosimeter. A silicon PIN diode of 10 pF delivers its charge to `in`; the channel amplifies
and shapes it, catches the pulse's peak, and holds it at `out` for the microcontroller's ADC, with a
sequencer that runs the handshake. The specification asks for an equivalent noise charge of at most
700 e rms at 1 us peaking for 0.5 mW, from 1.62 to 1.98 V and -40 to 85 C.

```
 detector anode                                                                    vth (pin)
 10 pF, 1 nA  in --[ CSA ]--csa_out--[ Cpz || Mpz ]--pz--[ INT1 ]--i1--[ Rp, Cp ]--[ INT2 ]--shp--+--[ DISC ]--trig--+
                  Cf || Mf (PMOS reset)                   R1 || C1                  R2 || C2      |                  |
                  slow servo: Vsd(Mf) = 1.37 UT; recovery pair (sinks on in, 12 on pz)             +--[ PKD ]--out--> ADC
 [ BIAS ] beta multiplier, start-up, currents, 2 UT reference, vref2                              hold, pd_rst  ^ trig
 [ SEQ ]  rtl/rasqfe_seq.sv: clk, rst_n, trig, done -> hold, pd_rst, ready, err ------------------------------+
```

The blocks (one file each in `cells/`): `rasqfe_bias` (beta multiplier with start-up), `rasqfe_csa`
(the drawn core: folded-cascode charge amplifier, pfet_01v8 input sized by `design/sizing.py`, PMOS
continuous reset, pole-zero pair of 12 copies, and the recovery pair: a bounded current sink on `in`
with 12 copies on pz, so that a fast return of csa_out leaves shp undisturbed; drawn by
`layout/rasqfe_csa.py`), `rasqfe_csa_bias` (its bias lines, vref replica, the slow servo that holds
the reset at Vsd = 1.37 UT, and the comparator on the servo's inputs that turns the recovery pair on
while csa_out is more than about 20 mV below its target and stops the servo meanwhile),
`rasqfe_shaper` (CR-RC^2 from two single-stage `rasqfe_ota` integrators with followers, res_high_po
and MIM, and a slow baseline holder that keeps shp at vref2 whatever the leakage), `rasqfe_pkd` (OTA peak detector with track, peak
and hold modes and an output buffer for the ADC's 4 pF), `rasqfe_disc` (leading-edge comparator) and
the top `rasqfe`. The sequencer `rtl/rasqfe_seq.sv` runs the handshake and raises err when the ADC
does not answer or the channel is held silent; it goes through the kit's stock OpenROAD flow
(`flow/`). A Python model of noise and errors (`model/`) takes its parameters from block simulations
at each corner and agrees with the transistors' ENC within 1.5 % at every corner (run F).

## Results

Run F: `signoff run signoff/rasqfe.toml` on commit 3bb892d (2026-12-24, this machine, 8 cores), whose
circuits, benches and layout are this revision's: every row of the whole channel with the drawn core
extracted (rasqfe_csa: devices and capacitance by Magic) and every other block as schematic.
signoff's own values table labels these runs "schematic" (its word for a channel whose other cells
have no layout). A cell shows the row's worst value at that corner; made by `python3
tools/results_table.py build/signoff/rasqfe/spec/values.csv`; the datasheet adds each row's worst
corner and margin. The logic and flow rows run once (their column is tt). The rows from "csa_out
back" down are the channel in a dosimeter's stream (design review F1, F2, G4). The peaking time is
counted from the start of the 20 fC charge pulse (0.5 uA, 10 ns edges, 30 ns top) to the shaper's
peak. Not met or not built: `signoff/pending`, with the reason for each line.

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

`signoff run signoff/rasqfe_csa.toml` (the drawn core alone, 2026-12-24, same revision): SIGNOFF
PASS, DRC zero, LVS match, area 25,920 um2, csa_loop 84.6 / 82.3 / 90.6 / 89.1 deg at tt / ss_cold /
ss_hot / ff_hot. The design review record has every finding with its run; the datasheet has the rest.

## Use

Two commands do all that the project needs on a fresh machine of this kind (Python packages that
are missing are installed by them):

    make run     # the whole channel at tt: the frame bench's charges, a table of held amplitudes
                 # and build/frame_tt.png (shp, out, trig, ready)
    make test    # what CI runs: builds the logic, runs the project's tests, `signoff run` on each
                 # configuration in signoff/, and prints signoff/pending

Other targets: `make model-sweep` (the model's records: ENC against detector capacitance from 2 to
20 pF with the transistors beside it, gain and residual over many charges, noise frames against
threshold; generated tables and plot in doc/), `make flow` (the sequencer through the stock
OpenROAD flow), `make enc-parts` and `make sizing` (the model's ENC parts at tt and the input
device's sizing record, design/sizing.md, generated), `make review` (the design review's runs outside
CI, recorded in the design review record), `make crossings`, `make stream` (the channel in a
dosimeter's stream: bursts at 3 and 4 nA of signal and at 0.1 and 1 nA of leakage, and the leakage
rising along ramps, for the datasheet's use limits; lines in build/stream.txt).

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice,
Icarus Verilog and the SKY130 kit. `signoff run` ends with its verdict; only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`, the list of what is not
met or not built yet, with the reason for each line.

## Files

`cells/` the blocks (SPICE); `rtl/` the sequencer; `benches/` the ngspice benches, their bench
models in `benches/lib/` and the logic benches in `benches/logic/`; `design/` the input device's
sizing and its record; `signoff/` the two configurations (the whole channel and the drawn core),
their locked limits and the pending list; `layout/` the drawn core's klayout.db script and its plot;
`model/` the model of noise and errors (its equations, its block simulations, its command bench and
`make model-sweep`); `flow/` the sequencer's stock-flow script, constraints and report reader;
`review/` the crossings configuration (`make crossings`); `tests/` the project's own tests, their
cases and the planted faults; `tools/` the results table, the plots, the threshold tool and the
area count; `doc/` the datasheet and its plots, the use notes ("Using the channel"), the model's
records, the design review record (reStructuredText) and the design failures; `.ci/run` the CI.
