# Gate-level Verilog of one flat module on a standard-cell library, written as one SPICE subcircuit
# for ngspice. Each instance's pins are mapped by name against the library's .subckt lines (never by
# position: Liberty's pin order is not the subcircuit's), the cells' VPWR and VPB go on the logic
# supply and VGND and VNB on its ground, constants go on the supply or the ground, assigns join
# nets. An unknown cell, a pin that the cell lacks, an input left open or a statement that is not
# read is an error.
#
#   tclsh flow/gates_spice.tcl NETLIST.v CELLS.spice OUT.spice SUPPLY GROUND PIN...
#
# PINS name the module's port bits in the subcircuit's order, a bus bit NAME[3] as NAME3.

namespace eval gates_spice {
    # the cells' supply pins: to the logic supply, and to its ground
    variable supply_pins {VPWR VPB}
    variable ground_pins {VGND VNB}
    # output pins of the kit's standard cells, which may be left open
    variable output_pins {X Y Q Q_N HI LO COUT COUT_N SUM GCLK Z}
}

proc gates_spice::read_file {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# Cell name to its pin list, from the .subckt lines of a SPICE library (with their '+' lines).
proc gates_spice::read_cells {text} {
    set cells {}
    set lines [split [string map {\r ""} $text] \n]
    set n [llength $lines]
    for {set i 0} {$i < $n} {incr i} {
        set line [lindex $lines $i]
        if {![regexp -nocase {^\s*\.subckt\s} $line]} { continue }
        while {$i + 1 < $n && [regexp {^\s*\+(.*)$} [lindex $lines [expr {$i + 1}]] -> more]} {
            append line " $more"
            incr i
        }
        set words [lrange [regexp -all -inline {\S+} $line] 1 end]
        set pins {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} { break }
            lappend pins $word
        }
        set name [lindex $words 0]
        if {$name eq "" || [llength $pins] == 0} { error "cell library: .subckt line with no name or pins: $line" }
        if {[dict exists $cells $name]} { error "cell library: $name defined twice" }
        dict set cells $name $pins
    }
    if {[dict size $cells] == 0} { error "cell library: no .subckt line" }
    return $cells
}

# The statements of a Verilog netlist, with comments and attributes removed.
proc gates_spice::statements {text} {
    regsub -all {\(\*.*?\*\)} $text " " text
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text " " text
    regsub -all {\mendmodule\M} $text ";endmodule;" text
    set result {}
    foreach statement [split $text ";"] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {$statement ne ""} { lappend result $statement }
    }
    return $result
}

# One identifier at the start of text: {name rest}, or an error. An escaped identifier keeps its
# characters without the backslash and ends at white space.
proc gates_spice::identifier {text what} {
    if {[regexp {^\\(\S+)\s*(.*)$} $text -> name rest]
        || [regexp {^([A-Za-z_][A-Za-z0-9_$]*)\s*(.*)$} $text -> name rest]} {
        return [list $name $rest]
    }
    error "no $what at '[string range $text 0 40]'"
}

