* Ansvelo integrator block: int_amp with int_fb, 0.2 pC detector pulse, loop gain in both modes

* Integrator with its bench surroundings. The op-amp output AOUT is brought out
* so that the loop can be broken there; for the pulse it is tied to VINT.
.subckt integrator_bench vdda inp in aout vint rst params: enable={vdd} ibias=10u
xamp vdda 0 en ib inp in aout int_amp
xfb vdda 0 in vint vgate rst int_fb
* detector capacitance; VGA input gate and its wire
cdet in 0 10p
cvga vint 0 0.6p
* bias block stand-ins
iib ib 0 {ibias}
vgate_src gate_src 0 1.55
rgate gate_src vgate 100k noisy=0
ven en_src 0 {enable}
ren en_src en 1k noisy=0
.ends

* VBASE_INT, filtered as in the bias block (1 Mohm, 10 pF). Each copy has its own
* filter, so that the copies do not couple through the input pair's gate capacitance.
vbase base_src 0 0.25
.subckt base_filter src base
r src base 1meg noisy=0
c base 0 10p
.ends

* Detector: 2 ns linear rise, 5 ns exponential fall, Q = ipeak * 6 ns drawn out of IN
.param qdet=0.2p tdet=1u
.param ipeak={qdet / 6n}

* pulse copy: reset for 200 ns, then 0.2 pC at 1 us
vdd1 vdd1 0 {vdd}
xbase1 base_src base1 base_filter
x1 vdd1 base1 in1 vint1 vint1 rst1 integrator_bench
vrst rst_src 0 pwl(0 {vdd} 200n {vdd} 202n 0)
rrst rst_src rst1 1k noisy=0
bdet1 in1 0 i = {ipeak} * ((time > tdet) ? ((time < tdet + 2n) ? (time - tdet) / 2n : exp(-(time - tdet - 2n) / 5n)) : 0)

* the same with 0.4 pC, for the charge-gain linearity
vdd4 vdd4 0 {vdd}
xbase4 base_src base4 base_filter
x4 vdd4 base4 in4 vint4 vint4 rst1 integrator_bench
bdet4 in4 0 i = {2 * ipeak} * ((time > tdet) ? ((time < tdet + 2n) ? (time - tdet) / 2n : exp(-(time - tdet - 2n) / 5n)) : 0)

* powered down: EN_A low and no reference current
vdd6 vdd6 0 {vdd}
xbase6 base_src base6 base_filter
x6 vdd6 base6 in6 vint6 vint6 0 integrator_bench enable=0 ibias=0

* Loop copies, broken at the op-amp output for Middlebrook's voltage and current
* injections: integrating, in reset, and held at the top of the swing by 0.4 uA
* drawn from IN (0.2 V across the triode nfet).
vdd2 vdd2 0 {vdd}
xbase2 base_src base2 base_filter
vnoise base2 innoise dc 0 ac 0
x2 vdd2 innoise in2 aout2 vint2 0 integrator_bench
vinj2 vint2 aout2 dc 0 ac 1
iinj2 0 vint2 dc 0 ac 0

vdd3 vdd3 0 {vdd}
xbase3 base_src base3 base_filter
x3 vdd3 base3 in3 aout3 vint3 vdd3 integrator_bench
vinj3 vint3 aout3 dc 0 ac 1
iinj3 0 vint3 dc 0 ac 0

vdd5 vdd5 0 {vdd}
xbase5 base_src base5 base_filter
x5 vdd5 base5 in5 aout5 vint5 0 integrator_bench
ihold in5 0 0.4u
vinj5 vint5 aout5 dc 0 ac 1
iinj5 0 vint5 dc 0 ac 0

.control
set num_threads=1

