* Analog core of the Ansvelo channel: bias, integrator and VGA

.subckt ansvelo_core VDDA VSSA IREF IN OUT EN_A RST CLAMP G4 G3 G2 G1 G0 C2 C1 C0
Xbias VDDA VSSA IREF EN_A RST IB_INT IB_VGA VBASE_INT VBASE_VGA VGATE bias
Xintegrator VDDA VSSA EN_A IB_INT IN VBASE_INT VGATE RST VINT integrator
Xvga VDDA VSSA EN_A IB_VGA VINT VBASE_VGA_FAR G4 G3 G2 G1 G0 C2 C1 C0 CLAMP OUT vga

* wire loads between the blocks, routed in met2 and met3 at about 0.12 fF/um with vias
* VINT: integrator output to the VGA input pair, 150 um
Cwire_vint VINT VSSA 20f
* VBASE_INT: bias filter to the integrator's positive input, 200 um
Cwire_vbase_int VBASE_INT VSSA 25f
* VBASE_VGA: the legs' return to the bias buffer, 200 um of 10 um met3 (20 squares, 4 ohm).
* Its resistance adds to the buffer's output impedance in series with the legs, so it is kept.
Rwire_vbase_vga VBASE_VGA VBASE_VGA_FAR 4
Cwire_vbase_vga VBASE_VGA_FAR VSSA 60f
* IB_INT, IB_VGA, VGATE: bias lines of 200 um each
Cwire_ib_int IB_INT VSSA 25f
Cwire_ib_vga IB_VGA VSSA 25f
Cwire_vgate VGATE VSSA 25f
.ends ansvelo_core