# The one-bit net that an expression names: a scalar net, a bit of a vector, or a constant
# (CONST0, CONST1). Vectors maps each declared vector to {msb lsb}.
proc gates_spice::bit {expr vectors} {
    set expr [string trim $expr]
    if {[regexp {^1'[bBhH]([01])$} $expr -> value]} { return CONST$value }
    if {[regexp {^[0-9]*'} $expr]} { error "constant '$expr' is not one known bit" }
    lassign [identifier $expr net] name rest
    if {$rest eq ""} {
        if {[dict exists $vectors $name]} { error "'$name' is a vector where one bit is wanted" }
        return $name
    }
    if {![regexp {^\[\s*([0-9]+)\s*\]$} $rest -> index]} { error "cannot read the net '$expr'" }
    if {![dict exists $vectors $name]} { error "'$name' is no vector, in '$expr'" }
    lassign [dict get $vectors $name] msb lsb
    if {$index < min($msb, $lsb) || $index > max($msb, $lsb)} { error "'$expr' is out of the range of $name" }
    return "$name\[$index\]"
}

# The bits of a declaration's names, most significant first for a vector.
proc gates_spice::declared_bits {range names} {
    set bits {}
    foreach name $names {
        if {$range eq ""} {
            lappend bits $name
            continue
        }
        lassign $range msb lsb
        set step [expr {$msb >= $lsb ? -1 : 1}]
        for {set i $msb} {1} {incr i $step} {
            lappend bits "$name\[$i\]"
            if {$i == $lsb} { break }
        }
    }
    return $bits
}

# Parses a flat netlist of one module into a dict: module, ports (bit to direction), instances
# ({cell name {pin bit ...}} each) and assigns ({bit bit} each).
proc gates_spice::parse_verilog {text} {
    set module ""
    set ended 0
    set ports {}
    set vectors {}
    set instances {}
    set assigns {}
    set pending {}
    foreach statement [statements $text] {
        if {[catch {
            if {$ended} { error "text after endmodule" }
            if {$statement eq "endmodule"} {
                if {$module eq ""} { error "endmodule before module" }
                set ended 1
            } elseif {[regexp {^module\s+(.*)$} $statement -> rest]} {
                if {$module ne ""} { error "a second module; one flat module is expected" }
                lassign [identifier $rest "module name"] module rest
                if {$rest ne "" && ![regexp {^\(.*\)$} $rest]} { error "cannot read the port list" }
            } elseif {$module eq ""} {
                error "statement outside a module"
            } elseif {[regexp {^(input|output|inout|wire)\s*(.*)$} $statement -> kind rest]} {
                set range {}
                if {[regexp {^\[\s*([0-9]+)\s*:\s*([0-9]+)\s*\]\s*(.*)$} $rest -> msb lsb rest]} {
                    set range [list $msb $lsb]
                } elseif {[string index $rest 0] eq "\["} {
                    error "cannot read the range"
                }
                set names {}
                foreach item [split $rest ,] {
                    lassign [identifier [string trim $item] "$kind name"] name tail
                    if {$tail ne ""} { error "cannot read '$item'" }
                    lappend names $name
                    if {$range ne ""} { dict set vectors $name $range }
                }
                if {$kind ne "wire"} {
                    foreach b [declared_bits $range $names] { dict set ports $b $kind }
                }
            } elseif {[regexp {^assign\s+(.*?)\s*=\s*(.*)$} $statement -> lhs rhs]} {
                lappend pending [list assign $lhs $rhs]
            } else {
                lassign [identifier $statement "cell name"] cell rest
                lassign [identifier $rest "instance name"] name rest
                if {![regexp {^\((.*)\)$} $rest -> body]} { error "cannot read the instance" }
                lappend pending [list instance $cell $name $body]
            }
        } message]} {
            error "netlist: $message, in '[string range $statement 0 80]'"
        }
    }
    if {$module eq ""} { error "netlist: no module" }
    if {!$ended} { error "netlist: no endmodule" }

    # nets are read once every vector is declared
    foreach item $pending {
        if {[catch {
            if {[lindex $item 0] eq "assign"} {
                lassign $item - lhs rhs
                lappend assigns [list [bit $lhs $vectors] [bit $rhs $vectors]]
            } else {
                lassign $item - cell name body
                set pins {}
                set body [string trim $body]
                while {$body ne ""} {
                    if {![regexp {^\.([A-Za-z_][A-Za-z0-9_]*)\s*\(([^()]*)\)\s*(,\s*|$)(.*)$} $body -> pin expr - body]} {
                        error "cannot read the pins at '[string range $body 0 40]'"
                    }
                    if {[dict exists $pins $pin]} { error "pin $pin given twice" }
                    set expr [string trim $expr]
                    dict set pins $pin [expr {$expr eq "" ? "" : [bit $expr $vectors]}]
                }
                lappend instances [list $cell $name $pins]
            }
        } message]} {
            error "netlist: $message, in [lindex $item 0] [lrange $item 1 2]"
        }
    }
    return [dict create module $module ports $ports instances $instances assigns $assigns]
}

# A SPICE node or instance name from a Verilog one: every character but letters, digits and '_'
# becomes '_'.
proc gates_spice::spice_name {name} {
    return [regsub -all {[^A-Za-z0-9_]} $name _]
}

# A port bit's name in the subcircuit: NAME[3] becomes NAME3.
proc gates_spice::port_name {bit} {
    if {[regexp {^(.*)\[([0-9]+)\]$} $bit -> name index]} { return [spice_name $name]$index }
    return [spice_name $bit]
}

# The representative of a bit among the bits joined by assigns (parent: bit to a joined bit).
proc gates_spice::find {parent bit} {
    while {[dict exists $parent $bit] && [dict get $parent $bit] ne $bit} { set bit [dict get $parent $bit] }
    return $bit
}

# The subcircuit of the parsed netlist on the cells (read_cells), with the pins in the order given:
# the supply, the ground, then every port bit by its subcircuit name. Returns the subcircuit's lines.
proc gates_spice::subcircuit {netlist cells pins} {
    variable supply_pins
    variable ground_pins
    variable output_pins
    set module [dict get $netlist module]
    if {[llength $pins] < 3} { error "pins: the supply, the ground and the ports are wanted" }
    lassign $pins supply ground
    set port_pins [lrange $pins 2 end]

    # port bits against the pins asked for
    set port_of {}
    set is_port {}
    foreach bit [dict keys [dict get $netlist ports]] {
        set name [port_name $bit]
        if {[lsearch -exact $port_pins $name] < 0} { error "port $bit of $module is not among the pins" }
        if {[dict exists $port_of $name]} { error "ports [dict get $port_of $name] and $bit are both $name" }
        dict set port_of $name $bit
        dict set is_port $bit $name
    }
    foreach name $port_pins {
        if {![dict exists $port_of $name]} { error "pin $name is no port of $module" }
    }

    # bits joined by assigns make one class
    set parent {}
    foreach pair [dict get $netlist assigns] {
        lassign $pair a b
        foreach bit $pair { if {![dict exists $parent $bit]} { dict set parent $bit $bit } }
        set ra [find $parent $a]
        set rb [find $parent $b]
        if {$ra ne $rb} { dict set parent $ra $rb }
    }
    set members {}
    foreach bit [dict keys $parent] {
        dict lappend members [find $parent $bit] $bit
    }

    # each class takes one node: its port, the rail of its constant, or the first of its names
    set node_of {}
    dict for {root bits} $members {
        set ports {}
        set constants {}
        foreach bit $bits {
            if {[dict exists $is_port $bit]} { lappend ports [dict get $is_port $bit] }
            if {$bit in {CONST0 CONST1}} { lappend constants $bit }
        }
        if {[llength $ports] > 1} { error "ports [join $ports { and }] are joined by an assign; a buffer must drive one of them" }
        if {[llength $constants] > 1} { error "an assign joins 1'b0 and 1'b1" }
        if {[llength $ports] == 1 && [llength $constants] == 1} {
            error "port [lindex $ports 0] is tied to a constant by an assign; a tie cell must drive it"
        }
        if {[llength $ports] == 1} {
            set node [lindex $ports 0]
        } elseif {[llength $constants] == 1} {
            set node [expr {$constants eq "CONST1" ? $supply : $ground}]
        } else {
            set node [spice_name [lindex [lsort $bits] 0]]
        }
        foreach bit $bits { dict set node_of $bit $node }
    }
    dict for {bit name} $is_port { if {![dict exists $node_of $bit]} { dict set node_of $bit $name } }
    dict set node_of CONST1 $supply
    dict set node_of CONST0 $ground

    # node names are unique regardless of case, as ngspice reads them
    set owner {}
    foreach name [concat [list $supply $ground] $port_pins] {
        set key [string tolower $name]
        if {[dict exists $owner $key]} { error "pin $name is named twice" }
        dict set owner $key $name
    }

    set lines {}
    set used {}
    set instance_names {}
    foreach instance [dict get $netlist instances] {
        lassign $instance cell name connections
        if {![dict exists $cells $cell]} { error "instance $name: unknown cell $cell" }
        set cell_pins [dict get $cells $cell]
        dict for {pin bit} $connections {
            if {[lsearch -exact $cell_pins $pin] < 0} { error "instance $name: cell $cell has no pin $pin" }
            if {$pin in [concat $supply_pins $ground_pins]} {
                error "instance $name: supply pin $pin in the netlist; the supplies are tied here"
            }
        }
        set spice_instance X[spice_name $name]
        set key [string tolower $spice_instance]
        if {[dict exists $instance_names $key]} {
            error "instances [dict get $instance_names $key] and $name are both $spice_instance"
        }
        dict set instance_names $key $name

        set nodes {}
        foreach pin $cell_pins {
            if {$pin in $supply_pins} {
                set node $supply
            } elseif {$pin in $ground_pins} {
                set node $ground
            } elseif {![dict exists $connections $pin] || [dict get $connections $pin] eq ""} {
                if {$pin ni $output_pins} { error "instance $name: input $pin of $cell is left open" }
                set node [spice_name "${name}_${pin}_open"]
                set bit "open pin $pin of $name"
            } else {
                set bit [dict get $connections $pin]
                if {[dict exists $node_of $bit]} {
                    set node [dict get $node_of $bit]
                } else {
                    set node [spice_name $bit]
                    dict set node_of $bit $node
                    # an internal node's name must meet no other net's or pin's
                    set key [string tolower $node]
                    if {[dict exists $owner $key]} { error "net $bit and [dict get $owner $key] are both node $node" }
                    dict set owner $key $bit
                }
                dict set used $node 1
            }
            lappend nodes $node
        }
        lappend lines "$spice_instance [join $nodes { }] $cell"
    }
    foreach name $port_pins {
        if {![dict exists $used $name]} { error "port [dict get $port_of $name] reaches no cell" }
    }
    return [concat [list ".subckt $module [join $pins { }]"] $lines [list ".ends $module"]]
}

proc gates_spice::main {argv} {
    if {[llength $argv] < 6} {
        error "usage: tclsh flow/gates_spice.tcl NETLIST.v CELLS.spice OUT.spice SUPPLY GROUND PIN..."
    }
    lassign $argv verilog library out
    set pins [lrange $argv 3 end]
    set netlist [parse_verilog [read_file $verilog]]
    set cells [read_cells [read_file $library]]
    set body [subcircuit $netlist $cells $pins]
    lassign $pins supply ground
    set f [open $out.tmp w]
    puts $f "* [dict get $netlist module]: gate-level netlist on the kit's standard cells,\
        [expr {[llength $body] - 2}] cells."
    puts $f "* Generated by flow/gates_spice.tcl from $verilog; do not edit."
    puts $f "* Pins mapped by name against the cells' .subckt lines; VPWR and VPB on $supply, VGND and VNB on $ground."
    puts $f [join $body \n]
    close $f
    file rename -force $out.tmp $out
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {gates_spice::main $::argv} message]} {
        puts stderr "gates_spice: $message"
        exit 1
    }
}
