# Model bench: the real-number model's parameters from AC and noise runs of the analog core and
# DC sweeps of the VGA and the integrator at the corner, the model in Icarus from them, and its
# code-16 amplitude against the transistors.
# The tests source it for its procedures. Run as a script, it is the bench.
source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] measure.tcl]

namespace eval model {
    variable codes {}
    for {set code 0} {$code < 32} {incr code} { lappend codes $code }
    variable scalar_names {cf decay_tau reset_tau int_a1 int_a2 out_baseline rail_low rail_high
        noise_rms_code0 noise_rms_code31 noise_corner int_swing_low int_swing_high}
    variable code_names {vga_gain vga_gain_fast vga_settle vga_a1 vga_a2}
    # the triode's current at 32 voltages across Cf, from -0.24 V in steps of 0.06 V (0 at step 4)
    variable triode_first -0.24
    variable triode_step 0.06
    variable triode_points 32
}

# Every name that a parameter file holds, in the order written.
proc model::parameter_names {} {
    variable codes
    variable scalar_names
    variable code_names
    variable triode_points
    set names $scalar_names
    foreach base $code_names {
        foreach code $codes { lappend names ${base}_$code }
    }
    foreach step [measure::range 0 [expr {$triode_points - 1}]] { lappend names triode_current_$step }
    return $names
}

# A finite number: Tcl reads nan and inf as doubles too.
proc model::is_number {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}]
}

# Parameter file: 'name value' lines, '#' comments.
proc model::write_params {path params {title ""}} {
    set lines {}
    if {$title ne ""} {
        foreach line [split $title \n] { lappend lines "# $line" }
    }
    foreach name [parameter_names] {
        if {![dict exists $params $name]} { error "parameter file: no value for '$name'" }
        set value [dict get $params $name]
        if {![is_number $value]} { error "parameter file: '$name' is '$value', no number" }
        lappend lines [format "%s %.8g" $name $value]
    }
    set f [open $path w]
    puts $f [join $lines \n]
    close $f
}

proc model::read_params {path} {
    if {![file readable $path]} { error "$path: no such file" }
    set f [open $path r]
    set text [read $f]
    close $f
    set known [parameter_names]
    set params [dict create]
    set row 0
    foreach line [split $text \n] {
        incr row
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2} { error "$path: line $row is not 'name value'" }
        lassign $words name value
        if {$name ni $known} { error "$path: line $row: unknown parameter '$name'" }
        if {![is_number $value]} { error "$path: line $row: '$name' is '$value', no number" }
        if {[dict exists $params $name]} { error "$path: line $row: '$name' given twice" }
        dict set params $name $value
    }
    foreach name $known {
        if {![dict exists $params $name]} { error "$path: no value for '$name'" }
    }
    return $params
}

# Disagreement of the model's amplitude with the transistors', in percent of the transistors'.
proc model::agreement_pct {model transistor} {
    foreach {what value} [list model $model transistor $transistor] {
        if {![is_number $value]} { error "agreement: the $what amplitude '$value' is no number" }
    }
    if {$transistor <= 0} { error "agreement: the transistor amplitude must be positive" }
    return [expr {100.0 * abs($model - $transistor) / $transistor}]
}

# The code-16 pulses of the model and of the transistors, each a record of OUT with the pulse at
# 0.2 us: both amplitudes by the same measurement, and their disagreement.
proc model::compare {model_record transistor_record} {
    set model [measure::pulse_file $model_record v(out) 0.2e-6]
    set transistor [measure::pulse_file $transistor_record v(out) 0.2e-6]
    return [dict create model $model transistor $transistor \
        agreement_pct [agreement_pct [dict get $model amplitude] [dict get $transistor amplitude]]]
}

