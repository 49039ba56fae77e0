# Post-script of the gain bench: charge gain and baseline at gain code 31.
source [file join [file dirname [info script]] measure.tcl]

set p [measure::pulse_file [file join $env(SIGNOFF_DIR) gain.txt] v(out) 0.2e-6]
measure::print_figure code31_mv_per_fc [expr {[dict get $p amplitude] * 1e3 / 200.0}]
measure::print_figure baseline_v [dict get $p baseline]
measure::print_figure rise_ns [expr {[dict get $p rise] * 1e9}]
