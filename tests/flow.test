# Tests of the seq_flow bench's readers (benches/seq_flow.tcl) and of the gate-level converter
# (flow/gates_spice.tcl), on small files with known answers.

source [file join $::root benches seq_flow.tcl]
source [file join $::root flow gates_spice.tcl]

# route metrics: DRC errors plus antenna nets, the last of a repeated key
check "route violations: DRC plus the last antenna count" \
    {seq_flow::route_violations [case_path flow_route_good.json]} 5
check_error "route metrics without the antenna count" \
    {seq_flow::route_violations [case_path flow_route_no_antenna.json]} "*no detailedroute__antenna__violating__nets*"
check_error "route metrics with a garbled number" \
    {seq_flow::route_violations [case_path flow_route_garbled.json]} "*not a flat JSON object*"
check_error "route metrics with a negative count" \
    {seq_flow::route_violations [case_path flow_route_not_count.json]} "*is '-1', no count*"
check_error "route metrics empty" \
    {seq_flow::route_violations [case_path flow_empty.txt]} "*empty*"
check_error "route metrics missing" \
    {seq_flow::route_violations [case_path flow_no_such_file.json]} "*not readable*"
check_error "JSON with a trailing comma" {seq_flow::flat_json {{"a": 1,}}} "*trailing comma*"
check_error "JSON nested" {seq_flow::flat_json {{"a": {"b": 1}}}} "*not a flat JSON object*"
check_error "JSON with text after it" {seq_flow::flat_json {{"a": 1} 2}} "*no JSON object*"
check "JSON strings with commas and escapes" \
    {seq_flow::flat_json {{"a\"b": "x, y", "c": -1.5e3}}} {{a\"b} {"x, y"} c -1.5e3}

# corner logs: the worse of setup and hold, whichever comes first
check "corner slack in hold" {seq_flow::corner_slack [case_path flow_corner_hold_worse.txt]} 0.675
check "corner slack in setup, listed after hold" \
    {seq_flow::corner_slack [case_path flow_corner_setup_worse.txt]} -0.120
check_error "corner log without hold" \
    {seq_flow::corner_slack [case_path flow_corner_no_hold.txt]} "*no hold_ws*"
check_error "corner log with a garbled number" \
    {seq_flow::corner_slack [case_path flow_corner_garbled.txt]} "*setup_ws is '19.07.0', no number*"
check_error "corner log with no paths timed" \
    {seq_flow::corner_slack [case_path flow_corner_infinite.txt]} "*setup_ws is 'INF', no number*"
check_error "corner log empty" {seq_flow::corner_slack [case_path flow_empty.txt]} "*empty*"

# gate-level converter
proc tiny_spice {netlist_case pins} {
    set cells [gates_spice::read_cells [gates_spice::read_file [case_path flow_gates_cells.spice]]]
    set netlist [gates_spice::parse_verilog [gates_spice::read_file [case_path $netlist_case]]]
    return [gates_spice::subcircuit $netlist $cells $pins]
}
set tiny_pins {VDD GND CK RN D1 D0 Q1 Q0}

check "cell library with a continued .subckt line" \
    {dict get [gates_spice::read_cells [gates_spice::read_file [case_path flow_gates_cells.spice]]] lib__dff} \
    {CLK D RESET_B VGND VNB VPB VPWR Q}
check_error "cell library without .subckt lines" {gates_spice::read_cells "* nothing\n"} "*no .subckt line*"

set lines [tiny_spice flow_gates_good.v $tiny_pins]
check "subcircuit line in the pin order given" {lindex $lines 0} ".subckt tiny VDD GND CK RN D1 D0 Q1 Q0"
check "pins by name, a bus bit, a constant through an assign, supplies" {lindex $lines 1} \
    "X_1_ D1 VDD GND GND VDD VDD _0_ lib__nand2"
check "flop pins in the cell's order, not the netlist's" {lindex $lines 2} \
    "XQ_0___DFF_ CK D0 RN GND GND VDD VDD Q0 lib__dff"
check "a constant on a pin and nets joined by an assign" {lindex $lines 3} \
    "XQ_1___DFF_ CK _0_ VDD GND GND VDD VDD Q1 lib__dff"
check "open outputs get nodes of their own" {lindex $lines 4} \
    "X_2_ GND GND VDD VDD _2__HI_open _2__LO_open lib__conb"
check "subcircuit end" {lindex $lines end} ".ends tiny"

check_error "unknown cell" {tiny_spice flow_gates_unknown_cell.v {VDD GND A B Y}} "*unknown cell lib__nor2*"
check_error "pin that the cell lacks" {tiny_spice flow_gates_no_pin.v {VDD GND A B Y}} "*cell lib__nand2 has no pin C*"
check_error "garbled instance" {tiny_spice flow_gates_garbled.v {VDD GND A B Y}} "*cannot read the pins*"
check_error "input left open" {tiny_spice flow_gates_open_input.v {VDD GND A B Y}} "*input B of lib__nand2 is left open*"
check_error "two ports joined" {tiny_spice flow_gates_joined_ports.v {VDD GND A B Y Z}} "*ports * are joined by an assign*"
check_error "a port missing from the pins" {tiny_spice flow_gates_good.v {VDD GND CK RN D1 D0 Q1}} "*port Q\\\[0\\\] of tiny is not among the pins*"
check_error "a pin that is no port" {tiny_spice flow_gates_good.v [concat $tiny_pins X]} "*pin X is no port of tiny*"
check_error "empty netlist" {tiny_spice flow_empty.txt $tiny_pins} "*no module*"
check_error "bit out of range" {gates_spice::bit {D[2]} {D {1 0}}} "*out of the range of D*"
check_error "vector where a bit is wanted" {gates_spice::bit D {D {1 0}}} "*is a vector*"
check_error "unknown constant" {gates_spice::bit 1'bx {}} "*not one known bit*"
