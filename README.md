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
(the drawn core: folded-cascode charge amplifier, pfet_01v8 input sized by `design/sizing.py`, PMOS
continuous reset, pole-zero pair of 12 copies; drawn by `layout/rasqfe_csa.py`), `rasqfe_csa_bias`
(its bias lines, vref replica and the slow servo that holds the reset at Vsd = 2 UT),
`rasqfe_shaper` (CR-RC^2 from two single-stage `rasqfe_ota` integrators with followers, res_high_po
and MIM, and a slow baseline holder that keeps shp at vref2 whatever the leakage), `rasqfe_pkd` (OTA peak detector with track, peak
and hold modes and an output buffer for the ADC's 4 pF), `rasqfe_disc` (leading-edge comparator) and
the top `rasqfe`.

## Results

The channel's rows run with the drawn core extracted (capacitance, Magic) and every other block as
schematic. `signoff run signoff/rasqfe_csa.toml` (the drawn core alone, 2026-12-23): SIGNOFF PASS,
DRC zero, LVS match, csa_loop 82.6 / 79.1 / 89.5 / 87.7 deg at tt / ss_cold / ss_hot / ff_hot.
The figures of the whole channel at this revision are in docs/review.md (section "Review of the
first landed channel"), each with its run; the table of every row at every corner comes from
`python3 tools/results_table.py build/signoff/rasqfe/spec/values.csv` after `make test` and was not
remade for this revision. What is not met or not built stands in `signoff/pending` with its reason.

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
`layout/` the drawn core's klayout.db script; `review/` the crossings configuration (`make crossings`); `tests/` the project's own tests; `tools/` the plot of `make run`; `docs/` the datasheet, the design
review record and the design failures.
