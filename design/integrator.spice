* Integrator: int_amp with its feedback network int_fb

.subckt integrator VDDA VSSA EN_A IB IN VBASE_INT VGATE RST VINT
Xamp VDDA VSSA EN_A IB VBASE_INT IN VINT int_amp
Xfeedback VDDA VSSA IN VINT VGATE RST int_fb

* wire loads
* IN: amplifier gate to the Cf plate and triode drain, 60 um of met2 at about 0.12 fF/um with vias
Cwire_in IN VSSA 8f
* VINT: amplifier drain to Cf and the triode source, 60 um of met2
Cwire_vint VINT VSSA 8f
.ends integrator