# Least squares of rows . x = values. Columns are scaled to unit length first, since the powers
# of s that they hold span many decades.
proc model::least_squares {rows values} {
    set n [llength [lindex $rows 0]]
    if {[llength $rows] < $n || [llength $rows] != [llength $values]} {
        error "least squares: too few rows, or rows and values differ in length"
    }
    set scales {}
    for {set j 0} {$j < $n} {incr j} {
        set sum 0.0
        foreach row $rows { set sum [expr {$sum + [lindex $row $j] ** 2}] }
        if {$sum == 0} { error "least squares: column $j is empty" }
        lappend scales [expr {1.0 / sqrt($sum)}]
    }
    # normal equations, augmented with their right-hand side
    set matrix {}
    for {set i 0} {$i < $n} {incr i} {
        set line {}
        for {set j 0} {$j <= $n} {incr j} { lappend line 0.0 }
        lappend matrix $line
    }
    foreach row $rows value $values {
        set scaled [lmap a $row s $scales {expr {$a * $s}}]
        for {set i 0} {$i < $n} {incr i} {
            set ai [lindex $scaled $i]
            for {set j 0} {$j < $n} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + $ai * [lindex $scaled $j]}]
            }
            lset matrix $i $n [expr {[lindex $matrix $i $n] + $ai * $value}]
        }
    }
    # Gauss-Jordan with partial pivoting
    for {set c 0} {$c < $n} {incr c} {
        set pivot $c
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $matrix $r $c]) > abs([lindex $matrix $pivot $c])} { set pivot $r }
        }
        set line [lindex $matrix $c]
        lset matrix $c [lindex $matrix $pivot]
        lset matrix $pivot $line
        set p [lindex $matrix $c $c]
        if {abs($p) < 1e-12} { error "least squares: the columns are not independent" }
        for {set r 0} {$r < $n} {incr r} {
            if {$r == $c} continue
            set factor [expr {[lindex $matrix $r $c] / $p}]
            lset matrix $r [lmap a [lindex $matrix $r] b [lindex $matrix $c] {expr {$a - $factor * $b}}]
        }
    }
    set x {}
    for {set i 0} {$i < $n} {incr i} {
        lappend x [expr {[lindex $matrix $i $n] / [lindex $matrix $i $i] * [lindex $scales $i]}]
    }
    return $x
}

# VINT's excursions from VBASE_INT at both ends of its swing, from a sweep that drives the
# integrator's input past both sides. Returns {low high}.
proc model::int_swing {swings} {
    if {[llength $swings] < 2} { error "integrator swing: fewer than two points" }
    foreach value $swings {
        if {![is_number $value]} { error "integrator swing: '$value' is no number" }
    }
    set low [tcl::mathfunc::min {*}$swings]
    set high [tcl::mathfunc::max {*}$swings]
    if {$low >= 0 || $high <= 0} { error "integrator swing: VINT does not swing to both sides of VBASE_INT" }
    return [list $low $high]
}

# The triode's current at the model's 32 voltages across Cf, interpolated from a DC sweep of the
# voltage across it (either direction) and its current. The sweep must cover every point, and the
# current must rise through zero at rest.
proc model::triode_currents {voltages currents} {
    variable triode_first
    variable triode_step
    variable triode_points
    if {[llength $voltages] != [llength $currents] || [llength $voltages] < 2} {
        error "triode sweep: voltages and currents differ in length or are too few"
    }
    foreach value [concat $voltages $currents] {
        if {![is_number $value]} { error "triode sweep: '$value' is no number" }
    }
    if {[lindex $voltages 0] > [lindex $voltages end]} {
        set voltages [lreverse $voltages]
        set currents [lreverse $currents]
    }
    set last [expr {$triode_first + ($triode_points - 1) * $triode_step}]
    if {[lindex $voltages 0] > $triode_first + 1e-9 || [lindex $voltages end] < $last - 1e-9} {
        error "triode sweep: [lindex $voltages 0] to [lindex $voltages end] V does not cover $triode_first to $last V"
    }
    set table {}
    foreach step [measure::range 0 [expr {$triode_points - 1}]] {
        set voltage [expr {min(max($triode_first + $step * $triode_step, [lindex $voltages 0]), [lindex $voltages end])}]
        lappend table [measure::value_at $voltages $currents $voltage]
    }
    set rest [expr {round(-$triode_first / $triode_step)}]
    if {[lindex $table [expr {$rest - 1}]] >= 0 || [lindex $table [expr {$rest + 1}]] <= 0} {
        error "triode sweep: the current does not rise through zero at rest"
    }
    return $table
}

