Ansvelo wake-up bench, sequencer at gate level: 0.2 pC 3 us after enable against a reference pulse
* The whole channel: the sequencer's gate-level netlist on the 40 MHz clock releases RST and CLAMP
* 88 clocks after its synchroniser and raises READY 8 clocks later. The kit's flip-flops need a
* tight truncation-error tolerance (as in power), so this run takes about 40 minutes a corner; it
* is made outside CI, and the wakeup bench runs the sequencer's RTL through d_cosim.
.include benches/channel_seq.spice
.param code=31 q=0.2e-12 tq=3.1e-6 q2=0.2e-12 tq2=9.1e-6

* from power-down: EN and IREF rise at 0.1 us
Ven en_drive 0 PWL(0 0 0.1e-6 0 0.101e-6 {vddd})
Iref BENCH IREF PWL(0 0 0.1e-6 0 0.11e-6 10e-6)

* The kit's flip-flops miss edges when ngspice strides through their switching: Gear integration
* and a truncation-error tolerance of 1, as in the power bench.
.option method=gear trtol=1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(out) v(xchannel.xcore.vbase_int) v(xchannel.xcore.vbase_vga) v(xchannel.xcore.vgate) v(xchannel.rst) v(xchannel.clamp) v(ready)
tran 1n 9.45u
wrdata wakeup.txt v(out) v(xchannel.xcore.vbase_int) v(xchannel.xcore.vbase_vga) v(xchannel.xcore.vgate) v(xchannel.rst) v(xchannel.clamp) v(ready)
.endc
.end
