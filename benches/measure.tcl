# Measurements of the Ansvelo benches, shared by their post-scripts and tested in tests/.
# Every procedure raises an error rather than return a figure it could not measure.

namespace eval measure {}

# Columns of a file written by ngspice's wrdata with wr_vecnames and wr_singlescale:
# a header of names, then rows of numbers.
proc measure::read_columns {path {required {}}} {
    if {![file readable $path]} { error "$path: no such file" }
    set f [open $path r]
    set text [read $f]
    close $f
    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} { lappend lines [string trim $line] }
    }
    if {[llength $lines] < 3} { error "$path: fewer than two rows of data" }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[string is double -strict $name]} { error "$path: no header line" }
    }
    set columns [dict create]
    foreach name $names { dict set columns $name {} }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "$path: row $row has [llength $values] values, [llength $names] expected"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} { error "$path: row $row: '$value' is no number" }
            dict lappend columns $name $value
        }
    }
    foreach name $required {
        if {![dict exists $columns $name]} { error "$path: no column '$name'" }
    }
    return $columns
}

# Value of a sampled signal at time t, by linear interpolation.
proc measure::value_at {times values t} {
    set n [llength $times]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t lies outside the record"
    }
    for {set i 1} {$i < $n} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 >= $t} {
            set t0 [lindex $times [expr {$i - 1}]]
            set v0 [lindex $values [expr {$i - 1}]]
            set v1 [lindex $values $i]
            if {$t1 == $t0} { return $v1 }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $values end]
}

# First time at or after 'from' where the signal rises through 'level'.
proc measure::rising_cross {times values level from} {
    set n [llength $times]
    for {set i 1} {$i < $n} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 < $from} continue
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {$v0 < $level && $v1 >= $level} {
            set t0 [lindex $times [expr {$i - 1}]]
            return [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
        }
    }
    error "the signal never rises through $level"
}

# First time at or after 'from' at which the values fall through level, interpolated: a logic line
# opening, read as its crossing of half the supply.
proc measure::falling_cross {times values level from} {
    if {[llength $times] != [llength $values]} { error "falling_cross: times and values differ in length" }
    foreach v $values {
        if {![string is double -strict $v]} { error "falling_cross: sample '$v' is no number" }
    }
    if {[catch {rising_cross $times [lmap v $values {expr {-$v}}] [expr {-$level}] $from} t]} {
        error "the signal never falls through $level"
    }
    return $t
}

# A positive output pulse that starts at t0 and decays slowly.
# Baseline: mean before t0. Peak: highest point in the 150 ns after t0.
# Risetime: 10 to 90% of the amplitude on the rising edge.
# Overshoot: the peak over the exponential decay through the points 150 ns and 300 ns after t0,
# extrapolated back to the time of the peak, in percent (signed; below the decay is negative).
proc measure::pulse {times values t0} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "pulse: times and values differ in length or are too few"
    }
    set sum 0.0
    set count 0
    foreach t $times v $values {
        if {$t < $t0} { set sum [expr {$sum + $v}]; incr count }
    }
    if {$count == 0} { error "pulse: no samples before the pulse" }
    set baseline [expr {$sum / $count}]

    set t150 [expr {$t0 + 150e-9}]
    set t300 [expr {$t0 + 300e-9}]
    if {[lindex $times end] < $t300} { error "pulse: the record ends before the decay is seen" }
    set peak -1e99
    set tpeak $t0
    foreach t $times v $values {
        if {$t >= $t0 && $t <= $t150 && $v > $peak} { set peak $v; set tpeak $t }
    }
    set amplitude [expr {$peak - $baseline}]
    if {$amplitude <= 0} { error "pulse: no positive pulse after the start" }

    set t10 [rising_cross $times $values [expr {$baseline + 0.1 * $amplitude}] $t0]
    set t90 [rising_cross $times $values [expr {$baseline + 0.9 * $amplitude}] $t10]

    set a150 [expr {[value_at $times $values $t150] - $baseline}]
    set a300 [expr {[value_at $times $values $t300] - $baseline}]
    if {$a300 <= 0 || $a150 <= $a300} { error "pulse: no exponential decay between 150 and 300 ns" }
    set tau [expr {150e-9 / log($a150 / $a300)}]
    set decay [expr {$a150 * exp(($t150 - $tpeak) / $tau)}]

    return [dict create baseline $baseline amplitude $amplitude peak_time $tpeak \
        rise [expr {$t90 - $t10}] tau $tau \
        overshoot_pct [expr {100.0 * ($amplitude - $decay) / $decay}]]
}

