# Tests of the model bench's procedures in benches/model.tcl: the parameter file, the agreement,
# and the fits of the integrator and the VGA on responses with known answers.

source [file join $::root benches model.tcl]

# parameter file
set params [model::read_params [case_path model_params_good.txt]]
check "every parameter read" {dict size $params} 205
check_near "scalar read back" {dict get $params cf} 2e-12 1e-24
check_near "last scalar read back" {dict get $params noise_corner} 1e7 1e-3
check_near "gain at code 0" {dict get $params vga_gain_0} 2.0 1e-9
check_near "gain at code 31" {dict get $params vga_gain_31} 6.0 1e-9
check_near "fast gain at code 16, not code 15's" {dict get $params vga_gain_fast_16} [expr {0.96 * (2 + 64.0 / 31)}] 1e-6
check_near "last entry of the last code table" {dict get $params vga_a2_31} 3e-18 1e-30
check_near "integrator swing, low end" {dict get $params int_swing_low} -0.25 1e-12
check_near "integrator swing, high end" {dict get $params int_swing_high} 1.55 1e-12
check_near "triode current at rest" {dict get $params triode_current_4} 0.0 1e-18
check_near "triode current at the last point" {dict get $params triode_current_31} 3.24e-6 1e-15

set written [file join [file dirname [case_path model_params_good.txt]] .. .. build model_params_written.txt]
file mkdir [file dirname $written]
dict set params vga_settle_9 4.5e-8
model::write_params $written $params "written by the tests"
set again [model::read_params $written]
check_near "a changed value written and read" {dict get $again vga_settle_9} 4.5e-8 1e-20
check "written file read whole" {
    llength [lmap name [dict keys $params] {
        if {abs([dict get $again $name] - [dict get $params $name]) <= 1e-7 * abs([dict get $params $name])} continue
        set name
    }]
} 0
file delete $written

check_error "parameter missing" {model::read_params [case_path model_params_missing.txt]} "*no value for 'vga_a2_7'*"
check_error "garbled value" {model::read_params [case_path model_params_garbled.txt]} "*'decay_tau' is '1e-06s', no number*"
check_error "unknown name" {model::read_params [case_path model_params_unknown.txt]} "*unknown parameter 'rail_top'*"
check_error "name given twice" {model::read_params [case_path model_params_repeated.txt]} "*'vga_gain_fast_3' given twice*"
check_error "no such file" {model::read_params [case_path model_params_none.txt]} "*no such file*"
check_error "writing with a value missing" {model::write_params /dev/null [dict remove $params rail_low]} "*no value for 'rail_low'*"

# agreement: 0.41 against 0.40 is 2.5% of the transistors', the other way round 2.44%
check_near "model above the transistors" {model::agreement_pct 0.41 0.40} 2.5 1e-9
check_near "model below the transistors" {model::agreement_pct 0.40 0.41} 2.43902 1e-4
check_near "equal amplitudes" {model::agreement_pct 0.4 0.4} 0.0 1e-12
check_error "model amplitude missing" {model::agreement_pct "" 0.40} "*model amplitude '' is no number*"
check_error "transistor amplitude missing" {model::agreement_pct 0.41 ""} "*transistor amplitude '' is no number*"
check_error "model amplitude not a number" {model::agreement_pct nan 0.40} "*model amplitude 'nan' is no number*"
check_error "transistor amplitude of zero" {model::agreement_pct 0.41 0} "*must be positive*"

set compared [model::compare [case_path model_record_model.txt] [case_path model_record_transistor.txt]]
check_near "records: model amplitude" {dict get $compared model amplitude} 0.41 1e-9
check_near "records: transistor amplitude" {dict get $compared transistor amplitude} 0.40 1e-9
check_near "records: agreement" {dict get $compared agreement_pct} 2.5 1e-6
set compared [model::compare [case_path model_record_transistor.txt] [case_path model_record_model.txt]]
check_near "records in the other order" {dict get $compared agreement_pct} 2.43902 1e-4
check_error "record with no pulse" {
    model::compare [case_path model_record_flat.txt] [case_path model_record_transistor.txt]
} "*no positive pulse*"
check_error "record missing" {
    model::compare [case_path model_record_model.txt] [case_path model_record_none.txt]
} "*no such file*"

