# rasqfe datasheet

Charge-sensitive pulse-height channel, SKY130 1.8 V devices. Every figure here is from the
schematic (no block is drawn yet), simulated in ngspice with the kit's models, junction areas and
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
5. On done's synchronised rise, ready and hold fall and the peak detector is reset for 8 clocks.
6. Re-arm once trig and done have been low for 4 clocks in a row.

The reader's sampling switch must pass the whole range of `out` ([vref2 - 0.5 V, vref2 + 0.05 V])
at 1.62 V and -40 C: a pfet_01v8/nfet_01v8 transmission gate does not (it is off between about 0.9
and 1.05 V there); the benches use low-VT devices.

## Performance

DATASHEET_TABLE

## Plots

PLOTS
