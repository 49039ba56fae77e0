Ansvelo noise bench: output noise at gain code 31 from 10 kHz to 50 MHz, with each device's share
.include benches/channel.spice
.param code=31 q=0 tq=3e-6 q2=0 tq2=1

* enabled, RST and CLAMP released
Ven en_drive 0 {vdd}
Vrst rst_drive 0 0
Vclamp clamp_drive 0 0
Iref BENCH IREF 10e-6
* noise input reference at the summing node
Iinput IN 0 DC 0 AC 1

.control
set num_threads=1
noise v(out) Iinput dec 20 10k 50meg 1
setplot noise2
print all > noise_totals.txt
.endc
.end
