#!/usr/bin/env tclsh
# Runs every tests/*.test file and prints 'N passed, N failed'; exits 1 on any failure.

set ::passed 0
set ::failed 0
set ::here [file dirname [file normalize [info script]]]
set ::root [file dirname $::here]

proc check {name body expected} {
    if {[catch {uplevel 1 $body} result]} {
        puts "FAIL $name: error: $result"
        incr ::failed
    } elseif {$result ne $expected} {
        puts "FAIL $name: got '$result', expected '$expected'"
        incr ::failed
    } else {
        incr ::passed
    }
}

proc check_near {name body expected tolerance} {
    if {[catch {uplevel 1 $body} result]} {
        puts "FAIL $name: error: $result"
        incr ::failed
    } elseif {abs($result - $expected) > $tolerance} {
        puts "FAIL $name: got $result, expected $expected within $tolerance"
        incr ::failed
    } else {
        incr ::passed
    }
}

proc check_error {name body pattern} {
    if {![catch {uplevel 1 $body} result]} {
        puts "FAIL $name: no error, got '$result'"
        incr ::failed
    } elseif {![string match $pattern $result]} {
        puts "FAIL $name: error '$result' does not match '$pattern'"
        incr ::failed
    } else {
        incr ::passed
    }
}

proc case_path {name} { return [file join $::here cases $name] }

foreach test_file [lsort [glob -directory $::here *.test]] {
    source $test_file
}
puts "$::passed passed, $::failed failed"
exit [expr {$::failed > 0}]
