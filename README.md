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
                  slow servo: Vsd(Mf) = 2 UT                                                      +--[ PKD ]--out--> ADC
 [ BIAS ] beta multiplier, start-up, currents, 2 UT reference, vref2                              hold, pd_rst  ^ trig
 [ SEQ ]  rtl/rasqfe_seq.sv: clk, rst_n, trig, done -> hold, pd_rst, ready, err ------------------------------+
```

The blocks (one file each in `cells/`): `rasqfe_bias` (beta multiplier with start-up), `rasqfe_csa`
(folded-cascode charge amplifier, pfet_01v8 input sized by `design/sizing.py`, PMOS continuous reset
held at Vsd = 2 UT by a slow servo, pole-zero pair of 12 copies), `rasqfe_shaper` (CR-RC^2 from two
`rasqfe_ota` integrators, res_high_po and MIM), `rasqfe_pkd` (OTA peak detector with track, peak
and hold modes and an output buffer for the ADC's 4 pF), `rasqfe_disc` (leading-edge comparator) and
the top `rasqfe`.

## Results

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

## Use

Two commands do all that the project needs on a fresh machine of this kind (Python packages that
are missing are installed by them):

    make run     # the whole channel at tt: the frame bench's charges, a table of held amplitudes
                 # and build/frame_tt.png (shp, out, trig, ready)
    make test    # what CI runs: builds the logic, runs the project's tests, `signoff run` on each
                 # configuration in signoff/, and prints signoff/pending

Other targets: `make sizing` (regenerates design/sizing.md), `make review` (the design review's
runs outside CI, see docs/review.md).

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice,
Icarus Verilog and the SKY130 kit. `signoff run` ends with its verdict; only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`, the list of what is not
met or not built yet, with the reason for each line.

## Files

`cells/` the blocks (SPICE); `rtl/` the sequencer; `benches/` the ngspice benches, their bench
models in `benches/lib/` and the logic benches in `benches/logic/`; `design/` the input device's
sizing and its record; `signoff/` the configuration, the locked limits and the pending list;
`tests/` the project's own tests; `tools/` the plot of `make run`; `docs/` the datasheet, the design
review record and the design failures.
