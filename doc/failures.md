# Design failures

Each failure met while designing the channel, with its cause and its fix. Figures are from the schematic at the corner named.

## bias

- **VBASE_VGA impedance peaked at 44 ohm.** The first cut of the buffer reached 44 ohm at 11 MHz and 42 ohm at 20 MHz with 186 pF of decoupling (bias_block, tt). The loop transconductance was about 23 mS against the 30 mS planned, because of the parasitics at the sink gate and the half of the signal that goes through the mirror. The tail went from 160 to 194 uA, the series resistor of the zero from 9.1 to 10.2 kohm and the decoupling from 186 to 234 pF: the peak is now 33 ohm with 59 to 61 deg of margin.
- **An lvt buffer pair could not hold 2 mV 3-sigma.** pfet_01v8_lvt's threshold mismatch coefficient is about twice pfet_01v8's, so the pair would have needed about 1000 um2 a device. The buffer's input sits at 0.25 V, where pfet_01v8 has headroom, so the pair is pfet_01v8 of 240/1. 30 mismatch draws at tt gave 1.97 mV 3-sigma.
- **A low-gain first stage left a systematic offset.** Driving the sink directly from a low-gain stage left about 5 mV of offset. The stage now has full gain at DC with a series RC zero, and the mirror load's Vgs matches the sink's at 200 uA.
- **The bench's bias currents rang.** At ss_cold the IB currents read 2.5% off and the settling time 2.2 us, because the bench's pfet diode loads had no junction capacitance and the trapezoidal integration rang on those nodes. Each IB node now carries 0.5 pF, which stands for the wiring and the op-amps' mirror gates.

## int_amp and int_fb

- **The first stage was starved and its loads noisy.** The first cut had a 400/0.5 lvt pair and nfet_01v8 loads of 100/2. The pair had 0.18 V across it, the first stage a gain of 8.5, and the loads made about 75% of 8.6 nV/rtHz (int_block, tt). VINT rests at 0.25 V, so the second-stage nfet's Vdsat fixes the loads' gate voltage near 0.72 V. The pair became 800/1 and the loads nfet_01v8_lvt of 72/4: 4.85 nV/rtHz, still above the 4 nV/rtHz budget, with the loads at half of it.
- **The charge gain rose with the charge.** 0.4 pC gave 0.93% more than twice 0.2 pC with a 0.8 kohm nulling resistor, even with an ideal feedback resistor. The 0.4 pC step takes about 35% of the second stage's current, so 1/gm2 nears the nulling resistor and the margin falls during the step. The resistor went to 1.7 kohm: +0.25% with the triode.
- **The triode nfet could not be one device in ngspice.** A 31 um gate fails with "could not find a valid modelname": nfet_01v8's bins stop at L = 20 um. It is drawn as two 15.5 um segments with one gate and one bulk, which act as one device of the summed length.
- **The block's .noise run aborted.** The noise source had no AC value, and then a `save` list left the noise vectors out. The source got an AC value and the run saves all.
- **Copies of the loop coupled through one VBASE_INT filter.** The pair's gate capacitance coupled the bench's copies and moved the margin by 0.6 deg; each copy got its own filter.

## vga_amp and vga_fb

