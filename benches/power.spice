Ansvelo power bench: supply current enabled and idle with the clock running, from a transient
* The whole channel with the sequencer's gate-level netlist on VDDD. EN rises at 0.1 us; RST and
* CLAMP fall 2.23 us and READY 2.43 us after it. The currents are read over the 8 clock periods
* from 2.6 to 2.8 us, once READY is high (3.4714 mW over 2.9 to 3.3 us in an earlier run, 3.4703 mW
* here, tt). The clock, EN and GAIN drivers are the bench's and are not counted.
.include benches/channel_seq.spice
.param code=31 q=0 tq=3e-6 q2=0 tq2=1

Ven en_drive 0 PWL(0 0 0.1e-6 0 0.101e-6 {vddd})
Iref BENCH IREF PWL(0 0 0.1e-6 0 0.11e-6 10e-6)

* The kit's flip-flops miss edges when ngspice strides through their switching: with the default
* truncation-error tolerance (trtol 7) four of the count's flip-flops missed one edge here even
* with the step capped at 0.25 ns. With Gear integration and trtol 1, 2 or 3 the count runs 0 to
* 88 in order with no cap on the step (tt); 3 is the fastest of those. The bench prints when RST
* falls, and the row power_sequencer_count holds that time to the 88 clocks.
.option method=gear trtol=3

.control
set num_threads=1
save i(vdda) i(vddd) i(vbench) v(vdda) v(vddd) v(ready) v(xchannel.rst)
tran 1n 2.8u
meas tran ready_level avg v(ready) from=2.6u to=2.8u
meas tran idda avg i(vdda) from=2.6u to=2.8u
meas tran iddd avg i(vddd) from=2.6u to=2.8u
meas tran ibench avg i(vbench) from=2.6u to=2.8u
meas tran supply avg v(vdda) from=2.6u to=2.8u
meas tran logic_supply avg v(vddd) from=2.6u to=2.8u
* the reference current is drawn from the analog supply too
let power = -((idda + ibench) * supply + iddd * logic_supply) * 1e3
let analog = -idda * 1e3
let logic = -iddd * 1e6
echo "active_mw = $&power"
echo "idda_ma = $&analog"
echo "iddd_ua = $&logic"
let ready_high = ready_level / logic_supply
echo "ready_fraction = $&ready_high"
* the sequencer's count at gate level: RST falls 88 clocks after its synchroniser
let half = logic_supply / 2
meas tran rst_release when v(xchannel.rst)=half fall=1
let release_us = (rst_release - 0.1e-6) * 1e6
echo "rst_release_us = $&release_us"
.endc
.end
