Ansvelo pulse bench: 0.2 pC at every gain code, 0.4 pC at codes 8, 12 and 20
.include benches/channel.spice
.param code=0 q=0.2e-12 tq=0.2e-6 q2=0 tq2=1

.include benches/settled.spice

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(out)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $code
  reset
  tran 0.5n 0.55u 0.1u
  wrdata pulse_q200_c{$code}.txt v(out)
  destroy all
end
alterparam q = 0.4e-12
foreach code 8 12 20
  alterparam code = $code
  reset
  tran 0.5n 0.55u 0.1u
  wrdata pulse_q400_c{$code}.txt v(out)
  destroy all
end
.endc
.end