* pulse
save vint1 i(vdd1) vint4 i(vdd6) base1
tran 0.25n 2.6u 0 0.25n
meas tran idd avg i(vdd1) from=700n to=950n
meas tran idd_off avg i(vdd6) from=700n to=950n
meas tran vreset avg v(vint1) from=150n to=195n
meas tran vrest avg v(vint1) from=900n to=990n
meas tran vpeak max v(vint1) from=1u to=1.3u
meas tran vbase_low min v(base1) from=1u to=2.6u
meas tran vbase_high max v(base1) from=1u to=2.6u
meas tran vbase_rest avg v(base1) from=900n to=990n
meas tran vrest4 avg v(vint4) from=900n to=990n
meas tran vpeak4 max v(vint4) from=1u to=1.3u
let v10 = vrest + 0.1 * (vpeak - vrest)
let v90 = vrest + 0.9 * (vpeak - vrest)
meas tran t10 when v(vint1)=$&v10 rise=1 from=1u
meas tran t90 when v(vint1)=$&v90 rise=1 from=1u
* decay from two points after the peak, against the resting level
meas tran va find v(vint1) at=1.5u
meas tran vb find v(vint1) at=2.5u
let int_idd_ua = -idd * 1e6
let int_idd_off_na = -idd_off * 1e9
let offset_mv = (vrest - 0.25) * 1e3
let reset_release_mv = (vrest - vreset) * 1e3
let vint_step_mv = (vpeak - vrest) * 1e3
let vbase_kick_mv = max(abs(vbase_high - vbase_rest), abs(vbase_low - vbase_rest)) * 1e3
let vint_rise_ns = (t90 - t10) * 1e9
let vint_step_04pc_mv = (vpeak4 - vrest4) * 1e3
let gain_ratio_pct = 100 * ((vpeak4 - vrest4) / (2 * (vpeak - vrest)) - 1)
let decay_us = 1 / ln((va - vrest) / (vb - vrest))
echo "int_idd_ua = $&int_idd_ua"
echo "int_idd_off_na = $&int_idd_off_na"
echo "offset_mv = $&offset_mv"
echo "reset_release_mv = $&reset_release_mv"
echo "vint_step_mv = $&vint_step_mv"
echo "vint_rise_ns = $&vint_rise_ns"
echo "vint_step_04pc_mv = $&vint_step_04pc_mv"
echo "gain_ratio_pct = $&gain_ratio_pct"
echo "decay_us = $&decay_us"
echo "vbase_kick_mv = $&vbase_kick_mv"

* loop gain, T = (Tv Ti - 1) / (Tv + Ti + 2)
save in2 vint2 aout2 i(vinj2) vint3 aout3 i(vinj3) vint5 aout5 i(vinj5)
ac dec 40 10 3g
alter @vinj2[acmag] = 0
alter @vinj3[acmag] = 0
alter @vinj5[acmag] = 0
alter @iinj2[acmag] = 1
alter @iinj3[acmag] = 1
alter @iinj5[acmag] = 1
ac dec 40 10 3g
let loop2 = (-ac1.v(aout2) / ac1.v(vint2) * i(vinj2) / (1 - i(vinj2)) - 1) / (-ac1.v(aout2) / ac1.v(vint2) + i(vinj2) / (1 - i(vinj2)) + 2)
let loop3 = (-ac1.v(aout3) / ac1.v(vint3) * i(vinj3) / (1 - i(vinj3)) - 1) / (-ac1.v(aout3) / ac1.v(vint3) + i(vinj3) / (1 - i(vinj3)) + 2)
let loop5 = (-ac1.v(aout5) / ac1.v(vint5) * i(vinj5) / (1 - i(vinj5)) - 1) / (-ac1.v(aout5) / ac1.v(vint5) + i(vinj5) / (1 - i(vinj5)) + 2)
let mag2 = mag(loop2)
let ph2 = 180 / pi * cph(loop2)
let mag3 = mag(loop3)
let ph3 = 180 / pi * cph(loop3)
meas ac fc2 when mag2=1 fall=1
meas ac phc2 find ph2 at=fc2
meas ac fc3 when mag3=1 fall=1
meas ac phc3 find ph3 at=fc3
let pm_deg = 180 + phc2
let pm_reset_deg = 180 + phc3
let loop_ugf_mhz = fc2 / 1e6
let reset_ugf_mhz = fc3 / 1e6
let loop_gain_10hz_db = db(mag2[0])
let loop_gain_10hz_top_db = db(mag(loop5[0]))
* open-loop gain from IN to the op-amp output in the voltage-injection run; INP is held by its filter
let amp_gain = mag(ac1.v(aout2) / ac1.v(in2))
meas ac a10 find amp_gain at=10meg
let gbw_mhz = a10 * 10
echo "pm_deg = $&pm_deg"
echo "loop_ugf_mhz = $&loop_ugf_mhz"
echo "pm_reset_deg = $&pm_reset_deg"
echo "reset_ugf_mhz = $&reset_ugf_mhz"
echo "loop_gain_10hz_db = $&loop_gain_10hz_db"
echo "loop_gain_10hz_top_db = $&loop_gain_10hz_top_db"
echo "gbw_mhz = $&gbw_mhz"

