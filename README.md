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

RESULTS_TABLE

## Commands

On a fresh machine with the SKY130 kit under `PDK_ROOT`:

```
make channel     # the channel at typical: 0.2 pC at codes 0, 8, 16, 24 and 31, amplitudes and build/channel.png
make test        # tests of the benches' measurement code
```

`.ci/run` builds everything, runs the tests and then `signoff run signoff/ansvelo.toml`, which simulates every bench at the three corners of the locked limits (tt; ss, 1.71 V, -20 C with low passives; ff, 1.89 V, 85 C with high passives).

## Tools

The project needs `signoff`, the sign-off command installed on this machine, with xschem, ngspice and the SKY130 kit under `PDK_ROOT`; `make channel` installs gnuplot for its plot. Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. `SIGNOFF OPEN` means that everything still failing stands in `signoff/pending`, which lists every row that is not met yet with its best figure, and every part of the specification that is not built yet.
