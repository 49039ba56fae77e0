# Post-script of the overload bench: for 3 and 10 times full scale at code 31, the time OUT stays
# at its rail and the time until it is back within 1% of full scale (1.2 V) of its baseline.
source [file join [file dirname [info script]] measure.tcl]

foreach times {3 10} {
    set c [measure::read_columns [file join $env(SIGNOFF_DIR) overload_x$times.txt] {time v(out)}]
    set o [measure::overload [dict get $c time] [dict get $c v(out)] 0.2e-6 1.2]
    measure::print_figure x${times}_rail_v [dict get $o rail]
    measure::print_figure x${times}_at_rail_us [expr {[dict get $o at_rail] * 1e6}]
    measure::print_figure x${times}_recovery_us [expr {[dict get $o recovery] * 1e6}]
}
