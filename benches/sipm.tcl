# Post-script of the SiPM bench: for each source (fall tau, source capacitance), the amplitude,
# the risetime, and the ballistic deficit: the shortfall of the amplitude against the peak that
# the same charge would give if it arrived at once. That peak is estimated from the first case
# (the benches' 5 ns detector), divided by the first-order deficit of a 5 ns fall on the 1 us
# decay (about 2.6%). The first-order deficit of each fall is printed beside it.
source [file join [file dirname [info script]] measure.tcl]

set dir $env(SIGNOFF_DIR)
set decay 1e-6
set cases {{5 10} {20 33} {50 100} {100 300}}

foreach k [measure::range 0 3] source $cases {
    lassign $source tau_ns c_pf
    set c [measure::read_columns [file join $dir sipm_$k.txt] {time v(out)}]
    set p [measure::peak [dict get $c time] [dict get $c v(out)] 0.2e-6]
    dict set amplitude $k [dict get $p amplitude]
    measure::print_figure tau${tau_ns}_c${c_pf}_amplitude_mv [expr {[dict get $p amplitude] * 1e3}]
    measure::print_figure tau${tau_ns}_c${c_pf}_rise_ns [expr {[dict get $p rise] * 1e9}]
}
# The charge at once, from the first case and its own (small) deficit
set full [expr {[dict get $amplitude 0] / [measure::ballistic_fraction 5e-9 $decay]}]
foreach k [measure::range 0 3] source $cases {
    lassign $source tau_ns c_pf
    measure::print_figure tau${tau_ns}_c${c_pf}_deficit_pct \
        [expr {100.0 * (1.0 - [dict get $amplitude $k] / $full)}]
    measure::print_figure tau${tau_ns}_c${c_pf}_first_order_pct \
        [expr {100.0 * (1.0 - [measure::ballistic_fraction [expr {$tau_ns * 1e-9}] $decay])}]
}
