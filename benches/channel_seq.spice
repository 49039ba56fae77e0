* Fixture of the benches that run the whole channel, sequencer included: the channel with its
* analog and logic supplies, the 40 MHz clock, the gain code, the detector and the sampling
* capacitor. A deck sets code, q, tq, q2 and tq2 and drives en_drive and the IREF pin itself.

.include design/comp_map.spice
.include design/integrator.spice
.include design/vga.spice
.include design/ansvelo_core.spice
.include design/ansvelo_channel.spice
.include build/gates/ansvelo_seq.spice
.include benches/detector.spice

* supplies: the analog one, the logic one at the corner's vddd, and the bench's reference source
Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vddd}
Vbench BENCH 0 {vdd}

Xchannel VDDA 0 VDDD 0 IREF IN OUT CLK EN GAIN4 GAIN3 GAIN2 GAIN1 GAIN0 READY ansvelo_channel
Xdetector IN 0 detector q={q} tq={tq} q2={q2} tq2={tq2}

* sampling capacitor of the analog memory, 5 pF
Xsample OUT 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* 40 MHz clock from a clock buffer of about 1 kohm with 1 ns edges, and 30 fF of wire
Vclk clk_drive 0 PULSE(0 {vddd} 5n 1n 1n 11.5n 25n)
Rclk clk_drive CLK 1k
Cclk CLK 0 30f

* enable and gain code: logic drivers of about 1 kohm with 20 fF of wire at each pin; READY is
* loaded by 20 fF of wire
Ren en_drive EN 1k
Cen EN 0 20f
Vgain4 gain4_drive 0 {vddd * code_bit(code, 4)}
Vgain3 gain3_drive 0 {vddd * code_bit(code, 3)}
Vgain2 gain2_drive 0 {vddd * code_bit(code, 2)}
Vgain1 gain1_drive 0 {vddd * code_bit(code, 1)}
Vgain0 gain0_drive 0 {vddd * code_bit(code, 0)}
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
Cready READY 0 20f
