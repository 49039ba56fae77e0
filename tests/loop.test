# Tests of the double-injection loop gain in benches/measure.tcl, on a driver of gain -A behind
# an output resistance Ro into a load ZL = RL || CL, fed back from the load: T = A ZL/(Ro + ZL).

source [file join $::root benches measure.tcl]

# Injections of that circuit at frequency f, as a simulator would report them:
# voltage run x = y + 1, current run 1 A into the joined node.
proc driver_injections {gain ro rl cl f} {
    set w [expr {2 * acos(-1) * $f}]
    set zl [measure::complex_divide [list $rl 0.0] [list 1.0 [expr {$w * $rl * $cl}]]]
    # voltage run: v(x) = v(y) + 1 and v(y) = -A v(x) - v(x) Ro/ZL
    set ro_over_zl [measure::complex_divide [list $ro 0.0] $zl]
    set one_plus [list [expr {1.0 + $gain + [lindex $ro_over_zl 0]}] [lindex $ro_over_zl 1]]
    set vx [measure::complex_divide {1.0 0.0} $one_plus]
    set vy [list [expr {[lindex $vx 0] - 1.0}] [lindex $vx 1]]
    # current run: v (1/ZL + (1 + A)/Ro) = 1, i_r = v (1 + A)/Ro
    set yl [measure::complex_divide {1.0 0.0} $zl]
    set admittance [list [expr {[lindex $yl 0] + (1.0 + $gain) / $ro}] [lindex $yl 1]]
    set v [measure::complex_divide {1.0 0.0} $admittance]
    set ir [list [expr {[lindex $v 0] * (1.0 + $gain) / $ro}] [expr {[lindex $v 1] * (1.0 + $gain) / $ro}]]
    # exact return ratio
    set exact [measure::complex_divide [measure::complex_multiply [list $gain 0.0] $zl] \
        [list [expr {$ro + [lindex $zl 0]}] [lindex $zl 1]]]
    return [list $vx $vy $ir $exact]
}

foreach f {1e3 1e6 3e7 1e9} {
    lassign [driver_injections 1000.0 5e3 20e3 5e-12 $f] vx vy ir exact
    set loop [lindex [measure::loop_gain [list $vx] [list $vy] [list $ir]] 0]
    check_near "loop gain real part at $f Hz" {expr {[lindex $loop 0] / hypot([lindex $exact 0], [lindex $exact 1])}} \
        [expr {[lindex $exact 0] / hypot([lindex $exact 0], [lindex $exact 1])}] 1e-9
    check_near "loop gain imaginary part at $f Hz" {expr {[lindex $loop 1] / hypot([lindex $exact 0], [lindex $exact 1])}} \
        [expr {[lindex $exact 1] / hypot([lindex $exact 0], [lindex $exact 1])}] 1e-9
}

# The voltage injection alone is wrong where the driver's resistance is not small: at 1 kHz
# Tv = A + Ro/RL = 1000.25 against T = 800.
lassign [driver_injections 1000.0 5e3 20e3 5e-12 1e3] vx vy ir exact
check_near "return ratio at low frequency" {lindex [lindex [measure::loop_gain [list $vx] [list $vy] [list $ir]] 0] 0} 800.0 0.01

