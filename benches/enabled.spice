* Control inputs of a channel that is enabled from the start, with RST and CLAMP held 88 clocks of
* 40 MHz and then released, and the reference current on.
Ven en_drive 0 {vdd}
Vrst rst_drive 0 PWL(0 {vdd} 2.2e-6 {vdd} 2.201e-6 0)
Vclamp clamp_drive 0 PWL(0 {vdd} 2.2e-6 {vdd} 2.201e-6 0)
Iref BENCH IREF 10e-6
