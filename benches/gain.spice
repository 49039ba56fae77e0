Ansvelo gain bench: charge gain at gain code 31 for 0.2 pC
.include benches/channel.spice
.param code=31 q=0.2e-12 tq=3e-6 q2=0 tq2=1

* enabled from the start, RST and CLAMP held 88 clocks of 40 MHz
Ven en_drive 0 {vdd}
Vrst rst_drive 0 PWL(0 {vdd} 2.2e-6 {vdd} 2.201e-6 0)
Vclamp clamp_drive 0 PWL(0 {vdd} 2.2e-6 {vdd} 2.201e-6 0)
Iref BENCH IREF 10e-6

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(out)
tran 0.5n 3.35u 2.9u
wrdata gain.txt v(out)
.endc
.end
