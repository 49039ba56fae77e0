# Post-script of the wake-up bench: the first pulse, 3 us after enable, against the reference
# pulse late in the same transient, and the time at which the biases settle.
source [file join [file dirname [info script]] measure.tcl]

set enable 0.1e-6
set first 3.1e-6
set reference 9.1e-6
set columns [measure::read_columns [file join $env(SIGNOFF_DIR) wakeup.txt] \
    {time v(out) v(xchannel.xcore.vbase_int) v(xchannel.xcore.vbase_vga) v(xchannel.xcore.vgate)
     v(xchannel.rst) v(xchannel.clamp) v(ready)}]
set times [dict get $columns time]

lassign [measure::against_reference $times [dict get $columns v(out)] $first [expr {$first - 0.1e-6}] $reference] error early late
measure::print_figure error_pct $error
measure::print_figure amplitude_first_v $early
measure::print_figure amplitude_reference_v $late

# biases within 1 mV of their value just before the release of RST
foreach node {vbase_int vbase_vga vgate} {
    dict set settle $node [expr {1e6 * [measure::settle_time $times [dict get $columns v(xchannel.xcore.$node)] $enable 2.3e-6 1e-3]}]
    measure::print_figure ${node}_settle_us [dict get $settle $node]
}
lassign [measure::worst $settle max] node value
measure::print_figure bias_settle_us $value

# The sequencer (its RTL through d_cosim here, or its gate-level netlist in wakeup_gates):
# RST and CLAMP released, and READY raised, after EN
# logic levels cross half the corner's supply, which the logic supply follows
if {![info exists env(SIGNOFF_VDD)]} { error "wakeup: SIGNOFF_VDD is not set; run the bench through signoff" }
set half [expr {0.5 * $env(SIGNOFF_VDD)}]
foreach {name signal} {rst_release_us v(xchannel.rst) clamp_release_us v(xchannel.clamp)} {
    measure::print_figure $name [expr {1e6 * ([measure::falling_cross $times [dict get $columns $signal] $half $enable] - $enable)}]
}
measure::print_figure ready_us [expr {1e6 * ([measure::rising_cross $times [dict get $columns v(ready)] $half $enable] - $enable)}]

# OUT's highest value while CLAMP is high, from EN through the release: the clamp holds it at the
# baseline (VBASE_VGA, about 0.25 V) while the biases start.
measure::print_figure out_clamp_max_v [measure::max_while_high [dict get $columns v(out)] [dict get $columns v(xchannel.clamp)] $half]
