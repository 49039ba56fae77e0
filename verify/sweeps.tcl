# Records too long for CI, made with the real-number model at each corner from the model bench's
# parameters, with the transistors at tt beside them where a bench gives the same figure.
# Usage: tclsh verify/sweeps.tcl corner VERIFY_DIR CORNER    the model's runs at one corner, with the
#                                                           parameters of VERIFY_DIR/sweeps_params
#        tclsh verify/sweeps.tcl report VERIFY_DIR CORNERS   the tables, in Markdown

namespace eval sweeps {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # ten charges from 0.02 to 0.4 pC as the linearity bench spaces them, then 0.2 pC for the gain
    variable charges {}
    for {set step 0} {$step < 10} {incr step} { lappend charges [expr {0.02e-12 + $step * 0.38e-12 / 9}] }
    variable gain_charge 0.2e-12

    # noise: 5 half-overlapping segments of 65536 samples 2 ns apart (131 us, 7.6 kHz bins)
    variable noise_interval 2e-9
    variable noise_length 65536
    variable noise_segments 5
    variable noise_frequencies {20e3 100e3 1e6 3e6 10e6 20e6 50e6}

    variable pile_count 20
    variable pile_period 1e-6
    variable pile_first 1e-6

    # 3 and 10 times the 0.4 pC full scale, whose 1.2 V sets the 1% band of recovery
    variable overload_charges {1.2e-12 4e-12}
    variable full_scale 1.2

    # limits of the specification
    variable inl_max 0.5
    variable gain31_min 2.4
    variable gain31_max 3.6
    variable gain_error_max 5.0

    # a peak this close to a rail of the parameter file is at the rail
    variable rail_tolerance 1e-4

}
source [file join $sweeps::root benches model.tcl]
source [file join $sweeps::root verify report.tcl]

# Figures of one gain code from its pulses: the amplitudes of the ten charges and of 0.2 pC, the
# baseline before the largest charge, and the highest and lowest OUT of every record.
proc sweeps::code_figures {code charges amplitudes gain_amplitude baseline peak trough rail_low rail_high} {
    variable gain_charge
    variable rail_tolerance
    if {[llength $charges] != [llength $amplitudes]} { error "code $code: charges and amplitudes differ in length" }
    foreach value [concat $amplitudes [list $gain_amplitude $baseline $peak $trough]] {
        if {![model::is_number $value]} { error "code $code: '$value' is no number" }
    }
    set rail ""
    if {$peak >= $rail_high - $rail_tolerance} { set rail high }
    if {$trough <= $rail_low + $rail_tolerance} { set rail [string trim "$rail low"] }
    set largest 0
    foreach charge $charges index [measure::range 0 [expr {[llength $charges] - 1}]] {
        if {$charge > [lindex $charges $largest]} { set largest $index }
    }
    set full_scale [lindex $amplitudes $largest]
    return [dict create \
        gain_mv_per_fc [expr {$gain_amplitude / $gain_charge * 1e-15 * 1e3}] \
        gain_error_pct [measure::gain_error_pct $gain_amplitude $gain_charge $code] \
        inl_pct [measure::lsq_residual_pct $charges $amplitudes] \
        full_scale_v $full_scale \
        full_scale_peak_v [expr {$baseline + $full_scale}] \
        rail $rail]
}

# Pile-up figures against the first pulse of the train, which arrives on a settled channel: for
# each later pulse, its amplitude from the settled baseline and from the level at its arrival (%
# of the first's), and how far that level lies above the baseline (mV).
proc sweeps::pileup_figures {pile} {
    set pulses [dict get $pile pulses]
    if {[llength $pulses] < 2} { error "pile-up: fewer than two pulses" }
    set isolated [dict get [lindex $pulses 0] from_baseline]
    if {$isolated <= 0} { error "pile-up: the first pulse has no amplitude" }
    set later {}
    set number 1
    foreach pulse [lrange $pulses 1 end] {
        incr number
        lappend later [dict create number $number \
            from_baseline_pct [expr {100.0 * [dict get $pulse from_baseline] / $isolated}] \
            from_start_pct [expr {100.0 * [dict get $pulse from_start] / $isolated}] \
            shift_mv [expr {1e3 * ([dict get $pulse start] - [dict get $pile baseline])}]]
    }
    return [dict create isolated_mv [expr {1e3 * $isolated}] later $later]
}

