# Tests of the channel measurements in benches/measure.tcl.

source [file join $::root benches measure.tcl]

# range
check "range of codes" {llength [measure::range 0 31]} 32
check "range ends" {lrange [measure::range 8 10] 0 end} {8 9 10}

# gain error: nominal 0.6 V for 0.2 pC at code 31, 0.2 V at code 0
check_near "no gain error at code 31" {measure::gain_error_pct 0.6 0.2e-12 31} 0.0 1e-9
check_near "gain 5% low at code 31" {measure::gain_error_pct 0.57 0.2e-12 31} 5.0 1e-9
check_near "gain 5% high at code 31" {measure::gain_error_pct 0.63 0.2e-12 31} 5.0 1e-9
check_near "no gain error at code 0" {measure::gain_error_pct 0.2 0.2e-12 0} 0.0 1e-9
check_near "code 0 read as code 31" {measure::gain_error_pct 0.2 0.2e-12 31} 66.6667 1e-3
check_near "twice the charge" {measure::gain_error_pct 0.6 0.4e-12 31} 50.0 1e-9
check_near "code 16" {measure::gain_error_pct [expr {0.1 * (2 + 64.0 / 31)}] 0.2e-12 16} 0.0 1e-9
check_error "gain code out of range" {measure::gain_error_pct 0.6 0.2e-12 32} "*not 0 to 31*"
check_error "charge of zero" {measure::gain_error_pct 0.6 0 31} "*positive*"

# window
set times {0 1 2 3 4 5}
set values {10 11 12 13 14 15}
check "window inside" {measure::window $times $values 1 3} {{1 2 3} {11 12 13}}
check_error "window outside the record" {measure::window $times $values 2 9} "*outside*"
check_error "window backwards" {measure::window $times $values 3 1} "*before*"

# settle time: an exponential from 1 V to 0 with 100 ns, within 1 mV after 100 ns x ln(1000)
set times {}
set values {}
for {set k 0} {$k <= 2000} {incr k} {
    set t [expr {$k * 1e-9}]
    lappend times $t
    lappend values [expr {0.25 + exp(-$t / 100e-9)}]
}
check_near "settle time of an exponential" {expr {[measure::settle_time $times $values 0 2e-6 1e-3] * 1e9}} 690.8 1.5
check_near "settle time from a later start" {expr {[measure::settle_time $times $values 100e-9 2e-6 1e-3] * 1e9}} 590.8 1.5
check_error "never settles" {measure::settle_time $times $values 0 2e-6 1e-12} "*not settled*"

# noise totals
set totals [measure::noise_totals [case_path noise_totals.txt]]
check_near "noise total" {dict get $totals total} 2.016552e-06 1e-12
check_near "noise of a resistor" {dict get $totals r2} 1.008276e-06 1e-12
check_near "noise of a transistor" {dict get $totals m.xamp.xm1.msky130_fd_pr__pfet_01v8_lvt} 3.0e-07 1e-12
check_near "noise of a transistor in a subcircuit" {dict get $totals m.xcore.xintegrator.xamp.xm11.msky130_fd_pr__pfet_01v8_lvt} 4.0e-07 1e-12
check "generators left out" {lsort [dict keys $totals]} {m.xamp.xm1.msky130_fd_pr__pfet_01v8_lvt m.xcore.xintegrator.xamp.xm11.msky130_fd_pr__pfet_01v8_lvt r1 r2 total}
check_error "noise listing without a total" {measure::noise_totals [case_path noise_no_total.txt]} "*no onoise_total*"
check_error "garbled noise listing" {measure::noise_totals [case_path noise_garbled.txt]} "*no number*"
check_error "missing noise listing" {measure::noise_totals [case_path no_such_file.txt]} "*no such file*"
