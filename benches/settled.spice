* Control inputs of a channel that has long been enabled: EN high, RST and CLAMP released and the
* reference current on, so the transient starts from the channel's settled operating point. The
* wake-up from power-down, with RST and CLAMP held 88 clocks, is the wakeup bench's
* (benches/enabled.spice); the rows that measure a settled channel need not simulate it again.
Ven en_drive 0 {vdd}
Vrst rst_drive 0 0
Vclamp clamp_drive 0 0
Iref BENCH IREF 10e-6