# least squares: an overdetermined system with an exact answer
check "least squares" {
    lmap x [model::least_squares {{1 2 0} {0 1 5} {1 1 1} {2 0 1}} {5 17 6 5}] {format %.9f $x}
} {1.000000000 2.000000000 3.000000000}
check_error "least squares with a dependent column" {model::least_squares {{1 2} {2 4} {3 6}} {1 2 3}} "*not independent*"

# Frequencies from 10 kHz to 100 MHz, 20 a decade, as the bench's AC runs.
proc ac_frequencies {} {
    set freqs {}
    for {set k 0} {$k <= 80} {incr k} { lappend freqs [expr {1e4 * 10.0 ** ($k / 20.0)}] }
    return $freqs
}

# 1 + a1 s + a2 s^2 at s = j w, as {re im}
proc denominator {w a1 a2} { return [list [expr {1.0 - $a2 * $w * $w}] [expr {$a1 * $w}]] }

# integrator: 500 kohm and 2 pF (1 us) behind a loop of 1 + 5 ns s + 6e-18 s^2
set freqs [ac_frequencies]
set z {}
foreach f $freqs {
    set w [expr {2 * acos(-1) * $f}]
    set admittance [measure::complex_multiply [list 2e-6 [expr {$w * 2e-12}]] [denominator $w 5e-9 6e-18]]
    lappend z [measure::complex_divide {1.0 0.0} $admittance]
}
set fit [model::fit_integrator $freqs $z]
check_near "integrator: Cf" {dict get $fit cf} 2e-12 2e-15
check_near "integrator: decay" {dict get $fit decay_tau} 1e-6 1e-9
check_near "integrator: loop a1" {dict get $fit a1} 5e-9 5e-12
check_near "integrator: loop a2" {dict get $fit a2} 6e-18 6e-21
check_near "integrator in reset: decay" {model::fit_decay $freqs $z 2e-12} 1e-6 1e-9
set inverted [lmap point $z {list [lindex $point 0] [expr {-[lindex $point 1]}]}]
check_error "integrator with its phase inverted" {model::fit_integrator $freqs $inverted} "*no positive conductance and capacitance*"
set negative [lmap point $z {list [expr {-[lindex $point 0]}] [expr {-[lindex $point 1]}]}]
check_error "integrator of the wrong sign" {model::fit_integrator $freqs $negative} "*no positive conductance and capacitance*"
check_error "integrator sampled too sparsely" {model::fit_integrator [lrange $freqs 0 5] [lrange $z 0 5]} "*fewer than 8 frequencies*"

# VGA: gain 4.18, 4.0 from the capacitors settling to it in 30 ns, loop 1 + 5.4 ns s + 3e-18 s^2
proc vga_response {freqs gain fast settle a1 a2} {
    set h {}
    foreach f $freqs {
        set w [expr {2 * acos(-1) * $f}]
        set divider [measure::complex_divide [list $gain [expr {$fast * $settle * $w}]] [list 1.0 [expr {$settle * $w}]]]
        lappend h [measure::complex_divide $divider [denominator $w $a1 $a2]]
    }
    return $h
}
set fit [model::fit_vga $freqs [vga_response $freqs 4.18 4.0 30e-9 5.4e-9 3e-18]]
# the gain is read at 10 kHz, where the doublet still takes 0.6 ppm
check_near "VGA: gain" {dict get $fit gain} 4.18 1e-5
check_near "VGA: fast gain" {dict get $fit gain_fast} 4.0 1e-3
check_near "VGA: settling" {dict get $fit settle} 30e-9 0.1e-9
check_near "VGA: loop a1" {dict get $fit a1} 5.4e-9 0.02e-9
check_near "VGA: loop a2" {dict get $fit a2} 3e-18 0.03e-18
# a divider that overshoots its settled gain at first
set fit [model::fit_vga $freqs [vga_response $freqs 2.04 2.2 60e-9 6e-9 1e-18]]
check_near "VGA: fast gain above the settled one" {dict get $fit gain_fast} 2.2 1e-3
check_near "VGA: slower settling" {dict get $fit settle} 60e-9 0.2e-9
# A loop with a single pole: a2 held at zero. Its pole and the divider's are then interchangeable,
# so the pair of them and the zero are checked.
set fit [model::fit_vga $freqs [vga_response $freqs 2.04 1.93 30e-9 8e-9 0.0]]
check_near "VGA with one pole: a2" {dict get $fit a2} 0.0 1e-21
check_near "VGA with one pole: the faster pole" {tcl::mathfunc::min [dict get $fit a1] [dict get $fit settle]} 8e-9 0.03e-9
check_near "VGA with one pole: the slower pole" {tcl::mathfunc::max [dict get $fit a1] [dict get $fit settle]} 30e-9 0.1e-9
check_near "VGA with one pole: the zero" {expr {[dict get $fit gain_fast] * [dict get $fit settle]}} [expr {1.93 * 30e-9}] 0.1e-9
check_error "VGA with no gain" {model::fit_vga $freqs [lmap p [vga_response $freqs 4.18 4.0 30e-9 5.4e-9 3e-18] {
    list [expr {-[lindex $p 0]}] [expr {-[lindex $p 1]}]
}]} "*no positive gain*"

