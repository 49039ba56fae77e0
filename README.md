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
| vga_fb | `design/vga_fb.sch` | Rf, fixed leg, five switched legs, a compensated divider (a lead MIM capacitor across Rf and one across each leg, every branch at R C = 40 ns), output clamp, and the input switch that under CLAMP takes the op-amp's INP from VINT to VBASE_VGA with FB on OUT, so that the op-amp follows VBASE_VGA |
| integrator, vga, ansvelo_core | `design/*.spice` | the levels above, with the estimated wire loads that run between cells |
| layouts of vga_amp, int_amp, int_fb | `layout/vga_amp.tcl`, `layout/int_amp.tcl`, `layout/int_fb.tcl`, `layout/draw.tcl` | Magic scripts: the kit's generated devices placed in rows and wired from their own terminals, sizes read from the netlist |
| finger merge | `layout/merge.tcl` | joins the fingers of signoff's per-finger extraction into one line a device (w, ad, as, pd, ps summed, nf the count), the netlist that every row simulates |
| ansvelo_channel | `design/ansvelo_channel.spice` | the core and the sequencer's gate-level netlist (`make gates`), with the control lines' wire loads |
| ansvelo_seq | `rtl/ansvelo_seq.sv` | sequencer: asynchronous power-down on EN low, two-flop synchroniser, 88 clocks of RST and CLAMP, READY 8 clocks later, 16 clocks of CLAMP on a gain change; C at gain code 0's (every Miller branch on) while CLAMP is high, where the VGA is a follower |
| sequencer flow | `flow/` | the stock OpenROAD flow on sky130hd at 40 MHz, slow and fast corners with a 5% derate; `flow/gates_spice.tcl` turns its synthesis into SPICE |
| ansvelo_model | `model/ansvelo_model.sv`, `model/ansvelo_detector.sv` | real-number model of the core: charge gain and decay, integrator poles, the VGA's gain, divider settling and poles at each code, baseline, rails, seeded noise |

The gain-to-compensation map is `design/comp_map.tsv`; `design/comp_map.tcl` writes both `design/comp_map.spice` and the sequencer's package `rtl/ansvelo_comp_map.sv` from it, so the benches and the logic hold one map. The ports of every cell are in the subcircuit lines of the netlists that `make` writes to `build/sch/`.

The datasheet is [doc/datasheet.md](doc/datasheet.md): pins, operating conditions, electrical characteristics over the four corners and mismatch, typical curves, the sequencer's timing, area, the response to SiPM-like sources and how to use the model.

## Results

The figures below come from one `signoff run signoff/ansvelo.toml` (SIGNOFF PASS, the clean-clone CI run of commit bdb93df) at the four corners of the locked limits: tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -20 C, low res and cap), ff_hot (ff, 1.89 V, 85 C, high res and cap) and ff_hot_low (ff, 1.71 V, 85 C, low res and cap). In every row the VGA op-amp (vga_amp) and the integrator's op-amp and feedback network (int_amp, int_fb) are their **extracted layouts** (Magic, capacitance only, finger-merged), and the VGA's feedback network (vga_fb) and the bias block are their **schematics** with the estimated wire loads of the levels; signoff labels such mixed rows "schematic". The mismatch row has 30 fixed-seed samples at ss_cold and ff_hot_low.

| Row | Limit | tt | ss_cold | ff_hot | ff_hot_low | Bench |
|---|---|---|---|---|---|---|
| Gain error over all 32 codes, 0.2 pC | at most 5% (tt) | 2.37% | | | | pulse |
| Charge gain, code 31 | 2.4 to 3.6 mV/fC | 2.97 | 3.36 | 2.65 | 3.36 | gain |
| Output noise, code 31, 10 kHz to 50 MHz | at most 2.0 mV | 0.88 | 0.89 | 0.92 | 1.17 | noise |
| Risetime 10 to 90%, 0.2 pC, worst code | at most 40 ns | 20.8 | 18.3 | 24.3 | 20.9 | pulse |
| Overshoot, worst code | at most 5% | 0 | 0 | 0 | 0 | pulse |
| Nonlinearity, 0.02 to 0.4 pC, code 31 | at most 0.5% FS | 0.021% | 0.029% | 0.015% | 0.100% | linearity |
| Nonlinearity with mismatch, worst of 30 | at most 0.5% FS | | 0.037% | | 0.145% | linearity |
| Wake-up error, 0.2 pC 3 us after enable, sequencer RTL | at most 1% | 0.023% | 0.017% | 0.042% | 0.028% | wakeup |
| OUT's highest value while CLAMP is high at wake-up (own row) | at most 0.5 V | 0.298 V | 0.305 V | 0.300 V | 0.344 V | wakeup |
| Error one clock after READY returns from a change of code 0 to 31, sequencer RTL (own row) | at most 1% | 0.028% | 0.017% | 0.041% | 0.029% | gain_change |
| Power-down current, reference off | at most 2 uA (ff_hot) | | | 0.35 uA | | pdcurrent |
| Active power, enabled and idle, clock running, sequencer gate level | at most 6.0 mW (tt) | 3.47 mW | | | | power |
| Least loop phase margin | at least 50 deg | 61.7 | 61.0 | 63.1 | 65.1 | stability |
| Risetime ratio over codes (stretch) | at most 1.3 | 1.21 | 1.19 | 1.23 | 1.19 | pulse |
| Model against transistors, 0.2 pC at code 16 | at most 2% | 0.153% | 0.205% | 0.097% | 0.035% | model |
| Model's charge gain at code 31 (own row) | 2.4 to 3.6 mV/fC | 2.98 | 3.36 | 2.65 | 3.35 | model |
| Sequencer bench: failures, checks | 0, at least 20 | 0 of 42 | | | | seq_bench (RTL, no corner) |
| Sequencer outputs unknown after reset | 0 | 0 | | | | seq_reset (Icarus, no corner) |
| Routed sequencer: violations; slack slow, fast (5% derate) | 0; at least 0 ns | 0; 0.128 ns, 0.094 ns | | | | seq_flow (no corner) |