# Overshoot as the specification counts it: how far the peak exceeds the extrapolated decay,
# zero where it stays below.
proc measure::overshoot_only {signed_pct} {
    return [expr {$signed_pct > 0 ? $signed_pct : 0.0}]
}

# Residuals from the least-squares line through (x, y), signed, in percent of the y of the
# largest x, in the order of the points.
proc measure::lsq_residuals {xs ys} {
    set n [llength $xs]
    if {$n != [llength $ys]} { error "least squares: x and y differ in length" }
    if {$n < 3} { error "least squares: fewer than three points" }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set det [expr {$n * $sxx - $sx * $sx}]
    if {$det == 0} { error "least squares: every x is the same" }
    set slope [expr {($n * $sxy - $sx * $sy) / $det}]
    set offset [expr {($sy - $slope * $sx) / $n}]
    set xmax [lindex $xs 0]
    set full [lindex $ys 0]
    foreach x $xs y $ys {
        if {$x > $xmax} { set xmax $x; set full $y }
    }
    if {$full <= 0} { error "least squares: full scale is not positive" }
    set residuals {}
    foreach x $xs y $ys {
        lappend residuals [expr {100.0 * ($y - $offset - $slope * $x) / $full}]
    }
    return $residuals
}

# Largest residual from the least-squares line through (x, y), in percent of the y of the largest x.
proc measure::lsq_residual_pct {xs ys} {
    set worst 0.0
    foreach r [lsq_residuals $xs $ys] {
        if {abs($r) > $worst} { set worst [expr {abs($r)}] }
    }
    return $worst
}

# Phase margin of a loop gain T = re + j im over rising frequency, where T is the return ratio
# (positive at low frequency for negative feedback): 180 deg plus the phase of T where |T| first
# falls through 1, with the phase unwrapped from the lowest frequency.
proc measure::phase_margin {freqs re im} {
    set n [llength $freqs]
    if {$n < 2 || [llength $re] != $n || [llength $im] != $n} {
        error "phase margin: frequency, real and imaginary parts differ in length or are too few"
    }
    if {[lindex $re 0] <= 0} { error "phase margin: the loop gain is not positive at the lowest frequency" }
    set pi [expr {acos(-1)}]
    set previous_phase 0.0
    set phases {}
    set mags {}
    foreach r $re i $im {
        set phase [expr {atan2($i, $r)}]
        while {$phase - $previous_phase > $pi} { set phase [expr {$phase - 2 * $pi}] }
        while {$phase - $previous_phase < -$pi} { set phase [expr {$phase + 2 * $pi}] }
        set previous_phase $phase
        lappend phases $phase
        lappend mags [expr {hypot($r, $i)}]
    }
    if {[lindex $mags 0] <= 1} { error "phase margin: no loop gain at the lowest frequency" }
    for {set k 1} {$k < $n} {incr k} {
        set m0 [lindex $mags [expr {$k - 1}]]
        set m1 [lindex $mags $k]
        if {$m0 > 1 && $m1 <= 1} {
            set f0 [lindex $freqs [expr {$k - 1}]]
            set f1 [lindex $freqs $k]
            set share [expr {log($m0) / (log($m0) - log($m1))}]
            set p0 [lindex $phases [expr {$k - 1}]]
            set p1 [lindex $phases $k]
            set phase [expr {$p0 + ($p1 - $p0) * $share}]
            set crossing [expr {exp(log($f0) + (log($f1) - log($f0)) * $share)}]
            return [dict create pm [expr {180.0 + $phase * 180.0 / $pi}] crossover $crossing]
        }
    }
    error "phase margin: the loop gain never falls through 1 in the sweep"
}

