# The datasheet's table of electrical characteristics: least, typical and greatest of a row.
source [file join $::root doc datasheet_table.tcl]

set v [sheet::read_values [case_path sheet_values_good.csv]]
check "least, typical and greatest" {lmap x [sheet::summary [dict get $v noise]] {format %.2f $x}} {0.85 0.85 1.14}
check "greatest first" {lmap x [sheet::summary {{ff_hot 1.14} {tt 0.85} {ss_cold 0.86}}] {format %.2f $x}} {0.85 0.85 1.14}
check "samples with no tt value leave typical empty" {lindex [sheet::summary [dict get $v inl]] 1} {}
check "mean of the tt samples is typical" {format %.2f [lindex [sheet::summary {{tt_sample_1 1.0} {tt_sample_2 2.0}}] 1]} 1.50
check_error "garbled value" {sheet::read_values [case_path sheet_values_garbled.csv]} "*no number*"
check_error "other header" {sheet::read_values [case_path sheet_values_header.csv]} "*unexpected header*"
check_error "missing values file" {sheet::read_values [case_path no_such_values.csv]} "*no such file*"
set rows [sheet::read_rows [list [file join $::root signoff ansvelo.limits.toml]]]
check "limits of the noise row" {list [dict get $rows noise max] [dict get $rows noise figure]} {2.0 noise.out_rms_mv}
check "a row of both limits" {sheet::limit {min 2.4 max 3.6}} {at least 2.4, at most 3.6}
check_error "a row with no values" {sheet::table $v $rows {gain_code31 words extracted}} "*no values of row gain_code31*"
check "samples named with spaces count as tt" {format %.2f [lindex [sheet::summary {{{tt sample 1} 1.0} {{tt sample 2} 3.0}}] 1]} 2.00
check "a whole number prints whole" {sheet::number 41.0} 41
