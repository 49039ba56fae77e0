# Table of the crossings run: each row's value at each corner, from signoff's values.csv.
# signoff's own output says which rows are met; this only lays the values side by side.
# Usage: tclsh verify/crossings.tcl build/verify/crossings/spec/values.csv

source [file join [file dirname [info script]] report.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh verify/crossings.tcl VALUES_CSV"
    exit 2
}
if {[catch {report::read_values [lindex $argv 0]} records]} {
    puts stderr "crossings: $records"
    exit 1
}

set corners {}
set rows {}
set units [dict create]
foreach record $records {
    lassign [report::place [dict get $record where]] corner sample
    if {$sample ne ""} { error "[dict get $record where]: the crossings run has no mismatch samples" }
    if {$corner ni $corners} { lappend corners $corner }
    if {[dict get $record row] ni $rows} { lappend rows [dict get $record row] }
    if {[dict exists $record unit]} { dict set units [dict get $record row] [dict get $record unit] }
}

puts "| Row | Unit | [join $corners { | }] |"
puts "|---|---|[string repeat ---| [llength $corners]]"
foreach row $rows {
    set values [report::by_corner $records $row]
    set cells {}
    foreach corner $corners {
        if {![dict exists $values $corner]} {
            lappend cells "-"
        } else {
            set found {}
            foreach pair [dict get $values $corner] { lappend found [format %.4g [lindex $pair 1]] }
            lappend cells [join $found ", "]
        }
    }
    set unit [expr {[dict exists $units $row] ? [dict get $units $row] : ""}]
    puts "| $row | $unit | [join $cells { | }] |"
}
