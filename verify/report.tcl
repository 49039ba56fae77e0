# Figures that signoff leaves in spec/values.csv, and their statistics over mismatch samples.
# Every procedure raises an error rather than return a figure it could not read.

namespace eval report {}

# Fields of one line as Python's csv module writes them: commas between fields, and double
# quotes around a field that holds a comma or a quote, with inner quotes doubled.
proc report::split_csv {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$quoted} {
            if {$char ne "\""} {
                append field $char
            } elseif {[string index $line [expr {$i + 1}]] eq "\""} {
                append field "\""
                incr i
            } else {
                set quoted 0
            }
        } elseif {$char eq "\""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} { error "unclosed quote in '$line'" }
    lappend fields $field
    return $fields
}

# Records of a values.csv, in file order: a list of dicts with the keys row, where and value.
proc report::read_values {path} {
    if {![file readable $path]} { error "$path: no such file" }
    set f [open $path r]
    set text [read $f]
    close $f
    set lines {}
    foreach line [split $text \n] {
        set line [string trimright $line \r]
        if {[string trim $line] ne ""} { lappend lines $line }
    }
    if {[llength $lines] == 0} { error "$path: empty" }
    set names [split_csv [lindex $lines 0]]
    foreach name {row where value} {
        if {$name ni $names} { error "$path: no column '$name'" }
    }
    set records {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split_csv $line]
        if {[llength $fields] != [llength $names]} {
            error "$path: line $number has [llength $fields] fields, [llength $names] expected"
        }
        set record [dict create]
        foreach name $names field $fields { dict set record $name $field }
        set value [dict get $record value]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf|^0x} $value]} {
            error "$path: line $number: '$value' is no number"
        }
        lappend records $record
    }
    if {[llength $records] == 0} { error "$path: no values" }
    return $records
}

# A signoff place, 'CORNER' or 'CORNER sample N', as {corner sample}; sample is "" for a plain run.
proc report::place {where} {
    if {[regexp {^(\S.*) sample ([0-9]+)$} $where -> corner sample]} {
        return [list $corner $sample]
    }
    if {[string trim $where] eq ""} { error "empty place" }
    return [list $where ""]
}

# Values of one row by corner, in file order: a dict of corner -> list of {sample value}.
proc report::by_corner {records row} {
    set corners [dict create]
    foreach record $records {
        if {[dict get $record row] ne $row} continue
        lassign [place [dict get $record where]] corner sample
        if {[dict exists $corners $corner]} {
            foreach pair [dict get $corners $corner] {
                if {[lindex $pair 0] eq $sample} {
                    error "row $row has two values at [dict get $record where]"
                }
            }
        }
        dict lappend corners $corner [list $sample [dict get $record value]]
    }
    if {[dict size $corners] == 0} { error "no values of row '$row'" }
    return $corners
}

proc report::mean {values} {
    if {[llength $values] == 0} { error "mean: no values" }
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    return [expr {$sum / [llength $values]}]
}

# Sample standard deviation, with n - 1, as an estimate of the population's.
proc report::sigma {values} {
    set count [llength $values]
    if {$count < 2} { error "sigma: $count value, two or more needed" }
    set average [mean $values]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $average) ** 2}] }
    return [expr {sqrt($sum / ($count - 1))}]
}

# The worst of labelled values, a list of {label value}, under bounds (a dict): the least margin
# to min and max, the largest under max alone, the smallest under min alone, or with no limit
# the farthest from nominal. Returns {label value}; a tie goes to the first.
proc report::worst {pairs bounds} {
    if {[llength $pairs] == 0} { error "worst: no values" }
    set has_min [dict exists $bounds min]
    set has_max [dict exists $bounds max]
    if {!$has_min && !$has_max && ![dict exists $bounds nominal]} {
        error "worst: bounds need min, max or nominal"
    }
    set chosen ""
    foreach pair $pairs {
        set value [lindex $pair 1]
        if {$has_min || $has_max} {
            set margins {}
            if {$has_min} { lappend margins [expr {$value - [dict get $bounds min]}] }
            if {$has_max} { lappend margins [expr {[dict get $bounds max] - $value}] }
            set badness [expr {-[tcl::mathfunc::min {*}$margins]}]
        } else {
            set badness [expr {abs($value - [dict get $bounds nominal])}]
        }
        if {$chosen eq "" || $badness > $chosen_badness} {
            set chosen $pair
            set chosen_badness $badness
        }
    }
    return $chosen
}

# How many values lie below min or above max.
proc report::outside {values bounds} {
    set count 0
    foreach value $values {
        if {[dict exists $bounds min] && $value < [dict get $bounds min]
                || [dict exists $bounds max] && $value > [dict get $bounds max]} {
            incr count
        }
    }
    return $count
}

# Statistics of one row at one corner, from its {sample value} pairs: count, mean, sigma,
# worst_sample, worst_value and outside.
proc report::summary {pairs bounds} {
    set values {}
    foreach pair $pairs {
        if {[lindex $pair 0] eq ""} { error "a plain run among mismatch samples" }
        lappend values [lindex $pair 1]
    }
    lassign [worst $pairs $bounds] sample value
    return [dict create count [llength $values] mean [mean $values] sigma [sigma $values] \
        worst_sample $sample worst_value $value outside [outside $values $bounds]]
}
