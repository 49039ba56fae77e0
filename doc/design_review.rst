Design review
=============

The plan of the channel was reviewed before design work by readers who had no part in it and
had only the specification and the plan. They worked concrete cases by hand, and in one case
(12) with single kit devices simulated, and reported only faults that they could show. A
later case from a second reading of the plan, that triode nfets in series do not reduce the
nonlinearity, is the same fault as finding 9 and is covered there. The table keeps each
finding, what the plan now does about it and the run that covers it. Rows whose run is not
built yet say so; they are on the pending list of the sign-off.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - 0.4 pC at code 31, 1.71 V and low MIM put OUT near 1.6 V, while vga_amp held its gain
       only to 1.51 V, so the top point compressed past the 0.5% limit. No CI corner paired
       the least supply with low passives.
     - high
     - vga_amp keeps 60 dB to VDDA - 0.08 V at 1.71 V with the peak feedback current, the
       baseline budget is 20 mV 3-sigma, and ss_cold carries low passives.
     - linearity at ss_cold and nonlinearity_mismatch there; the crossing at ff, 1.71 V,
       85 C with low passives (not run yet)
   * - 2
     - A flipped voltage follower for VBASE_VGA sits one Vgs below VBASE_INT, and that Vgs
       moves about 80 mV over corners; times G - 1 it moves the output baseline by 0.4 V.
     - high
     - VBASE_VGA is a unity-gain buffer of the VBASE_INT node with a sink stage and MIM
       decoupling; the baseline budget uses G for the amplifiers' offsets and G - 1 for the
       buffer's.
     - pulse and gain print the baseline at every code; nonlinearity_mismatch
   * - 3
     - Two loops of 55 and 60 deg behind the detector's 5 ns tail overshoot about 13%, and
       the overshoot inflates the peak and the gain error.
     - high
     - Both loops aim at 70 deg at the worst code and corner; the ratio uplift for the
       ballistic deficit is set after the loops.
     - pulse (overshoot and risetime at every code), stability
   * - 4
     - With RST high the reset nfet shorts Cf, the feedback factor goes to 1 while int_amp
       drives 13.5 pF, and the loop has 13 to 27 deg of margin: it rings through the reset.
     - high
     - The reset nfet is in series with about 50 kohm of res_high_po, so the feedback factor
       at crossover stays near 0.13.
     - stability with the integrator in reset; wakeup
   * - 5
     - Compensation switches on the first-stage side only left an off branch hanging from OUT
       to AC ground: 7.3 pF of output load and 48 deg at code 31.
     - medium
     - An off branch loads neither side: its OUT plate is unswitched and its middle floats,
       or it is switched on both sides (finding 12 governs the OUT side).
     - stability at every code with the off branches in place
   * - 6
     - The count that releases RST and CLAMP never checks the bias, so a late IREF or slow
       biases at ss_cold release reset on unbiased amplifiers.
     - medium
     - IREF must be present when EN rises, and the wake-up bench turns IREF on with EN and
       prints the time at which the biases settle, which must leave 30% of the count.
     - wakeup (bias_settle_us)
   * - 7
     - A 10 ns low glitch on EN powers the analog down, but the synchroniser never samples it
       and READY stays high over a collapsed channel.
     - medium
     - EN low resets the synchroniser and the state register asynchronously.
     - seq_bench (RTL, Icarus): a 10 ns EN glitch after READY and a 30 ns EN drop 40 clocks
       into the count each restart the whole sequence, and power-down with the clock stopped
       holds RST and CLAMP high and READY low; 41 checks, no failure
   * - 8
     - The nonlinearity terms were summed as 0.3% where they add to 0.4%, and they are
       systematic, so they add linearly. A VGATE string that tracks VDDA and not the threshold
       leaves the triode's Vov low at ff_hot.
     - low
     - The budget is summed linearly and the plan states the triode's Vov; the first fix
       (series nfets) was wrong and is replaced by finding 9.
     - linearity at every corner
   * - 9
     - Triode nfets in series with one gate and bulk act as one nfet of the summed length, so
       at Vov = 0.3 V the conductance sags 33% at full scale with one or four devices, and the
       linear sum of the nonlinearity terms reaches 0.6%.
     - high
     - One long triode nfet at a Vov of about 0.7 V at tt, its length set for 500 kohm; the
       term falls to about 0.17%. The kit's nfet model has no bin beyond L = 20 um, so the
       31 um gate is simulated as two segments of one gate, which is the same device.
     - linearity at every corner; nonlinearity_mismatch
   * - 10
     - In power-down the class-AB output gates and the VBASE_VGA sink keep their active
       voltages, and with CLAMP on a path runs from VDDA through the output pfet, the clamp
       and the sink: tens to hundreds of uA at ff_hot.
     - high
     - Every gate that would float in power-down is tied to its off rail, and OUT is held low
       through an nfet with no path to VDDA.
     - pdcurrent at ff_hot, from an enabled start and from the worst start
   * - 11
     - The legs' current crosses VBASE_VGA, so its impedance Z takes gain: about Z/4.5 kohm
       at code 31. A 20 pF decoupling capacitor puts code 0's gain error past 5%.
     - medium
     - Z stays within 40 ohm from DC to 20 MHz, with the sink idling at three times the legs'
       peak current or more.
     - stability prints the impedance of VBASE_VGA; pulse prints the gain error at every code
       with the bias block in place
   * - 12
     - A plain transmission gate at OUT barely conducts from 0.9 to 1.2 V at 1.71 V, so the
       C and 2C branches drop out at the peak of 0.4 pC at code 12 and the margin falls to
       about 56 deg. No run looked there.
     - medium
     - Every compensation switch conducts over its node's range at 1.71 V and ss_cold; the
       OUT side is unswitched or uses lvt devices sized for their worst on-resistance.
     - stability with OUT held at 0.9 V and 1.3 V; pulse at 0.4 pC at codes 8, 12 and 20
   * - 13
     - The planted decay fault, a VGATE tap moved for a 0.3 us decay, lowers the gain only 5
       to 6%, inside every limit but the tt gain error, and after finding 9 no tap reaches
       0.3 us.
     - medium
     - The fault is planted as the triode nfet's length entered at a tenth: a decay near
       0.1 us and a gain 16 to 19% low.
     - the planted fault decay_length_tenth on the code-31 gain row: 2.05 mV/fC at ff_hot
       against the 2.4 mV/fC floor (gain bench, schematic); the same patch as
       decay_length_tenth_model on the model's code-31 gain row: 2.24 mV/fC at ff_hot (model
       bench, with the decay it measures at 0.112 us)
   * - 14
     - The count starts after the synchroniser, so 80 clocks release reset at 2.05 us and leave
       less than 30% of the count over the biases' 1.5 us at ss_cold.
     - medium
     - 88 clocks: release at 2.25 us, READY at 2.45 us, 34% spare.
     - seq_bench (the 88-clock count and READY 8 clocks later, RTL); wakeup at every corner,
       with the sequencer's RTL through d_cosim: RST and CLAMP released 2.233 us and READY
       2.433 us after EN, the biases settled 1.02 us after EN at tt (bias_settle_us,
       rst_release_us, ready_us); seq_gates and power on the gate-level netlist (2.238 us and
       2.438 us at tt)
   * - 15
     - A pfet_01v8 input pair at the VGA's highest input, 0.48 V, puts its source at about
       1.69 V at ss_cold, so its tail leaves saturation at 1.71 V.
     - high
     - Both input pairs are pfet_01v8_lvt.
     - linearity at ss_cold; nonlinearity_mismatch

