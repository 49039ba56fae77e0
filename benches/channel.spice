* Channel fixture of the transistor benches: the analog core with its supply, code inputs,
* control inputs, detector and sampling capacitor. A deck sets the parameters code, q, tq, q2
* and tq2, and drives en_drive, rst_drive, clamp_drive and the IREF pin itself.

.include design/comp_map.spice
.include design/integrator.spice
.include design/vga.spice
.include design/ansvelo_core.spice
.include benches/detector.spice

* supplies: the core's own, and one for the bench's reference source
Vdda VDDA 0 {vdd}
Vbench BENCH 0 {vdd}

Xcore VDDA 0 IREF IN OUT EN_A RST CLAMP G4 G3 G2 G1 G0 C2 C1 C0 ansvelo_core
Xdetector IN 0 detector q={q} tq={tq} q2={q2} tq2={tq2}

* sampling capacitor of the analog memory, 5 pF
Xsample OUT 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* control inputs: a logic driver of about 1 kohm, with 20 fF of wire at each pin
Ren en_drive EN_A 1k
Cen EN_A 0 20f
Rrst rst_drive RST 1k
Crst RST 0 20f
Rclamp clamp_drive CLAMP 1k
Cclamp CLAMP 0 20f

* gain and compensation code, static for a run
Vg4 g4_drive 0 {vdd * code_bit(code, 4)}
Vg3 g3_drive 0 {vdd * code_bit(code, 3)}
Vg2 g2_drive 0 {vdd * code_bit(code, 2)}
Vg1 g1_drive 0 {vdd * code_bit(code, 1)}
Vg0 g0_drive 0 {vdd * code_bit(code, 0)}
Vc2 c2_drive 0 {vdd * code_bit(comp_code(code), 2)}
Vc1 c1_drive 0 {vdd * code_bit(comp_code(code), 1)}
Vc0 c0_drive 0 {vdd * code_bit(comp_code(code), 0)}
Rg4 g4_drive G4 1k
Rg3 g3_drive G3 1k
Rg2 g2_drive G2 1k
Rg1 g1_drive G1 1k
Rg0 g0_drive G0 1k
Rc2 c2_drive C2 1k
Rc1 c1_drive C1 1k
Rc0 c0_drive C0 1k
