# Ansvelo charge channel: datasheet

Ansvelo is a power-gated charge channel for photomultiplier and SiPM readout chips on SKY130, built from 1.8 V devices. A detector pulse drawn from IN is integrated on a 2 pF MIM capacitor by a two-stage Miller integrator with a 1 us triode decay. A 5-bit non-inverting VGA (gain 2 to 6) amplifies it into the 5 pF sampling capacitor of an analog memory. A sequencer on a 40 MHz clock powers the channel up and down, holds its reset and clamp while the biases settle, and sets the VGA's compensation from its gain code. At gain code 31 the channel gives 3 mV/fC: 1.2 V above a 0.25 V baseline for 0.4 pC. It is ready within 3 us of enable.

The VGA's op-amp has a rail-to-rail class-AB output and a 3-bit switched nulling-resistor Miller compensation. Low gain codes, whose loop has the most feedback, switch in the most compensation. This holds the risetime within 16 to 25 ns and the overshoot at zero over all 32 codes and four corners.

Every figure below names the run that made it and says what was simulated. *Extracted* means the drawn cells as their finger-merged extracted layouts (Magic, capacitance only) and the other leaf cells as their schematics with the levels' estimated wire loads; signoff labels such runs "schematic". Which cells were drawn depends on the run: the VGA op-amp alone (vga_amp extracted) or, from commit b30577b on, the VGA op-amp and the integrator (vga_amp, int_amp and int_fb extracted, vga_fb and bias schematic); each figure says which. *Model* means the real-number model with parameters from block simulations at that corner. *Gate level* means the sequencer as its synthesised netlist of sky130_fd_sc_hd cells in ngspice. *RTL* means the sequencer's SystemVerilog in Icarus.

## Block diagram

```
                       +-------------------------------- ansvelo_channel ----------------------------------+
                       |        10 pF (source)   2 pF MIM || triode nfet || 50k + reset nfet              |
 detector --> IN ------+--------------------+---------||--------------+                                   |
                       |                    |                         |                                   |
                       |                    +--(-) int_amp --- VINT --+--(+) vga_amp --+----------------- OUT --> 5 pF
                       |       VBASE_INT ------(+)                         (-) --+-- Rf -+                |
                       |                                                         |                        |
                       |                                  fixed leg + 5 switched legs (G) -- VBASE_VGA    |
                       |                                  Miller branches (C) in vga_amp                  |
 IREF (10 uA) ---------+--> bias: mirrors, VBASE_INT filter, VBASE_VGA buffer, VGATE string, power-down   |
                       |                                                                                   |
 CLK, EN, GAIN[4:0] ---+--> ansvelo_seq (sky130_fd_sc_hd, VDDD) --> EN_A, RST, CLAMP, G[4:0], C[2:0]      |
 READY <---------------+----                                                                               |
                       +-----------------------------------------------------------------------------------+
```

| Level | File | Contents |
|---|---|---|
| ansvelo_channel | `design/ansvelo_channel.spice` | the analog core and the sequencer's gate-level netlist, with the control lines' wire loads |
| ansvelo_core | `design/ansvelo_core.spice` | bias, integrator and VGA, with the wire loads between them |
| integrator, vga | `design/integrator.spice`, `design/vga.spice` | int_amp with int_fb; vga_amp with vga_fb |
| bias, int_amp, int_fb, vga_amp, vga_fb | `design/*.sch` | the leaf cells (xschem) |
| vga_amp layout | `layout/vga_amp.tcl`, `layout/draw.tcl` | the op-amp drawn in Magic |
| ansvelo_seq | `rtl/ansvelo_seq.sv`, `rtl/ansvelo_comp_map.sv` | the sequencer and its generated compensation map |
| ansvelo_model | `model/ansvelo_model.sv`, `model/ansvelo_detector.sv` | the real-number model of the core and the detector |

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDDA, VSSA | supply | analog | 1.71 to 1.89 V |
| VDDD, VSSD | supply | logic | the sequencer's supply, at the same voltage as VDDA |
| IREF | input | analog | 10 uA reference current into the pin. It must be present when EN rises: the count that releases reset does not check the bias |
| IN | input | analog | summing node of the integrator. The detector draws its charge out of IN; a positive charge gives a positive pulse at OUT. The pin rests at VBASE_INT, 0.25 V |
| OUT | output | analog | into the 5 pF sampling capacitor. 0.25 V baseline, 3 mV/fC at code 31. Held at VBASE_VGA while CLAMP is high, and low through an nfet in power-down |
| CLK | input | logic | 40 MHz |
| EN | input | logic | enable, asynchronous. Low powers the analog down at once and resets the sequencer without a clock |
| GAIN[4:0] | input | logic | gain code, synchronous to CLK. Gain 2.0 + 0.134 per code; code 31 gives 6.19 |
| READY | output | logic | high when a pulse will be measured within 1% of its steady-state amplitude |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA, VDDD | 1.71 | 1.8 | 1.89 | V |
| Temperature | -20 | 27 | 85 | C |
| IREF | | 10 | | uA |
| CLK | | 40 | | MHz |
| Detector source capacitance (specified) | | 10 | | pF |
| Detector pulse (specified) | | 2 ns rise, 5 ns exponential fall | | |
| Charge at code 31 (full scale) | 0.02 | | 0.4 | pC |
| Load on OUT | | 5 | | pF |

