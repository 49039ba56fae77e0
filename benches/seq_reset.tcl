# Sequencer reset test in Icarus: prints the outputs left unknown after reset, and lists them.
# Run from the project's root.
source [file join [file dirname [info script]] seq_bench.tcl]

set log [seqlog::simulate seq_reset {rtl/ansvelo_comp_map.sv rtl/ansvelo_seq.sv benches/seq_reset.sv} {}]
if {[catch {seqlog::parse_reset [seqlog::read $log]} result]} {
    puts stderr "seq_reset: $log: $result"
    exit 1
}
puts "unknown_outputs = [dict get $result unknown_outputs]"
dict for {stage bits} [dict get $result unknown] {
    foreach bit $bits { puts "# unknown after $stage: $bit" }
}
