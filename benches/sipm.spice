Ansvelo SiPM bench: 0.2 pC at code 31 from sources with slower falls and more capacitance
* A SiPM gives a current that falls in tens of ns behind tens to hundreds of pF. Each case is a
* 2 ns linear rise and an exponential fall of tau behind Csource; the first is the detector model
* of the other benches (5 ns, 10 pF). The ballistic deficit is each amplitude's shortfall against
* a charge delivered at once, which the model of the triode decay gives (benches/sipm.tcl).
* For the datasheet; no row reads it.
.include design/comp_map.spice
.include design/integrator.spice
.include design/vga.spice
.include design/ansvelo_core.spice
.param code=31 q=0.2e-12 tq=0.2e-6 tau=5e-9 csource=10e-12 trise=2e-9

Vdda VDDA 0 {vdd}
Vbench BENCH 0 {vdd}
Xcore VDDA 0 IREF IN OUT EN_A RST CLAMP G4 G3 G2 G1 G0 C2 C1 C0 ansvelo_core
Xsample OUT 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* the source: its current, drawn out of the summing node, and its capacitance
Bsource IN 0 I = {q / (trise / 2 + tau)} * (time < tq ? 0 :
+ (time < tq + trise ? (time - tq) / trise : exp(-(time - tq - trise) / tau)))
Csource IN 0 {csource}

* enabled and settled; the codes as the other benches set them, through 1 kohm
Ven EN_A 0 {vdd}
Vrst RST 0 0
Vclamp CLAMP 0 0
Iref BENCH IREF 10e-6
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

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(out)
alterparam tau = 5e-9
alterparam csource = 10e-12
reset
tran 0.5n 1u 0.1u
wrdata sipm_0.txt v(out)
destroy all
alterparam tau = 20e-9
alterparam csource = 33e-12
reset
tran 0.5n 1u 0.1u
wrdata sipm_1.txt v(out)
destroy all
alterparam tau = 50e-9
alterparam csource = 100e-12
reset
tran 0.5n 1u 0.1u
wrdata sipm_2.txt v(out)
destroy all
alterparam tau = 100e-9
alterparam csource = 300e-12
reset
tran 0.5n 1u 0.1u
wrdata sipm_3.txt v(out)
destroy all
.endc
.end
