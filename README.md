# Ansvelo

Ansvelo is a power-gated charge channel for photomultiplier and SiPM readout chips on SKY130, built from 1.8 V devices and run from 1.71 to 1.89 V between -20 and 85 C. A detector pulse drawn from IN is integrated on a 2 pF MIM capacitor by a two-stage Miller integrator with a 1 us triode decay, amplified by a 5-bit non-inverting VGA (gain 2 to 6) and delivered to the 5 pF sampling capacitor of an analog memory. At gain code 31 the channel gives 3 mV/fC, 1.2 V above a 0.25 V baseline for 0.4 pC. The VGA's op-amp has a rail-to-rail class-AB output and a 3-bit switched nulling-resistor Miller compensation, which holds the risetime and a non-ringing response over the gain range: low gain codes, whose loop has the most feedback, switch in the most compensation.

```
        10 pF          2 pF MIM || triode nfet || 50k + reset nfet
 Idet --||--+         +------------||-------------+
            |         |                            |
 IN --------+---------+--(-) int_amp -- VINT ------+---(+) vga_amp --+-- OUT (5 pF)
                 VBASE_INT--(+)                        (-) --+-- Rf -+
                                                             |
                                              fixed leg + 5 switched legs -- VBASE_VGA
 IREF --> bias: mirrors, VBASE_INT (filtered), VBASE_VGA (buffer), VGATE string, power-down
```

## Blocks

| Cell | File | Contents |
|---|---|---|
| bias | `design/bias.sch` | IREF mirrors, VBASE_INT divider and filter, VBASE_VGA buffer, VGATE string, power-down |
| int_amp | `design/int_amp.sch` | two-stage Miller op-amp, pfet_01v8_lvt input pair |
| int_fb | `design/int_fb.sch` | 2 pF MIM, triode decay nfet, reset nfet with 50 kohm |
| vga_amp | `design/vga_amp.sch` | op-amp with class-AB output and 3-bit switched nulling-resistor Miller compensation |
| vga_fb | `design/vga_fb.sch` | Rf, fixed leg, five switched legs, output clamp |
| integrator, vga, ansvelo_core | `design/*.spice` | the levels above, with estimated wire loads |

The gain-to-compensation map is `design/comp_map.tsv`; `design/comp_map.tcl` writes `design/comp_map.spice` from it. The ports of every cell are in the subcircuit lines of the netlists that `make` writes to `build/sch/`.

## Results

Every figure below is from the schematic (the xschem leaf cells with the hand-written levels and their estimated wire loads, no layout), simulated in ngspice by `signoff run signoff/ansvelo.toml` at the three corners of the locked limits: tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -20 C, low res and cap) and ff_hot (ff, 1.89 V, 85 C, high res and cap). The worst corner is named; the mismatch row has 8 fixed-seed samples.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Gain error over all 32 codes, 0.2 pC | at most 5% (tt) | 0.78% | | | pulse |
| Charge gain, code 31 | 2.4 to 3.6 mV/fC | 3.01 | 3.41 | 2.67 | gain |
| Output noise, code 31, 10 kHz to 50 MHz | at most 2.0 mV | 0.89 | 0.91 | 0.91 | noise |
| Risetime 10 to 90%, 0.2 pC, worst code | at most 40 ns | 20.3 | 17.4 | 24.6 | pulse |
| Overshoot, worst code | at most 5% | 0 | 0 | 0.25% | pulse |
| Nonlinearity, 0.02 to 0.4 pC, code 31 | at most 0.5% FS | 0.025% | 0.068% | 0.033% | linearity |
| Nonlinearity with mismatch, worst of 8 | at most 0.5% FS | | 0.12% | | linearity |
| Wake-up error, 0.2 pC 3 us after enable | at most 1% | 0.027% | 0.020% | 0.047% | wakeup |
| Power-down current, reference off | at most 2 uA (ff_hot) | | | 0.35 uA | pdcurrent |
| Active power, enabled and idle | at most 6.0 mW (tt) | 3.44 mW | | | power |
| Least loop phase margin | at least 50 deg | 61.0 | 60.3 | 62.3 | stability |
| Risetime ratio over codes (stretch) | at most 1.3 | 1.17 | 1.15 | 1.19 | pulse |

The least phase margin is the VBASE_VGA buffer's in every corner. The integrator's loop has 76 to 78 deg (75 to 76 deg in reset), and the VGA's at least 74 deg over all 32 codes with OUT at rest, at 0.9 V and at 1.3 V. VBASE_VGA stays within 38 ohm from 10 Hz to 20 MHz at the legs' end, and the biases settle within 1.34 us of enable (ff_hot), 0.9 us before RST is released. In the noise run the integrator's input pair gives 30 to 38% of the output noise power, and no other device more than 6.4%. The active power has no clock yet: the sequencer that would run it is not built.

The figures of the model, the sequencer and the layout are not measured yet; those rows stand in `signoff/pending` with the parts that are still to be built.

![OUT for 0.2 pC at codes 0 to 31](doc/channel_pulses.png)

The plot is from `make channel` (showcase bench, schematic, tt): 201, 304, 409, 514 and 601 mV at codes 0, 8, 16, 24 and 31, with risetimes of 17 to 20 ns.

## Commands

On a fresh machine with the SKY130 kit under `PDK_ROOT`:

```
make channel     # the channel at typical: 0.2 pC at codes 0, 8, 16, 24 and 31, amplitudes and build/channel.png
make test        # tests of the benches' measurement code
```

`.ci/run` builds everything, runs the tests and then `signoff run signoff/ansvelo.toml`, which simulates every bench at the three corners of the locked limits (tt; ss, 1.71 V, -20 C with low passives; ff, 1.89 V, 85 C with high passives).

## Tools

The project needs `signoff`, the sign-off command installed on this machine, with xschem, ngspice and the SKY130 kit under `PDK_ROOT`; `make channel` installs gnuplot for its plot. Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. `SIGNOFF OPEN` means that everything still failing stands in `signoff/pending`, which lists every row that is not met yet with its best figure, and every part of the specification that is not built yet.
