* Fixture of the wake-up and gain-change benches: the whole channel with the sequencer as its RTL
* in Icarus, through ngspice's d_cosim (build/cosim/ansvelo_seq.vvp, made by `make`), in place of
* its gate-level netlist, whose wake-up run takes about 40 minutes a corner
* (benches/wakeup_gates.spice). The subcircuit has the ports and inner names of ansvelo_channel, so
* that both read the same nodes. Each logic output drives the core through about 1 kohm with 1 ns
* edges and 20 fF of wire, from the corner's logic supply. A deck sets code, code_before, t_change,
* q, tq, q2 and tq2 and drives en_drive and IREF: GAIN is code_before until t_change and code after
* it (a deck with no gain change sets both codes alike).

.include design/comp_map.spice
.include design/integrator.spice
.include design/vga.spice
.include design/ansvelo_core.spice
.include benches/detector.spice

.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/ansvelo_seq.vvp"]
.model seq_in adc_bridge in_low={vddd / 2} in_high={vddd / 2}
.model seq_out dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n

.subckt channel_rtl VDDA VSSA VDDD VSSD IREF IN OUT CLK EN GAIN4 GAIN3 GAIN2 GAIN1 GAIN0 READY
Ain [CLK EN GAIN4 GAIN3 GAIN2 GAIN1 GAIN0] [d_clk d_en d_gain4 d_gain3 d_gain2 d_gain1 d_gain0] seq_in
Aseq [d_clk d_en d_gain4 d_gain3 d_gain2 d_gain1 d_gain0]
+ [q_en_a q_rst q_clamp q_g4 q_g3 q_g2 q_g1 q_g0 q_c2 q_c1 q_c0 q_ready] seq_rtl
Aout [q_en_a q_rst q_clamp q_g4 q_g3 q_g2 q_g1 q_g0 q_c2 q_c1 q_c0 q_ready]
+ [en_a_drive rst_drive clamp_drive g4_drive g3_drive g2_drive g1_drive g0_drive c2_drive c1_drive
+ c0_drive READY] seq_out
Ren_a en_a_drive EN_A 1k
Rrst rst_drive RST 1k
Rclamp clamp_drive CLAMP 1k
Rg4 g4_drive G4 1k
Rg3 g3_drive G3 1k
Rg2 g2_drive G2 1k
Rg1 g1_drive G1 1k
Rg0 g0_drive G0 1k
Rc2 c2_drive C2 1k
Rc1 c1_drive C1 1k
Rc0 c0_drive C0 1k
Xcore VDDA VSSA IREF IN OUT EN_A RST CLAMP G4 G3 G2 G1 G0 C2 C1 C0 ansvelo_core
Cwire_en_a EN_A VSSA 20f
Cwire_rst RST VSSA 20f
Cwire_clamp CLAMP VSSA 20f
Cwire_g4 G4 VSSA 20f
Cwire_g3 G3 VSSA 20f
Cwire_g2 G2 VSSA 20f
Cwire_g1 G1 VSSA 20f
Cwire_g0 G0 VSSA 20f
Cwire_c2 C2 VSSA 20f
Cwire_c1 C1 VSSA 20f
Cwire_c0 C0 VSSA 20f
.ends channel_rtl

* supplies: the analog one, the logic one at the corner's vddd, and the bench's reference source
Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vddd}
Vbench BENCH 0 {vdd}

Xchannel VDDA 0 VDDD 0 IREF IN OUT CLK EN GAIN4 GAIN3 GAIN2 GAIN1 GAIN0 READY channel_rtl
Xdetector IN 0 detector q={q} tq={tq} q2={q2} tq2={tq2}

* sampling capacitor of the analog memory, 5 pF
Xsample OUT 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* 40 MHz clock from a clock buffer of about 1 kohm with 1 ns edges, and 30 fF of wire
Vclk clk_drive 0 PULSE(0 {vddd} 5n 1n 1n 11.5n 25n)
Rclk clk_drive CLK 1k
Cclk CLK 0 30f

* enable and gain code through about 1 kohm, 20 fF of wire at each pin; the code moves in 1 ns
Ren en_drive EN 1k
Cen EN 0 20f
Vgain4 gain4_drive 0 PWL(0 {vddd * code_bit(code_before, 4)} {t_change} {vddd * code_bit(code_before, 4)}
+ {t_change + 1n} {vddd * code_bit(code, 4)})
Vgain3 gain3_drive 0 PWL(0 {vddd * code_bit(code_before, 3)} {t_change} {vddd * code_bit(code_before, 3)}
+ {t_change + 1n} {vddd * code_bit(code, 3)})
Vgain2 gain2_drive 0 PWL(0 {vddd * code_bit(code_before, 2)} {t_change} {vddd * code_bit(code_before, 2)}
+ {t_change + 1n} {vddd * code_bit(code, 2)})
Vgain1 gain1_drive 0 PWL(0 {vddd * code_bit(code_before, 1)} {t_change} {vddd * code_bit(code_before, 1)}
+ {t_change + 1n} {vddd * code_bit(code, 1)})
Vgain0 gain0_drive 0 PWL(0 {vddd * code_bit(code_before, 0)} {t_change} {vddd * code_bit(code_before, 0)}
+ {t_change + 1n} {vddd * code_bit(code, 0)})
Rgain4 gain4_drive GAIN4 1k
Rgain3 gain3_drive GAIN3 1k
Rgain2 gain2_drive GAIN2 1k
Rgain1 gain1_drive GAIN1 1k
Rgain0 gain0_drive GAIN0 1k
Cgain4 GAIN4 0 20f
Cgain3 GAIN3 0 20f
Cgain2 GAIN2 0 20f
Cgain1 GAIN1 0 20f
Cgain0 GAIN0 0 20f