# The worst of labelled figures: 'max' or 'min'. Returns {label value}.
proc measure::worst {figures mode} {
    if {$mode ni {max min}} { error "worst: mode must be max or min" }
    if {[dict size $figures] == 0} { error "worst: no figures" }
    set best_label ""
    set best_value ""
    dict for {label value} $figures {
        if {![string is double -strict $value]} { error "worst: '$value' of $label is no number" }
        if {$best_label eq "" || ($mode eq "max" && $value > $best_value)
                || ($mode eq "min" && $value < $best_value)} {
            set best_label $label
            set best_value $value
        }
    }
    return [list $best_label $best_value]
}

# Figures as signoff reads them.
proc measure::print_figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Integers from first to last.
proc measure::range {first last} {
    set values {}
    for {set k $first} {$k <= $last} {incr k} { lappend values $k }
    return $values
}

# Gain error of one pulse in percent (unsigned): its amplitude against the nominal charge gain
# of the gain code, 0.5 mV/fC times (2 + 4 code/31).
proc measure::gain_error_pct {amplitude charge code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "gain error: gain code '$code' is not 0 to 31"
    }
    if {$charge <= 0} { error "gain error: charge must be positive" }
    set nominal [expr {0.5e-3 / 1e-15 * (2.0 + 4.0 * $code / 31.0) * $charge}]
    return [expr {100.0 * abs($amplitude / $nominal - 1.0)}]
}

# Highest value of a signal over the samples at which a condition signal is above 'level'
# (sample by sample, as the simulator wrote them).
proc measure::max_while_high {values condition level} {
    if {[llength $values] == 0} { error "max while high: no samples" }
    if {[llength $values] != [llength $condition]} {
        error "max while high: the signal and the condition differ in length"
    }
    set highest ""
    foreach v $values c $condition {
        if {![string is double -strict $v] || ![string is double -strict $c]} {
            error "max while high: '$v' or '$c' is no number"
        }
        if {$c > $level && ($highest eq "" || $v > $highest)} { set highest $v }
    }
    if {$highest eq ""} { error "max while high: the condition is never above $level" }
    return $highest
}

# A pulse at 'first', read on the record from 'from' (its baseline is the mean from there to the
# pulse), against a steady-state reference pulse at 'reference', read from 0.1 us before it: the
# wake-up and gain-change benches. Returns {error_pct early late}, the error as |early/late - 1|.
proc measure::against_reference {times values first from reference} {
    lassign [window $times $values $from [expr {$first + 0.4e-6}]] t v
    set early [dict get [pulse $t $v $first] amplitude]
    lassign [window $times $values [expr {$reference - 0.1e-6}] [expr {$reference + 0.34e-6}]] t v
    set late [dict get [pulse $t $v $reference] amplitude]
    return [list [expr {100.0 * abs($early / $late - 1.0)}] $early $late]
}

# The samples of a record from 'from' to 'to'. Returns {times values}.
proc measure::window {times values from to} {
    if {$from >= $to} { error "window: it must start before it ends" }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "window: $from to $to lies outside the record"
    }
    set window_times {}
    set window_values {}
    foreach t $times v $values {
        if {$t >= $from && $t <= $to} { lappend window_times $t; lappend window_values $v }
    }
    return [list $window_times $window_values]
}

# Time after 'start' from which the signal stays within 'tolerance' of its value at 'reference'.
# A signal still moving in the last tenth of that span has not settled.
proc measure::settle_time {times values start reference tolerance} {
    if {$tolerance <= 0} { error "settle time: tolerance must be positive" }
    set final [value_at $times $values $reference]
    set last_outside $start
    foreach t $times v $values {
        if {$t < $start || $t > $reference} continue
        if {abs($v - $final) > $tolerance} { set last_outside $t }
    }
    if {$last_outside > $start + 0.9 * ($reference - $start)} {
        error "settle time: the signal has not settled by $reference"
    }
    return [expr {$last_outside - $start}]
}

