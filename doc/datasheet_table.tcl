# The datasheet's table of electrical characteristics, from the values.csv that a `signoff run`
# leaves in its spec/ folder: for each row, the least value over the corners and samples, the
# value at tt, the greatest, and its limits from the configuration files.
# Usage: tclsh doc/datasheet_table.tcl VALUES.csv CONFIG.toml...   (prints Markdown)

namespace eval sheet {}

# Rows of values.csv (row,where,value,unit,netlist) as a dict: row -> list of {where value}.
proc sheet::read_values {path} {
    if {![file readable $path]} { error "$path: no such file" }
    set f [open $path r]
    set lines [split [string trim [read $f]] \n]
    close $f
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { error "$path: unexpected header" }
    set values [dict create]
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set fields [split $line ,]
        if {[llength $fields] != 5} { error "$path: line $n has [llength $fields] fields" }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value]} { error "$path: line $n: '$value' is no number" }
        dict lappend values $row [list $where $value $unit $netlist]
    }
    if {[dict size $values] == 0} { error "$path: no values" }
    return $values
}

# Least, typical (the value at tt, or the mean of the tt samples) and greatest of one row's values.
proc sheet::summary {entries} {
    set least ""
    set greatest ""
    set typical {}
    foreach entry $entries {
        lassign $entry where value
        if {$least eq "" || $value < $least} { set least $value }
        if {$greatest eq "" || $value > $greatest} { set greatest $value }
        if {[regexp {^tt([ _]sample[ _]\d+)?$} $where]} { lappend typical $value }
    }
    if {$least eq ""} { error "summary: no values" }
    set typ ""
    if {[llength $typical] > 0} {
        set typ [expr {[tcl::mathop::+ {*}$typical] / double([llength $typical])}]
    }
    return [list $least $typ $greatest]
}

# The [[spec]] rows of TOML files: a dict of name -> {figure min max unit about}.
proc sheet::read_rows {paths} {
    set rows [dict create]
    foreach path $paths {
        set f [open $path r]
        set text [read $f]
        close $f
        set in_spec 0
        set current [dict create]
        foreach line [split $text \n] {
            set line [string trim $line]
            if {[string match {\[*} $line]} {
                if {$in_spec && [dict exists $current name]} { dict set rows [dict get $current name] $current }
                set in_spec [expr {$line eq {[[spec]]}}]
                set current [dict create]
                continue
            }
            if {!$in_spec || ![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} continue
            dict set current $key [string trim $value {"}]
        }
        if {$in_spec && [dict exists $current name]} { dict set rows [dict get $current name] $current }
    }
    return $rows
}

proc sheet::number {value} {
    if {$value eq ""} { return "" }
    if {$value == round($value) && abs($value) < 1e6} { return [format %.0f $value] }
    if {abs($value) >= 100} { return [format %.0f $value] }
    if {abs($value) >= 10} { return [format %.1f $value] }
    if {abs($value) >= 1} { return [format %.2f $value] }
    return [format %.3g $value]
}

proc sheet::limit {row} {
    set parts {}
    if {[dict exists $row min]} { lappend parts "at least [dict get $row min]" }
    if {[dict exists $row max]} { lappend parts "at most [dict get $row max]" }
    return [join $parts ", "]
}

# One Markdown table: the rows in the order given, each with its words and its source.
proc sheet::table {values rows order} {
    set out "| Parameter | Min | Typ (tt) | Max | Limit | Unit | Corners | Source |\n"
    append out "|---|---|---|---|---|---|---|---|\n"
    foreach {name words source} $order {
        if {![dict exists $values $name]} { error "no values of row $name" }
        if {![dict exists $rows $name]} { error "no [[spec]] row $name" }
        set row [dict get $rows $name]
        lassign [summary [dict get $values $name]] least typ greatest
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        set where [lsort -unique [lmap e [dict get $values $name] {regsub {[ _]sample[ _]\d+$} [lindex $e 0] {}}]]
        set samples [llength [lsearch -all -regexp [lmap e [dict get $values $name] {lindex $e 0}] {[ _]sample[ _]\d+$}]]
        set corners [join $where ", "]
        if {$samples > 0} { append corners " ($samples mismatch samples)" }
        append out "| $words | [number $least] | [number $typ] | [number $greatest] | [limit $row] | $unit | $corners | $source |\n"
    }
    return $out
}

if {[info exists argv0] && [file tail $argv0] eq "datasheet_table.tcl"} {
    if {$argc < 2} { error "usage: tclsh doc/datasheet_table.tcl VALUES.csv CONFIG.toml..." }
    set values [sheet::read_values [lindex $argv 0]]
    set rows [sheet::read_rows [lrange $argv 1 end]]
    puts -nonewline [sheet::table $values $rows {
        gain_code31 {Charge gain at code 31, 0.2 pC} extracted
        gain_error {Gain error over the 32 codes against 0.5 mV/fC (2 + 4 code / 31), 0.2 pC} extracted
        noise {Output noise at code 31, 10 kHz to 50 MHz, rms} extracted
        risetime {Risetime 10 to 90%, 0.2 pC, slowest code} extracted
        overshoot {Overshoot, 0.2 pC, worst code} extracted
        nonlinearity {Nonlinearity, 0.02 to 0.4 pC at code 31, of full scale} extracted
        nonlinearity_mismatch {Nonlinearity with mismatch} extracted
        wakeup {Amplitude 3 us after enable against steady state, 0.2 pC} {extracted, sequencer RTL}
        wakeup_out_clamped {OUT's highest value while CLAMP is high at wake-up (own row)} {extracted, sequencer RTL}
        gain_change_ready {Amplitude one clock after READY returns from a change of code 0 to 31 against steady state, 0.2 pC (own row)} {extracted, sequencer RTL}
        powerdown_current {Power-down current of VDDA, reference off} extracted
        active_power {Active power, VDDA and VDDD, clock running} {extracted, sequencer gate level}
        power_sequencer_count {Release of RST after EN in the power run (own row)} {sequencer gate level}
        stability {Least loop phase margin} extracted
        risetime_ratio {Slowest over fastest risetime across codes (stretch)} extracted
        model_agreement {Model against transistors, 0.2 pC at code 16} {model and extracted}
        model_gain_code31 {Model's charge gain at code 31} model
        sequencer_bench {Sequencer bench failures} {RTL and model}
        sequencer_checks {Sequencer bench checks} {RTL and model}
        sequencer_reset {Sequencer outputs unknown after reset} RTL
        sequencer_route {Routing and antenna violations of the routed sequencer} layout
        sequencer_slack_slow {Worst slack, slow corner, 5% derate} layout
        sequencer_slack_fast {Worst slack, fast corner, 5% derate} layout
    }]
}