The four corners of the sign-off are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -20 C, low resistance and capacitance), ff_hot (ff, 1.89 V, 85 C, high resistance and capacitance) and ff_hot_low (ff, 1.71 V, 85 C, low resistance and capacitance). VDDD follows VDDA at each.

## Electrical characteristics

Every row of the sign-off, from one `signoff run signoff/ansvelo.toml` (`.ci/run` on a clean clone of commit bdb93df, 2026-12-23, 12 min 22 s on eight cores, SIGNOFF PASS). Min and max are over the four corners, and over the 30 mismatch samples at ss_cold and ff_hot_low where the row has them; typical is the value at tt. The rows of the logic run once, with no corner, and signoff files them under tt. *Extracted* here means vga_amp, int_amp and int_fb as their finger-merged extractions and vga_fb and bias as schematics, which signoff labels "schematic". The table is generated by `doc/datasheet_table.tcl` from that run's `spec/values.csv` and the configuration's limits; edit the script, not the table.

<!-- generated by doc/datasheet_table.tcl -->
| Parameter | Min | Typ (tt) | Max | Limit | Unit | Corners | Source |
|---|---|---|---|---|---|---|---|
| Charge gain at code 31, 0.2 pC | 2.65 | 2.97 | 3.36 | at least 2.4, at most 3.6 | mV/fC | ff_hot, ff_hot_low, ss_cold, tt | extracted |
| Gain error over the 32 codes against 0.5 mV/fC (2 + 4 code / 31), 0.2 pC | 2.37 | 2.37 | 2.37 | at most 5.0 | % | tt | extracted |
| Output noise at code 31, 10 kHz to 50 MHz, rms | 0.878 | 0.878 | 1.17 | at most 2.0 | mV | ff_hot, ff_hot_low, ss_cold, tt | extracted |
| Risetime 10 to 90%, 0.2 pC, slowest code | 18.3 | 20.8 | 24.3 | at most 40.0 | ns | ff_hot, ff_hot_low, ss_cold, tt | extracted |
| Overshoot, 0.2 pC, worst code | 0 | 0 | 0 | at most 5.0 | % | ff_hot, ff_hot_low, ss_cold, tt | extracted |
| Nonlinearity, 0.02 to 0.4 pC at code 31, of full scale | 0.0151 | 0.0208 | 0.1 | at most 0.5 | % | ff_hot, ff_hot_low, ss_cold, tt | extracted |
| Nonlinearity with mismatch | 0.02 |  | 0.145 | at most 0.5 | % | ff_hot_low, ss_cold (60 mismatch samples) | extracted |
| Amplitude 3 us after enable against steady state, 0.2 pC | 0.0171 | 0.0227 | 0.0418 | at most 1.0 | % | ff_hot, ff_hot_low, ss_cold, tt | extracted, sequencer RTL |
| OUT's highest value while CLAMP is high at wake-up (own row) | 0.298 | 0.298 | 0.344 | at most 0.5 | V | ff_hot, ff_hot_low, ss_cold, tt | extracted, sequencer RTL |
| Amplitude one clock after READY returns from a change of code 0 to 31 against steady state, 0.2 pC (own row) | 0.0174 | 0.0283 | 0.0411 | at most 1.0 | % | ff_hot, ff_hot_low, ss_cold, tt | extracted, sequencer RTL |
| Power-down current of VDDA, reference off | 0.347 |  | 0.347 | at most 2.0 | uA | ff_hot | extracted |
| Active power, VDDA and VDDD, clock running | 3.47 | 3.47 | 3.47 | at most 6.0 | mW | tt | extracted, sequencer gate level |
| Release of RST after EN in the power run (own row) | 2.23 | 2.23 | 2.23 | at least 2.2, at most 2.26 | us | tt | sequencer gate level |
| Least loop phase margin | 61.0 | 61.7 | 65.1 | at least 50.0 | deg | ff_hot, ff_hot_low, ss_cold, tt | extracted |
| Slowest over fastest risetime across codes (stretch) | 1.19 | 1.21 | 1.23 | at most 1.3 |  | ff_hot, ff_hot_low, ss_cold, tt | extracted |
| Model against transistors, 0.2 pC at code 16 | 0.0355 | 0.153 | 0.205 | at most 2.0 | % | ff_hot, ff_hot_low, ss_cold, tt | model and extracted |
| Model's charge gain at code 31 | 2.65 | 2.98 | 3.36 | at least 2.4, at most 3.6 | mV/fC | ff_hot, ff_hot_low, ss_cold, tt | model |
| Sequencer bench failures | 0 | 0 | 0 | at most 0 |  | tt | RTL and model |
| Sequencer bench checks | 42 | 42 | 42 | at least 20 |  | tt | RTL and model |
| Sequencer outputs unknown after reset | 0 | 0 | 0 | at most 0 |  | tt | RTL |
| Routing and antenna violations of the routed sequencer | 0 | 0 | 0 | at most 0 |  | tt | layout |
| Worst slack, slow corner, 5% derate | 0.128 | 0.128 | 0.128 | at least 0 | ns | tt | layout |
| Worst slack, fast corner, 5% derate | 0.094 | 0.094 | 0.094 | at least 0 | ns | tt | layout |
<!-- end of generated table -->

