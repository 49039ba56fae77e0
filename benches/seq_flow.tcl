# seq_flow bench: the sequencer through the stock OpenROAD flow on sky130hd (flow/config.mk) into
# $SIGNOFF_DIR/flow, then the routed design timed with the slow Liberty alone and with the fast one
# alone (flow/corner.tcl). Prints the route's DRC and antenna violations and, at each corner, the
# worse of the worst setup and worst hold slack, with the 5% derate of the constraints.
# Run from the project's root; exits non-zero when the flow fails or a figure cannot be read.

namespace eval seq_flow {}

# Reads one whole file; an empty file is an error.
proc seq_flow::read_text {path} {
    if {![file readable $path]} { error "$path: not readable" }
    set f [open $path r]
    set text [read $f]
    close $f
    if {[string trim $text] eq ""} { error "$path: empty" }
    return $text
}

# The pairs of a flat JSON object of numbers and strings, as the flow's metrics files are, in file
# order. Strict: anything else (nesting, a trailing comma, a number run into letters) is an error.
proc seq_flow::flat_json {text} {
    set body [string trim $text]
    if {![regexp {^\{(.*)\}$} $body -> body]} { error "no JSON object" }
    set number {-?(?:0|[1-9][0-9]*)(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
    set string {"(?:[^"\\]|\\.)*"}
    set pair [string map [list KEY {"((?:[^"\\]|\\.)*)"} VALUE "$number|$string|true|false|null"] \
        {^\s*KEY\s*:\s*(VALUE)\s*(,|$)}]
    set pairs {}
    set body [string trim $body]
    while {$body ne ""} {
        if {![regexp $pair $body whole key value comma]} {
            error "not a flat JSON object near '[string range $body 0 40]'"
        }
        lappend pairs $key $value
        set body [string range $body [string length $whole] end]
        if {$comma eq "," && [string trim $body] eq ""} { error "trailing comma" }
    }
    return $pairs
}

# Routing DRC errors plus antenna-violating nets, from the detailed route's metrics
# (logs/.../5_2_route.json). The flow writes the antenna count once per check, and its last check
# follows the last repair, so the last value of a repeated key counts, as in any JSON reader.
proc seq_flow::route_violations {path} {
    set text [read_text $path]
    if {[catch {flat_json $text} pairs]} { error "$path: $pairs" }
    set metrics [dict create {*}$pairs]
    set total 0
    foreach key {detailedroute__route__drc_errors detailedroute__antenna__violating__nets} {
        if {![dict exists $metrics $key]} { error "$path: no $key" }
        set value [dict get $metrics $key]
        if {![regexp {^[0-9]+$} $value]} { error "$path: $key is '$value', no count" }
        incr total $value
    }
    return $total
}

# The worse of the worst setup and worst hold slack, in ns, from a log of flow/corner.tcl with its
# lines 'setup_ws X' and 'hold_ws Y'. Each must appear once, as a finite number.
proc seq_flow::corner_slack {path} {
    set text [read_text $path]
    set worst {}
    foreach name {setup_ws hold_ws} {
        set found [regexp -all -inline -line "^${name}\\s+(\\S+)\\s*\$" $text]
        if {[llength $found] == 0} { error "$path: no $name" }
        if {[llength $found] > 2} { error "$path: $name appears more than once" }
        set value [lindex $found 1]
        if {![string is double -strict $value] || [string match -nocase *inf* $value]
            || [string match -nocase *nan* $value]} {
            error "$path: $name is '$value', no number"
        }
        if {$worst eq "" || $value < $worst} { set worst $value }
    }
    return $worst
}

# Values that the flow's own make computes from the configuration (print-NAME).
proc seq_flow::flow_vars {make_args names} {
    set targets {}
    foreach name $names { lappend targets print-$name }
    set text [exec make -s {*}$make_args {*}$targets 2>@1]
    set values {}
    foreach name $names {
        if {![regexp -line "^${name}: (.+)\$" $text -> value]} { error "flow: no value of $name" }
        dict set values $name [string trim $value]
    }
    return $values
}

proc seq_flow::main {} {
    global env
    foreach key {SIGNOFF_DIR FLOW_HOME} {
        if {![info exists env($key)]} { error "$key is not set; run the bench through signoff" }
    }
    set dir [file normalize $env(SIGNOFF_DIR)]
    set work [file join $dir flow]
    set make_args [list -C $env(FLOW_HOME) DESIGN_CONFIG=[file normalize flow/config.mk] WORK_HOME=$work]

    # The whole flow, from synthesis to the final report, in a folder of this run's own.
    file delete -force $work
    set log [file join $dir flow.log]
    set start [clock seconds]
    if {[catch {exec make {*}$make_args >$log 2>@1} message]} {
        error "flow failed: [string range $message 0 400]; see $log"
    }
    puts "flow_seconds = [expr {[clock seconds] - $start}]"

    set vars [flow_vars $make_args {LOG_DIR RESULTS_DIR SEQ_SDC SLOW_LIB_FILES FAST_LIB_FILES}]
    set violations [route_violations [file join [dict get $vars LOG_DIR] 5_2_route.json]]

    # Each corner alone: its Liberty, the committed constraints, the routed design and its SPEF.
    set slack {}
    foreach corner {slow fast} {
        set lib [dict get $vars [string toupper $corner]_LIB_FILES]
        if {[llength $lib] != 1} { error "flow: $corner corner has [llength $lib] Liberty files, one expected" }
        set corner_log [file join $dir corner_$corner.log]
        set env(RESULTS) [dict get $vars RESULTS_DIR]
        set env(LIB) $lib
        set env(SEQ_SDC) [dict get $vars SEQ_SDC]
        if {[catch {exec openroad -no_init -exit flow/corner.tcl >$corner_log 2>@1} message]} {
            error "timing at the $corner corner failed: $message; see $corner_log"
        }
        dict set slack $corner [corner_slack $corner_log]
    }

    puts "violations = $violations"
    puts "slack_slow_ns = [dict get $slack slow]"
    puts "slack_fast_ns = [dict get $slack fast]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch seq_flow::main message]} {
        puts stderr "seq_flow: $message"
        exit 1
    }
}
