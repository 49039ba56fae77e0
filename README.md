# Ansvelo

Ansvelo is a power-gated charge channel for photomultiplier and SiPM readout chips on SKY130. A detector pulse is integrated on a 2 pF MIM capacitor by a two-stage Miller integrator with a triode decay of 1 us, amplified by a 5-bit non-inverting VGA (gain 2 to 6) and delivered to a 5 pF sampling capacitor. At gain code 31 the channel gives 3 mV/fC, 1.2 V above a 0.25 V baseline. The VGA's op-amp has a class-AB output and a 3-bit switched nulling-resistor Miller compensation, which holds the risetime and a non-ringing response over the gain range.

The channel is being built. `signoff/pending` lists every row and part that is not met or not built yet.

## Tools

The project needs `signoff`, the sign-off command installed on this machine, together with xschem, ngspice and the SKY130 kit under `PDK_ROOT`. Only `SIGNOFF PASS` on the last line of `signoff run` is signed off; `SIGNOFF OPEN` means that everything still failing is on the pending list.

## Commands

```
make test            # tests of the measurement library
.ci/run              # build, tests and sign-off, as CI runs them
```