# The pulse among the later ones whose figure lies farthest from 100% (or from 0 for shift_mv).
# Returns {number value}.
proc sweeps::pileup_worst {later key} {
    set nominal [expr {$key eq "shift_mv" ? 0.0 : 100.0}]
    set pairs [lmap pulse $later { list [dict get $pulse number] [dict get $pulse $key] }]
    return [report::worst $pairs [dict create nominal $nominal]]
}

# One run of verify/sweep_pulses.sv in the corner's folder; its records are PREFIX_K.txt.
proc sweeps::icarus {dir params prefix plusargs} {
    set command [list vvp -n sweep_pulses.vvp +ansvelo_params=$params +record=$prefix {*}$plusargs]
    if {[catch {exec sh -c "cd '$dir' && [join $command] 2>&1"} output] || ![string match "*sweep_pulses: done*" $output]} {
        error "Icarus run $prefix: [string trim $output]"
    }
}

proc sweeps::run_corner {corner params dir} {
    variable root
    variable charges
    variable gain_charge
    variable noise_interval
    variable noise_length
    variable noise_segments
    variable noise_frequencies
    variable pile_count
    variable pile_period
    variable pile_first
    variable overload_charges
    variable full_scale
    set started [clock milliseconds]
    file mkdir $dir
    set params [file normalize $params]
    set values [model::read_params $params]
    set sources [lmap f {rtl/ansvelo_comp_map.sv model/ansvelo_detector.sv model/ansvelo_model.sv verify/sweep_pulses.sv} {
        file join $root $f
    }]
    exec iverilog -g2012 -o [file join $dir sweep_pulses.vvp] {*}$sources 2>@1
    set results [dict create corner $corner params $params]

    # gain and nonlinearity at every code, one pulse a window, noise off
    set list [join [concat $charges [list $gain_charge]] ,]
    foreach code [measure::range 0 31] {
        icarus $dir $params gain_c$code [list +ansvelo_noise=0 +code=$code +charges=$list +count=1 \
            +first=0.2e-6 +start=0.1e-6 +stop=0.55e-6 +sample=0.25e-9]
        set amplitudes {}
        set peak -1e99
        set trough 1e99
        foreach window [measure::range 0 [llength $charges]] {
            set record [file join $dir gain_c${code}_$window.txt]
            set c [measure::read_columns $record {time v(out)}]
            set pulse [measure::pulse [dict get $c time] [dict get $c v(out)] 0.2e-6]
            lappend amplitudes [dict get $pulse amplitude]
            if {$window == [llength $charges] - 1} { set baseline [dict get $pulse baseline] }
            set peak [tcl::mathfunc::max $peak {*}[dict get $c v(out)]]
            set trough [tcl::mathfunc::min $trough {*}[dict get $c v(out)]]
        }
        dict set results codes $code [code_figures $code $charges [lrange $amplitudes 0 end-1] \
            [lindex $amplitudes end] $baseline $peak $trough \
            [dict get $values rail_low] [dict get $values rail_high]]
    }

    # output noise at code 31, no pulse, the model's seeded sequence
    set samples [expr {$noise_length * ($noise_segments + 1) / 2}]
    icarus $dir $params noise_c31 [list +ansvelo_noise=1 +ansvelo_seed=1 +code=31 +charges=0 +count=0 \
        +start=1e-6 +stop=[expr {1e-6 + $samples * $noise_interval}] +sample=$noise_interval]
    set record [dict get [measure::read_columns [file join $dir noise_c31_0.txt] {v(out)}] v(out)]
    set p [measure::periodogram $record $noise_interval $noise_length]
    set bands {}
    foreach f $noise_frequencies {
        lappend bands $f [measure::band_density [dict get $p frequency] [dict get $p density] $f [expr {sqrt(2.0)}]]
    }
    dict set results noise [dict create \
        rms_mv [expr {1e3 * [measure::integrate_density [dict get $p frequency] [dict get $p density] 1e4 5e7]}] \
        record_rms_mv [expr {1e3 * [model::rms $record]}] \
        segments [dict get $p segments] bin_hz [lindex [dict get $p frequency] 0] bands $bands]

    # pile-up: 0.2 pC every 1 us at code 31
    icarus $dir $params pileup_c31 [list +ansvelo_noise=0 +code=31 +charges=$gain_charge +count=$pile_count \
        +first=$pile_first +period=$pile_period +start=0.5e-6 \
        +stop=[expr {$pile_first + $pile_count * $pile_period + 0.2e-6}] +sample=0.25e-9]
    set c [measure::read_columns [file join $dir pileup_c31_0.txt] {time v(out)}]
    set arrivals [lmap k [measure::range 0 [expr {$pile_count - 1}]] {expr {$pile_first + $k * $pile_period}}]
    set pile [measure::pileup [dict get $c time] [dict get $c v(out)] $arrivals 150e-9]
    dict set results pileup [pileup_figures $pile]
    dict set results pileup peak_v [expr {[tcl::mathfunc::max {*}[dict get $c v(out)]]}]

    # overload at code 31
    icarus $dir $params overload_c31 [list +ansvelo_noise=0 +code=31 +charges=[join $overload_charges ,] \
        +count=1 +first=0.2e-6 +start=0.1e-6 +stop=20e-6 +sample=2e-9]
    foreach charge $overload_charges window {0 1} {
        set c [measure::read_columns [file join $dir overload_c31_$window.txt] {time v(out)}]
        set o [measure::overload [dict get $c time] [dict get $c v(out)] 0.2e-6 $full_scale]
        dict set results overload $charge [dict create rail_v [dict get $o rail] \
            at_rail_us [expr {[dict get $o at_rail] * 1e6}] recovery_us [expr {[dict get $o recovery] * 1e6}]]
    }

    dict set results seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set f [open [file join $dir results.txt] w]
    puts $f $results
    close $f
}

