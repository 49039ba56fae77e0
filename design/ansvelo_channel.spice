* Ansvelo channel: the analog core and its sequencer. The sequencer is the gate-level netlist of
* the kit's sky130_fd_sc_hd cells that `make gates` synthesises with the OpenROAD platform's own
* settings (build/gates/ansvelo_seq.spice, which a deck includes); it runs on the logic supply VDDD
* and drives the core's enable, reset, clamp and codes directly.

.subckt ansvelo_channel VDDA VSSA VDDD VSSD IREF IN OUT CLK EN GAIN4 GAIN3 GAIN2 GAIN1 GAIN0 READY
Xseq VDDD VSSD CLK EN GAIN4 GAIN3 GAIN2 GAIN1 GAIN0 EN_A RST CLAMP G4 G3 G2 G1 G0 C2 C1 C0 READY
+ ansvelo_seq
Xcore VDDA VSSA IREF IN OUT EN_A RST CLAMP G4 G3 G2 G1 G0 C2 C1 C0 ansvelo_core

* control lines from the sequencer's outputs to the core, 150 um of met2 each at about 0.12 fF/um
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
.ends ansvelo_channel
