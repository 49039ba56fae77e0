# Tests of verify/report.tcl and of the mismatch and crossings reports built on it.

source [file join $::root verify report.tcl]

# mean and sigma: 1 2 3 4 has a sample sigma of sqrt(5/3) = 1.29099, a population one of 1.11803
check_near "mean of 1 2 3 4" {report::mean {1 2 3 4}} 2.5 1e-12
check_near "sample sigma of 1 2 3 4" {report::sigma {1 2 3 4}} 1.2909944487 1e-9
check_near "mean of negatives keeps its sign" {report::mean {-1 -2 -3 -4}} -2.5 1e-12
check_near "sigma of negatives" {report::sigma {-1 -2 -3 -4}} 1.2909944487 1e-9
check_near "sigma of a scaled set" {report::sigma {0.2 0.4 0.6 0.8}} 0.2581988897 1e-9
check_near "mean is not the median" {report::mean {1 2 3 10}} 4.0 1e-12
check_near "sigma of equal values" {report::sigma {0.3 0.3 0.3}} 0.0 1e-12
check_error "mean of nothing" {report::mean {}} "*no values*"
check_error "sigma of one value" {report::sigma {0.3}} "*two or more*"

# worst, with unequal values in both orders
check "largest under a max" {report::worst {{1 0.1} {2 0.3} {3 0.2}} {max 0.5}} {2 0.3}
check "largest under a max, reversed" {report::worst {{3 0.2} {2 0.3} {1 0.1}} {max 0.5}} {2 0.3}
check "smallest under a min" {report::worst {{1 3.0} {2 2.7} {3 3.2}} {min 2.4}} {2 2.7}
check "smallest under a min, reversed" {report::worst {{3 3.2} {2 2.7} {1 3.0}} {min 2.4}} {2 2.7}
check "nearest the max of two limits" {report::worst {{1 2.5} {2 3.0} {3 3.55}} {min 2.4 max 3.6}} {3 3.55}
check "nearest the max, reversed" {report::worst {{3 3.55} {2 3.0} {1 2.5}} {min 2.4 max 3.6}} {3 3.55}
check "nearest the min of two limits" {report::worst {{1 2.45} {2 3.0} {3 3.5}} {min 2.4 max 3.6}} {1 2.45}
check "nearest the min, reversed" {report::worst {{3 3.5} {2 3.0} {1 2.45}} {min 2.4 max 3.6}} {1 2.45}
check "farthest beyond a limit" {report::worst {{1 2.3} {2 3.0} {3 3.65}} {min 2.4 max 3.6}} {1 2.3}
check "farthest from nominal, below" {report::worst {{1 0.26} {2 0.23} {3 0.25}} {nominal 0.25}} {2 0.23}
check "farthest from nominal, reversed" {report::worst {{3 0.25} {2 0.23} {1 0.26}} {nominal 0.25}} {2 0.23}
check "farthest from nominal, above" {report::worst {{1 0.24} {2 0.28} {3 0.25}} {nominal 0.25}} {2 0.28}
check_error "worst of nothing" {report::worst {} {max 0.5}} "*no values*"
check_error "worst with no bound" {report::worst {{1 0.1}} {}} "*min, max or nominal*"

# outside
check "none outside" {report::outside {0.1 0.49 0.5} {max 0.5}} 0
check "one above a max" {report::outside {0.1 0.51 0.2} {max 0.5}} 1
check "one on each side" {report::outside {2.3 3.0 3.7} {min 2.4 max 3.6}} 2
check "nominal is no limit" {report::outside {0.1 0.9} {nominal 0.25}} 0

