# Tests of the sequencer bench's log parsers in benches/seq_bench.tcl.

source [file join $::root benches seq_bench.tcl]

proc bench_log {name} { seqlog::parse_bench [seqlog::read [case_path $name]] }
proc reset_log {name} { seqlog::parse_reset [seqlog::read [case_path $name]] }

# seq_bench
check "bench checks counted" {dict get [bench_log seq_known.log] checks} 4
check "bench failures counted" {dict get [bench_log seq_known.log] failures} 1
check "bench failed check named with its detail" {dict get [bench_log seq_known.log] fails} \
    {wake_count {RST fell 8 clocks after the synchroniser released the state, 88 expected}}
check_error "bench log with no summary" {bench_log seq_no_summary.log} "*no summary line*"
check_error "bench summary against the check lines" {bench_log seq_disagree.log} \
    "*summary gives 3 checks and 0 failures, the check lines 3 and 1*"
check_error "bench garbled line" {bench_log seq_garbled.log} "*line 2 cannot be parsed*"
check_error "bench empty log" {bench_log seq_empty.log} "*no summary line*"
check_error "bench log that is missing" {bench_log seq_missing.log} "*no such file*"
check_error "bench check repeated" {seqlog::parse_bench "check a pass\ncheck a pass\nchecks 2 failures 0\n"} \
    "*repeats check 'a'*"
check_error "bench line after the summary" {seqlog::parse_bench "check a pass\nchecks 1 failures 0\ncheck b pass\n"} \
    "*follows the summary*"
check_error "bench FAIL with no detail" {seqlog::parse_bench "check a FAIL\nchecks 1 failures 1\n"} \
    "*cannot be parsed*"

# seq_reset
check "reset with every output known" {dict get [reset_log seq_reset_clean.log] unknown_outputs} 0
check "reset takes the larger stage" {dict get [reset_log seq_reset_unknown.log] unknown_outputs} 3
check "reset lists the unknown bits" {dict get [reset_log seq_reset_unknown.log] unknown} \
    {reset {{G[1]} {G[0]}} clocked {READY {G[4]} {C[0]}}}
check_error "reset count against its listed bits" {reset_log seq_reset_disagree.log} \
    "*summary gives 0 unknown outputs, the stages 1*"
check_error "reset log with no summary" {reset_log seq_reset_no_summary.log} "*no summary line*"
check_error "reset empty log" {reset_log seq_empty.log} "*no summary line*"
check_error "reset garbled line" {reset_log seq_garbled.log} "*line 1 cannot be parsed*"
check_error "reset stage count against its bits" \
    {seqlog::parse_reset "unknown reset RST x\noutputs reset unknown 0\noutputs clocked unknown 0\nunknown_outputs = 0\n"} \
    "*counts 0 unknown bits and lists 1*"
