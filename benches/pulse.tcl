# Post-script of the pulse bench: risetime, overshoot, gain error and baseline over the gain codes.
source [file join [file dirname [info script]] measure.tcl]

set arrival 0.2e-6
set dir $env(SIGNOFF_DIR)

foreach code [measure::range 0 31] {
    set p [measure::pulse_file [file join $dir pulse_q200_c$code.txt] v(out) $arrival]
    dict set rise $code [expr {[dict get $p rise] * 1e9}]
    dict set overshoot $code [measure::overshoot_only [dict get $p overshoot_pct]]
    dict set gain_error $code [measure::gain_error_pct [dict get $p amplitude] 0.2e-12 $code]
    dict set baseline $code [dict get $p baseline]
}
foreach code {8 12 20} {
    set p [measure::pulse_file [file join $dir pulse_q400_c$code.txt] v(out) $arrival]
    dict set rise_q400 $code [expr {[dict get $p rise] * 1e9}]
    dict set overshoot_q400 $code [measure::overshoot_only [dict get $p overshoot_pct]]
}

lassign [measure::worst $rise max] code value
measure::print_figure rise_max_ns $value
measure::print_figure rise_max_code $code
lassign [measure::worst $rise min] code fastest
measure::print_figure rise_min_ns $fastest
measure::print_figure rise_ratio [expr {$value / $fastest}]
lassign [measure::worst $overshoot max] code value
measure::print_figure overshoot_max_pct $value
measure::print_figure overshoot_max_code $code
lassign [measure::worst $gain_error max] code value
measure::print_figure gain_error_max_pct $value
measure::print_figure gain_error_max_code $code
measure::print_figure baseline_min_v [lindex [measure::worst $baseline min] 1]
measure::print_figure baseline_max_v [lindex [measure::worst $baseline max] 1]
measure::print_figure rise_q400_max_ns [lindex [measure::worst $rise_q400 max] 1]
measure::print_figure overshoot_q400_max_pct [lindex [measure::worst $overshoot_q400 max] 1]