# The parameter file that the model bench leaves for a corner in the sweeps' signoff run.
proc sweeps::params_path {verify corner} {
    return [file join $verify sweeps_params spec model $corner ansvelo_model.params]
}

# A step's status file from the Makefile: 'STATUS SECONDS COMMAND...'.
proc sweeps::read_status {path} {
    if {![file readable $path]} { error "$path: no such file" }
    set f [open $path r]
    set line [string trim [read $f]]
    close $f
    if {![regexp {^(-?[0-9]+) ([0-9]+) (.+)$} $line -> status seconds command]} {
        error "$path: not 'status seconds command'"
    }
    return [dict create status $status seconds $seconds command $command]
}

proc sweeps::read_results {path} {
    if {![file readable $path]} { error "$path: no such file" }
    set f [open $path r]
    set results [read $f]
    close $f
    if {[catch {dict size $results}]} { error "$path: not a results dictionary" }
    foreach key {corner codes noise pileup overload seconds} {
        if {![dict exists $results $key]} { error "$path: no '$key'" }
    }
    return $results
}

# The last line of a log that says what went wrong, for the table of failures.
proc sweeps::last_error {path} {
    if {![file readable $path]} { return "no log $path" }
    set f [open $path r]
    set lines [split [string trim [read $f]] \n]
    close $f
    for {set i [expr {[llength $lines] - 1}]} {$i >= 0} {incr i -1} {
        if {[regexp -nocase {error|fail|cannot|no such|not } [lindex $lines $i]]} {
            return [string trim [lindex $lines $i]]
        }
    }
    return [string trim [lindex $lines end]]
}

proc sweeps::cell {value format} {
    if {$value eq ""} { return "-" }
    return [format $format $value]
}

proc sweeps::frequency_label {f} {
    foreach {scale unit} {1e6 MHz 1e3 kHz 1 Hz} {
        if {$f >= $scale} { return "[format %g [expr {$f / $scale}]] $unit" }
    }
    return "[format %g $f] Hz"
}

proc sweeps::verdict {met} { return [expr {$met ? "yes" : "no"}] }

