Ansvelo wake-up bench: 0.2 pC 3 us after enable against a reference pulse, sequencer as RTL
* The whole channel: the sequencer's RTL in Icarus (d_cosim) on the 40 MHz clock releases RST and CLAMP
* 88 clocks after its synchroniser and raises READY 8 clocks later.
.include benches/channel_rtl.spice
* no gain change: GAIN is code 31 throughout (code_before alike, t_change after the run)
.param code=31 code_before=31 t_change=1 q=0.2e-12 tq=3.1e-6 q2=0.2e-12 tq2=9.1e-6

* from power-down: EN and IREF rise at 0.1 us
Ven en_drive 0 PWL(0 0 0.1e-6 0 0.101e-6 {vddd})
Iref BENCH IREF PWL(0 0 0.1e-6 0 0.11e-6 10e-6)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(out) v(xchannel.xcore.vbase_int) v(xchannel.xcore.vbase_vga) v(xchannel.xcore.vgate) v(xchannel.rst) v(xchannel.clamp) v(ready)
tran 1n 9.45u
wrdata wakeup.txt v(out) v(xchannel.xcore.vbase_int) v(xchannel.xcore.vbase_vga) v(xchannel.xcore.vgate) v(xchannel.rst) v(xchannel.clamp) v(ready)
.endc
.end