# A loop's closed-loop denominator 1 + a1 s + a2 s^2 must have its poles in the left half-plane.
proc model::check_poles {what a1 a2} {
    if {$a1 <= 0 || $a2 < 0} { error "$what: 1 + $a1 s + $a2 s^2 has a pole in the right half-plane" }
}

# Integrator: the transimpedance z = VINT/I (complex {re im} at each frequency) as the triode and Cf
# behind the loop, z = 1 / ((1/Rf + s Cf)(1 + a1 s + a2 s^2)). Its admittance is a cubic in s, fitted
# up to where the loop has taken 35 deg from the integrator's phase.
# Returns a dict of cf, decay_tau (Rf Cf), and a1 and a2 of the loop.
proc model::fit_integrator {freqs z} {
    set pi [expr {acos(-1)}]
    set rows {}
    set values {}
    foreach f $freqs point $z {
        lassign $point re im
        if {atan2($im, $re) < -125.0 * $pi / 180.0} break
        lassign [measure::complex_divide {1.0 0.0} $point] yr yi
        set size [expr {hypot($yr, $yi)}]
        set w [expr {2.0 * $pi * $f}]
        lappend rows [list [expr {1.0 / $size}] 0.0 [expr {-$w * $w / $size}] 0.0]
        lappend values [expr {$yr / $size}]
        lappend rows [list 0.0 [expr {$w / $size}] 0.0 [expr {-$w * $w * $w / $size}]]
        lappend values [expr {$yi / $size}]
    }
    if {[llength $rows] < 16} { error "integrator fit: fewer than 8 frequencies below the loop's corner" }
    lassign [least_squares $rows $values] c0 c1 c2 c3
    if {$c0 <= 0 || $c1 <= 0} { error "integrator fit: no positive conductance and capacitance" }
    # c0 = 1/Rf, c1 = Cf + a1/Rf, c2 = Cf a1 + a2/Rf, c3 = Cf a2
    set cf $c1
    for {set k 0} {$k < 20} {incr k} {
        set a2 [expr {$c3 / $cf}]
        set a1 [expr {($c2 - $c0 * $a2) / $cf}]
        set cf [expr {$c1 - $c0 * $a1}]
    }
    check_poles "integrator fit" $a1 $a2
    return [dict create cf $cf decay_tau [expr {$cf / $c0}] a1 $a1 a2 $a2]
}

# Integrator in reset: the decay time constant from the low-frequency admittance, Cf over its real part.
proc model::fit_decay {freqs z cf} {
    lassign [measure::complex_divide {1.0 0.0} [lindex $z 0]] yr yi
    if {$yr <= 0} { error "reset fit: no conductance at [lindex $freqs 0] Hz" }
    return [expr {$cf / $yr}]
}

# VGA: the closed-loop response h = OUT/VINT (complex {re im}) as its low-frequency gain G, a settling
# doublet of the feedback divider (its gain is Gf at high frequency and reaches G with the time
# constant ts) and the loop's pair of poles:
#   h = (G + Gf ts s) / (1 + ts s) / (1 + a1 s + a2 s^2)
# For each ts the rest is linear, so ts is chosen on a grid and refined. Fitted up to 35 deg of lag.
# Returns a dict of gain, gain_fast, settle, a1 and a2.
proc model::fit_vga {freqs h} {
    set pi [expr {acos(-1)}]
    set gain [lindex $h 0 0]
    if {$gain <= 0} { error "VGA fit: no positive gain at [lindex $freqs 0] Hz" }
    set band {}
    foreach f $freqs point $h {
        lassign $point re im
        if {atan2($im, $re) < -35.0 * $pi / 180.0} break
        lappend band $f $re $im
    }
    if {[llength $band] < 24} { error "VGA fit: fewer than 8 frequencies below the loop's corner" }
    set best ""
    set candidates {}
    for {set k 0} {$k <= 40} {incr k} { lappend candidates [expr {5e-9 * 100.0 ** ($k / 40.0)}] }
    foreach settle $candidates {
        set fit [fit_vga_at $band $gain $settle]
        if {$best eq "" || [dict get $fit residual] < [dict get $best residual]} { set best $fit }
    }
    # golden-section search on log(ts) between the neighbours of the best grid point
    set ratio [expr {100.0 ** (1.0 / 40.0)}]
    set low [expr {log([dict get $best settle] / $ratio)}]
    set high [expr {log([dict get $best settle] * $ratio)}]
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set k 0} {$k < 30} {incr k} {
        set a [expr {$high - $golden * ($high - $low)}]
        set b [expr {$low + $golden * ($high - $low)}]
        if {[dict get [fit_vga_at $band $gain [expr {exp($a)}]] residual]
                < [dict get [fit_vga_at $band $gain [expr {exp($b)}]] residual]} {
            set high $b
        } else {
            set low $a
        }
    }
    set fit [fit_vga_at $band $gain [expr {exp(($low + $high) / 2.0)}]]
    if {[dict get $fit residual] > [dict get $best residual]} { set fit $best }
    check_poles "VGA fit" [dict get $fit a1] [dict get $fit a2]
    return [dict create gain $gain gain_fast [dict get $fit gain_fast] settle [dict get $fit settle] \
        a1 [dict get $fit a1] a2 [dict get $fit a2]]
}