# Integrated noise of an ngspice noise2 listing ('print all' after 'setplot noise2', with one
# summary point): a dict of 'total' and each device's rms output noise, in volts. ngspice joins
# the names with '_' or, for devices in subcircuits, with '.'. A name that extends another by
# either is one of that device's generators (thermal, 1overf, id) and is left out.
proc measure::noise_totals {path} {
    if {![file readable $path]} { error "$path: no such file" }
    set f [open $path r]
    set text [read $f]
    close $f
    set names [dict create]
    set total ""
    foreach line [split $text \n] {
        if {![regexp {^\s*onoise_total([_.]\S+)?\s*=\s*(\S+)\s*$} $line -> name value]} continue
        if {![string is double -strict $value]} { error "$path: '$value' is no number" }
        if {$name eq ""} { set total $value; continue }
        dict set names [string range $name 1 end] $value
    }
    if {$total eq ""} { error "$path: no onoise_total" }
    set totals [dict create total $total]
    dict for {name value} $names {
        set generator 0
        dict for {other unused} $names {
            if {$other ne $name && ([string first "${other}_" $name] == 0
                    || [string first "${other}." $name] == 0)} {
                set generator 1
                break
            }
        }
        if {!$generator} { dict set totals $name $value }
    }
    return $totals
}

# measure::pulse on the column 'signal' of a wrdata file.
# What a run simulated, from the cells.spice that signoff writes into its folder: each cell's header
# line says "CELL, extracted by the project" for a drawn cell's extraction, or the cell's bare name
# for its schematic. Returns a dict of extracted and schematic cells, each list sorted.
proc measure::simulated_cells {path} {
    if {![file readable $path]} { error "$path: no such file" }
    set f [open $path r]
    set text [read $f]
    close $f
    set cells [dict create extracted {} schematic {}]
    set headers {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.ends} $line]} { set headers {} }
        if {[string match "\**" $line]} { lappend headers $line }
        if {![regexp -nocase {^\.subckt\s+(\S+)} $line -> cell]} continue
        if {[lsearch -regexp $headers "^\\*\\s*$cell, extracted"] >= 0} {
            dict lappend cells extracted $cell
        } elseif {[lsearch -regexp $headers "^\\*\\s*$cell\\s*$"] >= 0} {
            dict lappend cells schematic $cell
        } else {
            error "$path: no header names what $cell is"
        }
    }
    if {![llength [concat {*}[dict values $cells]]]} { error "$path: no cell" }
    dict for {kind list} $cells { dict set cells $kind [lsort $list] }
    return $cells
}

# The MOSFETs of one cell whose gate is on one of the given nets, from a run's cells.spice: the
# schematic's instance names or the extraction's, lower case, as ngspice names them in its output.
# A drawn cell's devices have other names than its schematic's, but keep their ports' nets.
proc measure::gate_devices {path cell nets} {
    if {![file readable $path]} { error "$path: no such file" }
    set f [open $path r]
    set text [read $f]
    close $f
    set nets [string tolower $nets]
    set inside 0
    set seen 0
    set devices {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $cell]} {
            set inside 1
            set seen 1
            continue
        }
        if {!$inside} continue
        if {[lindex $words 0] eq ".ends"} { set inside 0; continue }
        if {[string match {[xm]*} [lindex $words 0]] && [string match *fet* [lindex $words 5]]
                && [lindex $words 2] in $nets} {
            lappend devices [lindex $words 0]
        }
    }
    if {!$seen} { error "$path: no subcircuit $cell" }
    if {![llength $devices]} { error "$path: no MOSFET of $cell has its gate on [join $nets {, }]" }
    return [lsort $devices]
}

# The words for a plot's title: "vga_amp extracted, bias int_amp schematic".
proc measure::simulated_words {cells} {
    set words {}
    foreach kind {extracted schematic} {
        if {[llength [dict get $cells $kind]]} { lappend words "[join [dict get $cells $kind] { }] $kind" }
    }
    return [join $words ", "]
}

proc measure::pulse_file {path signal arrival} {
    set columns [read_columns $path [list time $signal]]
    return [pulse [dict get $columns time] [dict get $columns $signal] $arrival]
}

