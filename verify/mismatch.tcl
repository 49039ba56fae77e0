# Report of the mismatch run: count, mean, sigma and worst sample of each figure at each corner,
# and whether every sample meets its limit. Exits 1 when a sample misses one.
# Usage: tclsh verify/mismatch.tcl build/verify/mismatch/spec/values.csv [SAMPLES]

source [file join [file dirname [info script]] report.tcl]

# Rows of verify/mismatch.toml: name, figure, unit, and bounds at each corner. A limit is min or
# max. A baseline has none: its worst sample is the one farthest from the rest level, 0.139 VDDA
# (0.25 V at 1.8 V, 0.2375 V at 1.71 V), and its 3-sigma spread is set against the 20 mV budget
# of the output baseline at code 31.
set figures {
    {inl linearity.inl_max_pct % {ss_cold {max 0.5} ff_hot_low {max 0.5}}}
    {linearity_baseline linearity.baseline_v V {ss_cold {nominal 0.2375 spread 0.020}
                                                ff_hot_low {nominal 0.2375 spread 0.020}}}
    {gain_code31 gain.code31_mv_per_fc mV/fC {tt {min 2.4 max 3.6}}}
    {gain_baseline gain.baseline_v V {tt {nominal 0.25 spread 0.020}}}
}

proc limit_words {bounds unit} {
    set words {}
    if {[dict exists $bounds min]} { lappend words "at least [dict get $bounds min] $unit" }
    if {[dict exists $bounds max]} { lappend words "at most [dict get $bounds max] $unit" }
    return [join $words " and "]
}

proc report_row {records figure expected} {
    lassign $figure row name unit corner_bounds
    set values [report::by_corner $records $row]
    set missed 0
    dict for {corner bounds} $corner_bounds {
        if {![dict exists $values $corner]} { error "row $row has no values at $corner" }
        set summary [report::summary [dict get $values $corner] $bounds]
        dict with summary {
            if {$expected ne "" && $count != $expected} {
                error "row $row at $corner has $count samples, $expected expected"
            }
            puts [format "%s at %s: %d samples, mean %.5g %s, sigma %.4g %s, worst sample %s = %.5g %s" \
                $name $corner $count $mean $unit $sigma $unit $worst_sample $worst_value $unit]
            if {[dict exists $bounds min] || [dict exists $bounds max]} {
                set limit [limit_words $bounds $unit]
                if {$outside == 0} {
                    puts "    limit $limit: every sample met"
                } else {
                    puts "    limit $limit: MISSED by $outside of $count samples"
                    set missed 1
                }
            }
            if {[dict exists $bounds nominal]} {
                set rest [dict get $bounds nominal]
                puts [format "    rest level %.5g %s: mean %+.4g %s from it, worst sample %+.4g %s" $rest $unit \
                    [expr {$mean - $rest}] $unit [expr {$worst_value - $rest}] $unit]
            }
            if {[dict exists $bounds spread]} {
                set spread [expr {3 * $sigma}]
                set budget [dict get $bounds spread]
                puts [format "    3 sigma %.4g %s against a %.4g %s budget: %s" $spread $unit $budget $unit \
                    [expr {$spread <= $budget ? "within" : "OVER"}]]
            }
        }
    }
    foreach corner [dict keys $values] {
        if {![dict exists $corner_bounds $corner]} { error "row $row has values at $corner, which it does not run at" }
    }
    return $missed
}

if {[llength $argv] ni {1 2}} {
    puts stderr "usage: tclsh verify/mismatch.tcl VALUES_CSV \[SAMPLES\]"
    exit 2
}
lassign $argv path expected
if {$expected ne "" && (![string is integer -strict $expected] || $expected < 2)} {
    puts stderr "mismatch: SAMPLES must be an integer of 2 or more, not '$expected'"
    exit 2
}

set missed 0
if {[catch {
    set records [report::read_values $path]
    puts "Mismatch samples from $path (schematic)"
    foreach figure $figures {
        if {[report_row $records $figure $expected]} { set missed 1 }
    }
} message]} {
    puts stderr "mismatch: $message"
    exit 1
}
puts [expr {$missed ? "Some sample misses its limit." : "Every sample meets its limit."}]
exit $missed