# One settling time constant: with k = h (1 + ts s), k (1 + a1 s + a2 s^2) - Gf ts s = G, linear in
# a1, a2 and Gf, each equation weighted by 1/|k|. Where a2 comes out negative, the loop has no second
# pole that the band can show, and a2 is held at zero.
proc model::fit_vga_at {band gain settle} {
    set pi [expr {acos(-1)}]
    set rows {}
    set values {}
    foreach {f re im} $band {
        set w [expr {2.0 * $pi * $f}]
        # k = h (1 + j w ts), k s = j w k, k s^2 = -w^2 k
        set kr [expr {$re - $im * $w * $settle}]
        set ki [expr {$im + $re * $w * $settle}]
        set size [expr {hypot($kr, $ki)}]
        lappend rows [list [expr {-$w * $ki / $size}] [expr {-$w * $w * $kr / $size}] 0.0]
        lappend values [expr {($gain - $kr) / $size}]
        lappend rows [list [expr {$w * $kr / $size}] [expr {-$w * $w * $ki / $size}] [expr {-$w * $settle / $size}]]
        lappend values [expr {-$ki / $size}]
    }
    lassign [least_squares $rows $values] a1 a2 gain_fast
    if {$a2 < 0} {
        set a2 0.0
        lassign [least_squares [lmap row $rows {lreplace $row 1 1}] $values] a1 gain_fast
    }
    set residual 0.0
    foreach row $rows value $values {
        set r [expr {$value - [lindex $row 0] * $a1 - [lindex $row 1] * $a2 - [lindex $row 2] * $gain_fast}]
        set residual [expr {$residual + $r * $r}]
    }
    return [dict create a1 $a1 a2 $a2 gain_fast $gain_fast settle $settle residual $residual]
}

# Noise density of an ngspice noise spectrum at frequency f, by log interpolation.
proc model::density_at {freqs spectrum f} {
    return [expr {exp([measure::value_at [lmap x $freqs {expr {log($x)}}] \
        [lmap y $spectrum {expr {log($y)}}] [expr {log($f)}]])}]
}

# Complex values {re im} of VINT and of OUT/VINT from an AC record of the core.
proc model::transfers {path} {
    set c [measure::read_columns $path {frequency vint_re vint_im out_re out_im}]
    set vint [measure::complex_column $c vint_re vint_im]
    set vga {}
    foreach x $vint y [measure::complex_column $c out_re out_im] {
        lappend vga [measure::complex_divide $y $x]
    }
    return [list [dict get $c frequency] $vint $vga]
}

# The mean square of a record's values about their mean.
proc model::rms {values} {
    set n [llength $values]
    if {$n < 2} { error "rms: fewer than two values" }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set sum 0.0
    foreach v $values { set sum [expr {$sum + ($v - $mean) ** 2}] }
    return [expr {sqrt($sum / $n)}]
}