# Loop gain by Middlebrook's double injection at a break between a driver (node y) and its load
# (node x). Voltage injection (x = y + v): Tv = -v(y)/v(x). Current injection into the joined
# node: Ti = i_r/i_f, where i_r flows into the driver and i_f into the load. The return ratio is
# T = (Tv Ti - 1)/(Tv + Ti + 2). Complex numbers are lists {re im}; each argument is a list of them.
proc measure::complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} { error "complex division by zero" }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc measure::complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc measure::loop_gain {vx vy ir} {
    if {[llength $vx] != [llength $vy] || [llength $vx] != [llength $ir] || [llength $vx] == 0} {
        error "loop gain: the injections differ in length or are empty"
    }
    set loop {}
    foreach x $vx y $vy r $ir {
        lassign [complex_divide $y $x] re im
        set tv [list [expr {-$re}] [expr {-$im}]]
        # the injected current is 1, so the load takes 1 - i_r and Ti = r/(1 - r); multiplied
        # through by 1 - r, T = (Tv r - 1 + r)/((Tv + 2)(1 - r) + r), which holds for an ideal driver
        lassign $r rr ri
        lassign [complex_multiply $tv $r] pr pi
        set numerator [list [expr {$pr - 1.0 + $rr}] [expr {$pi + $ri}]]
        lassign [complex_multiply [list [expr {[lindex $tv 0] + 2.0}] [lindex $tv 1]] \
            [list [expr {1.0 - $rr}] [expr {-$ri}]]] qr qi
        set denominator [list [expr {$qr + $rr}] [expr {$qi + $ri}]]
        lappend loop [complex_divide $numerator $denominator]
    }
    return $loop
}

# Loop gain by Blackman's impedance relation at a port whose short kills the loop: with the
# controlling node held at AC ground the port shows Zopen, in the working loop Zclosed, and the
# return ratio is T = Zopen/Zclosed - 1. Complex numbers are lists {re im}.
proc measure::blackman_loop_gain {zopen zclosed} {
    if {[llength $zopen] != [llength $zclosed] || [llength $zopen] == 0} {
        error "blackman: the impedances differ in length or are empty"
    }
    set loop {}
    foreach open $zopen closed $zclosed {
        lassign [complex_divide $open $closed] re im
        lappend loop [list [expr {$re - 1.0}] $im]
    }
    return $loop
}

# Complex numbers {re im} from two columns of read_columns.
proc measure::complex_column {columns re im} {
    set real [dict get $columns $re]
    set imaginary [dict get $columns $im]
    if {[llength $real] != [llength $imaginary]} { error "complex column: $re and $im differ in length" }
    set values {}
    foreach a $real b $imaginary { lappend values [list $a $b] }
    return $values
}

# measure::phase_margin of a loop gain given as complex numbers {re im}.
proc measure::loop_phase_margin {freqs loop} {
    set re {}
    set im {}
    foreach t $loop { lappend re [lindex $t 0]; lappend im [lindex $t 1] }
    return [phase_margin $freqs $re $im]
}

# An overload: a positive pulse that drives the output to its rail. The rail is the highest
# level reached after t0. Time at the rail: from the first to the last sample within 1% of full
# scale of that level. Recovery: from t0 to the last sample more than 1% of full scale away from
# the baseline (the mean before t0); a record still outside that band in its last tenth after t0
# has not recovered.
proc measure::overload {times values t0 full_scale} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "overload: times and values differ in length or are too few"
    }
    if {$full_scale <= 0} { error "overload: full scale must be positive" }
    set band [expr {0.01 * $full_scale}]
    set sum 0.0
    set count 0
    set rail -1e99
    foreach t $times v $values {
        if {$t < $t0} {
            set sum [expr {$sum + $v}]
            incr count
        } elseif {$v > $rail} {
            set rail $v
        }
    }
    if {$count == 0} { error "overload: no samples before the pulse" }
    if {$rail == -1e99} { error "overload: no samples after the pulse" }
    set baseline [expr {$sum / $count}]
    if {$rail - $baseline < $full_scale} { error "overload: the output never passes full scale" }
    set first ""
    set last ""
    set outside $t0
    foreach t $times v $values {
        if {$t < $t0} continue
        if {$v >= $rail - $band} {
            if {$first eq ""} { set first $t }
            set last $t
        }
        if {abs($v - $baseline) > $band} { set outside $t }
    }
    set end [lindex $times end]
    if {$outside > $t0 + 0.9 * ($end - $t0)} { error "overload: the output has not recovered by $end" }
    return [dict create baseline $baseline rail $rail at_rail [expr {$last - $first}] \
        recovery [expr {$outside - $t0}]]
}