* noise, referred to INP; the bench's own resistors are noiseless
save all
alter @iinj2[acmag] = 0
alter @iinj3[acmag] = 0
alter @iinj5[acmag] = 0
alter @vnoise[acmag] = 1
noise v(vint2) vnoise dec 20 10k 50meg 1
let vint_noise_uv = onoise_total * 1e6
echo "vint_noise_uv = $&vint_noise_uv"
setplot previous
let gain = onoise_spectrum / inoise_spectrum
let triode = "onoise.m.x2.xfb.xm1.msky130_fd_pr__nfet_01v8"^2 + "onoise.m.x2.xfb.xm2.msky130_fd_pr__nfet_01v8"^2
let pair = "onoise.m.x2.xamp.xm11.msky130_fd_pr__pfet_01v8_lvt"^2 + "onoise.m.x2.xamp.xm12.msky130_fd_pr__pfet_01v8_lvt"^2
* the loads are the two degenerated sinks, their resistors included; the shift is M16 and R4
let loads = "onoise.m.x2.xamp.xm13.msky130_fd_pr__nfet_01v8_lvt"^2 + "onoise.m.x2.xamp.xm14.msky130_fd_pr__nfet_01v8_lvt"^2 + "onoise_r.x2.xamp.xr2.rbody"^2 + "onoise_r.x2.xamp.xr2.rhead"^2 + "onoise_r.x2.xamp.xr3.rbody"^2 + "onoise_r.x2.xamp.xr3.rhead"^2
let shift = "onoise.m.x2.xamp.xm16.msky130_fd_pr__pfet_01v8"^2 + "onoise_r.x2.xamp.xr4.rbody"^2 + "onoise_r.x2.xamp.xr4.rhead"^2
let amp = sqrt(onoise_spectrum^2 - triode) / gain
* 20 points a decade from 10 kHz: 100 kHz, 1 MHz and 3.16 MHz are points 20, 40 and 50
let en_1mhz_nv = inoise_spectrum[40] * 1e9
let amp_en_100k_nv = amp[20] * 1e9
let amp_en_1mhz_nv = amp[40] * 1e9
let amp_en_3mhz_nv = amp[50] * 1e9
let pair_noise_pct = 100 * pair[40] / (onoise_spectrum[40]^2 - triode[40])
let load_noise_pct = 100 * loads[40] / (onoise_spectrum[40]^2 - triode[40])
let shift_noise_pct = 100 * shift[40] / (onoise_spectrum[40]^2 - triode[40])
echo "en_1mhz_nv = $&en_1mhz_nv"
echo "amp_en_100k_nv = $&amp_en_100k_nv"
echo "amp_en_1mhz_nv = $&amp_en_1mhz_nv"
echo "amp_en_3mhz_nv = $&amp_en_3mhz_nv"
echo "pair_noise_pct = $&pair_noise_pct"
echo "load_noise_pct = $&load_noise_pct"
echo "shift_noise_pct = $&shift_noise_pct"
.endc
.end
