# Sequencer bench in Icarus: prints failures and checks, and each failed check as a comment.
# Run from the project's root; benches/seq_reset.tcl uses the same procedures.

namespace eval seqlog {}

proc seqlog::read {path} {
    if {![file readable $path]} { error "$path: no such file" }
    set f [open $path r]
    set text [::read $f]
    close $f
    return $text
}

# Log of seq_bench.sv: 'check NAME pass', 'check NAME FAIL detail' and one closing
# 'checks N failures M' that must agree with them. Any other line is an error.
proc seqlog::parse_bench {text} {
    set checks 0
    set failures 0
    set fails {}
    set names {}
    set summary {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {$summary ne ""} { error "line $number follows the summary: '$line'" }
        if {[regexp {^check (\S+) pass$} $line -> name]} {
            set failed 0
        } elseif {[regexp {^check (\S+) FAIL (\S.*)$} $line -> name detail]} {
            set failed 1
        } elseif {[regexp {^checks ([0-9]+) failures ([0-9]+)$} $line -> total failed_total]} {
            set summary [list [scan $total %d] [scan $failed_total %d]]
            continue
        } else {
            error "line $number cannot be parsed: '$line'"
        }
        if {$name in $names} { error "line $number repeats check '$name'" }
        lappend names $name
        incr checks
        if {$failed} {
            incr failures
            lappend fails $name $detail
        }
    }
    if {$summary eq ""} { error "no summary line 'checks N failures M'" }
    lassign $summary total failed_total
    if {$total != $checks || $failed_total != $failures} {
        error "the summary gives $total checks and $failed_total failures, the check lines $checks and $failures"
    }
    return [dict create checks $checks failures $failures fails $fails]
}

# Log of seq_reset.sv: for each stage, 'unknown STAGE BIT VALUE' for each unknown output bit and
# 'outputs STAGE unknown N', then 'unknown_outputs = N', the larger of the two stages.
proc seqlog::parse_reset {text} {
    set stages {reset clocked}
    set listed [dict create reset {} clocked {}]
    set counts [dict create]
    set summary {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {$summary ne ""} { error "line $number follows the summary: '$line'" }
        if {[regexp {^unknown (\S+) (\S+) ([xXzZ])$} $line -> stage bit value]} {
            if {$stage ni $stages} { error "line $number names no stage: '$line'" }
            if {[dict exists $counts $stage]} { error "line $number follows the count of '$stage'" }
            dict lappend listed $stage $bit
        } elseif {[regexp {^outputs (\S+) unknown ([0-9]+)$} $line -> stage count]} {
            if {$stage ni $stages} { error "line $number names no stage: '$line'" }
            if {[dict exists $counts $stage]} { error "line $number counts '$stage' twice" }
            dict set counts $stage [scan $count %d]
        } elseif {[regexp {^unknown_outputs = ([0-9]+)$} $line -> count]} {
            set summary [scan $count %d]
        } else {
            error "line $number cannot be parsed: '$line'"
        }
    }
    if {$summary eq ""} { error "no summary line 'unknown_outputs = N'" }
    set worst 0
    foreach stage $stages {
        if {![dict exists $counts $stage]} { error "no count for the stage '$stage'" }
        set count [dict get $counts $stage]
        if {$count != [llength [dict get $listed $stage]]} {
            error "stage '$stage' counts $count unknown bits and lists [llength [dict get $listed $stage]]"
        }
        if {$count > $worst} { set worst $count }
    }
    if {$summary != $worst} { error "the summary gives $summary unknown outputs, the stages $worst" }
    return [dict create unknown_outputs $summary unknown $listed]
}

# Compiles the sources into the run's folder and runs them there; returns the path of the log.
# Either step's failure ends the script with its output.
proc seqlog::simulate {top sources plusargs} {
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        set dir [file join build $top]
    }
    file mkdir $dir
    set dir [file normalize $dir]
    set program [file join $dir $top.vvp]
    set compile_log [file join $dir $top.compile.log]
    if {[catch {exec iverilog -g2012 -s $top -o $program {*}$sources >& $compile_log}]} {
        puts stderr [seqlog::read $compile_log]
        puts stderr "$top: compile failed"
        exit 1
    }
    set log [file join $dir $top.log]
    set here [pwd]
    cd $dir
    set status [catch {exec vvp -n $program {*}$plusargs > $log 2> $top.stderr.log}]
    cd $here
    if {$status} {
        puts stderr [seqlog::read [file join $dir $top.stderr.log]]
        puts stderr "$top: vvp failed"
        exit 1
    }
    return $log
}

proc seqlog::bench_main {} {
    set sources {
        rtl/ansvelo_comp_map.sv rtl/ansvelo_seq.sv
        model/ansvelo_detector.sv model/ansvelo_model.sv benches/seq_bench.sv
    }
    set log [seqlog::simulate seq_bench $sources \
        [list +comp_map=[file normalize design/comp_map.tsv] +ansvelo_seed=1]]
    if {[catch {seqlog::parse_bench [seqlog::read $log]} result]} {
        puts stderr "seq_bench: $log: $result"
        exit 1
    }
    puts "failures = [dict get $result failures]"
    puts "checks = [dict get $result checks]"
    foreach {name detail} [dict get $result fails] {
        puts "# FAIL $name: [string map {= :} $detail]"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    seqlog::bench_main
}