- **The open-loop gain was only 63 to 67 dB.** The lvt pfet top mirror and its cascodes sat at the edge of saturation, and lvt devices have about three times the output conductance of regular ones (vga_block, tt). The mirror became regular pfets with 0.24 and 0.40 V across its two devices, the output pfet moved to a Vsg of 0.62 V and the folding sinks to L = 2: 96 to 104 dB.
- **A wide top mirror cost 20 deg.** At 240/2 the mirror gate carried about 8 pF, whose pole near 12 MHz left 59 deg and 10% overshoot. The mirror went back to 48/1 and the margin to 80 deg.
- **The output stage idled at 456 uA, not 250.** The short lvt output pfet, at 1.55 V of Vds, ran above its translinear diode at 0.46 V through DIBL. The output pfet went to L = 0.5 with a rescaled diode: 259 uA.
- **Every leg read 0.9% low.** The switches' on-resistance had been taken from a test in which two switches shared nodes (61 ohm against a true 144 ohm). The switch share of each leg is now 1.49%, and the gain error is at most 0.06%.
- **Power-down drew 3.9 uA at ff_hot.** lvt pfets leak about 0.4 uA/um at L = 0.35: the output pfet gave 1.3 uA and the floating class-AB pfet 2.2 uA, and L = 0.15 pfets in the inverters 44 nA each. A regular pfet switch now sits in the output pfet's source, an nfet switch in the floating pfet's drain, and every logic and pull-up pfet has L = 0.35: 0.5 nA.
- **Odd and even gain codes rose differently.** The 155 kohm leg carries about 83 fF at its floating end, a doublet near 13 ns whenever leg 0 is off. The leg keeps its 1.41 um width for matching, and the compensation map absorbs the difference.
- **The input pair sat in triode at ff_hot.** At ff, 85 C the lvt pair's |Vgs| falls to 0.57 V, so the tail sits at 0.82 V, while the lvt diode loads stay at 0.70 V as their Vov grows with the lower mobility: 0.12 V across the pair against a Vdsat of 0.126 V. The first stage's gain fell to about 4, the loop's crossover from 20.7 to 8.7 MHz and the channel's risetime rose to 37 ns against the 40 ns limit (pulse, ff_hot). The loads became degenerated lvt sinks with their common gate lifted 0.32 V above the first stage's output by a resistor fed from a current source and bypassed by 2 pF, and the second stage became an lvt device at the sinks' current a finger, so its gate matches them at every corner. The pair keeps 0.31 V at ff_hot, the crossover is 26 MHz and the channel's worst risetime 24.7 ns.
- **A replica-biased sink let the mirror's noise in.** A first try with replica-biased sinks multiplied the noise of its feed by five, and the IB diode's noise reached 31% of the amplifier's at tt. The sinks are biased within the loop.
- **The loop became overdamped.** With the smaller second stage the 1.7 kohm nulling zero fell below crossover and the margin rose to 89 to 101 deg with a risetime of 17 to 19 ns. The nulling resistor went to 0.39 kohm and the Miller capacitor to 2.2 pF.
- **Body effect offset the level shift.** The sinks' sources at 0.27 V add about 40 mV of threshold, which put the first stage's output 30 mV from its balance point and the offset at -0.6 mV (tt) and -1.2 mV (ff_hot). The shift resistor's drop was sized for the source resistor's drop plus the body effect: 0.03 mV.
- **The shift source's noise was multiplied.** Its current noise enters the load node through (1 + gds R) of the shift resistor: 4.8 uA into 65 kohm made it about six times the device's own. 19.8 uA into 16 kohm is near the optimum.
- **A long shift source ran short.** A 20/8 device gave 3.3 uA for 4.8 uA, and the offset was -2 to -5 mV. It is now two mirror units of the mirror's own length.
- **A noise filter on the mirror gates held up wake-up at ff_hot.** 40 kohm and 10 pF on int_amp's mirror gates had to be discharged by the 10 uA reference alone, so at ff_hot the tail started only after 1 us and VBASE_INT and VBASE_VGA were still moving when RST was released (wakeup, ff_hot: the biases had not settled by 2.3 us). Without the filter the channel's output noise at tt rises by 1% (0.884 to 0.893 mV) and the biases settle 1.33 us after EN at ff_hot, so the filter was removed.
- **The top of the swing lost its open-loop gain at ff_hot_low.** The vga_amp bench, with OUT held at VDDA - 0.1 V and sourcing the feedback network's 66.5 uA peak, gave 58.1 dB at ff_hot and 58.9 dB at ff_hot_low against 60 (schematic). The 100/0.35 series enable pfet dropped about 73 ohm in the output pfet's source. It became 300/0.35 (about 23 ohm), its class-AB twin 12 um to keep the 1/25 ratio, and the pair's larger gm raised the first stage's gain: 62.9 dB at ff_hot, 63.7 dB at ff_hot_low (schematic), 63.0 and 63.8 dB extracted.
- **A wider output pfet did not restore the top gain.** At 120 to 160 um, DIBL raised its idle and the class-AB minimum current, so it still sat in triode, and node A rose at the bottom of the swing until the top cascode left saturation: the bottom gain fell to 58.6 dB. The output pfet stays 80/0.5.
- **Lowering the class-AB minimum current cost gain.** A 3 um floating nfet with a 39 um floating pfet cut the output nfet's minimum from 190 to 79 uA, but the floating pfet then stayed on at the top and tied A to B, whose cascode was at the edge of saturation: 49 dB. Reverted.
- **The offset-sized pair pulled the FB pole below crossover.** 480/0.75 lvt devices put their gate on FB, and without compensation of the divider the margin at code 0 fell to 48 deg (hand loop, tt), as the design review predicted. The divider is now compensated: a lead capacitor across Rf and a capacitor across each leg, every branch at R C = 40 ns, switched with its leg. The margin is 75 to 86 deg at every code, hold level and corner (stability, schematic).
- **FB's own capacitance was underestimated.** Taking the tail as carrying the pair's gate charge left about 0.12 pF on FB, and the closed-loop response had a 3.7% hump near 3 MHz at code 0. The real figure is 0.45 pF, which the fixed leg's 6 units absorb.
- **The offset budget is still missed.** The VGA's offset is 1.0 mV sigma (vga_amp, tt, 30 samples, schematic), 3.0 mV 3-sigma against 2.44 mV: the pair gives 0.73 mV, the top mirror 0.59 mV, the folding sinks 0.23 mV. A 144/1.5 mirror would give about 0.86 mV but cost about 7 deg of margin. It stands in `signoff/pending` as a budget; the nonlinearity with mismatch is met.

