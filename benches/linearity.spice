Ansvelo linearity bench: ten charges from 0.02 to 0.4 pC at gain code 31
.include benches/channel.spice
.param code=31 q=0.02e-12 tq=0.2e-6 q2=0 tq2=1

.include benches/settled.spice

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(out)
foreach step 0 1 2 3 4 5 6 7 8 9
  let charge = 0.02e-12 + $step * 0.38e-12 / 9
  alterparam q = $&charge
  reset
  tran 0.5n 0.55u 0.1u
  wrdata linearity_{$step}.txt v(out)
  destroy all
end
.endc
.end