# The noise1 plot of an ngspice .noise run with a summary point, written by 'wrdata FILE all'
# (wr_vecnames, wr_singlescale): a frequency column, onoise_spectrum, and each device's output
# density onoise_DEVICE or onoise.DEVICE (ngspice names MOSFETs the second way) with its
# generators onoise_DEVICE_GEN or onoise.DEVICE.GEN, in V/rtHz.
# Returns a dict: frequency (list), total (list), and for each group, in the order given as
# {label pattern ...}, the root-sum-square density of the devices whose name matches its glob
# pattern (the first group that matches takes a device); devices that no pattern matches go to
# 'other'. The groups must add up to the total within 1% at every frequency.
proc measure::noise_groups {path groups} {
    if {![file readable $path]} { error "$path: no such file" }
    set f [open $path r]
    set lines [split [string trim [read $f]] \n]
    close $f
    if {[llength $lines] < 3} { error "$path: fewer than two rows of data" }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set index [dict create]
    set i 0
    foreach name $names {
        if {![dict exists $index $name]} { dict set index $name $i }
        incr i
    }
    foreach needed {frequency onoise_spectrum} {
        if {![dict exists $index $needed]} { error "$path: no column '$needed'" }
    }
    # a device is an onoise_ column that no other onoise_ column is a prefix of, up to '_' or '.'
    set devices {}
    dict for {name column} $index {
        if {![string match {onoise[_.]*} $name] || $name eq "onoise_spectrum"} continue
        set device [string range $name 7 end]
        set generator 0
        foreach position [regexp -all -indices -inline {[_.]} $device] {
            set stem [string range $device 0 [expr {[lindex $position 0] - 1}]]
            if {[dict exists $index onoise_$stem] || [dict exists $index onoise.$stem]} {
                set generator 1
                break
            }
        }
        if {!$generator} { lappend devices $device $column }
    }
    if {[llength $devices] == 0} { error "$path: no device columns" }
    set labels {}
    foreach {label pattern} $groups { lappend labels $label }
    lappend labels other
    set result [dict create frequency {} total {}]
    foreach label $labels { dict set result $label {} }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "$path: row $row has [llength $values] values, [llength $names] expected"
        }
        foreach label $labels { set power($label) 0.0 }
        foreach {device column} $devices {
            set v [lindex $values $column]
            if {![string is double -strict $v]} { error "$path: row $row: '$v' is no number" }
            set owner other
            foreach {label patterns} $groups {
                foreach pattern $patterns {
                    if {[string match $pattern $device]} { set owner $label; break }
                }
                if {$owner ne "other"} break
            }
            set power($owner) [expr {$power($owner) + $v * $v}]
        }
        set total [lindex $values [dict get $index onoise_spectrum]]
        set frequency [lindex $values [dict get $index frequency]]
        foreach v [list $total $frequency] {
            if {![string is double -strict $v]} { error "$path: row $row: '$v' is no number" }
        }
        set sum 0.0
        foreach label $labels { set sum [expr {$sum + $power($label)}] }
        if {abs(sqrt($sum) - $total) > 0.01 * $total} {
            error "$path: row $row: the devices add up to [expr {sqrt($sum)}], the total is $total"
        }
        dict lappend result frequency $frequency
        dict lappend result total $total
        foreach label $labels { dict lappend result $label [expr {sqrt($power($label))}] }
    }
    return $result
}

# rms of a density (V/rtHz) over 'from' to 'to', by the trapezoid rule on its square.
proc measure::integrate_density {frequencies densities from to} {
    if {[llength $frequencies] != [llength $densities]} { error "integrate: lengths differ" }
    set sum 0.0
    set covered 0
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] \
            d0 [lrange $densities 0 end-1] d1 [lrange $densities 1 end] {
        if {$f0 < $from - 1e-9 * $from || $f1 > $to + 1e-9 * $to} continue
        set sum [expr {$sum + 0.5 * ($d0 * $d0 + $d1 * $d1) * ($f1 - $f0)}]
        incr covered
    }
    if {$covered == 0} { error "integrate: no points from $from to $to" }
    return [expr {sqrt($sum)}]
}

