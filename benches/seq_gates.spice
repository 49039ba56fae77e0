Ansvelo sequencer at gate level: wake-up of the synthesised sequencer, as the kit's transistors
* make gates writes the netlist from the OpenROAD flow's synthesis; signoff supplies the cells.
.include build/gates/ansvelo_seq.spice

Vddd VDDD 0 {vddd}
Xseq VDDD 0 CLK EN GAIN4 GAIN3 GAIN2 GAIN1 GAIN0 EN_A RST CLAMP G4 G3 G2 G1 G0 C2 C1 C0 READY ansvelo_seq

* 40 MHz clock with 1 ns edges, behind the 1 kohm of the chip's clock line
Vclk clk_drive 0 PULSE(0 {vddd} 12.5n 1n 1n 11.5n 25n)
Rclk clk_drive CLK 1k
* EN rises at 0.1 us with a 1 ns edge, behind 1 kohm
Ven en_drive 0 PWL(0 0 0.1u 0 0.101u {vddd})
Ren en_drive EN 1k
* GAIN at code 31, each bit behind its own 1 kohm
Vgain gain_drive 0 {vddd}
Rgain4 gain_drive GAIN4 1k
Rgain3 gain_drive GAIN3 1k
Rgain2 gain_drive GAIN2 1k
Rgain1 gain_drive GAIN1 1k
Rgain0 gain_drive GAIN0 1k

* each output drives the analog core's input inverters and the wire to them, about 20 fF
Cen_a EN_A 0 20f
Crst RST 0 20f
Cclamp CLAMP 0 20f
Cg4 G4 0 20f
Cg3 G3 0 20f
Cg2 G2 0 20f
Cg1 G1 0 20f
Cg0 G0 0 20f
Cc2 C2 0 20f
Cc1 C1 0 20f
Cc0 C0 0 20f
Cready READY 0 20f

* Steps of at most 0.25 ns, with Gear integration. With 1 ns steps ngspice strode through the flops'
* switching in 0.3 ns steps and some missed a carry: the count ran 23, 28 with the trapezoidal
* rule and with Gear alike. Capped at 0.25 ns, the count runs 0 to 29 in the first 0.9 us.
.option method=gear trtol=1

.control
set num_threads=1
save v(en) v(rst) v(ready) v(vddd)
tran 1n 2.8u 0 0.25n
* half the supply, from the supply itself: meas cannot read a .param
let half = v(vddd)[0] / 2
meas tran en_to_rst trig v(en) val=half rise=1 targ v(rst) val=half fall=1
meas tran en_to_ready trig v(en) val=half rise=1 targ v(ready) val=half rise=1
.endc
.end
