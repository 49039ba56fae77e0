Ansvelo gain bench: charge gain at gain code 31 for 0.2 pC
.include benches/channel.spice
.param code=31 q=0.2e-12 tq=0.2e-6 q2=0 tq2=1

.include benches/settled.spice

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(out)
tran 0.5n 0.55u 0.1u
wrdata gain.txt v(out)
.endc
.end
