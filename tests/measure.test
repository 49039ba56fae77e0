# Tests of benches/measure.tcl on signals with known answers.

source [file join $::root benches measure.tcl]

# A pulse from 'base' that ramps linearly for 'rise' to amp*(1+bump), returns in 20 ns to an
# exponential decay of 1 us that starts from amp at the end of the ramp.
proc synthetic_pulse {base amp t0 rise bump} {
    set times {}
    set values {}
    for {set k 0} {$k <= 1400} {incr k} {
        set t [expr {$k * 0.5e-9}]
        set tend [expr {$t0 + $rise}]
        if {$t < $t0} {
            set v $base
        } elseif {$t < $tend} {
            set v [expr {$base + $amp * (1 + $bump) * ($t - $t0) / $rise}]
        } else {
            set decay [expr {$amp * exp(-($t - $tend) / 1e-6)}]
            set back [expr {$tend + 20e-9}]
            if {$t < $back} {
                set v [expr {$base + $decay + $amp * $bump * ($back - $t) / 20e-9}]
            } else {
                set v [expr {$base + $decay}]
            }
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

# pulse
lassign [synthetic_pulse 0.25 0.6 50e-9 20e-9 0.0] times values
set p [measure::pulse $times $values 50e-9]
check_near "pulse baseline" {dict get $p baseline} 0.25 1e-9
check_near "pulse amplitude" {dict get $p amplitude} 0.6 1e-6
check_near "pulse risetime is 80% of the ramp" {expr {[dict get $p rise] * 1e9}} 16.0 0.05
check_near "pulse decay time constant" {expr {[dict get $p tau] * 1e6}} 1.0 1e-3
check_near "pulse with no overshoot" {dict get $p overshoot_pct} 0.0 0.05

lassign [synthetic_pulse 0.25 0.6 50e-9 40e-9 0.03] times values
set p [measure::pulse $times $values 50e-9]
check_near "pulse risetime of a slower ramp" {expr {[dict get $p rise] * 1e9}} 32.0 0.05
check_near "pulse overshoot of 3%" {dict get $p overshoot_pct} 3.0 0.05
check_near "pulse amplitude includes the overshoot" {dict get $p amplitude} 0.618 1e-6

# A peak below the decay counts as no overshoot.
check_near "signed undershoot" {measure::overshoot_only -1.5} 0.0 0
check_near "overshoot kept" {measure::overshoot_only 2.5} 2.5 0

# A negative-going pulse has no amplitude to measure.
lassign [synthetic_pulse 0.25 -0.3 50e-9 20e-9 0.0] times values
check_error "pulse of the wrong sign" {measure::pulse $times $values 50e-9} "*no positive pulse*"
check_error "pulse with no samples before the start" {measure::pulse $times $values 0} "*no samples before*"
lassign [synthetic_pulse 0.25 0.6 50e-9 20e-9 0.0] times values
check_error "pulse record too short" {measure::pulse [lrange $times 0 500] [lrange $values 0 500] 50e-9} "*ends before*"
check_error "pulse with mismatched lists" {measure::pulse $times [lrange $values 1 end] 50e-9} "*differ in length*"

# least squares
check_near "points on a line" {measure::lsq_residual_pct {0.02 0.1 0.2 0.4} {0.06 0.3 0.6 1.2}} 0.0 1e-9
check_near "middle point 0.03 high" {measure::lsq_residual_pct {0 1 2} {0 1.03 2}} 1.0 1e-9
check_near "same, other order" {measure::lsq_residual_pct {2 1 0} {2 1.03 0}} 1.0 1e-9
check_near "full scale is the y at the largest x" {measure::lsq_residual_pct {0 1 2} {0 2.06 4}} 1.0 1e-9
check_error "too few points" {measure::lsq_residual_pct {0 1} {0 1}} "*fewer than three*"
check_error "lengths differ" {measure::lsq_residual_pct {0 1 2} {0 1}} "*differ in length*"
check_error "negative full scale" {measure::lsq_residual_pct {0 1 2} {0 -1 -2}} "*not positive*"

# phase margin: two-pole loops against the analytic answer
proc two_pole {a0 p1 p2} {
    set freqs {}; set re {}; set im {}
    for {set k 0} {$k <= 160} {incr k} {
        set f [expr {10.0 ** (1 + $k / 20.0)}]
        # T = a0 / ((1 + j f/p1)(1 + j f/p2))
        set dr [expr {1 - ($f / $p1) * ($f / $p2)}]
        set di [expr {$f / $p1 + $f / $p2}]
        set den [expr {$dr * $dr + $di * $di}]
        lappend freqs $f
        lappend re [expr {$a0 * $dr / $den}]
        lappend im [expr {-$a0 * $di / $den}]
    }
    return [list $freqs $re $im]
}
proc two_pole_pm {a0 p1 p2} {
    set lo 1.0; set hi 1e10
    for {set k 0} {$k < 200} {incr k} {
        set f [expr {sqrt($lo * $hi)}]
        set mag [expr {$a0 / sqrt((1 + ($f / $p1) ** 2) * (1 + ($f / $p2) ** 2))}]
        if {$mag > 1} { set lo $f } else { set hi $f }
    }
    set pi [expr {acos(-1)}]
    return [expr {180.0 - (atan($lo / $p1) + atan($lo / $p2)) * 180.0 / $pi}]
}
lassign [two_pole 1000 1e3 1e6] freqs re im
set expected [two_pole_pm 1000 1e3 1e6]
check_near "two poles, second at the unity-gain frequency" {dict get [measure::phase_margin $freqs $re $im] pm} $expected 0.5
check_near "that margin is about 52 deg" {set expected} 51.8 0.5
lassign [two_pole 1000 1e3 4e6] freqs re im
check_near "two poles, second at four times" {dict get [measure::phase_margin $freqs $re $im] pm} [two_pole_pm 1000 1e3 4e6] 0.5
# x^2 (1 + x^2/16) = 1 with x = f / 1 MHz gives x = 0.9718
check_near "crossover of the second loop" {expr {[dict get [measure::phase_margin $freqs $re $im] crossover] / 1e6}} 0.9718 0.005
set negated_re {}; set negated_im {}
foreach r $re i $im { lappend negated_re [expr {-$r}]; lappend negated_im [expr {-$i}] }
check_error "positive feedback" {measure::phase_margin $freqs $negated_re $negated_im} "*not positive*"
check_error "no crossover" {measure::phase_margin [lrange $freqs 0 20] [lrange $re 0 20] [lrange $im 0 20]} "*never falls*"
check_error "lengths differ" {measure::phase_margin $freqs $re [lrange $im 1 end]} "*differ in length*"

# Three equal poles past 180 deg give a negative margin, which the unwrapped phase must show.
proc three_pole {a0 p} {
    set freqs {}; set re {}; set im {}
    for {set k 0} {$k <= 160} {incr k} {
        set f [expr {10.0 ** (1 + $k / 20.0)}]
        set phase [expr {-3 * atan($f / $p)}]
        set mag [expr {$a0 / (1 + ($f / $p) ** 2) ** 1.5}]
        lappend freqs $f
        lappend re [expr {$mag * cos($phase)}]
        lappend im [expr {$mag * sin($phase)}]
    }
    return [list $freqs $re $im]
}
lassign [three_pole 100 1e4] freqs re im
# |T| = 1 where 1 + x^2 = 100^(2/3), x = 4.5326; phase = -3 atan(x) = -232.68 deg
check_near "three poles give a negative margin" {dict get [measure::phase_margin $freqs $re $im] pm} -52.68 0.3

# worst
check "largest of two, one order" {measure::worst {a 1.0 b 3.0} max} {b 3.0}
check "largest of two, other order" {measure::worst {b 3.0 a 1.0} max} {b 3.0}
check "smallest of two, one order" {measure::worst {a 1.0 b 3.0} min} {a 1.0}
check "smallest of two, other order" {measure::worst {b 3.0 a 1.0} min} {a 1.0}
check "negative figures" {measure::worst {a -4 b -2} min} {a -4}
check_error "no figures" {measure::worst {} max} "*no figures*"
check_error "garbled figure" {measure::worst {a 1.0 b nan?} max} "*no number*"
check_error "unknown mode" {measure::worst {a 1.0} mean} "*max or min*"

# files
check "columns of a wrdata file" {lmap v [dict get [measure::read_columns [case_path wrdata_good.txt] {time v(out)}] v(out)] {format %.2f $v}} {0.25 0.26 0.30}
check_error "missing file" {measure::read_columns [case_path no_such_file.txt]} "*no such file*"
check_error "garbled value" {measure::read_columns [case_path wrdata_garbled.txt]} "*is no number*"
check_error "short row" {measure::read_columns [case_path wrdata_ragged.txt]} "*values, 2 expected*"
check_error "no header" {measure::read_columns [case_path wrdata_no_header.txt]} "*no header*"
check_error "missing column" {measure::read_columns [case_path wrdata_good.txt] {time v(vint)}} "*no column*"
check_error "empty file" {measure::read_columns [case_path wrdata_empty.txt]} "*fewer than two rows*"

# pulse from a wrdata file
check_error "pulse from a file without the column" {measure::pulse_file [case_path wrdata_good.txt] v(in) 0} "*no column*"
check_error "pulse from a missing file" {measure::pulse_file [case_path no_such_file.txt] v(out) 0} "*no such file*"

# Overload: a ramp to a clipped rail, a hold there, and an exponential return to the baseline.
proc clipped_pulse {base rail t0 hold tau} {
    set times {}
    set values {}
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 5e-9}]
        if {$t < $t0} {
            set v $base
        } elseif {$t < $t0 + 20e-9} {
            set v [expr {$base + ($rail - $base) * ($t - $t0) / 20e-9}]
        } elseif {$t < $t0 + 20e-9 + $hold} {
            set v $rail
        } else {
            set v [expr {$base + ($rail - $base) * exp(-($t - $t0 - 20e-9 - $hold) / $tau)}]
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}
lassign [clipped_pulse 0.25 1.75 1e-6 3e-6 1e-6] times values
set o [measure::overload $times $values 1e-6 1.2]
check_near "overload rail" {dict get $o rail} 1.75 1e-9
check_near "overload baseline" {dict get $o baseline} 0.25 1e-9
# within 12 mV of the rail from 1.0198 us (ramp) to 3 us plus the decay's first 8.03 ns
check_near "overload time at the rail" {expr {[dict get $o at_rail] * 1e6}} 3.008 0.006
# back within 12 mV of the baseline when 1.5 exp(-t/1us) = 0.012: 4.83 us after the hold
check_near "overload recovery" {expr {[dict get $o recovery] * 1e6}} [expr {0.02 + 3.0 + log(1.5 / 0.012)}] 0.006
lassign [clipped_pulse 0.25 1.75 1e-6 1e-6 1e-6] times values
check_near "shorter hold, shorter time at the rail" {expr {[dict get [measure::overload $times $values 1e-6 1.2] at_rail] * 1e6}} 1.008 0.006
check_error "overload below full scale" {measure::overload $times $values 1e-6 2.0} "*never passes full scale*"
lassign [clipped_pulse 0.25 1.75 1e-6 3e-6 10e-6] times values
check_error "overload not recovered" {measure::overload $times $values 1e-6 1.2} "*not recovered*"
check_error "overload with no samples before" {measure::overload $times $values 0 1.2} "*no samples before*"
check_error "overload with mismatched lists" {measure::overload $times [lrange $values 1 end] 1e-6 1.2} "*differ in length*"

# Noise spectrum by groups: three devices, one with a generator named by '.', the first match wins.
set g [measure::noise_groups [case_path noise_spectrum_good.txt] {amp m.xa.* bias r.xb.*}]
check "noise groups frequencies" {dict get $g frequency} {1.0e+03 1.0e+04 1.0e+05}
check_near "noise group at 1 kHz" {lindex [dict get $g amp] 0} 3e-9 1e-12
check_near "second group at 1 kHz" {lindex [dict get $g bias] 0} 4e-9 1e-12
check_near "unmatched device goes to other" {lindex [dict get $g other] 2} 8e-9 1e-12
check_near "generators are not counted twice" {lindex [dict get $g amp] 1} 3e-9 1e-12
set g [measure::noise_groups [case_path noise_spectrum_good.txt] {all * amp m.xa.*}]
check_near "the first matching group takes the device" {lindex [dict get $g all] 2} 1e-8 1e-12
check_near "a later group gets nothing" {lindex [dict get $g amp] 0} 0.0 1e-15
set g [measure::noise_groups [case_path noise_spectrum_good.txt] {two {m.xa.* r.xb.*}}]
check_near "a group of two patterns takes both devices" {lindex [dict get $g two] 0} 5e-9 1e-12
check_near "and leaves the third to other" {lindex [dict get $g other] 2} 8e-9 1e-12
check_error "noise groups that miss the total" {measure::noise_groups [case_path noise_spectrum_short.txt] {amp m.xa.*}} "*add up to*"
check_error "garbled noise spectrum" {measure::noise_groups [case_path noise_spectrum_garbled.txt] {amp m.xa.*}} "*no number*"
check_error "missing noise spectrum" {measure::noise_groups [case_path no_such_spectrum.txt] {amp m.xa.*}} "*no such file*"
check_near "integrated density over two decades" {measure::integrate_density {1e3 1e4 1e5} {5e-9 5e-9 1e-8} 1e3 1e5} 2.4187e-6 1e-9
check_near "integrated density over the first decade" {measure::integrate_density {1e3 1e4 1e5} {5e-9 5e-9 1e-8} 1e3 1e4} 4.743e-7 1e-9
check_error "no points in the band" {measure::integrate_density {1e3 1e4 1e5} {5e-9 5e-9 1e-8} 2e3 5e3} "*no points*"

# Signed residuals: the middle point 0.03 high pulls the line up by 0.01 at every point.
check "signed residuals, one order" {lmap r [measure::lsq_residuals {0 1 2} {0 1.03 2}] {format %.4f $r}} {-0.5000 1.0000 -0.5000}
check "signed residuals, other order" {lmap r [measure::lsq_residuals {2 1 0} {2 0.97 0}] {format %.4f $r}} {0.5000 -1.0000 0.5000}

# Ballistic fraction: a fall of a tenth of the decay peaks at 0.1^(1/9) = 0.7743 of the charge at once.
check_near "ballistic fraction, tau a tenth of the decay" {measure::ballistic_fraction 0.1e-6 1e-6} 0.77426 1e-5
check_near "ballistic fraction, 5 ns on 1 us" {measure::ballistic_fraction 5e-9 1e-6} 0.97372 1e-5
check_error "ballistic fraction with tau past the decay" {measure::ballistic_fraction 2e-6 1e-6} "*0 < tau < decay*"

# Peak of a slow pulse: the synthetic pulse's peak, and one still rising at the record's end.
lassign [synthetic_pulse 0.25 0.6 50e-9 20e-9 0.0] times values
set p [measure::peak $times $values 50e-9]
check_near "peak amplitude" {dict get $p amplitude} 0.6 1e-6
check_near "peak risetime" {expr {[dict get $p rise] * 1e9}} 16.0 0.05
set rising {}
foreach t $times { lappend rising [expr {$t < 50e-9 ? 0.25 : 0.25 + $t}] }
check_error "peak not reached" {measure::peak $times $rising 50e-9} "*ends before the peak*"
check_error "peak with no samples before" {measure::peak $times $values 0} "*no samples before*"

# fft: a cosine of 3 cycles in 8 samples lands in bins 3 and 5 with half its sum each
lassign [measure::fft [lmap n {0 1 2 3 4 5 6 7} {expr {cos(2 * acos(-1) * 3 * $n / 8)}}] [lrepeat 8 0.0]] re im
check_near "fft of a cosine" {
    tcl::mathfunc::max {*}[lmap x $re y {0 0 0 4 0 4 0 0} {expr {abs($x - $y)}}]
} 0.0 1e-12
check_near "fft of a sine, imaginary part" {lindex [lindex [measure::fft \
    [lmap n {0 1 2 3 4 5 6 7} {expr {sin(2 * acos(-1) * $n / 8)}}] [lrepeat 8 0.0]] 1] 1} -4.0 1e-9
check_error "fft of a length that is no power of two" {measure::fft {1 2 3} {0 0 0}} "*power of two*"

# Periodogram: a 2 mV sine on 1 V at bin 40 of 1024 samples (1 ns, 39.06 MHz) integrates to
# its rms, 1.4142 mV, whatever the offset.
proc sampled_sine {amplitude bin length count offset} {
    lmap n [measure::range 0 [expr {$count - 1}]] {
        expr {$offset + $amplitude * sin(2 * acos(-1) * $bin * $n / $length)}
    }
}
set p [measure::periodogram [sampled_sine 2e-3 40 1024 4096 1.0] 1e-9 1024]
check "periodogram: segments of half overlap" {dict get $p segments} 7
check_near "periodogram: first bin" {lindex [dict get $p frequency] 0} 976562.5 1e-3
check_near "periodogram: a sine's rms" {
    measure::integrate_density [dict get $p frequency] [dict get $p density] 1e6 100e6
} [expr {2e-3 / sqrt(2)}] 1e-5
check_near "periodogram: nothing away from the sine" {
    measure::integrate_density [dict get $p frequency] [dict get $p density] 100e6 400e6
} 0.0 1e-9
# white noise, uniform from -0.5 to 0.5 (variance 1/12): sqrt(2 / 12 / 1 GHz) = 12.91 uV/rtHz
expr {srand(7)}
set noise [lmap n [measure::range 0 16383] {expr {rand() - 0.5}}]
set p [measure::periodogram $noise 1e-9 1024]
check_near "periodogram: white density" {
    measure::band_density [dict get $p frequency] [dict get $p density] 100e6 2.0
} [expr {sqrt(2.0 / 12.0 / 1e9)}] 0.4e-6
check_near "periodogram: white noise's rms up to Nyquist" {
    measure::integrate_density [dict get $p frequency] [dict get $p density] 0.9e6 500e6
} [expr {sqrt(1.0 / 12.0)}] 0.01
check_error "periodogram: record shorter than a segment" {measure::periodogram [lrange $noise 0 99] 1e-9 1024} "*fewer than one segment*"
check_error "periodogram: segment of no power of two" {measure::periodogram $noise 1e-9 1000} "*no power of two*"
check_error "periodogram: garbled sample" {measure::periodogram [lreplace $noise 9 9 0.1V] 1e-9 1024} "*'0.1V' is no number*"
check_error "periodogram: no interval" {measure::periodogram $noise 0 1024} "*must be positive*"
check_near "band density: one bin" {measure::band_density {1 2 3} {4.0 3.0 5.0} 2 1.2} 3.0 1e-12
check_near "band density: mean power of two bins" {measure::band_density {1 2 3} {4.0 3.0 5.0} 2.5 1.3} [expr {sqrt(17.0)}] 1e-12
check_error "band density: empty band" {measure::band_density {1 2 3} {4.0 3.0 5.0} 10 1.5} "*no bin*"

# Pile-up: pulses that rise in 20 ns to 0.6 V and decay with 1 us, one every 1 us from 1 us on,
# on a 0.25 V baseline. Pulse k peaks 0.6 (1 + e^-1 + ... + e^-k) above the baseline, and starts
# from e^(20 ns / 1 us) times the sum of the tails.
proc pulse_train {count period} {
    set times {}
    set values {}
    for {set n 0} {$n <= 2000 * ($count + 1)} {incr n} {
        set t [expr {$n * 0.5e-9}]
        set v 0.25
        for {set k 0} {$k < $count} {incr k} {
            set since [expr {$t - 1e-6 - $k * $period}]
            if {$since < 0} continue
            if {$since < 20e-9} {
                set v [expr {$v + 0.6 * $since / 20e-9}]
            } else {
                set v [expr {$v + 0.6 * exp(-($since - 20e-9) / 1e-6)}]
            }
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}
set tails [expr {exp(-1) + exp(-2) + exp(-3)}]
lassign [pulse_train 4 1e-6] times values
set arrivals {1e-6 2e-6 3e-6 4e-6}
set pile [measure::pileup $times $values $arrivals 150e-9]
check_near "pile-up: baseline" {dict get $pile baseline} 0.25 1e-12
check_near "pile-up: first pulse from the baseline" {dict get [lindex [dict get $pile pulses] 0] from_baseline} 0.6 1e-9
check_near "pile-up: second pulse's start" {dict get [lindex [dict get $pile pulses] 1] start} \
    [expr {0.25 + 0.6 * exp(-1) * exp(0.02)}] 1e-6
check_near "pile-up: fourth from the baseline" {dict get [lindex [dict get $pile pulses] 3] from_baseline} \
    [expr {0.6 * (1 + $tails)}] 1e-6
check_near "pile-up: fourth from its start" {dict get [lindex [dict get $pile pulses] 3] from_start} \
    [expr {0.6 * (1 + $tails - $tails * exp(0.02))}] 1e-6
check_error "pile-up: arrivals out of order" {measure::pileup $times $values {2e-6 1e-6} 150e-9} "*must rise*"
check_error "pile-up: no samples before" {measure::pileup $times $values {0 1e-6} 150e-9} "*no samples before*"
check_error "pile-up: record too short" {measure::pileup $times $values {1e-6 5e-6} 150e-9} "*ends before*"
check_error "pile-up: no pulse" {measure::pileup $times $values {1e-6 1.5e-6} 150e-9} "*no positive pulse*"
check_error "pile-up: mismatched lists" {measure::pileup $times [lrange $values 1 end] $arrivals 150e-9} "*differ in length*"

# what a run simulated, from its cells.spice
check "extracted and schematic cells" {measure::simulated_cells [case_path cells_mixed.spice]} \
    {extracted vga_amp schematic {bias int_fb}}
check "words for a title" {measure::simulated_words [measure::simulated_cells [case_path cells_mixed.spice]]} \
    "vga_amp extracted, bias int_fb schematic"
check_error "a cell with no header" {measure::simulated_cells [case_path cells_no_header.spice]} "*no header*"
check_error "no cells.spice" {measure::simulated_cells [case_path cells_missing.spice]} "*no such file*"

# the pair of a cell by its gate nets, in an extraction or a schematic
check "pair of the extraction by its gates" {measure::gate_devices [case_path cells_pair.spice] int_amp {INP INN}} {x1 x3}
check "one gate net, the other cell's device left out" {measure::gate_devices [case_path cells_pair.spice] vga_amp INP} xmpinp
check_error "no such cell" {measure::gate_devices [case_path cells_pair.spice] int_fb {IN}} "*no subcircuit int_fb*"
check_error "no device on the nets" {measure::gate_devices [case_path cells_pair.spice] int_amp {VINT}} "*no MOSFET*"
check_error "no netlist" {measure::gate_devices [case_path cells_none.spice] int_amp {INP}} "*no such file*"
# Highest value while a condition is high: a ramp from 0 to 1 V over 101 samples under a
# condition that is high (1.8 V) over samples 20 to 40 only, and low (0 V) after; the answer is
# the ramp at sample 40, 0.4 V. Half or twice the answer, the ramp's end (1 V, the condition
# ignored) or 0.2 V (the condition inverted up to the end of the high span) all fail it.
set ramp {}
set gate {}
for {set k 0} {$k <= 100} {incr k} {
    lappend ramp [expr {$k / 100.0}]
    lappend gate [expr {$k >= 20 && $k <= 40 ? 1.8 : 0.0}]
}
check_near "max while high: the ramp at the end of the high span" {measure::max_while_high $ramp $gate 0.9} 0.4 1e-12
# A falling signal under the same condition: its highest value is at the start of the span.
set falling [lmap v $ramp {expr {1.0 - $v}}]
check_near "max while high: a falling signal at the start of the span" {measure::max_while_high $falling $gate 0.9} 0.8 1e-12
# The inverted condition takes the highest value outside the span, the end of the ramp.
set inverted [lmap g $gate {expr {1.8 - $g}}]
check_near "max while high: inverted condition" {measure::max_while_high $ramp $inverted 0.9} 1.0 1e-12
check_error "max while high: condition never high" {measure::max_while_high $ramp [lmap g $gate {expr {0.0}}] 0.9} "*never above 0.9*"
check_error "max while high: condition at the level is not high" {measure::max_while_high {0.1 0.2} {0.9 0.9} 0.9} "*never above*"
check_error "max while high: empty lists" {measure::max_while_high {} {} 0.9} "*no samples*"
check_error "max while high: unequal lengths" {measure::max_while_high $ramp [lrange $gate 1 end] 0.9} "*differ in length*"
check_error "max while high: a garbled sample" {measure::max_while_high {0.1 x 0.3} {1.8 1.8 1.8} 0.9} "*is no number*"

# falling cross: a line opening through half its level, from a given time on
set times {0 1 2 3 4 5 6}
set twice {1.8 1.8 0 0 1.8 1.8 0}
check_near "falling cross: interpolated at half the swing" {measure::falling_cross $times $twice 0.9 0} 1.5 1e-12
check_near "falling cross: the second fall after its start" {measure::falling_cross $times $twice 0.9 3} 5.5 1e-12
check_near "falling cross: a quarter of the way down" {measure::falling_cross {0 1} {1.8 0} 1.35 0} 0.25 1e-12
check_error "falling cross: a rising signal never falls" {measure::falling_cross {0 1 2} {0 0.9 1.8} 0.9 0} "*never falls*"
check_error "falling cross: none after the start" {measure::falling_cross $times $twice 0.9 7} "*never falls*"
check_error "falling cross: unequal lengths" {measure::falling_cross $times [lrange $twice 1 end] 0.9 0} "*differ in length*"
check_error "falling cross: a garbled sample" {measure::falling_cross {0 1 2} {1.8 x 0} 0.9 0} "*is no number*"

# against a reference: 0.6 V at 50 ns read against 0.5 V at 1.05 us, and the other way round
proc two_pulses {first second} {
    lassign [synthetic_pulse 0.25 $first 50e-9 20e-9 0.0] times values
    lassign [synthetic_pulse 0.25 $second 50e-9 20e-9 0.0] later later_values
    foreach t $later v $later_values {
        lappend times [expr {$t + 1e-6}]
        lappend values $v
    }
    return [list $times $values]
}
lassign [two_pulses 0.6 0.5] times values
lassign [measure::against_reference $times $values 50e-9 0 1.05e-6] error early late
check_near "against reference: 20% high" {set error} 20.0 1e-3
check_near "against reference: the first amplitude" {set early} 0.6 1e-6
check_near "against reference: the reference amplitude" {set late} 0.5 1e-6
lassign [two_pulses 0.5 0.6] times values
check_near "against reference: 16.7% low, the other way round" {lindex [measure::against_reference $times $values 50e-9 0 1.05e-6] 0} 16.6667 1e-3
lassign [two_pulses 0.6 0.6] times values
check_near "against reference: equal pulses" {lindex [measure::against_reference $times $values 50e-9 0 1.05e-6] 0} 0.0 1e-6
check_error "against reference: no reference pulse in the record" {measure::against_reference $times $values 50e-9 0 3e-6} "*outside*"
check_error "against reference: no samples before the first pulse" {measure::against_reference $times $values 50e-9 50e-9 1.05e-6} "*no samples before*"