## vga_amp layout

- **Same-net stubs closer than the metal2 spacing.** A pfet's body bar sat next to its first source strip, each stub with its own via2. The gap is filled and one via2 drawn.
- **The fixed MIM within 1.34 um of a metal3 track.** The capacitor's box ended at its plate; it now keeps 1.4 um of clearance.
- **Metal1 spacing on short multi-finger devices.** Below L = 0.35 the generator alternates gate pads above and below, and the joining rail sat too close to the strips' vias. The rail moved out and the gate via sits on it.
- **An earlier run's cell was read back into a new run.** The script now clears build/mag first.
- **Folded resistors extracted off their length.** The generator's folded res_high_po extracted 1 to 8% off its nominal length, so LVS would not match; the long resistors lie straight in rows.

## Benches

- **The extracted op-amp made CI too slow.** Magic extracts each finger as its own device, so the drawn vga_amp has 223 MOSFETs against about 60 in its schematic, and a linearity run took about 400 s against 120 s (pulse about 1300 s). Each pulse had simulated the whole 2.2 us wake-up before it. pulse, gain and linearity now start from the settled channel's operating point with RST and CLAMP released, and simulate 0.55 us a pulse; the wake-up stays with the wakeup bench. The code-31 gain at tt moved from 3.0025 to 3.0024 mV/fC on the same netlist.
- **Hand runs drew a different mismatch.** A deck run by hand without signoff's ngspice start-up file gives another draw for the same seed (0.2631 V against 0.2323 V of baseline, seed 1 at tt). Repeat a sample with SPICE_USERINIT_DIR pointing at the run's spice/ folder.
- **The overload record ended before the output recovered.** 4 pC (10 times full scale) at code 31 kept OUT near the rail for 5.7 us, and a 12 us transient ended before OUT was back within 12 mV of the baseline (overload, tt). The bench runs 20 us.
- **The pulse measurement could not read a slow source.** A source that falls in 100 ns behind 300 pF peaks about 0.26 us after it starts, past the 150 ns window of the pulse measurement, whose decay fit then failed (sipm, tt). The SiPM bench reads its peak anywhere in the record (measure::peak).

## Sequencer bench

