# Tests of verify/sweeps.tcl: the figures of one code, the pile-up against its first pulse, and
# the files that the Makefile and the corner runs leave for the report.

source [file join $::root verify sweeps.tcl]

# One code on a line with a bow: amplitudes 3 mV/fC times the charge, the 0.2 pC one 0.6 mV high.
# The least-squares line takes 0.2 mV of offset and -0.43 mV/pC of slope from that bump, which
# leaves the middle point 0.386 mV above it: 0.0321% of the 1.2 V full scale.
set charges {0.1e-12 0.2e-12 0.4e-12}
set f [sweeps::code_figures 31 $charges {0.3 0.6006 1.2} 0.594 0.25 1.45 0.2499 0.0006 1.7942]
check_near "code: gain from the 0.2 pC pulse" {dict get $f gain_mv_per_fc} 2.97 1e-9
check_near "code: gain error against 3 mV/fC" {dict get $f gain_error_pct} 1.0 1e-9
check_near "code: nonlinearity of the bowed point" {dict get $f inl_pct} 0.0321429 1e-6
check_near "code: full scale is the largest charge's" {dict get $f full_scale_v} 1.2 1e-12
check_near "code: full-scale peak" {dict get $f full_scale_peak_v} 1.45 1e-12
check "code: below both rails" {dict get $f rail} ""
check "code: at the high rail" {dict get [sweeps::code_figures 31 $charges {0.3 0.6 1.2} 0.6 0.25 1.79415 0.2499 0.0006 1.7942] rail} high
check "code: at the low rail" {dict get [sweeps::code_figures 31 $charges {0.3 0.6 1.2} 0.6 0.25 1.45 0.0006 0.0006 1.7942] rail} low
# the charges in another order: full scale is still the 0.4 pC amplitude
check_near "code: charges in another order" {
    dict get [sweeps::code_figures 31 {0.4e-12 0.1e-12 0.2e-12} {1.2 0.3 0.6} 0.6 0.25 1.45 0.2499 0.0006 1.7942] full_scale_v
} 1.2 1e-12
check_error "code: amplitude missing" {sweeps::code_figures 31 $charges {0.3 0.6} 0.6 0.25 1.45 0.2499 0.0006 1.7942} "*differ in length*"
check_error "code: garbled amplitude" {sweeps::code_figures 31 $charges {0.3 0.6V 1.2} 0.6 0.25 1.45 0.2499 0.0006 1.7942} "*'0.6V' is no number*"

# pile-up: a first pulse of 0.6 V, then pulses that read 0.57 and 0.59 V from their arrival
# and start 0.2 and 0.3 V up
set pile [dict create baseline 0.25 pulses [list \
    [dict create start 0.25 from_baseline 0.6 from_start 0.6] \
    [dict create start 0.45 from_baseline 0.77 from_start 0.57] \
    [dict create start 0.55 from_baseline 0.89 from_start 0.59]]]
set figures [sweeps::pileup_figures $pile]
check_near "pile-up: isolated amplitude" {dict get $figures isolated_mv} 600.0 1e-9
check "pile-up: later pulses are numbered from 2" {lmap p [dict get $figures later] {dict get $p number}} {2 3}
check_near "pile-up: from the arrival" {dict get [lindex [dict get $figures later] 0] from_start_pct} 95.0 1e-9
check_near "pile-up: from the baseline" {dict get [lindex [dict get $figures later] 1] from_baseline_pct} [expr {100.0 * 0.89 / 0.6}] 1e-9
check_near "pile-up: shift" {dict get [lindex [dict get $figures later] 1] shift_mv} 300.0 1e-9
set later [dict get $figures later]
check "pile-up: farthest from 100%" {lindex [sweeps::pileup_worst $later from_start_pct] 0} 2
check "pile-up: farthest, other order" {lindex [sweeps::pileup_worst [lreverse $later] from_start_pct] 0} 2
check "pile-up: largest shift" {lindex [sweeps::pileup_worst $later shift_mv] 0} 3
check "pile-up: largest shift, other order" {lindex [sweeps::pileup_worst [lreverse $later] shift_mv] 0} 3
check_error "pile-up: one pulse only" {sweeps::pileup_figures [dict create baseline 0.25 pulses [lrange [dict get $pile pulses] 0 0]]} "*fewer than two*"

# the report's inputs
check "status of a step" {dict get [sweeps::read_status [case_path sweeps_status_good.txt]] command} \
    "signoff sim -j 2 --out build/verify/sweeps_params signoff/ansvelo.toml model --corner tt"
check "exit status of a step" {dict get [sweeps::read_status [case_path sweeps_status_good.txt]] status} 1
check_error "status garbled" {sweeps::read_status [case_path sweeps_status_garbled.txt]} "*not 'status seconds command'*"
check_error "status missing" {sweeps::read_status [case_path sweeps_status_none.txt]} "*no such file*"
check_near "results of a corner" {dict get [sweeps::read_results [case_path sweeps_results_good.txt]] codes 31 inl_pct} 0.07 1e-12
check_error "results without the overload" {sweeps::read_results [case_path sweeps_results_partial.txt]} "*no 'overload'*"
check_error "results garbled" {sweeps::read_results [case_path sweeps_results_garbled.txt]} "*not a results dictionary*"
check_error "results missing" {sweeps::read_results [case_path sweeps_results_none.txt]} "*no such file*"
