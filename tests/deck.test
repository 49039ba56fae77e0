# Tests of the log reading in benches/deck.tcl.

source [file join $::root benches deck.tcl]

set log "Circuit: Ansvelo pdcurrent\nidd_off = -1.234000e-07\nidd_on = 2.5e-3\n"
check_near "value from a log" {deck::value $log idd_off} -1.234e-07 1e-15
check_near "the named value, not the first" {deck::value $log idd_on} 2.5e-3 1e-12
check_error "value missing from a log" {deck::value $log idd_worst} "*no value*"
check_error "garbled value" {deck::value "idd_off = 1.2.3\n" idd_off} "*no number*"
check_error "deck outside signoff" {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set result [catch {deck::run probe ""} message]
    array set ::env $saved
    if {$result} { error $message }
} "*SIGNOFF_DIR is not set*"
