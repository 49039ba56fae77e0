Ansvelo power bench: supply current enabled and idle, from a transient
.include benches/channel.spice
.param code=31 q=0 tq=3e-6 q2=0 tq2=1

* enabled from the start, RST and CLAMP held 88 clocks of 40 MHz, read 0.4 us after release
Ven en_drive 0 {vdd}
Vrst rst_drive 0 PWL(0 {vdd} 2.2e-6 {vdd} 2.201e-6 0)
Vclamp clamp_drive 0 PWL(0 {vdd} 2.2e-6 {vdd} 2.201e-6 0)
Iref BENCH IREF 10e-6

.control
set num_threads=1
save i(vdda) i(vbench) v(vdda)
tran 1n 3u
meas tran idda avg i(vdda) from=2.6u to=3u
meas tran ibench avg i(vbench) from=2.6u to=3u
meas tran supply avg v(vdda) from=2.6u to=3u
* the reference current is drawn from the analog supply too
let power = -(idda + ibench) * supply * 1e3
let current = -idda * 1e3
echo "active_mw = $&power"
echo "idda_ma = $&current"
.endc
.end
