# Post-script of the linearity bench: largest residual from the least-squares line of amplitude
# against charge, in percent of the 0.4 pC amplitude; also the output baseline and the full-scale peak.
source [file join [file dirname [info script]] measure.tcl]

set charges {}
set amplitudes {}
set baselines {}
foreach step [measure::range 0 9] {
    set p [measure::pulse_file [file join $env(SIGNOFF_DIR) linearity_$step.txt] v(out) 0.2e-6]
    lappend charges [expr {0.02e-12 + $step * 0.38e-12 / 9}]
    lappend amplitudes [dict get $p amplitude]
    lappend baselines [dict get $p baseline]
}
measure::print_figure inl_max_pct [measure::lsq_residual_pct $charges $amplitudes]
measure::print_figure full_scale_v [lindex $amplitudes end]
# The output baseline before the largest charge, and the peak it reaches: the headroom that offsets take.
measure::print_figure baseline_v [lindex $baselines end]
measure::print_figure peak_v [expr {[lindex $baselines end] + [lindex $amplitudes end]}]
