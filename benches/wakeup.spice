Ansvelo wake-up bench: 0.2 pC 3 us after enable against a reference pulse of the same transient
.include benches/channel.spice
.param code=31 q=0.2e-12 tq=3.1e-6 q2=0.2e-12 tq2=9.1e-6

* from power-down: EN and IREF rise at 0.1 us, RST and CLAMP are released 2.25 us later
Ven en_drive 0 PWL(0 0 0.1e-6 0 0.101e-6 {vdd})
Vrst rst_drive 0 PWL(0 {vdd} 2.35e-6 {vdd} 2.351e-6 0)
Vclamp clamp_drive 0 PWL(0 {vdd} 2.35e-6 {vdd} 2.351e-6 0)
Iref BENCH IREF PWL(0 0 0.1e-6 0 0.11e-6 10e-6)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(out) v(xcore.vbase_int) v(xcore.vbase_vga) v(xcore.vgate)
tran 1n 9.45u
wrdata wakeup.txt v(out) v(xcore.vbase_int) v(xcore.vbase_vga) v(xcore.vgate)
.endc
.end