The least phase margin is the VBASE_VGA buffer's in every corner. The drawn integrator's loop has 72.0 to 74.4 deg (69.0 to 71.9 deg in reset), the VGA's at least 72.3 deg over all 32 codes with OUT at rest or held (ff_hot_low), and the VGA's under CLAMP, where the op-amp follows VBASE_VGA and the sequencer sets C to gain code 0's (every Miller branch on), at least 71.8 deg (ss_cold). VBASE_VGA stays within 38 ohm from 10 Hz to 20 MHz at tt, ss_cold and ff_hot, but reaches 49.5 ohm near 8 MHz at ff_hot_low against the plan's 40 ohm; the gain error that it feeds is met, and the figure stands in `signoff/pending` as a budget. In the mismatch samples the output baseline at code 31 has a mean of 0.237 V and a sigma of 8.4 mV (ss_cold) and 8.6 mV (ff_hot_low), 0.211 to 0.253 V, about 26 mV 3-sigma against the plan's 20 mV, also a budget in `signoff/pending`; the highest full-scale peak is 1.600 V (ss_cold), and the nonlinearity stays within 0.15%. The active power is taken with the sequencer's gate-level netlist running on its 40 MHz clock from VDDD. The wake-up row runs the sequencer's RTL through ngspice's d_cosim: RST and CLAMP are released 2.233 us and READY rises 2.433 us after EN at tt, and the biases have settled 0.80 us after EN. Under CLAMP the VGA's input switch takes the op-amp's INP from VINT to VBASE_VGA and puts FB on OUT, so OUT follows VBASE_VGA from 0 V while the biases start (design review, finding 26).

Magic's kit rules count metal4 over metal3 under a MIM capacitor as coupling between its plates, 84 aF/um2 beside the MIM's 2 fF/um2; the MIM's top plate lies between the two metals at metal4's potential, so that coupling is likely not in silicon. On Cf it is 89 fF, and the extracted channel read 4.1% low at every code (gain error 6.48% at tt). Cf is drawn as 1.91 pF of MIM so that the extracted feedback capacitance is the 2.0 pF that the schematic had: without the coupling, the gain would read about 4.5% higher, a gain error of +2 to +3.7% over the codes, still within 5% (`doc/failures.md`).

Each drawn cell has its own configuration of kind analog, and each ends in SIGNOFF PASS: DRC clean in KLayout and Magic, LVS matching, the finger-merged extraction checked by signoff's pex, the area against the plan, and one row on that cell alone at the four corners on its merged extraction.

| Cell | Layout | Area (plan) | Row on the merged extraction | tt | ss_cold | ff_hot | ff_hot_low |
|---|---|---|---|---|---|---|---|
| vga_amp | `layout/vga_amp.tcl` | 26810 um2 (30000) | open-loop gain, OUT at 0.15 V and VDDA - 0.08 V with 67.6 uA, at least 60 dB | 65.2 | 69.3 | 60.35 | 61.1 |
| int_amp | `layout/int_amp.tcl` | 21643 um2 (30000) | input noise density at 1 MHz, at most 6 nV/rtHz | 3.27 | 2.78 | 4.14 | 4.12 |
| int_fb | `layout/int_fb.tcl` | 2503 um2 (3000) | decay time constant, 0.82 to 1.23 us | 0.985 | 0.925 | 1.108 | 1.013 |

vga_amp's planted fault, the input pair's drains swapped in the layout script, fails LVS. Its row has 0.35 dB to spare at ff_hot, where the top of the swing is held 0.08 V below VDDA as the row says (design review, finding 23). The drawn cells are simulated as finger-merged extractions (`layout/merge.tcl`): vga_amp's 223 fingers become 62 MOSFETs and int_amp's 401 become 17. Every row at tt agrees with the per-finger extraction within 0.13%, but two tiny figures, and the pulse bench runs 5.8 times faster (`make fingers`, in `doc/verification.md`). Each MIM of more than 30 um a side is drawn as units, since the kit's generator stops there.

![vga_amp as drawn](doc/vga_amp_layout.png)
![int_amp as drawn](doc/int_amp_layout.png)
![int_fb as drawn](doc/int_fb_layout.png)