# Peak of an exponential current pulse of fall tau on an integrator that decays with tau_d, over
# the peak of the same charge arriving at once: (tau / tau_d)^(tau / (tau_d - tau)).
proc measure::ballistic_fraction {tau decay} {
    if {$tau <= 0 || $decay <= $tau} { error "ballistic fraction: need 0 < tau < decay" }
    set r [expr {$tau / $decay}]
    return [expr {pow($r, $r / (1.0 - $r))}]
}

# A positive pulse of any length after t0: baseline (mean before t0), amplitude (highest point
# after t0 over the baseline), the time of that point, and the 10 to 90% risetime.
proc measure::peak {times values t0} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "peak: times and values differ in length or are too few"
    }
    set sum 0.0
    set count 0
    set top -1e99
    set ttop $t0
    foreach t $times v $values {
        if {$t < $t0} {
            set sum [expr {$sum + $v}]
            incr count
        } elseif {$v > $top} {
            set top $v
            set ttop $t
        }
    }
    if {$count == 0} { error "peak: no samples before the pulse" }
    set baseline [expr {$sum / $count}]
    set amplitude [expr {$top - $baseline}]
    if {$amplitude <= 0} { error "peak: no positive pulse after the start" }
    if {$ttop == [lindex $times end]} { error "peak: the record ends before the peak" }
    set t10 [rising_cross $times $values [expr {$baseline + 0.1 * $amplitude}] $t0]
    set t90 [rising_cross $times $values [expr {$baseline + 0.9 * $amplitude}] $t10]
    return [dict create baseline $baseline amplitude $amplitude peak_time $ttop rise [expr {$t90 - $t10}]]
}

# Discrete Fourier transform of re + j im by radix-2 decimation in time; the length must be a
# power of two. Returns {re im}.
proc measure::fft {re im} {
    set n [llength $re]
    if {$n < 2 || ($n & ($n - 1)) != 0 || [llength $im] != $n} {
        error "fft: the length must be a power of two, with as many imaginary parts"
    }
    # bit-reversed order
    set j 0
    for {set i 0} {$i < $n - 1} {incr i} {
        if {$i < $j} {
            set t [lindex $re $i]; lset re $i [lindex $re $j]; lset re $j $t
            set t [lindex $im $i]; lset im $i [lindex $im $j]; lset im $j $t
        }
        set k [expr {$n >> 1}]
        while {$k <= $j} {
            set j [expr {$j - $k}]
            set k [expr {$k >> 1}]
        }
        set j [expr {$j + $k}]
    }
    # butterflies
    set pi [expr {acos(-1)}]
    for {set size 2} {$size <= $n} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        set angle [expr {-2.0 * $pi / $size}]
        for {set m 0} {$m < $half} {incr m} {
            set wr [expr {cos($angle * $m)}]
            set wi [expr {sin($angle * $m)}]
            for {set a $m} {$a < $n} {incr a $size} {
                set b [expr {$a + $half}]
                set br [lindex $re $b]
                set bi [lindex $im $b]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $re $a]
                set ai [lindex $im $a]
                lset re $b [expr {$ar - $tr}]
                lset im $b [expr {$ai - $ti}]
                lset re $a [expr {$ar + $tr}]
                lset im $a [expr {$ai + $ti}]
            }
        }
    }
    return [list $re $im]
}

