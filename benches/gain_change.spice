Ansvelo gain-change bench: 0.2 pC one clock after READY returns from a change of code 0 to 31
* The whole channel with the sequencer's RTL (d_cosim), as in the wake-up bench. The channel wakes
* at code 0 and is ready by 2.53 us. GAIN moves to 31 in the clock's low phase at 2.82 us and is
* taken on the edge at 2.83 us: G moves, CLAMP rises with C at gain code 0's (all Miller branches),
* CLAMP falls 16 clocks later with C at code 31's (none), and READY rises 8 clocks after that, at
* about 3.43 us. The pulse comes one clock later, at 3.455 us, and a reference pulse 6 us after it,
* as in the wake-up bench.
.include benches/channel_rtl.spice
.param code=31 code_before=0 t_change=2.82e-6 q=0.2e-12 tq=3.455e-6 q2=0.2e-12 tq2=9.455e-6

* from power-down: EN and IREF rise at 0.1 us
Ven en_drive 0 PWL(0 0 0.1e-6 0 0.101e-6 {vddd})
Iref BENCH IREF PWL(0 0 0.1e-6 0 0.11e-6 10e-6)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(out) v(xchannel.clamp) v(ready) v(xchannel.c0) v(xchannel.g0)
tran 1n 9.8u
wrdata gain_change.txt v(out) v(xchannel.clamp) v(ready) v(xchannel.c0) v(xchannel.g0)
.endc
.end
