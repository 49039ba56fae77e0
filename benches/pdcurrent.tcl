# Power-down current bench: the analog supply current with the reference off, read 10 us and more
# after EN falls, once from an enabled channel and once from power-down with the nodes that could
# float started at their worst rail.
source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] measure.tcl]

# nodes that could float in power-down, with the rail at which each device conducts most:
# the VGA's class-AB output gates, the VBASE_VGA buffer's sink and pull-up gates, the
# integrator's second stage, and OUT with VBASE_VGA high
set worst_start {
    xcore.xvga.xamp.a 0
    xcore.xvga.xamp.b vdd
    xcore.xbias.sink_gate vdd
    xcore.xbias.pbias 0
    xcore.xintegrator.xamp.stage1 vdd
    xcore.ib_int 0
    xcore.ib_vga 0
    xcore.vbase_vga vdd
    out vdd
}

set common {
.include benches/channel.spice
.param code=31 q=0 tq=1 q2=0 tq2=2
}

# from an enabled channel: EN and IREF fall at 1 us, RST and CLAMP rise with them
set from_enabled $common
append from_enabled {
Ven en_drive 0 PWL(0 {vdd} 1e-6 {vdd} 1.001e-6 0)
Vrst rst_drive 0 PWL(0 0 1e-6 0 1.001e-6 {vdd})
Vclamp clamp_drive 0 PWL(0 0 1e-6 0 1.001e-6 {vdd})
Iref BENCH IREF PWL(0 10e-6 1e-6 10e-6 1.01e-6 0)
.control
save i(vdda)
tran 10n 12u
meas tran idd avg i(vdda) from=11u to=12u
.endc
}

# from power-down, with each output and sink gate started where it would conduct most
set from_worst $common
append from_worst {
Ven en_drive 0 0
Vrst rst_drive 0 {vdd}
Vclamp clamp_drive 0 {vdd}
Iref BENCH IREF 0
.control
save i(vdda)
tran 10n 12u uic
meas tran idd avg i(vdda) from=10u to=12u
.endc
}
foreach {node rail} $worst_start {
    append from_worst ".ic v($node) = {$rail}\n"
}

dict set current enabled_start [expr {-1e6 * [deck::value [deck::run pdcurrent_enabled $from_enabled] idd]}]
dict set current worst_start [expr {-1e6 * [deck::value [deck::run pdcurrent_worst $from_worst] idd]}]
measure::print_figure idd_enabled_start_ua [dict get $current enabled_start]
measure::print_figure idd_worst_start_ua [dict get $current worst_start]
measure::print_figure idd_ua [lindex [measure::worst $current max] 1]
