Ansvelo overload bench: 3 and 10 times full scale at code 31 from the settled channel
* Full scale is 0.4 pC (1.2 V at 3 mV/fC); 1.2 pC and 4 pC arrive at 0.2 us. Outside CI: make sweeps.
.include benches/channel.spice
.param code=31 q=1.2e-12 tq=0.2e-6 q2=0 tq2=1

.include benches/settled.spice

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(out)
tran 2n 20u 0.1u
wrdata overload_x3.txt v(out)
destroy all
alterparam q = 4e-12
reset
tran 2n 20u 0.1u
wrdata overload_x10.txt v(out)
.endc
.end