proc model::run_bench {} {
    global env
    variable codes
    set started [clock milliseconds]
    set dir $env(SIGNOFF_DIR)
    set root [pwd]

    # the analog core as the channel benches hold it, enabled and settled, with a current source
    # at the summing node beside the detector's 10 pF
    set blocks {
.include benches/channel.spice
.param code=16 q=0 tq=1 q2=0 tq2=2 reset=0
Ven en_drive 0 {vdd}
Vrst rst_drive 0 {vdd * reset}
Vclamp clamp_drive 0 0
Iref BENCH IREF 10e-6
Iinput IN 0 DC 0 AC 1
.control
set wr_vecnames
set wr_singlescale
op
let out_dc = v(out)
echo "out_baseline = $&out_dc"
destroy all
}
    append blocks "foreach code $codes\n"
    append blocks {
  alterparam code = $code
  reset
  ac dec 20 10k 100meg
  let vint_re = real(v(xcore.vint))
  let vint_im = imag(v(xcore.vint))
  let out_re = real(v(out))
  let out_im = imag(v(out))
  wrdata ac_c{$code}.txt vint_re vint_im out_re out_im
  destroy all
end
* the integrator in reset
alterparam code = 16
alterparam reset = 1
reset
ac dec 20 10k 100meg
let vint_re = real(v(xcore.vint))
let vint_im = imag(v(xcore.vint))
let out_re = real(v(out))
let out_im = imag(v(out))
wrdata ac_reset.txt vint_re vint_im out_re out_im
destroy all
* output noise at both ends of the gain range, 10 kHz to 50 MHz
alterparam reset = 0
foreach code 0 31
  alterparam code = $code
  reset
  noise v(out) Iinput dec 20 10k 50meg 1
  setplot noise1
  wrdata noise_c{$code}.txt onoise_spectrum
  setplot noise2
  let total = onoise_total
  echo "noise_c{$code} = $&total"
  destroy all
end
.endc
}
    # The levels that OUT reaches: the VGA and the bias block alone, VINT driven past both ends at
    # code 31. The integrator would hold VINT within the triode's reach, which its own faults move.
    set rails {
.include design/comp_map.spice
.include design/vga.spice
.param code=31
Vdda VDDA 0 {vdd}
Vbench BENCH 0 {vdd}
Iref BENCH IREF 10e-6
Ven EN_A 0 {vdd}
Vrst RST 0 0
Vclamp CLAMP 0 0
Vg4 G4 0 {vdd * code_bit(code, 4)}
Vg3 G3 0 {vdd * code_bit(code, 3)}
Vg2 G2 0 {vdd * code_bit(code, 2)}
Vg1 G1 0 {vdd * code_bit(code, 1)}
Vg0 G0 0 {vdd * code_bit(code, 0)}
Vc2 C2 0 {vdd * code_bit(comp_code(code), 2)}
Vc1 C1 0 {vdd * code_bit(comp_code(code), 1)}
Vc0 C0 0 {vdd * code_bit(comp_code(code), 0)}
Xbias VDDA 0 IREF EN_A RST IB_INT IB_VGA VBASE_INT VBASE_VGA VGATE bias
Rwire_vbase_vga VBASE_VGA VBASE_VGA_FAR 4
Vinput VINT VBASE_INT DC 0
Xvga VDDA 0 EN_A IB_VGA VINT VBASE_VGA_FAR G4 G3 G2 G1 G0 C2 C1 C0 CLAMP OUT vga
.control
set wr_vecnames
set wr_singlescale
dc Vinput -0.3 0.6 0.3
let out_v = v(out)
wrdata rails.txt out_v
.endc
}

    # VINT's swing with the integrator's input driven past both sides of VBASE_INT, and the triode's
    # current with VINT held from just below VBASE_INT to past VDDA. The sources sit on a copy of
    # VBASE_INT, so that no sweep current flows out of the bias block's filter.
    set integrator {
.include design/integrator.spice
Vdda VDDA 0 {vdd}
Vbench BENCH 0 {vdd}
Iref BENCH IREF 10e-6
Ven EN_A 0 {vdd}
Vrst RST 0 0
Xbias VDDA 0 IREF EN_A RST IB_INT IB_VGA VBASE_INT VBASE_VGA VGATE bias
Ebase BASE 0 VBASE_INT 0 1
Vinput IN BASE DC 0
Xintegrator VDDA 0 EN_A IB_INT IN VBASE_INT VGATE RST VINT integrator
Vtriode TRIODE_OUT BASE DC 0
Xtriode VDDA 0 BASE TRIODE_OUT VGATE RST int_fb
.control
set wr_vecnames
set wr_singlescale
dc Vinput -0.1 0.1 0.1
let int_swing = v(vint) - v(vbase_int)
wrdata int_swing.txt int_swing
destroy all
dc Vtriode -0.27 1.68 0.01
let triode_v = v(triode_out) - v(base)
let triode_i = -i(Vtriode)
wrdata triode.txt triode_v triode_i
.endc
}

    set start [clock milliseconds]
    set log [deck::run model_blocks $blocks]
    deck::run model_rails $rails
    deck::run model_integrator $integrator
    set blocks_s [expr {([clock milliseconds] - $start) / 1000.0}]

    # parameters
    set params [dict create out_baseline [deck::value $log out_baseline]]
    lassign [transfers [file join $dir ac_c16.txt]] freqs vint vga
    set integrator [fit_integrator $freqs $vint]
    dict set params cf [dict get $integrator cf]
    dict set params decay_tau [dict get $integrator decay_tau]
    dict set params int_a1 [dict get $integrator a1]
    dict set params int_a2 [dict get $integrator a2]
    lassign [transfers [file join $dir ac_reset.txt]] freqs vint vga
    dict set params reset_tau [fit_decay $freqs $vint [dict get $params cf]]
    foreach code $codes {
        lassign [transfers [file join $dir ac_c$code.txt]] freqs vint vga
        set fit [fit_vga $freqs $vga]
        foreach {name key} {vga_gain gain vga_gain_fast gain_fast vga_settle settle vga_a1 a1 vga_a2 a2} {
            dict set params ${name}_$code [dict get $fit $key]
        }
    }
    set rails [dict get [measure::read_columns [file join $dir rails.txt] {out_v}] out_v]
    dict set params rail_low [tcl::mathfunc::min {*}$rails]
    dict set params rail_high [tcl::mathfunc::max {*}$rails]
    lassign [int_swing [dict get [measure::read_columns [file join $dir int_swing.txt] {int_swing}] int_swing]] low high
    dict set params int_swing_low $low
    dict set params int_swing_high $high
    set triode [measure::read_columns [file join $dir triode.txt] {triode_v triode_i}]
    foreach step [measure::range 0 31] current [triode_currents [dict get $triode triode_v] [dict get $triode triode_i]] {
        dict set params triode_current_$step $current
    }
    foreach code {0 31} {
        dict set params noise_rms_code$code [deck::value $log noise_c$code]
    }
    # the noise's corner: a first-order spectrum with the total and the density at 1 MHz of code 31
    set spectrum [measure::read_columns [file join $dir noise_c31.txt] {frequency onoise_spectrum}]
    set density [density_at [dict get $spectrum frequency] [dict get $spectrum onoise_spectrum] 1e6]
    dict set params noise_corner [expr {2.0 * [dict get $params noise_rms_code31] ** 2 / (acos(-1) * $density ** 2)}]

    set param_file [file join $dir ansvelo_model.params]
    write_params $param_file $params "Ansvelo model parameters, corner $env(SIGNOFF_CORNER), from the model bench"
    set params [read_params $param_file]

    # the model in Icarus
    set start [clock milliseconds]
    set sources [lmap f {rtl/ansvelo_comp_map.sv model/ansvelo_detector.sv model/ansvelo_model.sv benches/model_pulse.sv} {
        file join $root $f
    }]
    exec iverilog -g2012 -o [file join $dir model_pulse.vvp] {*}$sources 2>@1
    foreach {name code charge stop noise} {
        model_c16 16 0.2e-12 0.55e-6 0
        model_c31 31 0.2e-12 0.55e-6 0
        model_noise_c31 31 0 10.1e-6 1
    } {
        set output [exec sh -c "cd '$dir' && vvp -n model_pulse.vvp +ansvelo_params=ansvelo_model.params \
            +ansvelo_noise=$noise +code=$code +charge=$charge +stop=$stop +record=$name.txt 2>&1"]
        if {![string match "*model_pulse: done*" $output]} { error "model run $name: $output" }
    }
    set model_s [expr {([clock milliseconds] - $start) / 1000.0}]

    # the transistors at code 16, as the pulse bench runs each code
    set pulse {
.include benches/channel.spice
.param code=16 q=0.2e-12 tq=0.2e-6 q2=0 tq2=1
.include benches/settled.spice
.control
set wr_vecnames
set wr_singlescale
save v(out)
tran 0.5n 0.55u 0.1u
wrdata transistor_c16.txt v(out)
.endc
}
    set start [clock milliseconds]
    deck::run model_transistor $pulse
    set transistor_s [expr {([clock milliseconds] - $start) / 1000.0}]

    set code16 [compare [file join $dir model_c16.txt] [file join $dir transistor_c16.txt]]
    set model16 [dict get $code16 model]
    set transistor [dict get $code16 transistor]
    set model31 [measure::pulse_file [file join $dir model_c31.txt] v(out) 0.2e-6]
    set noise [dict get [measure::read_columns [file join $dir model_noise_c31.txt] {time v(out)}] v(out)]

    measure::print_figure agreement_pct [dict get $code16 agreement_pct]
    measure::print_figure code31_mv_per_fc [expr {[dict get $model31 amplitude] * 1e3 / 200.0}]
    measure::print_figure amplitude_model_c16_v [dict get $model16 amplitude]
    measure::print_figure amplitude_transistor_c16_v [dict get $transistor amplitude]
    measure::print_figure amplitude_model_c31_v [dict get $model31 amplitude]
    measure::print_figure rise_model_c16_ns [expr {[dict get $model16 rise] * 1e9}]
    measure::print_figure rise_transistor_c16_ns [expr {[dict get $transistor rise] * 1e9}]
    measure::print_figure rise_model_c31_ns [expr {[dict get $model31 rise] * 1e9}]
    measure::print_figure baseline_transistor_c16_v [dict get $transistor baseline]

    measure::print_figure charge_gain_mv_per_fc [expr {1e-15 / [dict get $params cf] * 1e3}]
    measure::print_figure decay_us [expr {[dict get $params decay_tau] * 1e6}]
    measure::print_figure reset_decay_us [expr {[dict get $params reset_tau] * 1e6}]
    measure::print_figure integrator_a1_ns [expr {[dict get $params int_a1] * 1e9}]
    measure::print_figure integrator_a2_ns2 [expr {[dict get $params int_a2] * 1e18}]
    foreach code $codes {
        measure::print_figure vga_gain_c$code [dict get $params vga_gain_$code]
    }
    foreach code {0 16 31} {
        measure::print_figure vga_gain_fast_c$code [dict get $params vga_gain_fast_$code]
        measure::print_figure vga_settle_ns_c$code [expr {[dict get $params vga_settle_$code] * 1e9}]
        measure::print_figure vga_a1_ns_c$code [expr {[dict get $params vga_a1_$code] * 1e9}]
        measure::print_figure vga_a2_ns2_c$code [expr {[dict get $params vga_a2_$code] * 1e18}]
    }
    measure::print_figure out_baseline_v [dict get $params out_baseline]
    measure::print_figure rail_low_v [dict get $params rail_low]
    measure::print_figure rail_high_v [dict get $params rail_high]
    measure::print_figure int_swing_low_v [dict get $params int_swing_low]
    measure::print_figure int_swing_high_v [dict get $params int_swing_high]
    # the triode at rest against the AC fit's conductance, and its current at 1.02 V across Cf
    set rest_conductance [expr {([dict get $params triode_current_5] - [dict get $params triode_current_3]) / 0.12}]
    measure::print_figure triode_rest_over_ac [expr {$rest_conductance * [dict get $params decay_tau] / [dict get $params cf]}]
    measure::print_figure triode_1v_ua [expr {[dict get $params triode_current_21] * 1e6}]
    measure::print_figure noise_c0_mv [expr {[dict get $params noise_rms_code0] * 1e3}]
    measure::print_figure noise_c31_mv [expr {[dict get $params noise_rms_code31] * 1e3}]
    measure::print_figure noise_corner_mhz [expr {[dict get $params noise_corner] * 1e-6}]
    measure::print_figure noise_model_c31_mv [expr {[rms [lrange $noise 400 end]] * 1e3}]

    measure::print_figure blocks_s $blocks_s
    measure::print_figure model_s $model_s
    measure::print_figure transistor_s $transistor_s
    measure::print_figure bench_s [expr {([clock milliseconds] - $started) / 1000.0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    model::run_bench
}
