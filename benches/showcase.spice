Ansvelo channel at typical: 0.2 pC at gain codes 0, 8, 16, 24 and 31
.include benches/channel.spice
.param code=0 q=0.2e-12 tq=3e-6 q2=0 tq2=1

* enabled from the start, RST and CLAMP held 88 clocks of 40 MHz
Ven en_drive 0 {vdd}
Vrst rst_drive 0 PWL(0 {vdd} 2.2e-6 {vdd} 2.201e-6 0)
Vclamp clamp_drive 0 PWL(0 {vdd} 2.2e-6 {vdd} 2.201e-6 0)
Iref BENCH IREF 10e-6

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(out) v(xcore.vint)
foreach code 0 8 16 24 31
  alterparam code = $code
  reset
  tran 0.5n 3.6u 2.9u
  wrdata showcase_c{$code}.txt v(out) v(xcore.vint)
  destroy all
end
.endc
.end
