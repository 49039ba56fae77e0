# Worst setup and hold slack of the routed sequencer with one Liberty loaded (env LIB), from the
# final database and its extracted parasitics (env RESULTS) and the constraints (env SEQ_SDC).
set results $::env(RESULTS)
read_db $results/6_final.odb
read_liberty $::env(LIB)
read_sdc $::env(SEQ_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
puts "setup_ws [sta::format_time [sta::worst_slack_cmd max] 3]"
puts "hold_ws [sta::format_time [sta::worst_slack_cmd min] 3]"
exit
