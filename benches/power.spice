Ansvelo power bench: supply current enabled and idle, from a transient
.include benches/channel.spice
.param code=31 q=0 tq=3e-6 q2=0 tq2=1

.include benches/enabled.spice

.control
set num_threads=1
save i(vdda) i(vbench) v(vdda)
tran 1n 3u
* read 0.4 us after the release of RST and CLAMP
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