The VGA op-amp's own configuration, `signoff/vga_amp.toml` (kind analog, run by CI beside the channel's), signs off its layout: DRC clean in KLayout and Magic, LVS matching, 26723 um2, and an open-loop gain of at least 60 dB with OUT held at 0.15 V and at VDDA - 0.1 V while sourcing the feedback network's 66.5 uA peak: 68.5, 72.4, 63.0 and 63.8 dB at tt, ss_cold, ff_hot and ff_hot_low on the extraction.

Other figures: the charge gain is 0.506 mV/fC at the integrator (Cf 1.974 pF), the decay time constant 0.98 us, and the baseline 0.250 V at tt (the model bench's parameters in the run named above); the baseline is 0.237 to 0.263 V over the corners (pulse, `make datasheet_plots`), with a mismatch sigma of 8.4 to 8.6 mV at code 31 (linearity, 30 samples at ss_cold and ff_hot_low, the run named above; `make mismatch` in doc/verification.md, an older run with vga_amp alone extracted, gives 8.8 to 9.1 mV over 50 samples). The highest full-scale peak among those samples is 1.60 V at ss_cold, and OUT reaches 1.794 V at tt in overload (overload). The VBASE_VGA impedance stays within 38 ohm from 10 Hz to 20 MHz at tt, ss_cold and ff_hot, and reaches 49.5 ohm near 8 MHz at ff_hot_low (stability); the plan's budget was 40 ohm, and the gain error it feeds is met. The least loop phase margin is the VBASE_VGA buffer's at every corner, 61.0 deg at ss_cold; the VGA's loop under CLAMP, where the op-amp follows VBASE_VGA with C at gain code 0's (every Miller branch on), has 71.8 to 78.3 deg over the 32 codes and four corners (stability, the run named above). The integrator's input pair gives 0.55 of the 0.86 mV of output noise at tt (noise_spectrum, integrated over 10 kHz to 50 MHz, by the trapezoid rule on its density; the noise row's own integral gives 0.88 mV).

## Typical curves

Made by `make datasheet_plots`: one `signoff sim` of the benches showcase, pulse, linearity, wakeup, noise_spectrum, overload and sipm at the four corners with no mismatch samples, then `doc/plots.tcl`. Extracted (vga_amp, int_amp and int_fb extracted, vga_fb and bias schematic), as each title says. The curves below come from its run of 2026-12-23 on commit bdb93df's design (1 min 35 s on eight cores); of the PNGs, only the wake-up curve differs from the run on commit 43818c3 before it.

![OUT for 0.2 pC at five codes](channel_pulses.png)

OUT for 0.2 pC at codes 0, 8, 16, 24 and 31, 3 us after enable, tt (showcase).

![Charge gain and risetime against the gain code](gain_risetime.png)

Charge gain and 10 to 90% risetime for 0.2 pC at every code and corner (pulse). The saw-tooth in the risetime follows the compensation code: each step of the map switches in another Miller branch, which slows the loop, and the rising gain within a step speeds it up again.

![Residual from the least-squares line at code 31](inl.png)

Residuals of the amplitude from the least-squares line through 10 charges from 0.02 to 0.4 pC at code 31 (linearity). The largest is at 0.4 pC at ff_hot_low, where OUT peaks within about 0.2 V of the 1.71 V supply.

![Output noise density with each block's share](noise_spectrum.png)

Output noise density at code 31, tt, with the integrator's input pair, the rest of the integrator, the VGA and the bias block's share (noise_spectrum, .noise with each device's density).

![Wake-up from power-down](wakeup.png)

Wake-up from power-down at tt (wakeup, with the sequencer's RTL through d_cosim): EN and IREF rise at 0.1 us, the biases settle within about 0.8 us, the sequencer releases RST and CLAMP 2.233 us after EN and raises READY 0.2 us later, and 0.2 pC arrives at 3.1 us; a reference pulse at 9.1 us gives the steady-state amplitude. Under CLAMP the VGA's input leaves VINT for VBASE_VGA and its feedback goes onto OUT, so that the op-amp follows VBASE_VGA: OUT rises from 0 V with VBASE_VGA and peaks at 0.298, 0.305, 0.300 and 0.344 V at tt, ss_cold, ff_hot and ff_hot_low while CLAMP is high (wakeup, `signoff run` on commit bdb93df; the own row wakeup_out_clamped holds it to 0.5 V). OUT is valid from READY.

![Overload recovery](overload.png)

OUT for 1.2 pC and 4 pC at code 31 (3 and 10 times full scale), tt (overload).

![SiPM-like sources](sipm.png)

OUT for 0.2 pC at code 31 from sources with slower falls behind more capacitance, tt (sipm).

## Sequencer timing

The sequencer `rtl/ansvelo_seq.sv` runs on CLK at 40 MHz (25 ns). Times after EN depend on where EN falls between clock edges, by up to one period.

| Event | Clocks | Time | Run |
|---|---|---|---|
| EN rises: EN_A rises, the biases start | none | one gate delay | RTL (EN_A is EN) |
| State reset released through the two-flop synchroniser | 2 to 3 edges after EN | 50 to 75 ns | seq_bench (RTL) |
| RST and CLAMP fall together | 88 after the release | 2.225 to 2.25 us after EN; 2.233 us (RTL through d_cosim, wakeup, tt), 2.238 us (gate level, seq_gates, tt) | wakeup, seq_gates |
| READY rises | 8 after RST and CLAMP | 2.425 to 2.45 us after EN; 2.433 us (RTL, wakeup, tt), 2.438 us (gate level, seq_gates, tt) | wakeup, seq_gates |
| Biases settled within 1 mV of their value at the release | | 0.62 us (ss_cold) to 1.08 us (ff_hot) after EN; 0.80 us at tt (vga_amp, int_amp and int_fb extracted) | wakeup |
| First pulse read within 1% of steady state | | 3 us after EN (the wake-up row) | wakeup |
| GAIN changes while enabled: G moves, CLAMP rises, C goes to gain code 0's (every Miller branch on, for the VGA as a follower) | the next edge | | seq_bench (RTL) |
| CLAMP held after a gain change, READY low | 16 | 400 ns | seq_bench, gain_change (RTL) |
| CLAMP falls, C goes to the map's code for G | the same edge | | seq_bench, gain_change (RTL) |
| READY back after the clamp opens | 8 | 200 ns (600 ns after the change) | seq_bench, gain_change (RTL) |
| First pulse read within 1% of steady state after a gain change | | one clock after READY (own row gain_change_ready, code 0 to 31) | gain_change |
| EN falls: EN_A low, RST and CLAMP high, READY low | none, the clock may be stopped | one gate and one flip-flop reset delay | seq_bench (RTL) |
| An EN glitch shorter than a clock period, or a drop during the count | | restarts the whole sequence | seq_bench (RTL) |

READY is never high while RST or CLAMP is (checked at every clock edge of the seq_bench run). GAIN must meet the clock's setup and hold: the flow times it with a 1 to 5 ns input delay. The routed sequencer has no routing or antenna violation and a worst slack of 0.128 ns at the slow corner (ss, 100 C, 1.60 V) and 0.094 ns at the fast corner (ff, -40 C, 1.95 V), with a 5% derate (seq_flow, the run named above); the worst is the removal check of the synchroniser's output at the flip-flops' clear pins. The flow's `make lvs` fails as installed and is not run.

## Area

`make area` (layout/area.tcl): vga_amp, int_amp and int_fb are drawn, and vga_fb and bias are estimated from their netlists. A MIM capacitor counts as its units at the drawn pitch, each unit's side plus 2.65 um between plates. MOSFETs and resistors count as their channel and body areas times 8.72, the ratio that the drawn cells show once their MIM capacitors are taken out; that ratio carries diffusions, contacts, guard rings and wiring. The sequencer's area is the routed block's (seq_flow).

| Cell | MIM (um2) | MOSFET (um2) | Resistor (um2) | Area (um2) | How |
|---|---|---|---|---|---|
| vga_amp | 3189 | 1763 | 536 | 26810 | drawn (136.0 by 197.1 um) |
| int_amp | 2616 | 2222 | 433 | 21643 | drawn (288.9 by 74.9 um) |
| int_fb | 1188 | 13 | 76 | 2503 | drawn (62.4 by 40.1 um) |
| bias | 149405 | 1168 | 2155 | 178369 | estimated |
| vga_fb | 8555 | 13 | 2087 | 26858 | estimated |
| ansvelo_seq | | | | 6400 | routed block of 80 by 80 um, 1515 um2 of cells (seq_flow) |
| channel | | | | about 262600 | |

![The VGA op-amp as drawn](vga_amp_layout.png)

The VGA op-amp as drawn by `layout/vga_amp.tcl`: the input pair in ABBA with end dummies in the middle, the sinks, cascodes and top mirrors mirrored about its axis, the output devices below, and the Miller units as one row of equal MIM squares at the top.

![The integrator's op-amp as drawn](int_amp_layout.png)

The integrator's op-amp as drawn by `layout/int_amp.tcl`: the 800/1 lvt pair as four groups of 40 fingers in ABBA with end dummies in one guard ring in the middle row, the sinks mirrored about its axis below with their degeneration resistors outside them, the Miller capacitor and its nulling resistor beside the second stage on the right, the tail and the output pfet above.

![The integrator's feedback as drawn](int_fb_layout.png)

The integrator's feedback network as drawn by `layout/int_fb.tcl`: Cf as two MIM units joined plate to plate, the summing node IN on one short track between Cf and the triode row, the triode nfet's two 15.5 um segments in one guard ring with one gate line from VGATE, and the folded 50 kohm reset resistor beside Cf, the logic lines kept off IN.

All three pictures are drawn from the GDS by `make layout_picture`.

The bias block's figure is mostly the VBASE_VGA decoupling capacitor: 130 units of 30 by 30 um, about 234 pF and 138600 um2 at the drawn pitch (design review, finding 18). It keeps the impedance that the VGA's legs see within about 40 ohm up to 20 MHz. A VBASE_VGA buffer with more loop gain at 20 MHz would need less of it; that is left for a later revision. On a 64-channel chip, the channel as estimated here takes about 18 mm2, of which the VBASE_VGA decoupling capacitors take about 8.9 mm2. The MIM capacitors sit on metal3 and metal4 and may lie over devices, which this estimate does not count on.

## Response to a SiPM

A SiPM gives a current that falls in tens of nanoseconds behind tens to hundreds of picofarads. The sipm bench (extracted, tt) gives 0.2 pC at code 31 from a source with a 2 ns rise and an exponential fall of tau behind Csource. The ballistic deficit is the amplitude's shortfall against the same charge arriving at once. That reference is estimated from the first case, divided by the first-order deficit of a 5 ns fall on the 1 us decay (2.6%). The first-order deficit, (tau / tau_d)^(tau / (tau_d - tau)) with tau_d = 1 us, is given beside each case.

| Fall tau | Csource | Amplitude | Risetime 10 to 90% | Ballistic deficit | First-order deficit |
|---|---|---|---|---|---|
| 5 ns | 10 pF | 594.9 mV | 18.8 ns | 2.6% (reference) | 2.6% |
| 20 ns | 33 pF | 574.8 mV | 49.9 ns | 5.9% | 7.7% |
| 50 ns | 100 pF | 533.2 mV | 114.5 ns | 12.7% | 14.6% |
| 100 ns | 300 pF | 469.3 mV | 235.6 ns | 23.2% | 22.6% |

The deficit follows the first-order figure within about 2 points (sipm, `make datasheet_plots`, vga_amp, int_amp and int_fb extracted): the channel's own poles and the larger source capacitance, which lowers the integrator loop's feedback factor from 0.17 to 0.007, take a little of it back. The gain stays linear, so the deficit is a fixed factor for one source shape, and a calibration with the detector's own pulse removes it. The decay time constant trades pile-up against deficit: a longer decay would reduce the deficit and raise pile-up.

## Using the model

The model is `model/ansvelo_model.sv` with the detector `model/ansvelo_detector.sv`. It integrates the core's equations in real numbers on a fixed 0.25 ns step by the trapezoidal rule:

- the detector current charges Cf (the charge gain is 1/Cf), which the triode discharges with its decay time constant, or the reset path while RST is high;
- VINT follows through the integrator loop's two poles;
- the VGA takes VINT to its closed-loop gain at the code, with the bias block in place, through the settling of its compensated divider and the two poles of its loop at the code's compensation code;
- OUT stays within the rails that the VGA reaches, is held at its baseline while CLAMP is high and low while EN_A is low;
- the output noise is a seeded first-order sequence, sized from .noise at codes 0 and 31.

Its ports are EN_A, RST, CLAMP, G[4:0], C[2:0] (logic), I_IN (real, amperes, drawn out of the summing node) and OUT (real, volts), so it sits under the sequencer as the core does. Its parameters come from block simulations at one corner: `signoff sim signoff/ansvelo.toml model --corner CORNER` (`benches/model.tcl`) runs the core's AC, noise and DC analyses, writes `ansvelo_model.params` in its run folder, runs the model and the transistors for 0.2 pC at code 16, and prints the agreement. Pass the file to a simulation with `+ansvelo_params=PATH`; without it the model uses its built-in tt values. `+ansvelo_seed=N` seeds the noise and `+ansvelo_noise=0` turns it off. Icarus needs `-g2012` and the compensation map package:

```
iverilog -g2012 -o sim rtl/ansvelo_comp_map.sv model/ansvelo_detector.sv model/ansvelo_model.sv YOUR_BENCH.sv
vvp -n sim +ansvelo_params=build/signoff/ansvelo.sim.model/spec/model/tt/ansvelo_model.params
```

`benches/model_pulse.sv` is a one-pulse top (+code, +charge, +stop, +record), and `benches/seq_bench.sv` runs the sequencer around the model. Agreement with the transistors for 0.2 pC at code 16 (the model_agreement row, the run named above): 0.153% at tt, 0.205% at ss_cold, 0.097% at ff_hot and 0.035% at ff_hot_low, against the 2% limit. The model's code-31 gain follows the transistors' to within 0.3% at every corner (model 2.98, 3.36, 2.65 and 3.35 mV/fC against the gain bench's 2.97, 3.36, 2.65 and 3.36 mV/fC at tt, ss_cold, ff_hot and ff_hot_low), and the planted decay fault, which redraws int_fb with the triode a tenth as long, moves it to 2.28 mV/fC at ff_hot (model bench under the fault in the CI run of commit 43818c3; the gain bench gives 2.25 mV/fC there), below the 2.4 mV/fC floor. It models the integrator's swing and the triode's current past its linear range from a DC sweep, so overload recovery follows the transistors within 3% (doc/verification.md, "Sweeps with the model"). It does not model mismatch, the noise below about 1 MHz (the triode's thermal noise integrated on Cf makes the transistors' density rise there; the model's in-band rms is about 6% low), or supply and temperature changes inside a run.
