Ansvelo channel at typical: 0.2 pC at gain codes 0, 8, 16, 24 and 31
.include benches/channel.spice
.param code=0 q=0.2e-12 tq=3e-6 q2=0 tq2=1

.include benches/enabled.spice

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