proc sweeps::report {dir corners} {
    variable charges
    variable noise_frequencies
    variable overload_charges
    variable inl_max
    variable gain31_min
    variable gain31_max
    variable gain_error_max
    variable pile_count
    set fatal {}
    set beyond {}

    # steps of the target
    puts "# make sweeps"
    puts ""
    puts "Model figures are the real-number model's in Icarus, with the parameters that the model bench"
    puts "fits at each corner (its block simulations run vga_amp as its extracted layout and the other"
    puts "cells as schematics). Transistor figures are ngspice's at tt, with vga_amp extracted and the other"
    puts "cells schematic."
    puts ""
    puts "| Step | Command | Exit | Time (s) |"
    puts "|---|---|---|---|"
    set steps [dict create]
    foreach step {sweeps_params sweeps_transistors sweeps_model} {
        if {[catch {read_status [file join $dir $step.status]} status]} {
            lappend fatal [list $step "not run: $status"]
            puts "| $step | - | not run | - |"
            continue
        }
        dict set steps $step $status
        puts "| $step | `[string map {| \\|} [dict get $status command]]` | [dict get $status status] | [dict get $status seconds] |"
    }

    # the model bench's rows at each corner
    set params_run [file join $dir sweeps_params]
    set agreement [dict create]
    set bench_gain [dict create]
    if {[catch {report::read_values [file join $params_run spec values.csv]} records]} {
        lappend fatal [list sweeps_params "no values: $records"]
    } else {
        foreach {row target} {model_agreement agreement model_gain_code31 bench_gain} {
            if {[catch {report::by_corner $records $row} values]} { continue }
            dict for {corner pairs} $values { dict set $target $corner [lindex $pairs 0 1] }
        }
    }
    puts ""
    puts "## Model parameters"
    puts ""
    puts "`signoff sim` of the model bench at each corner. The agreement is the model's code-16 amplitude for"
    puts "0.2 pC against the transistors' (limit at most 2.0%)."
    puts ""
    puts "| Corner | Parameter file | Agreement (%) | Met | Model code-31 gain (mV/fC) |"
    puts "|---|---|---|---|---|"
    foreach corner $corners {
        set file [params_path $dir $corner]
        set shown [expr {[file readable $file] ? $file : "missing"}]
        if {![file readable $file]} { lappend fatal [list "model bench, $corner" "no parameter file; see [file join $dir sweeps_params.log]"] }
        set value [expr {[dict exists $agreement $corner] ? [dict get $agreement $corner] : ""}]
        set met "-"
        if {$value ne ""} {
            set met [verdict [expr {$value <= 2.0}]]
            if {$value > 2.0} { lappend beyond [list "model bench, $corner" [format "agreement %.3f%%, limit 2.0%%" $value]] }
        }
        set gain [expr {[dict exists $bench_gain $corner] ? [dict get $bench_gain $corner] : ""}]
        puts "| $corner | $shown | [cell $value %.3f] | $met | [cell $gain %.3f] |"
    }

    # the model's results by corner
    set results [dict create]
    foreach corner $corners {
        set path [file join $dir sweeps $corner results.txt]
        if {[catch {read_results $path} r]} {
            lappend fatal [list "model, $corner" "$r; [last_error [file join $dir sweeps $corner error.txt]]"]
        } else {
            dict set results $corner $r
        }
    }
    set done [dict keys $results]

    # gain, nonlinearity and full scale by code
    puts ""
    puts "## Gain and nonlinearity at every code (model)"
    puts ""
    puts "Ten charges from 0.02 to 0.4 pC and 0.2 pC at each code, noise off. Gain is the 0.2 pC amplitude"
    puts "over 200 fC. The gain error is against the nominal 0.5 mV/fC times (2 + 4 code/31), limit 5% at tt."
    puts "Nonlinearity is the largest residual from the least-squares line, in % of the 0.4 pC amplitude; the"
    puts "limit of 0.5% binds at code 31 and is shown against the other codes as information. The full-scale"
    puts "peak is OUT at 0.4 pC; 'rail' marks a code whose records reach a rail of the parameter file."
    puts ""
    puts "| Code | Nominal (mV/fC) | [join [lmap c $done {set c "Gain $c"}] { | }] | Gain error tt (%) | [join [lmap c $done {set c "INL $c (% FS)"}] { | }] | [join [lmap c $done {set c "Peak $c (V)"}] { | }] |"
    puts "|[string repeat ---| [expr {3 + 3 * [llength $done]}]]"
    foreach code [measure::range 0 31] {
        set row [list $code [format %.3f [expr {0.5 * (2.0 + 4.0 * $code / 31.0)}]]]
        foreach corner $done { lappend row [format %.3f [dict get $results $corner codes $code gain_mv_per_fc]] }
        if {"tt" in $done} {
            lappend row [format %.2f [dict get $results tt codes $code gain_error_pct]]
        } else {
            lappend row -
        }
        foreach corner $done { lappend row [format %.4f [dict get $results $corner codes $code inl_pct]] }
        foreach corner $done {
            set figures [dict get $results $corner codes $code]
            set mark [expr {[dict get $figures rail] ne "" ? " rail [dict get $figures rail]" : ""}]
            lappend row "[format %.3f [dict get $figures full_scale_peak_v]]$mark"
        }
        puts "| [join $row { | }] |"
    }

    puts ""
    puts "### Worst cases (model)"
    puts ""
    puts "| Figure | Limit | Corner | Code | Value | Met |"
    puts "|---|---|---|---|---|---|"
    foreach corner $done {
        set codes [dict get $results $corner codes]
        set inl31 [dict get $codes 31 inl_pct]
        set met [expr {$inl31 <= $inl_max}]
        puts "| nonlinearity, code 31 (% FS) | at most $inl_max | $corner | 31 | [format %.4f $inl31] | [verdict $met] |"
        if {!$met} { lappend beyond [list "model, $corner" [format "nonlinearity %.4f%% FS at code 31, limit %s%%" $inl31 $inl_max]] }
        lassign [report::worst [lmap code [dict keys $codes] {list $code [dict get $codes $code inl_pct]}] [dict create max $inl_max]] code value
        puts "| nonlinearity, worst code (% FS) | $inl_max, information | $corner | $code | [format %.4f $value] | [verdict [expr {$value <= $inl_max}]] |"
        set gain31 [dict get $codes 31 gain_mv_per_fc]
        set met [expr {$gain31 >= $gain31_min && $gain31 <= $gain31_max}]
        puts "| charge gain, code 31 (mV/fC) | $gain31_min to $gain31_max | $corner | 31 | [format %.3f $gain31] | [verdict $met] |"
        if {!$met} { lappend beyond [list "model, $corner" [format "code-31 gain %.3f mV/fC, limit %s to %s" $gain31 $gain31_min $gain31_max]] }
        if {$corner eq "tt"} {
            lassign [report::worst [lmap code [dict keys $codes] {list $code [dict get $codes $code gain_error_pct]}] [dict create max $gain_error_max]] code value
            set met [expr {$value <= $gain_error_max}]
            puts "| gain error, worst code (%) | at most $gain_error_max | tt | $code | [format %.2f $value] | [verdict $met] |"
            if {!$met} { lappend beyond [list "model, tt" [format "gain error %.2f%% at code %s, limit %s%%" $value $code $gain_error_max]] }
        }
        lassign [report::worst [lmap code [dict keys $codes] {list $code [dict get $codes $code full_scale_peak_v]}] [dict create max 1e9]] code value
        set railed [lmap c [dict keys $codes] {expr {[dict get $codes $c rail] ne "" ? $c : [continue]}}]
        puts "| full-scale peak, highest code (V) | below the rail | $corner | $code | [format %.3f $value] | [verdict [expr {[llength $railed] == 0}]] |"
        if {[llength $railed] > 0} { lappend beyond [list "model, $corner" "OUT reaches a rail at codes [join $railed {, }]"] }
    }

    # noise
    puts ""
    puts "## Output noise at code 31"
    puts ""
    set transistor_noise ""
    set noise_file [file join $dir sweeps_transistors spec noise_spectrum tt noise_groups.txt]
    if {[catch {measure::read_columns $noise_file {frequency total}} spectrum]} {
        lappend fatal [list "noise_spectrum, tt" $spectrum]
    } else {
        set transistor_noise [dict create \
            rms_mv [expr {1e3 * [measure::integrate_density [dict get $spectrum frequency] [dict get $spectrum total] 1e4 5e7]}]]
        foreach f $noise_frequencies {
            dict set transistor_noise $f [model::density_at [dict get $spectrum frequency] [dict get $spectrum total] $f]
        }
    }
    set segments -
    set bin -
    if {[llength $done] > 0} {
        set segments [dict get $results [lindex $done 0] noise segments]
        set bin [format %.0f [dict get $results [lindex $done 0] noise bin_hz]]
    }
    puts "Model: the seeded noise of the model at code 31 with no pulse, an averaged periodogram of $segments"
    puts "half-overlapping Hann segments of 131 us (bins of $bin Hz), each density the rms of the bins"
    puts "within half an octave. Its rms sums the bins from the first above 10 kHz to 50 MHz. Transistors:"
    puts "the .noise density of the noise_spectrum bench at tt, log-interpolated, and its rms over 10 kHz to"
    puts "50 MHz."
    puts ""
    puts "| Frequency | Transistors tt (nV/rtHz) | [join [lmap c $done {set c "Model $c (nV/rtHz)"}] { | }] |"
    puts "|[string repeat ---| [expr {2 + [llength $done]}]]"
    foreach f $noise_frequencies {
        set row [list [frequency_label $f] -]
        if {$transistor_noise ne ""} { lset row 1 [format %.1f [expr {1e9 * [dict get $transistor_noise $f]}]] }
        foreach corner $done {
            lappend row [format %.1f [expr {1e9 * [dict get [dict get $results $corner noise bands] $f]}]]
        }
        puts "| [join $row { | }] |"
    }
    set row [list "rms, 10 kHz to 50 MHz (mV)" -]
    if {$transistor_noise ne ""} { lset row 1 [format %.3f [dict get $transistor_noise rms_mv]] }
    foreach corner $done { lappend row [format %.3f [dict get $results $corner noise rms_mv]] }
    puts "| [join $row { | }] |"
    set row [list "rms of the whole record (mV)" "-"]
    foreach corner $done { lappend row [format %.3f [dict get $results $corner noise record_rms_mv]] }
    puts "| [join $row { | }] |"

    # pile-up
    puts ""
    puts "## Pile-up at 1 MHz, code 31 (model)"
    puts ""
    puts "0.2 pC every 1 us, $pile_count pulses, noise off. The first pulse arrives on a settled channel and"
    puts "is the isolated one. Each later pulse is measured two ways: from the level at its arrival (the"
    puts "recorded convention, the charge's own amplitude) and from the settled baseline (which adds the"
    puts "tails of the pulses before it). The shift is the level at its arrival above the baseline."
    puts ""
    puts "| Corner | Isolated (mV) | Pulse 2 from arrival (%) | Pulse 2 from baseline (%) | Pulse 2 shift (mV) | Pulse $pile_count from arrival (%) | Pulse $pile_count from baseline (%) | Pulse $pile_count shift (mV) | Farthest from arrival (pulse: %) | Highest OUT (V) |"
    puts "|---|---|---|---|---|---|---|---|---|---|"
    foreach corner $done {
        set pile [dict get $results $corner pileup]
        set later [dict get $pile later]
        set second [lindex $later 0]
        set last [lindex $later end]
        lassign [pileup_worst $later from_start_pct] number value
        puts "| $corner | [format %.1f [dict get $pile isolated_mv]] | [format %.2f [dict get $second from_start_pct]] | [format %.2f [dict get $second from_baseline_pct]] | [format %.1f [dict get $second shift_mv]] | [format %.2f [dict get $last from_start_pct]] | [format %.2f [dict get $last from_baseline_pct]] | [format %.1f [dict get $last shift_mv]] | $number: [format %.2f $value] | [format %.3f [dict get $pile peak_v]] |"
    }
    if {"tt" in $done} {
        puts ""
        puts "Every pulse at tt (model):"
        puts ""
        puts "| Pulse | From arrival (%) | From baseline (%) | Shift (mV) |"
        puts "|---|---|---|---|"
        puts "| 1 | 100.00 | 100.00 | 0.0 |"
        foreach pulse [dict get $results tt pileup later] {
            puts "| [dict get $pulse number] | [format %.2f [dict get $pulse from_start_pct]] | [format %.2f [dict get $pulse from_baseline_pct]] | [format %.1f [dict get $pulse shift_mv]] |"
        }
    }

    # overload
    puts ""
    puts "## Overload recovery at code 31"
    puts ""
    puts "1.2 pC and 4 pC, 3 and 10 times the 0.4 pC full scale, at 0.2 us. Time at the rail: from the first"
    puts "to the last sample within 12 mV (1% of the 1.2 V full scale) of the highest OUT. Recovery: from"
    puts "the pulse until OUT is back within 12 mV of its baseline. Transistors: the overload bench at tt."
    puts ""
    set transistor_overload [dict create]
    foreach charge $overload_charges times {3 10} {
        set path [file join $dir sweeps_transistors spec overload tt overload_x$times.txt]
        if {[catch {
            set c [measure::read_columns $path {time v(out)}]
            set o [measure::overload [dict get $c time] [dict get $c v(out)] 0.2e-6 1.2]
            dict set transistor_overload $charge [dict create rail_v [dict get $o rail] \
                at_rail_us [expr {[dict get $o at_rail] * 1e6}] recovery_us [expr {[dict get $o recovery] * 1e6}]]
        } message]} {
            lappend fatal [list "overload, tt" $message]
        }
    }
    puts "| Charge | Figure | Transistors tt | [join [lmap c $done {set c "Model $c"}] { | }] | Model tt against transistors tt (%) |"
    puts "|[string repeat ---| [expr {4 + [llength $done]}]]"
    foreach charge $overload_charges {
        foreach {key label format} {at_rail_us "time at the rail (us)" %.2f recovery_us "recovery to 1% FS (us)" %.2f rail_v "rail (V)" %.3f} {
            set transistor [expr {[dict exists $transistor_overload $charge] ? [dict get $transistor_overload $charge $key] : ""}]
            set row [list "[format %.1f [expr {$charge * 1e12}]] pC" $label [cell $transistor $format]]
            foreach corner $done { lappend row [format $format [dict get $results $corner overload $charge $key]] }
            set difference "-"
            if {$transistor ne "" && "tt" in $done && $transistor > 0} {
                set difference [format %+.1f [expr {100.0 * ([dict get $results tt overload $charge $key] / $transistor - 1.0)}]]
            }
            lappend row $difference
            puts "| [join $row { | }] |"
        }
    }

    # failures
    dict for {step status} $steps {
        if {[dict get $status status] != 0 && $step ne "sweeps_params"} {
            lappend fatal [list $step "exit [dict get $status status]; [last_error [file join $dir $step.log]]"]
        }
    }
    if {[dict exists $steps sweeps_params] && [dict get $steps sweeps_params status] != 0} {
        # signoff exits 1 for a missed row too; the run failed only if a corner has no parameters
        set missing [lmap corner $corners {
            expr {[file readable [params_path $dir $corner]] ? [continue] : $corner}
        }]
        if {[llength $missing] > 0} {
            lappend fatal [list sweeps_params "exit [dict get $steps sweeps_params status]; [last_error [file join $dir sweeps_params.log]]"]
        }
    }
    puts ""
    puts "## Failures"
    puts ""
    if {[llength $fatal] + [llength $beyond] == 0} {
        puts "None: every run finished and every judged figure is within its limit."
    } else {
        puts "| Kind | Where | What |"
        puts "|---|---|---|"
        foreach item $fatal { puts "| run failed | [lindex $item 0] | [string map {| /} [lindex $item 1]] |" }
        foreach item $beyond { puts "| beyond a limit (recorded) | [lindex $item 0] | [lindex $item 1] |" }
    }
    return [llength $fatal]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    switch -- [lindex $argv 0] {
        corner {
            if {[llength $argv] != 3} { puts stderr "usage: tclsh verify/sweeps.tcl corner VERIFY_DIR CORNER"; exit 2 }
            lassign $argv command verify corner
            set params [sweeps::params_path $verify $corner]
            set dir [file join $verify sweeps $corner]
            file mkdir $dir
            file delete [file join $dir results.txt] [file join $dir error.txt]
            if {[catch {sweeps::run_corner $corner $params $dir} message]} {
                set f [open [file join $dir error.txt] w]
                puts $f $message
                close $f
                puts stderr "sweeps $corner: $message"
                exit 1
            }
            puts "sweeps $corner: done"
        }
        report {
            if {[llength $argv] != 3} { puts stderr "usage: tclsh verify/sweeps.tcl report VERIFY_DIR CORNERS"; exit 2 }
            lassign $argv command dir corners
            exit [expr {[sweeps::report $dir [split $corners ,]] > 0}]
        }
        default {
            puts stderr "usage: tclsh verify/sweeps.tcl corner VERIFY_DIR CORNER | report VERIFY_DIR CORNERS"
            exit 2
        }
    }
}
