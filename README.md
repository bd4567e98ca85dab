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
                  slow servo: Vsd(Mf) = 1 UT; recovery pair (sinks on in, 12 on pz)             +--[ PKD ]--out--> ADC
 [ BIAS ] beta multiplier, start-up, currents, 2 UT reference, vref2                              hold, pd_rst  ^ trig
 [ SEQ ]  rtl/rasqfe_seq.sv: clk, rst_n, trig, done -> hold, pd_rst, ready, err ------------------------------+
```

The blocks (one file each in `cells/`): `rasqfe_bias` (beta multiplier with start-up), `rasqfe_csa`
(the drawn core: folded-cascode charge amplifier, pfet_01v8 input sized by `design/sizing.py`, PMOS
continuous reset, pole-zero pair of 12 copies, and the recovery pair: a bounded current sink on `in`
with 12 copies on pz, so that a fast return of csa_out leaves shp undisturbed; drawn by
`layout/rasqfe_csa.py`), `rasqfe_csa_bias` (its bias lines, vref replica, the slow servo that holds
the reset at Vsd = 1 UT, and the comparator on the servo's inputs that turns the recovery pair on
while csa_out is more than about 20 mV below its target and stops the servo meanwhile),
`rasqfe_shaper` (CR-RC^2 from two single-stage `rasqfe_ota` integrators with followers, res_high_po
and MIM, and a slow baseline holder that keeps shp at vref2 whatever the leakage), `rasqfe_pkd` (OTA peak detector with track, peak
and hold modes and an output buffer for the ADC's 4 pF), `rasqfe_disc` (leading-edge comparator) and
the top `rasqfe`. The sequencer `rtl/rasqfe_seq.sv` runs the handshake and raises err when the ADC
does not answer or the channel is held silent; it goes through the kit's stock OpenROAD flow
(`flow/`). A Python model of noise and errors (`model/`) takes its parameters from block simulations
at each corner and agrees with the transistors' ENC within 1.2 % at every corner.

## Results

The clean-clone CI of this revision (`CI=true bash .ci/run` in a fresh clone of commit 48387ba with
an empty HOME and ../shared beside it, 2026-12-23): `signoff run signoff/rasqfe.toml` ran every row
of the whole channel with the drawn core extracted (rasqfe_csa: devices and capacitance by Magic, 68
parasitic capacitors in the benches' netlist) and every other block as schematic. signoff's own
values table labels these runs "schematic" (its word for a channel whose other cells have no
layout). A cell shows the row's worst value at that corner; made by `python3 tools/results_table.py
build/signoff/rasqfe/spec/values.csv`; the datasheet adds each row's worst corner and margin. The
logic and flow rows run once (their column is tt). Not met or not built: `signoff/pending`, with the
reason for each line.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| ENC, 10 pF, 1 nA (e rms) | <= 700 | 441.8 | 397.4 | 466.2 | 478.8 |
| ENC at tt, stretch (e rms) | <= 450 | 441.8 |  |  |  |
| Peaking time, 20 fC (us) | 0.75..1.30 | 0.9911 | 1.233 | 1.289 | 0.7956 |
| Peaking time, 20 fC, ff with low passives at -40 C (us) | 0.75..1.30 |  |  |  | 0.7592 |
| Gain at out, 0.5..40 fC (mV/fC) | 8..12 | 9.718 | 8.563 | 8.56 | 10.77 |
| Nonlinearity (% FS) | <= 1 | 0.2091 | 0.1496 | 0.4394 | 0.5043 |
| Hold error at 20 fC, mean -+ 3 sigma (mV) | -8..8 | -6.03 / +4.73 |  |  |  |
| Undershoot after 40 fC (% of peak) | <= 2 | 0.1107 | 0.4054 | 0.06004 | 0.08461 |
| Power, idle (mW) | <= 0.5 | 0.4313 |  |  |  |
| Hold droop over 20 us at 85 C, stretch (mV) | <= 1 | 0.1079 | 0.1937 | 0.1937 | 0.0409 |
| Frames held, read and reset (of 4), tt | >= 4 | 4 |  |  |  |
| Frames held, read and reset (of 4) | >= 4 | 4 | 4 | 4 | 4 |
| Phase margin, CSA (deg) | >= 45 | 85.01 | 83.61 | 89.11 | 88.56 |
| Phase margin, INT1 and INT2 (deg) | >= 45 | 55.28 | 58.82 | 55.45 | 52.76 |
| Phase margin, peak detector loops (deg) | >= 45 | 73.6 | 74.8 | 75.51 | 71.36 |
| Bias start-up (us) | <= 20 | 0.5772 | 0.8317 | 0.7777 | 0.4631 |
| Event at 94% of its peak: held - extreme (mV) | -3..3 | -0.8115 | -0.415 | -0.9891 | -1.183 |
| Sequencer bench failures | 0 | 0 |  |  |  |
| Sequencer reset test: unknown outputs | 0 | 0 |  |  |  |
| Model ENC against the transistors' (%) | <= 15 | 0.2901 | 1.065 | 1.159 | 0.3657 |
| Sequencer flow: routing and rule violations | 0 | 0 |  |  |  |
| Sequencer flow: setup slack (ns) | >= 0 | 76.2 |  |  |  |
| Sequencer flow: hold slack (ns) | >= 0 | 0.098 |  |  |  |
| Frames at leakage 0.3 and 2 nA, threshold fixed (of 4) | >= 4 | 4 | 4 | 4 | 4 |
| 5 fC at 5.5..8 us after 40 fC: not read or within 20 % (of 5) | >= 5 | 5 | 5 | 5 | 5 |
| Undershoot after 2 fC (% of peak) | <= 2 | 0.2239 | 0.1891 | 0.2113 | 0.1447 |
| Undershoot after 40 fC, pole-zero mismatch, 30 samples (%) | <= 2 | 0.1404 |  |  |  |
| Undershoot after 2 fC, pole-zero mismatch, 30 samples (%) | <= 2 | 0.7071 |  |  |  |
| Settling from a supply ramp, shp within 1 mV (ms) | <= 5 | 1.777 | 1.764 | 2.189 | 2.291 |

`signoff run signoff/rasqfe_csa.toml` (the drawn core alone, 2026-12-23): SIGNOFF PASS, DRC zero,
LVS match, area 25,106 um2, csa_loop 84.9 / 83.5 / 89.0 / 88.4 deg at tt / ss_cold / ss_hot /
ff_hot. The design review record has every finding with its run; the datasheet has the rest.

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
CI, recorded in the design review record), `make crossings`.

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
