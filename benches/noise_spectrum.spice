Ansvelo noise spectrum: output noise density at gain code 31 from 100 Hz to 1 GHz, every device's share
* For the datasheet and `make sweeps`; the noise row is the noise bench's (10 kHz to 50 MHz).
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
set wr_vecnames
set wr_singlescale
* a summary point makes ngspice keep each device's density in the noise1 plot
noise v(out) Iinput dec 10 100 1g 1
setplot noise1
wrdata noise_spectrum.txt all
.endc
.end