- **An edge counted one clock off.** The task that waited on the clock edge could read the edge counter before it was incremented, so the gain-change checks were one clock off. The bench reads the counter 1 ns after the edge.
- **A wake-up judged the previous one's events.** The wake-up checks could run in the instant that EN rose, before the monitors had cleared the previous wake-up. They wait 1 ns first.
- **Icarus and strings.** A `?:` between string literals does not compile in Icarus 13 ("bool and string of ternary"), and the same `?:` in a function returning `string` returns an empty string. A small function with if and return replaced it.

## Model

- **The fit's s-squared terms had the wrong sign.** In Tcl, `-$w ** 2` reads as (-w) squared, so the fits gave negative loop coefficients. The term is written `-$w * $w`.
- **A plain two-pole VGA read 1 to 2.5% high at code 16.** The compensated divider, with Rf 4% above its capacitor ratio, reaches its resistive gain through a settling step of about 30 to 40 ns inside the pulse's rise. The model fits that step as a fast gain and a settling time constant.
- **A negative second pole at ff_hot.** Codes 0 and 1 show one pole in the band, and their fit gave a negative second-order term, which stopped the bench. The two denominator coefficients are stored, and the second is held at zero when it comes out negative.
- **A fitted pole near 50 ps made an explicit step unstable.** RK4 at 0.25 ns could not follow it. The model integrates by the trapezoidal rule, which is stable for any pole.
- **Rails taken through the integrator clipped the faulted model.** A DC sweep of the detector current through the integrator capped the top rail at 0.67 V under the decay fault, and the model's code-31 pulse read 2.03 in place of 2.24 mV/fC. The rails come from the VGA and bias block alone, with VINT driven directly, in a sweep of a few points.
- **The model recovered from overload 35 to 63% early.** Its triode was a linear 500 kohm, but the feedback nfets saturate above about 0.6 V across Cf: a large charge drains at a constant 0.63 uA, and VINT stops at VDDA with the rest of the charge on the summing node (overload, tt, transistors against the model). The model bench now sweeps the triode's current and VINT's swing in DC, and the model drains Cf with that current and puts the charge past the swing onto the source's 10 pF: 6.48 against 6.35 us of recovery for 1.2 pC.
- **The model's noise is white below 1 MHz.** The transistors' density at 20 kHz comes mostly from the triode's thermal noise integrated on Cf below 160 kHz; the model's first-order sequence has no such rise, so its in-band rms is about 6% low (sweeps, tt). Recorded, not fixed: the noise row is the transistors'.
- **A keyword as a name.** A variable named `table` stopped the model's compile in one bench run; it was renamed.

## Sequencer in the transistor runs

- **The EN input was unconstrained in the first flow.** OpenSTA reported EN without an input delay, EN_A without an output delay and one unconstrained endpoint. EN and EN_A are referenced to the clock at 0 ns, EN's paths are bounded at 5 ns with the clock latency ignored, and only EN's hold and removal checks are dropped, as it is asynchronous.
- **A lenient JSON reader.** Tcl's stock JSON package read a garbled count "3a" as 3 and ignored text after the object. seq_flow reads the route's flat JSON with a strict reader of its own.
- **The gate-level run did not end.** With a print step of 0.1 ns ngspice capped its step there, and seq_gates ran past 12 minutes. The print step is 1 ns with an explicit cap.
- **The gate-level count skipped.** With 1 ns steps ngspice strode through the kit's flip-flops in 0.3 ns steps and some missed a carry: the count ran 3 to 6, or 23 to 28, and RST never fell within 2.8 us (seq_gates, tt). With the step capped at 0.25 ns and Gear integration the count ran right on the sequencer alone.
- **The cap was not enough in the whole channel.** In the power bench four flip-flops of the count missed one edge at 0.53 us (15 to 31), and RST fell 1.856 us after EN in place of 2.23 us (power, tt, gate level). With the truncation-error tolerance trtol at 1 in place of 7 the count runs right, with or without the cap: RST falls 2.231 us after EN. trtol 2 and 3 count right too at tt; the power bench runs with trtol 3 and no cap, prints that time, rst_release_us, and the row power_sequencer_count holds it to 2.2 to 2.26 us.
- **CI took 34 minutes.** The gate-level power run took 821 s and started 738 s into the rows, since signoff starts runs in the order of the locked rows, so it finished last. It now reads 8 clock periods from 2.6 us in place of 16 from 2.9 us, and runs at trtol 3: about 600 s.
- **The converter dropped assigns.** flow/gates_spice.tcl lost one end of each assign when it joined nets; its tests caught it.
- **d_cosim nodes named alike.** ngspice's node names ignore case, so the cosimulation's output dG4 was the input bridge's dg4, and the operating point failed on a singular matrix. The digital nodes are named d_ for inputs and q_ for outputs.