# Phase margin through the whole chain: A = 1000 with one pole at 1 kHz behind 5 kohm into 20 kohm
# and 5 pF: the load pole at 7.96 MHz and crossover near 800 kHz give about 84 deg.
set freqs {}
set vxs {}
set vys {}
set irs {}
set loops {}
for {set k 0} {$k <= 120} {incr k} {
    set f [expr {10 ** (2 + $k * 0.05)}]
    set pole [measure::complex_divide {1000.0 0.0} [list 1.0 [expr {$f / 1e3}]]]
    # a complex gain: the same formulas hold with A complex, so build them by hand
    set w [expr {2 * acos(-1) * $f}]
    set zl [measure::complex_divide {20e3 0.0} [list 1.0 [expr {$w * 20e3 * 5e-12}]]]
    set ro_over_zl [measure::complex_divide {5e3 0.0} $zl]
    set vx [measure::complex_divide {1.0 0.0} [list [expr {1.0 + [lindex $pole 0] + [lindex $ro_over_zl 0]}] [expr {[lindex $pole 1] + [lindex $ro_over_zl 1]}]]]
    set vy [list [expr {[lindex $vx 0] - 1.0}] [lindex $vx 1]]
    set yl [measure::complex_divide {1.0 0.0} $zl]
    set gd [list [expr {(1.0 + [lindex $pole 0]) / 5e3}] [expr {[lindex $pole 1] / 5e3}]]
    set v [measure::complex_divide {1.0 0.0} [list [expr {[lindex $yl 0] + [lindex $gd 0]}] [expr {[lindex $yl 1] + [lindex $gd 1]}]]]
    lappend freqs $f
    lappend vxs $vx
    lappend vys $vy
    lappend irs [measure::complex_multiply $v $gd]
}
set margin [measure::loop_phase_margin $freqs [measure::loop_gain $vxs $vys $irs]]
# exact: T = 800/(1 + jf/1k)/(1 + jf/7.96M); crossover where |T| = 1
check_near "phase margin of a two-pole loop" {dict get $margin pm} 84.3 0.5

check_error "injections of unequal length" {measure::loop_gain {{1 0}} {{1 0} {1 0}} {{1 0}}} "*differ in length*"
check_error "no injections" {measure::loop_gain {} {} {}} "*empty*"
check_error "division by zero" {measure::complex_divide {1 0} {0 0}} "*by zero*"

# An ideal driver takes the whole injected current: the voltage injection alone is then exact.
check_near "ideal driver" {lindex [measure::loop_gain {{0.001 0.0}} {{-0.999 0.0}} {{1.0 0.0}}] 0 0} 999.0 1e-9

# Blackman: a port of 1 kohm || 10 pF inside a loop T = 100/(1 + jf/100 kHz)/(1 + jf/15.9 MHz),
# whose short kills the loop; Zclosed = Zopen/(1 + T). Recovered at three frequencies, then its
# margin: crossover at 8.76 MHz, 180 - 89.35 - 28.84 = 61.8 deg.
set freqs {}
set zopen {}
set zclosed {}
set exact {}
for {set k 0} {$k <= 100} {incr k} {
    set f [expr {10 ** (3 + $k * 0.05)}]
    set w [expr {2 * acos(-1) * $f}]
    set port [measure::complex_divide {1e3 0.0} [list 1.0 [expr {$w * 1e3 * 10e-12}]]]
    set loop [measure::complex_divide {100.0 0.0} [list 1.0 [expr {$f / 1e5}]]]
    set loop [measure::complex_multiply $loop [measure::complex_divide {1.0 0.0} [list 1.0 [expr {$f / 15.915e6}]]]]
    lappend freqs $f
    lappend zopen $port
    lappend zclosed [measure::complex_divide $port [list [expr {1.0 + [lindex $loop 0]}] [lindex $loop 1]]]
    lappend exact $loop
}
set recovered [measure::blackman_loop_gain $zopen $zclosed]
foreach k {0 50 100} {
    check_near "Blackman real part, point $k" {lindex $recovered $k 0} [lindex $exact $k 0] 1e-6
    check_near "Blackman imaginary part, point $k" {lindex $recovered $k 1} [lindex $exact $k 1] 1e-6
}
check_near "Blackman phase margin" {dict get [measure::loop_phase_margin $freqs $recovered] pm} 61.8 0.1
check_error "Blackman of unequal length" {measure::blackman_loop_gain {{1 0}} {}} "*differ in length*"

# complex numbers from columns
check "complex column" {measure::complex_column {a {1 2} b {3 4}} a b} {{1 3} {2 4}}
check_error "complex column of unequal length" {measure::complex_column {a {1 2} b {3}} a b} "*differ in length*"
