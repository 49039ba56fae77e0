# Runs the ngspice decks of a command bench on the corner's header and the cells' netlist,
# both named by signoff, with the same start-up settings as its own deck benches.

namespace eval deck {}

proc deck::run {name body} {
    global env
    foreach key {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($key)]} { error "deck $name: $key is not set; run the bench through signoff" }
    }
    set dir $env(SIGNOFF_DIR)
    set root [pwd]
    set init [open [file join $dir .spiceinit] w]
    puts $init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    puts $init "setcs sourcepath = ( \$sourcepath '$root' )"
    close $init

    set f [open [file join $dir $name.sp] w]
    puts $f "Ansvelo $name"
    puts $f ".include $env(SIGNOFF_HEADER)"
    puts $f ".include $env(SIGNOFF_NETLIST)"
    puts $f $body
    puts $f ".end"
    close $f

    # ngspice's notes go to stderr, which is kept apart so that they never split a printed value
    set log [file join $dir $name.log]
    set status [catch {exec sh -c "cd '$dir' && ngspice -b '$name.sp' > '$name.log' 2> '$name.err'"} message]
    set text ""
    set notes ""
    foreach {path variable} [list $log text [file join $dir $name.err] notes] {
        if {[file readable $path]} {
            set lf [open $path r]
            set $variable [read $lf]
            close $lf
        }
    }
    if {$status} { error "deck $name: ngspice failed: $message; see $log" }
    foreach line [split "$text\n$notes" \n] {
        if {[regexp -nocase {^\s*(error|fatal)|non-existent node} $line]} {
            error "deck $name: ngspice: $line; see $log"
        }
    }
    return $text
}

# The value printed as 'name = number' in an ngspice log; an error where it is missing.
proc deck::value {text name} {
    if {![regexp -line "^\\s*[string map {( \\( ) \\) . \\.} $name]\\s*=\\s*(\\S+)" $text -> value]} {
        error "deck: no value '$name' in the log"
    }
    if {![string is double -strict $value]} { error "deck: '$name' is '$value', no number" }
    return $value
}