# integrator swing: the ends of the sweep, in either order
check "integrator swing" {model::int_swing {1.55 0.0 -0.248}} {-0.248 1.55}
check "integrator swing, other order" {model::int_swing {-0.248 0.0 1.55}} {-0.248 1.55}
check_error "integrator that never swings low" {model::int_swing {0.3 0.1 1.55}} "*does not swing to both sides*"
check_error "integrator swing of one point" {model::int_swing {1.55}} "*fewer than two*"
check_error "integrator swing not a number" {model::int_swing {-0.2 nan 1.5}} "*'nan' is no number*"

# Triode: a square-law nfet, I = k (Vov x - x^2 / 2) up to x = Vov and k Vov^2 / 2 past it, with
# k = 2.8 uA/V^2 and Vov = 0.72 V (2 uS at rest, 0.73 uA saturated), swept every 0.01 V.
proc square_law {x} {
    set k 2.8e-6
    set vov 0.72
    if {$x > $vov} { return [expr {$k * $vov * $vov / 2.0}] }
    return [expr {$k * ($vov * $x - $x * $x / 2.0)}]
}
set sweep {}
for {set k -27} {$k <= 168} {incr k} { lappend sweep [expr {$k * 0.01}] }
set law [lmap x $sweep {square_law $x}]
set table [model::triode_currents $sweep $law]
check "triode: 32 points" {llength $table} 32
check_near "triode: zero at rest" {lindex $table 4} 0.0 1e-15
check_near "triode: at -0.24 V" {lindex $table 0} [square_law -0.24] 1e-12
check_near "triode: at 0.36 V" {lindex $table 10} [square_law 0.36] 1e-12
check_near "triode: saturated at 1.62 V" {lindex $table 31} [square_law 1.62] 1e-12
# a sweep between the points: 0.30 V lies halfway between 0.2975 and 0.3025
set coarse {}
for {set k -49} {$k <= 337} {incr k} { lappend coarse [expr {$k * 0.005 - 0.0025}] }
check_near "triode: interpolated" {lindex [model::triode_currents $coarse [lmap x $coarse {square_law $x}]] 9} \
    [expr {([square_law 0.2975] + [square_law 0.3025]) / 2.0}] 1e-15
check "triode: swept downwards" {model::triode_currents [lreverse $sweep] [lreverse $law]} $table
check_error "triode: sweep too short" {model::triode_currents [lrange $sweep 0 150] [lrange $law 0 150]} "*does not cover*"
check_error "triode: current of the wrong sign" {
    model::triode_currents $sweep [lmap i $law {expr {-$i}}]
} "*does not rise through zero*"
check_error "triode: lengths differ" {model::triode_currents $sweep [lrange $law 1 end]} "*differ in length*"
check_error "triode: garbled current" {model::triode_currents $sweep [lreplace $law 5 5 1e-6A]} "*'1e-6A' is no number*"

# rms about the mean
check_near "rms of a square wave" {model::rms {1.0 -1.0 1.0 -1.0}} 1.0 1e-12
check_near "rms ignores the mean" {model::rms {1.25 0.75 1.25 0.75}} 0.25 1e-12
check_error "rms of one value" {model::rms {1.0}} "*fewer than two*"
