# Post-script of the gain-change bench: the pulse one clock after READY returns from a change of
# code 0 to 31, against the reference pulse 6 us later, and the sequencer's edges of the change.
source [file join [file dirname [info script]] measure.tcl]

set change 2.82e-6
set first 3.455e-6
set reference 9.455e-6
set columns [measure::read_columns [file join $env(SIGNOFF_DIR) gain_change.txt] \
    {time v(out) v(xchannel.clamp) v(ready) v(xchannel.c0) v(xchannel.g0)}]
set times [dict get $columns time]
if {![info exists env(SIGNOFF_VDD)]} { error "gain_change: SIGNOFF_VDD is not set; run the bench through signoff" }
set half [expr {0.5 * $env(SIGNOFF_VDD)}]

# logic edges after the change, crossing half the corner's supply: G0 and CLAMP rise on the edge
# of the change, CLAMP and C0 (C from 7 to 0) fall on the edge where the clamp opens, READY rises
set g_moves [measure::rising_cross $times [dict get $columns v(xchannel.g0)] $half $change]
set clamp_rises [measure::rising_cross $times [dict get $columns v(xchannel.clamp)] $half $change]
set clamp_falls [measure::falling_cross $times [dict get $columns v(xchannel.clamp)] $half $clamp_rises]
set c_moves [measure::falling_cross $times [dict get $columns v(xchannel.c0)] $half $change]
set ready_rises [measure::rising_cross $times [dict get $columns v(ready)] $half $clamp_falls]
if {abs($c_moves - $clamp_falls) > 5e-9} {
    error "gain_change: C moved at [expr {1e6 * $c_moves}] us, the clamp opened at [expr {1e6 * $clamp_falls}] us"
}
if {$ready_rises > $first} {
    error "gain_change: READY rose at [expr {1e6 * $ready_rises}] us, after the pulse at [expr {1e6 * $first}] us"
}

lassign [measure::against_reference $times [dict get $columns v(out)] $first $ready_rises $reference] error early late
measure::print_figure error_pct $error
measure::print_figure amplitude_first_v $early
measure::print_figure amplitude_reference_v $late
measure::print_figure g_move_ns [expr {1e9 * ($g_moves - $change)}]
measure::print_figure clamp_ns [expr {1e9 * ($clamp_falls - $clamp_rises)}]
measure::print_figure ready_after_clamp_ns [expr {1e9 * ($ready_rises - $clamp_falls)}]