## Finger-merged extractions and the drawn integrator

- **The layout fault's build failed.** Once `make layout` ran signoff's extract, which matches the layout against the schematic before it writes the netlist, the planted input_pair_swap stopped in its build, which is no catch. Its build now stops at the GDS (`make build/gds/vga_amp.gds`) and LVS judges it.
- **A stale list of drawn cells.** build/extract.toml depended on the Makefile alone, so a new layout script stopped `make layout` with "int_amp is not in library.cells" until the file was deleted by hand. It now depends on the layout scripts too.
- **The kit's generators clamp sizes without a word.** res_high_po comes in five widths (0.35 to 5.73 um) and cap_mim_m3_1 stops at 30 um a side, so int_amp's degeneration resistors (8.55 and 7.98 um wide) and its Miller and shift capacitors (33.2 and 31.6 um) and int_fb's Cf (31.47 um, drawn as 30 um, 1.82 pF) would have been drawn at other sizes than the schematic's. Raising the generator's limit drew them clean in both DRC decks, but the kit's rule list gives the MIM a largest area (capm.12) with no value, so every MIM of more than 30 um a side is now two units (MF=2): int_amp's two capacitors and Cf, joined plate to plate in metal4. draw::mim stops with an error at a side beyond the generator's limit rather than have it clamped. A resistor width with no generator of its own is drawn by the next narrower one with its width limit raised, which Magic extracts as the generic res_high_po of the schematic's width.
- **Magic counts metal4 over metal3 under a MIM.** The kit's Magic rules keep the MIM on a plane out of order (its extraction section says so), so metal4 over a capacitor couples to the metal3 bottom plate at 84 aF/um2 beside the MIM's own 2 fF/um2: 89 fF across Cf, 4.5% of it. With the drawn integrator the gain error at tt went from 2.37 to 6.48% (pulse, tt, merged extraction of vga_amp, int_amp and int_fb), every code about 4.1% lower. The MIM's top plate sits between the two metals at metal4's potential, so the coupling is likely not in silicon; the same defect on another kit's MIM was taken as an extraction fault there ("Corrects the MiM cap layers for parasitic extraction", IHP Open PDK). Cf's units were trimmed to 21.72 um (1.91 pF of MIM), so that the extracted feedback capacitance is 1.979 pF at tt as the schematic's was (int_fb bench, tt, merged extraction), and the gain error is 2.43% again. Without that coupling the gain would read 4.5% higher, a gain error of about +2 to +3.7% over the codes, still within 5%.
- **The noise row found its input pair by name.** benches/noise.tcl took xm11 and xm12, which the extraction renames (x1 and x3 once merged). The pair is now the MOSFETs of int_amp whose gates are on INP and INN in the run's netlist, and noise_spectrum.tcl's pair group likewise. int_block's noise split still reads device names and fails on the extracted int_amp; no row reads it, and the crossings run int_amp as its schematic.
- **No noise data under a save list.** int_amp's bench first printed nothing from `.noise`: a `save` list before it shut the noise vectors out. It saves all before the noise run.
- **Metal3 least area on VGATE.** With the triode's two gate bars joined, VGATE's track had one pin and was shorter than metal3's 0.24 um2 (KLayout m3.6, Magic met3.6). Tracks of one pin now grow to 0.75 um.
- **The folded reset resistor extracted long.** Segments of an odd count of 5 nm got a jog that Magic counts as length at each bend: 105.7 um for 105. The segments stay on a 10 nm grid and the bend excess is measured in a probe cell: 105.03 um. The kit's folded resistor also leaves its end contacts at local interconnect; the script adds the contact and metal1 at each end.
- **ngspice lost the levels between operating points.** The VGA block bench's correction of its input kept the target and input in vectors, which each `op` leaves behind in its old plot ("RHS invalid"). They travel as variables.
- **Underscores in a plot title.** gnuplot's enhanced text set "vga_amp" with a subscript; the title is noenhanced.

