Bias block: mirrors, VBASE_INT filter, VBASE_VGA buffer, VGATE string and power-down

* supply, the cell's own current read through vidd
vsupply vdd_bench 0 {vdd}
vidd vdd_bench vdda_cell 0

* EN_A and RST through 1 kohm with 2 ns edges; IREF turns on with EN_A
ven en_source 0 dc {vdd} pwl(0 0 0.2u 0 0.202u {vdd} 8u {vdd} 8.002u 0)
ren en_source en_a 1k
vrst rst_source 0 dc 0 pwl(0 {vdd} 2.4u {vdd} 2.402u 0 8u 0 8.002u {vdd})
rrst rst_source rst 1k
iref vdd_bench iref dc 10u pwl(0 0 0.2u 0 0.202u 10u 8u 10u 8.002u 0)
ciref iref 0 0.2p

x1 vdda_cell 0 iref en_a rst ib_int ib_vga vbase_int vbase_vga vgate bias

* op-amp IB inputs: pfet diodes at about VDDA - 0.7 V
vib_int ib_int_load ib_int 0
xload_int ib_int_load ib_int_load vdd_bench vdd_bench sky130_fd_pr__pfet_01v8_lvt W=8 L=1
vib_vga ib_vga_load ib_vga 0
xload_vga ib_vga_load ib_vga_load vdd_bench vdd_bench sky130_fd_pr__pfet_01v8_lvt W=8 L=1
* wiring and the op-amps' mirror gates
cib_int ib_int 0 0.5p
cib_vga ib_vga 0 0.5p

* integrator input and triode gate
cint vbase_int 0 0.3p
cgate vgate 0 0.12p

* VGA legs at code 31 (4 kohm to the inverting input, which sits at VINT),
* the legs' peak current as a step, and the AC injection
elegs legs 0 vbase_int 0 1
rlegs vbase_vga legs 4k
istep 0 vbase_vga dc 0 pwl(0 0 6u 0 6.005u 60u 7u 60u 7.005u 0)
iinject 0 vbase_vga dc 0 ac 1

* holds the sink gate at AC ground for the open-loop impedance (Blackman)
cbreak x1.sink_gate 0 1e-18

.control
set num_threads=1
save v(vbase_int) v(vbase_vga) v(vgate) i(vidd) i(vib_int) i(vib_vga)
tran 2n 20u 0 5n

meas tran vint_final find v(vbase_int) at=5.8u
meas tran vvga_final find v(vbase_vga) at=5.8u
meas tran vgate_final find v(vgate) at=5.8u
meas tran ibint_final find i(vib_int) at=5.8u
meas tran ibvga_final find i(vib_vga) at=5.8u
meas tran idd avg i(vidd) from=5u to=5.8u
meas tran vvga_before avg v(vbase_vga) from=5.9u to=6u
meas tran vvga_peak max v(vbase_vga) from=6u to=7u
meas tran ipd avg i(vidd) from=19u to=20u
meas tran ipd_ib avg i(vib_int) from=19u to=20u

let window = time lt 5.8u
let error_int = abs(v(vbase_int) - vint_final) * window
let error_vga = abs(v(vbase_vga) - vvga_final) * window
let error_gate = abs(v(vgate) - vgate_final) * window
let error_ibint = abs(i(vib_int) - ibint_final) * window / ibint_final
let error_ibvga = abs(i(vib_vga) - ibvga_final) * window / ibvga_final
meas tran t_int when error_int=1m fall=last
meas tran t_vga when error_vga=1m fall=last
meas tran t_gate when error_gate=1m fall=last
meas tran t_ibint when error_ibint=0.01 fall=last
meas tran t_ibvga when error_ibvga=0.01 fall=last

let t_a = (t_int + t_vga + abs(t_int - t_vga)) / 2
let t_b = (t_gate + t_ibint + abs(t_gate - t_ibint)) / 2
let t_c = (t_a + t_b + abs(t_a - t_b)) / 2
let t_last = (t_c + t_ibvga + abs(t_c - t_ibvga)) / 2

let bias_idd_ua = idd * 1e6
let vbase_int_v = vint_final
let vbase_vga_v = vvga_final
let offset_mv = (vvga_final - vint_final) * 1e3
let vgate_v = vgate_final
let ib_int_ua = ibint_final * 1e6
let ib_vga_ua = ibvga_final * 1e6
let settle_us = (t_last - 0.201u) * 1e6
let settle_int_us = (t_int - 0.201u) * 1e6
let settle_vga_us = (t_vga - 0.201u) * 1e6
let droop_mv = (vvga_peak - vvga_before) * 1e3
let pd_idd_na = ipd * 1e9
echo "bias_idd_ua = $&bias_idd_ua"
echo "vbase_int_v = $&vbase_int_v"
echo "vbase_vga_v = $&vbase_vga_v"
echo "offset_mv = $&offset_mv"
echo "vgate_v = $&vgate_v"
echo "ib_int_ua = $&ib_int_ua"
echo "ib_vga_ua = $&ib_vga_ua"
echo "settle_us = $&settle_us"
echo "settle_int_us = $&settle_int_us"
echo "settle_vga_us = $&settle_vga_us"
echo "droop_mv = $&droop_mv"
echo "pd_idd_na = $&pd_idd_na"
let pd_ib_int_na = ipd_ib * 1e9
echo "pd_ib_int_na = $&pd_ib_int_na"

* closed-loop impedance, then with the loop opened at the sink gate
ac dec 20 10 1g
meas ac z_1mhz find vm(vbase_vga) at=1e6
meas ac z_20mhz find vm(vbase_vga) at=20e6
meas ac z_max max vm(vbase_vga) from=10 to=20e6
let z_1mhz_ohm = z_1mhz
let z_20mhz_ohm = z_20mhz
let z_max_ohm = z_max
echo "z_1mhz_ohm = $&z_1mhz_ohm"
echo "z_20mhz_ohm = $&z_20mhz_ohm"
echo "z_max_ohm = $&z_max_ohm"
let z_closed = v(vbase_vga)

alter cbreak 1
ac dec 20 10 1g
let loop_gain = v(vbase_vga) / ac1.z_closed - 1
let loop_magnitude = mag(loop_gain)
let loop_phase = cph(loop_gain) * 180 / pi
meas ac f_cross when loop_magnitude=1 fall=last
meas ac phase_cross find loop_phase when loop_magnitude=1 fall=last
let pm_buffer_deg = 180 + phase_cross
let f_cross_mhz = f_cross / 1e6
echo "pm_buffer_deg = $&pm_buffer_deg"
echo "f_cross_mhz = $&f_cross_mhz"
.endc
.end