The pictures are made from the GDS by `make layout_picture`; the datasheet describes each.

The crossings of process, supply, temperature and passives that the CI corners leave out, and a 50-sample mismatch run, are recorded in `doc/verification.md` (`make crossings`, `make mismatch`); the crossings were rerun with vga_amp extracted and the other cells as schematics, the mismatch run predates the drawn integrator.

The model's rows take its parameters from block simulations at each corner (`benches/model.tcl`: AC at all 32 codes, the integrator in reset, .noise at codes 0 and 31, DC sweeps of the rails, the triode's current and the integrator's swing), run it in Icarus, and compare it with the transistors for 0.2 pC at code 16. The model's records too long for CI (gain and nonlinearity at all 32 codes, noise spectrum, pile-up, overload) are `make sweeps`, in `doc/verification.md`. The sequencer's three benches run once, with no corner: seq_bench (41 checks around the sequencer and the model, the EN glitch and the EN drop in the count among them), seq_reset (Icarus, every input unknown, then EN low) and seq_flow (the stock OpenROAD flow on sky130hd at 40 MHz, slow and fast corners with a 5% derate).

![OUT for 0.2 pC at codes 0 to 31](doc/channel_pulses.png)

The plot is from the datasheet's run (`make datasheet_plots`, showcase bench, tt); its title names the cells that were extracted.

## Commands

On a fresh machine with the SKY130 kit under `PDK_ROOT`:

```
make               # netlists of the leaf cells, the compensation map and the sequencer's RTL for d_cosim
make gates         # the sequencer's gate-level netlist from the OpenROAD flow's synthesis, as SPICE
make layout        # every drawn cell (layout/CELL.tcl): build/mag/CELL/, build/gds/CELL.gds, its per-finger
                   # extraction build/extracted/CELL.spice and the finger-merged build/merged/CELL.spice
make test          # tests of the benches' measurement code, the parsers and the verification reports
make channel       # the channel at typical with the drawn cells: 0.2 pC at codes 0, 8, 16, 24 and 31, build/channel.png
make layout_picture  # doc/CELL_layout.png of every drawn cell from its GDS
make datasheet_plots # the datasheet's curves in doc/ from one signoff sim at the four corners (about 20 min on 3 cores)
make area          # the channel's area: the drawn cells as drawn, the others estimated
make fingers       # every row at tt on the per-finger and on the merged extraction, with each bench's time
make sweeps        # the model's records too long for CI (doc/verification.md)
make crossings     # each block's shortest bench and pulse at the five crossings outside CI (about 20 min on 3 cores)
make mismatch      # 50 mismatch samples of linearity (ss_cold, ff_hot_low) and gain (tt): mean, sigma, worst
```

`.ci/run` builds everything (the netlists, the compensation map, the sequencer's RTL for d_cosim and its gate-level netlist), draws the layout, runs the tests and then `signoff run` on every configuration in `signoff/`: `signoff/ansvelo.toml` (every locked row at the four corners and the own rows, the channel with vga_amp, int_amp and int_fb as their finger-merged extractions, the model and the sequencer's benches, and four planted faults: comp_code_complement on stability, decay_length_tenth on the code-31 gain, the same patch as decay_length_tenth_model on the model's code-31 gain, and sequencer_count, the count cut to 8 clocks, on seq_bench), `signoff/vga_amp.toml` (DRC, LVS, extraction, the open-loop gain row, the area and the planted fault input_pair_swap), and `signoff/int_amp.toml` and `signoff/int_fb.toml` (DRC, LVS, extraction, one row and the area each).

On a fresh clone of commit bdb93df with an empty HOME and a copy of the shared folder beside it, so that the lock is compared, `.ci/run` took 12 min 22 s on 8 cores and exited 0: SIGNOFF PASS for ansvelo (the 22 spec rows took 440 s, the four planted faults 246 s) and for int_amp, int_fb and vga_amp, 456 tests passed. Runs on commits 43818c3 and 8c1cc1a, one row fewer, took 21 min 6 s and 22 min 14 s on machines of the same kind. With every drawn cell simulated as its finger-merged extraction the time is within the plan's 30 minutes; the last runs before it, with vga_amp extracted one MOSFET a finger, took 28 min 35 s to 30 min 25 s.

## Tools

The project needs `signoff`, the sign-off command installed on this machine, with xschem, ngspice (with its XSPICE d_cosim and the Icarus shim ivlng), Magic, Netgen, KLayout, Icarus Verilog 13 (`iverilog -g2012`), the OpenROAD flow scripts in `FLOW_HOME` (platform sky130hd, with Yosys's slang front end) and the SKY130 kit under `PDK_ROOT`. `.ci/run`, `make channel`, `make layout_picture` and `make datasheet_plots` install gnuplot for the plots. Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. `SIGNOFF OPEN` means that everything still failing stands in `signoff/pending`, which lists every row that is not met yet with its best figure, and every part of the specification that is not built yet.

The OpenROAD flow's own `make lvs` fails as installed, so the sequencer's layout is not checked against its netlist; seq_flow judges its routing and antenna violations and its slack at the slow and fast corners.