## OUT under CLAMP at wake-up

- **OUT rose to within 0.08 V of VDDA under CLAMP.** 0.3 to 0.4 us after EN, OUT reached 1.64 to 1.81 V (wakeup, four corners, the review's reading of the waveform). Two causes: VINT overshoots to 1.25 V while RST holds the integrator and its biases start, and the VGA followed it at gain 6 through a clamp nfet of about 0.5 kohm; and the class-AB floating nfet joined A and B at about 0.7 V before the first stage was biased, so both output devices conducted (OUT 0.6 to 0.7 V, 3.1 mA from VDDA at tt). Fix: under CLAMP the VGA's INP leaves VINT for VBASE_VGA and FB goes onto OUT, so the op-amp follows VBASE_VGA; the clamp nfet is 8/0.15; 1 pF on VBN_AB makes the class-AB bias wait for the sinks' bias. OUT now peaks at 0.28 to 0.35 V under CLAMP (wakeup, four corners, vga_amp extracted, the rest schematic), and the own row wakeup_out_clamped holds it to 0.5 V.
- **The input switch alone left a 1.04 V peak.** The compensated divider kept a charge from the start-up, and the loop held FB at INP while the divider's 40 ns relaxed. FB is shorted to OUT under CLAMP.
- **A wider clamp alone did not work.** At 32/0.15, OUT still peaked at 0.49 V, as the start-up current lifted VBASE_VGA itself by 0.09 V. The start-up order in vga_amp, not the clamp's size, was the fix.

## The VGA's loop under CLAMP

- **The follower under CLAMP had 37.8 deg.** Under CLAMP vga_fb takes the op-amp's INP to VBASE_VGA and FB onto OUT, so the VGA is a follower with a feedback factor of about 1, while the sequencer kept C at the map's code for the gain, set for a feedback factor of 1/6.2 at code 31. The stability bench had held CLAMP low in every loop, so the state was never measured. With the loop broken at vga_amp's output under CLAMP, codes 23 to 31 (C = 0) had 45.7 deg at tt and 37.8 deg at ss_cold (least at code 28) against 50 (stability, vga_amp, int_amp and int_fb extracted, signoff sim at those corners, commit e97b339). Fix, the first attempt: while CLAMP is high the sequencer sets C to the map's code for gain code 0 (7, every Miller branch on), and on the edge where CLAMP falls it sets the code for G. The loop under CLAMP then has 75.6, 71.8, 78.3 and 74.4 deg at tt, ss_cold, ff_hot and ff_hot_low (stability, signoff sim at each corner). The row's least margin is the VBASE_VGA buffer's again, 61.0 deg at ss_cold. At ss, 1.71 V, 85 C with low passives the loop under CLAMP has 70.8 deg, and 71.1 to 72.7 deg over 10 fixed-seed mismatch samples at ss_cold (the verification record). The stability bench now breaks the VGA's loop under CLAMP at every code, with the code that the sequencer sets then.
- **C now moves when the clamp opens.** The 8 clocks before READY must cover the VGA's settling from the follower's compensation to the gain's. A new bench, gain_change, reads a pulse one clock after READY returns from a change of code 0 to 31. It is within 0.017 to 0.041% of the steady state at the four corners (own row gain_change_ready, at most 1%). OUT settles within about 50 ns of the clamp's release to 1 mV.