Review of the landed channel
----------------------------

Once the whole channel had landed as transistors, one more reviewer read its netlists, benches
and results, with three short linearity runs of its own at the crossing that finding 1 had
left outside the sign-off. Findings 16 to 18 came from that reading. A reading of the
remaining plan (the repair, the layout, the model and the sequencer) then gave findings 19
and 20. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The VGA's input pair was pfet_01v8_lvt 80/0.5: with the kit's 10.89 mV um threshold
       mismatch its offset is 7.3 mV 3-sigma against a 2 mV budget, 45 mV at OUT at code 31,
       and the eight mismatch seeds reached only about 1.5 sigma on the side that costs
       headroom. With +7.3 mV forced at ss_cold the nonlinearity went from 0.068 to 0.257%.
     - high
     - The pair is 480/0.75 (360 um2 a device), sized after the feedback network (finding
       19). linearity prints the baseline and the peak. The VGA's offset is 3.0 mV 3-sigma
       against the 2.44 mV budget and the baseline about 27 mV against 20 mV; both stand in the
       pending list as budgets, while the nonlinearity with mismatch is met.
     - nonlinearity_mismatch with 30 samples at ss_cold and ff_hot_low; ``make mismatch``
       (50 samples, mean, sigma and worst of INL, baseline and code-31 gain)
   * - 17
     - At ff, 1.71 V, 85 C with low passives the VGA's output stopped being linear about
       0.26 V below VDDA: 0.252% of nonlinearity with no offset and 0.554% with the 3-sigma
       offset of finding 16. No bench measured the open-loop gain near the top of the swing,
       and stability held OUT only up to 1.3 V.
     - high
     - The output gets its headroom back (series enable pfet, output pfet, node A's swing).
       ff_hot_low (ff, 1.71 V, 85 C, low passives) is a fourth locked corner; the vga_amp
       bench prints the least open-loop gain with OUT held at 0.15 V and VDDA - 0.1 V while
       sourcing the feedback network's peak current; stability holds OUT at VDDA - 0.15 V.
     - every row at ff_hot_low; the vga_amp row (at least 60 dB, extracted layout, every
       corner); stability's held_top loops
   * - 18
     - The VBASE_VGA decoupling capacitor is 130 MIM units of 30 by 30 um, about 234 pF and
       0.12 mm2, likely more than the rest of the channel.
     - low
     - Left until the whole specification is built: a VBASE_VGA buffer with more loop gain
       at 20 MHz would keep Z within 40 ohm with less capacitance. The area is stated in the
       datasheet.
     - the impedance print of stability (z_vbase_vga_max_ohm)
   * - 19
     - A pair sized for finding 16 puts about 1.2 pF on FB; behind Rf and the fixed leg at
       code 0 that is a pole near 13 MHz, below the VGA loop's 20 MHz crossover, and the
       margin would fall from 74 deg to 35 to 45 deg.
     - high
     - The feedback network was chosen first: a compensated divider, a lead MIM capacitor
       across Rf and one across each leg, every branch at R C = 40 ns and switched with its
       leg, the fixed leg's absorbing FB's 0.45 pF. Then the pair became 480/0.75 (360 um2).
     - stability at every code and corner; pulse (risetime and overshoot at every code);
       nonlinearity_mismatch
   * - 20
     - The planted fault comp_code_complement patched the VGA op-amp's schematic, which the
       rows no longer simulate once the op-amp's layout key is set: the stability row would
       pass and the fault go uncaught.
     - high
     - The slip is planted in the compensation-map generator, which stores each code
       complemented as for active-low switches, so it reaches the simulated netlist.
     - the fault entry comp_code_complement on the stability row
   * - 21
     - A plain Yosys synthesis picked lpflow cells that the OpenROAD platform does not use, so
       the netlist in the transistor benches would differ from the one routed and timed; the
       gate-level wake-up would take minutes a corner.
     - medium
     - ``make gates`` runs the stock flow's own synthesis step with flow/config.mk, so the
       platform's settings and its cells not to use apply, and flow/gates_spice.tcl maps each
       instance's pins by name onto the kit's subcircuits. The power bench runs that netlist in
       the channel; the wake-up bench runs the RTL through d_cosim, since the kit's flip-flops
       need steps of 0.25 ns and the gate-level wake-up takes about 25 minutes a corner
       (benches/wakeup_gates.spice, outside CI). The count fault is aimed at seq_bench.
     - seq_flow (the same flow, routed and timed at slow and fast); power (gate level, tt);
       seq_gates; the fault sequencer_count on seq_bench

Review of the drawn op-amp
--------------------------

Once the drawn VGA op-amp, the model, the sequencer and the datasheet had landed, one more
reviewer read the layout script, the extraction, the benches and the records, and ran short
cases at the crossings. Findings 22 and 23 concern what the records claimed about the top of
the VGA's swing; 24 to 26 came from measuring the project as it stood: the time of CI, the
README's first command on a fresh clone, and the output during wake-up. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The crossings record judged the VGA's 60 dB budget with the vga_block bench's figure,
       taken from the current injection alone, which read 88.6 to 109.3 dB where the open-loop
       gain is 47 to 53 dB, with OUT 26 to 38 mV below VDDA rather than at VDDA - 0.08 V.
     - medium
     - vga_block sets its input, corrected three times by the level reached, so that OUT sits
       at 0.15 V and at VDDA - 0.08 V, and takes the loop gain from both injections combined,
       over the feedback factor of 1/6: 61.26 to 68.86 dB at the top, 77.31 to 88.76 dB at the
       bottom. The record is corrected, its word "conservative" with it.
     - make crossings, in the verification record
   * - 23
     - The vga_amp row names the top of the swing at VDDA - 0.08 V, but its bench held VDDA -
       0.1 V with 66.5 uA.
     - medium
     - The bench holds VDDA - 0.08 V with the current at that level, 67.6 uA at 1.71 V: 60.35 dB
       at ff_hot, 61.13 at ff_hot_low, 65.24 at tt and 69.32 at ss_cold on the extraction. The
       row is met with 0.35 dB to spare at ff_hot; the output stage was left as it is.
     - vga_amp_open_loop_gain at four corners on the extraction
   * - 24
     - CI took 28.5 to 30.5 minutes alone, as Magic extracts one MOSFET a finger (223 in
       vga_amp against 62 devices); the integrator's op-amp would have added 401 more.
     - high
     - Every drawn cell is simulated as its finger-merged extraction (layout/merge.tcl: one line
       a device, w, ad, as, pd and ps summed, nf the count of fingers, never m), named by the
       ``extracted`` key in both configurations, so signoff's pex checks it. Every row agrees
       with the per-finger netlist within 0.13% at tt, but two tiny figures (the verification
       record, make fingers); pulse runs 5.8 times faster.
     - make fingers; the merge's tests; every row; the clean clone's CI time in the README
   * - 25
     - ``make channel`` stopped on a fresh clone, as it did not draw the layout that it
       simulates, and its plot said "schematic" with vga_amp extracted.
     - medium
     - The target depends on the drawn cells; the plot's title names the extracted and the
       schematic cells from the run's netlist. On a fresh clone of commit 6679c9d with an empty
       HOME it drew the three cells and ran in 80 s.
     - make channel on a fresh clone with an empty HOME
   * - 26
     - During wake-up, while CLAMP is high, OUT rose to 1.64 to 1.81 V, within 0.08 V of VDDA,
       where the datasheet says that it is held at VBASE_VGA.
     - medium
     - Under CLAMP the VGA's INP leaves VINT for VBASE_VGA and FB goes onto OUT, so the op-amp
       follows VBASE_VGA; 1 pF on VBN_AB keeps the class-AB output off until the first stage
       is biased; the clamp nfet is 8/0.15. OUT peaks at 0.28 to 0.35 V under CLAMP.
     - wakeup at four corners, which prints out_clamp_max_v; the own row wakeup_out_clamped
   * - 27
     - Under CLAMP the VGA, a follower, had 37.8 deg at ss_cold with C from the map.
     - high
     - Under CLAMP the sequencer sets C to gain code 0's, every branch on: 71.8 to 78.3 deg.
     - stability under CLAMP; gain_change_ready; seq_bench