# CSV fields and places
check "plain fields" {report::split_csv {inl,ss_cold sample 1,0.1,%,configured}} {inl {ss_cold sample 1} 0.1 % configured}
check "quoted fields" {report::split_csv {a,"b, c","d ""e"""}} {a {b, c} {d "e"}}
check "empty last field" {report::split_csv {a,b,}} {a b {}}
check_error "unclosed quote" {report::split_csv {a,"b}} "*unclosed quote*"
check "sample place" {report::place "ss_cold sample 12"} {ss_cold 12}
check "plain place" {report::place "tt_low"} {tt_low {}}
check_error "empty place" {report::place ""} "*empty place*"

# values.csv
set records [report::read_values [case_path values_good.csv]]
check "records read" {llength $records} 21
check "a record" {dict get [lindex $records 15] value} 2.9
set inl [report::by_corner $records inl]
check "corners in file order" {dict keys $inl} {ss_cold ff_hot_low}
check "samples of a corner" {dict get $inl ss_cold} {{1 0.1} {2 0.3} {3 0.2}}
set summary [report::summary [dict get $inl ss_cold] {max 0.5}]
check "count" {dict get $summary count} 3
check_near "mean from the file" {dict get $summary mean} 0.2 1e-12
check_near "sigma from the file" {dict get $summary sigma} 0.1 1e-12
check "worst sample from the file" {list [dict get $summary worst_sample] [dict get $summary worst_value]} {2 0.3}
check "none outside in the file" {dict get $summary outside} 0
set summary [report::summary [dict get [report::by_corner $records gain_code31] tt] {min 2.4 max 3.6}]
check_near "gain mean" {dict get $summary mean} 3.0 1e-12
check_near "gain sigma" {dict get $summary sigma} 0.1 1e-12
check_error "a plain run among samples" {report::summary {{1 0.1} {{} 0.2}} {max 0.5}} "*plain run*"
check_error "a row that is not there" {report::by_corner $records noise} "*no values of row 'noise'*"

check_error "missing file" {report::read_values [case_path values_absent.csv]} "*no such file*"
check_error "missing column" {report::read_values [case_path values_no_value_column.csv]} "*no column 'value'*"
check_error "garbled value" {report::read_values [case_path values_garbled.csv]} "*line 18: '3.O' is no number*"
check_error "value that is not finite" {report::read_values [case_path values_nan.csv]} "*line 6: 'nan' is no number*"
check_error "header alone" {report::read_values [case_path values_header_only.csv]} "*no values*"
check_error "ragged line" {report::read_values [case_path values_ragged.csv]} "*line 7 has 4 fields, 5 expected*"
check_error "empty file" {report::read_values [case_path wrdata_empty.txt]} "*empty*"
check_error "repeated sample" {
    report::by_corner [report::read_values [case_path values_repeated_sample.csv]] inl
} "*two values at ss_cold sample 2*"

# The reports as make runs them: exit status and what they print
proc run_report {script args} {
    set status [catch {exec tclsh [file join $::root verify $script] {*}$args 2>@1} output]
    return [list $status $output]
}
lassign [run_report mismatch.tcl [case_path values_good.csv] 3] status output
check "mismatch report passes" {set status} 0
check "mismatch report, worst INL" {regexp {inl_max_pct at ss_cold: 3 samples, mean 0.2 %, sigma 0.1 %, worst sample 2 = 0.3 %} $output} 1
check "mismatch report, limit met" {regexp {at most 0.5 %: every sample met} $output} 1
check "mismatch report, worst baseline" {regexp {baseline_v at ss_cold: 3 samples, mean 0.254 V, sigma 0.008544 V, worst sample 3 = 0.262 V} $output} 1
check "mismatch report, baseline rest level" {regexp {rest level 0.2375 V: mean \+0.0165 V from it, worst sample \+0.0245 V} $output} 1
check "mismatch report, baseline spread" {regexp {3 sigma 0.02563 V against a 0.02 V budget: OVER} $output} 1
check "mismatch report, gain" {regexp {code31_mv_per_fc at tt: 3 samples, mean 3 mV/fC, sigma 0.1 mV/fC} $output} 1
lassign [run_report mismatch.tcl [case_path values_missed.csv] 3] status output
check "a missed sample fails the report" {set status} 1
check "the miss is printed" {regexp {inl_max_pct at ss_cold: .* worst sample 2 = 0.62 %\n    limit at most 0.5 %: MISSED by 1 of 3 samples} $output} 1
lassign [run_report mismatch.tcl [case_path values_good.csv] 50] status output
check "a short count fails" {list $status [string match "*has 3 samples, 50 expected*" $output]} {1 1}
lassign [run_report mismatch.tcl [case_path values_no_gain_baseline.csv] 3] status output
check "a missing row fails" {list $status [string match "*no values of row 'gain_baseline'*" $output]} {1 1}
lassign [run_report mismatch.tcl [case_path values_garbled.csv] 3] status output
check "a garbled value fails the report" {list $status [string match "*is no number*" $output]} {1 1}
lassign [run_report mismatch.tcl [case_path values_absent.csv]] status output
check "a missing file fails the report" {list $status [string match "*no such file*" $output]} {1 1}

lassign [run_report crossings.tcl [case_path values_crossings.csv]] status output
check "crossings table passes" {set status} 0
check "crossings table header" {lindex [split $output \n] 0} {| Row | Unit | ss_cold_high | tt_low |}
check "crossings table row" {lindex [split $output \n] 2} {| risetime | ns | 24.6 | 20.1 |}
lassign [run_report crossings.tcl [case_path values_good.csv]] status output
check "crossings table refuses samples" {list $status [string match "*no mismatch samples*" $output]} {1 1}
lassign [run_report crossings.tcl [case_path values_no_value_column.csv]] status output
check "crossings table, missing column" {list $status [string match "*no column 'value'*" $output]} {1 1}

# The mismatch configuration copies the locked corners and the benches of the project's own.
proc toml_entries {path table} {
    set f [open $path r]
    set text [read $f]
    close $f
    set entries [dict create]
    foreach block [lrange [split [string map [list "\[\[$table\]\]" \x01] $text] \x01] 1 end] {
        set block [string trim [regsub {\n\n.*} $block ""]]
        if {![regexp {name = "([^"]+)"} $block -> name]} { error "$path: a \[\[$table\]\] with no name" }
        dict set entries $name $block
    }
    return $entries
}
set locked [toml_entries [file join $::root signoff ansvelo.limits.toml] corner]
set copied [toml_entries [file join $::root verify mismatch.toml] corner]
foreach corner {tt ss_cold ff_hot_low} {
    check "mismatch corner $corner is the locked one" {expr {[dict get $copied $corner] eq [dict get $locked $corner]}} 1
}
set project [toml_entries [file join $::root signoff ansvelo.toml] bench]
foreach {config benches} {mismatch.toml {linearity gain} crossings.toml {pulse int_block vga_block bias_block}} {
    set own [toml_entries [file join $::root verify $config] bench]
    foreach name $benches {
        check "bench $name of $config is the project's" {expr {[dict get $own $name] eq [dict get $project $name]}} 1
    }
}