# Averaged periodogram (Welch) of a record sampled every 'interval' seconds: segments of 'length'
# samples (a power of two), overlapping by half, each less its mean and under a Hann window.
# Returns a dict: frequency (Hz, from the first bin to the last below Nyquist), density (one-sided,
# V/rtHz) and segments (how many were averaged). A sine of amplitude A integrates to A/sqrt(2).
proc measure::periodogram {values interval length} {
    if {$interval <= 0} { error "periodogram: the sample interval must be positive" }
    if {$length < 4 || ($length & ($length - 1)) != 0} { error "periodogram: segment length $length is no power of two" }
    set count [llength $values]
    if {$count < $length} { error "periodogram: $count samples, fewer than one segment of $length" }
    foreach v $values {
        if {![string is double -strict $v]} { error "periodogram: '$v' is no number" }
    }
    set pi [expr {acos(-1)}]
    set window {}
    set window_power 0.0
    for {set i 0} {$i < $length} {incr i} {
        set w [expr {0.5 - 0.5 * cos(2.0 * $pi * $i / $length)}]
        lappend window $w
        set window_power [expr {$window_power + $w * $w}]
    }
    set bins [expr {$length / 2}]
    set power [lrepeat $bins 0.0]
    set zeros [lrepeat $length 0.0]
    set segments 0
    for {set first 0} {$first + $length <= $count} {incr first [expr {$length / 2}]} {
        set segment [lrange $values $first [expr {$first + $length - 1}]]
        set mean [expr {[tcl::mathop::+ {*}$segment] / double($length)}]
        lassign [fft [lmap v $segment w $window {expr {($v - $mean) * $w}}] $zeros] re im
        for {set k 1} {$k < $bins} {incr k} {
            lset power $k [expr {[lindex $power $k] + [lindex $re $k] ** 2 + [lindex $im $k] ** 2}]
        }
        incr segments
    }
    set rate [expr {1.0 / $interval}]
    set scale [expr {2.0 / ($rate * $window_power * $segments)}]
    set frequencies {}
    set densities {}
    for {set k 1} {$k < $bins} {incr k} {
        lappend frequencies [expr {$k * $rate / $length}]
        lappend densities [expr {sqrt([lindex $power $k] * $scale)}]
    }
    return [dict create frequency $frequencies density $densities segments $segments]
}

# rms density of the bins from f/ratio to f*ratio: the square root of their mean power.
proc measure::band_density {frequencies densities f ratio} {
    if {$ratio <= 1} { error "band density: the ratio must exceed 1" }
    set sum 0.0
    set count 0
    foreach x $frequencies d $densities {
        if {$x >= $f / $ratio && $x <= $f * $ratio} {
            set sum [expr {$sum + $d * $d}]
            incr count
        }
    }
    if {$count == 0} { error "band density: no bin from [expr {$f / $ratio}] to [expr {$f * $ratio}] Hz" }
    return [expr {sqrt($sum / $count)}]
}

# Positive pulses arriving at the given times, each perhaps on the tail of the one before. The
# baseline is the mean before the first arrival. For each arrival: start (the level at its
# arrival), peak (the highest point in the 'window' after it, and before the next arrival), and
# the amplitude both ways, from_baseline (peak less the baseline) and from_start (peak less start).
proc measure::pileup {times values arrivals window} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "pile-up: times and values differ in length or are too few"
    }
    if {[llength $arrivals] == 0} { error "pile-up: no arrivals" }
    if {$window <= 0} { error "pile-up: the window must be positive" }
    foreach a [lrange $arrivals 0 end-1] b [lrange $arrivals 1 end] {
        if {$b <= $a} { error "pile-up: the arrivals must rise" }
    }
    set sum 0.0
    set count 0
    foreach t $times v $values {
        if {$t < [lindex $arrivals 0]} { set sum [expr {$sum + $v}]; incr count }
    }
    if {$count == 0} { error "pile-up: no samples before the first pulse" }
    set baseline [expr {$sum / $count}]
    set pulses {}
    foreach arrival $arrivals next [concat [lrange $arrivals 1 end] [list ""]] {
        set end [expr {$arrival + $window}]
        if {$next ne "" && $next < $end} { set end $next }
        if {$end > [lindex $times end]} { error "pile-up: the record ends before the pulse at $arrival" }
        set start [value_at $times $values $arrival]
        set peak -1e99
        foreach t $times v $values {
            if {$t >= $arrival && $t <= $end && $v > $peak} { set peak $v }
        }
        if {$peak <= $start} { error "pile-up: no positive pulse at $arrival" }
        lappend pulses [dict create arrival $arrival start $start peak $peak \
            from_baseline [expr {$peak - $baseline}] from_start [expr {$peak - $start}]]
    }
    return [dict create baseline $baseline pulses $pulses]
}
