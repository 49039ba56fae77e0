# Constraints of the sequencer: 40 MHz, 5% derate, outputs into the analog core.

create_clock -name clk -period 25 [get_ports CLK]

# The chip's logic drives every input, CLK among them, through a small buffer.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# GAIN is launched by the chip's logic on CLK: at most a fifth of the period late, and at least 1 ns
# after the edge (a register and a short wire).
set_input_delay -clock clk -max 5 [get_ports {GAIN[*]}]
set_input_delay -clock clk -min 1 [get_ports {GAIN[*]}]

# EN is asynchronous to CLK. It clears the two synchroniser flops at once, and their release is
# resynchronised: the second flop samples the first, still low, so a release near an edge of CLK
# is resolved there. It also drives EN_A straight to the analog core. Its paths therefore keep only
# a bound, counted from the edge given here as its reference: 5 ns with the clock latency ignored,
# and no hold or removal check. This removes no synchronous path: the synchroniser's output,
# launched by CLK, still reaches the state's clears under recovery and removal checks.
set_input_delay -clock clk 0 [get_ports EN]
set_output_delay -clock clk 0 [get_ports EN_A]
set_max_delay 5 -ignore_clock_latency -from [get_ports EN]
set_false_path -hold -from [get_ports EN]

# RST, CLAMP, G, C and READY come from flip-flops on CLK and switch the analog core's inputs: its
# inverters and the wires to them load each line with about 20 fF, and the lines settle within a
# fifth of the period. EN_A, bounded above, carries the same load.
set clocked_outputs [get_ports {RST CLAMP G[*] C[*] READY}]
set_output_delay -clock clk -max 5 $clocked_outputs
set_output_delay -clock clk -min 0 $clocked_outputs
set_load 0.02 [all_outputs]

# 5% on-chip variation, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
