# Stability bench: the loop gain of every feedback amplifier, and the impedance of VBASE_VGA seen by
# the VGA's legs. The integrator loop is broken at int_amp's output, normal and
# in reset; the VGA loop at vga_amp's output, at every gain code with its compensation code, with
# OUT at rest and held at 0.9 V, 1.3 V and VDDA - 0.15 V, and under CLAMP, where vga_fb makes the
# op-amp a follower of VBASE_VGA with the compensation code that the sequencer holds then.
source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] measure.tcl]

# Both injections at a break from y (driver) to x (load), then the vectors of both runs into one file.
proc injections {file x y source sink} {
    return [string map [list @FILE@ $file @X@ $x @Y@ $y @SOURCE@ $source @SINK@ $sink] {
  ac dec 20 1k 2g
  let vx_re = real(v(@X@))
  let vx_im = imag(v(@X@))
  let vy_re = real(v(@Y@))
  let vy_im = imag(v(@Y@))
  set voltage_plot = $curplot
  alter @@SOURCE@[acmag] = 0
  alter @@SINK@[acmag] = 1
  ac dec 20 1k 2g
  let vx_re = {$voltage_plot}.vx_re
  let vx_im = {$voltage_plot}.vx_im
  let vy_re = {$voltage_plot}.vy_re
  let vy_im = {$voltage_plot}.vy_im
  let ir_re = real(i(@SOURCE@))
  let ir_im = imag(i(@SOURCE@))
  wrdata @FILE@ vx_re vx_im vy_re vy_im ir_re ir_im
  destroy all
}]
}

proc margin_of {path} {
    set c [measure::read_columns $path {frequency vx_re vx_im vy_re vy_im ir_re ir_im}]
    set loop [measure::loop_gain [measure::complex_column $c vx_re vx_im] \
        [measure::complex_column $c vy_re vy_im] [measure::complex_column $c ir_re ir_im]]
    return [dict get [measure::loop_phase_margin [dict get $c frequency] $loop] pm]
}

set dir $env(SIGNOFF_DIR)

# The bias block, the logic inputs at their levels and the VGA's codes, shared by the loops.
set common {
.include design/comp_map.spice
.include design/integrator.spice
.include design/vga.spice
.param code=31 reset=0 state=0
* the VGA loop's state: 0 OUT at rest; 1, 2 and 3 OUT held at 0.9 V, 1.3 V and VDDA - 0.15 V;
* 4 under CLAMP, where the op-amp follows VBASE_VGA
.param hold={state == 1 ? 0.9 : state == 2 ? 1.3 : state == 3 ? -0.15 : 0}
.param clamp={state == 4 ? 1 : 0}
Vdda VDDA 0 {vdd}
Vbench BENCH 0 {vdd}
Iref BENCH IREF 10e-6
Ven EN_A 0 {vdd}
Vrst RST 0 {vdd * reset}
Vclamp CLAMP 0 {vdd * clamp}
Vg4 G4 0 {vdd * code_bit(code, 4)}
Vg3 G3 0 {vdd * code_bit(code, 3)}
Vg2 G2 0 {vdd * code_bit(code, 2)}
Vg1 G1 0 {vdd * code_bit(code, 1)}
Vg0 G0 0 {vdd * code_bit(code, 0)}
* C as the sequencer sets it: the map's code for the gain, and gain code 0's under CLAMP
Vc2 C2 0 {vdd * code_bit(comp_code(clamp ? 0 : code), 2)}
Vc1 C1 0 {vdd * code_bit(comp_code(clamp ? 0 : code), 1)}
Vc0 C0 0 {vdd * code_bit(comp_code(clamp ? 0 : code), 0)}
Xbias VDDA 0 IREF EN_A RST IB_INT IB_VGA VBASE_INT VBASE_VGA VGATE bias
Rwire_vbase_vga VBASE_VGA VBASE_VGA_FAR 4
Cwire_vbase_vga VBASE_VGA_FAR 0 60f
Xsample OUT 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
}

# integrator loop at int_amp's output, normal and in reset, with the VGA at code 31 as its load
set integrator $common
append integrator {
Xamp VDDA 0 EN_A IB_INT VBASE_INT IN AMP_OUT int_amp
Vinject VINT AMP_OUT DC 0 AC 1
Iinject 0 VINT DC 0 AC 0
Xfeedback VDDA 0 IN VINT VGATE RST int_fb
Cdetector IN 0 10p
Cwire_in IN 0 8f
Cwire_vint VINT 0 28f
Xvga VDDA 0 EN_A IB_VGA VINT VBASE_VGA_FAR G4 G3 G2 G1 G0 C2 C1 C0 CLAMP OUT vga
.control
set wr_vecnames
set wr_singlescale
foreach reset 0 1
  alterparam reset = $reset
  reset
}
append integrator [injections "loop_integrator_r{\$reset}.txt" vint amp_out vinject iinject]
append integrator "end\n.endc\n"
deck::run stability_integrator $integrator
dict set margins integrator [margin_of [file join $dir loop_integrator_r0.txt]]
dict set margins integrator_reset [margin_of [file join $dir loop_integrator_r1.txt]]

# VGA loop at vga_amp's output; the input sits above VBASE_INT by (hold - VBASE_INT)/gain, so
# OUT rests at about 'hold' (at rest with hold = 0). A negative hold counts down from the supply:
# -0.15 holds OUT at VDDA - 0.15 V, the top of the swing at the least supply. Under CLAMP the
# op-amp follows VBASE_VGA through the input switch, FB on OUT through the follow switch; the loop
# through the clamp nfet and VBASE_VGA back to INP passes through OUT as well.
set vga $common
append vga {
Vinput VINT VBASE_INT DC {hold != 0 ? ((hold > 0 ? hold : vdd + hold) - 0.139 * vdd) / (2 + 4 * code / 31) : 0}
Xamp VDDA 0 EN_A IB_VGA INP FB AMP_OUT C2 C1 C0 VBASE_VGA_FAR vga_amp
Vinject OUT AMP_OUT DC 0 AC 1
Iinject 0 OUT DC 0 AC 0
Xfeedback VDDA 0 OUT FB VBASE_VGA_FAR G4 G3 G2 G1 G0 CLAMP VINT INP vga_fb
Cwire_fb FB 0 10f
Cwire_out OUT 0 8f
Cwire_inp INP 0 4f
.control
set wr_vecnames
set wr_singlescale
foreach state 0 1 2 3 4
  alterparam state = $state
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    alterparam code = $code
    reset
    op
    let out_dc = v(out)
    echo "out_c{$code}_s{$state} = $&out_dc"
}
append vga [injections "loop_vga_c{\$code}_s{\$state}.txt" out amp_out vinject iinject]
append vga "  end\nend\n.endc\n"
set log [deck::run stability_vga $vga]
foreach state {0 1 2 3 4} name {at_rest held_0v9 held_1v3 held_top under_clamp} {
    foreach code [measure::range 0 31] {
        dict set vga_margins $name $code [margin_of [file join $dir loop_vga_c${code}_s$state.txt]]
        dict set vga_out $name $code [deck::value $log out_c${code}_s$state]
    }
    lassign [measure::worst [dict get $vga_margins $name] min] code value
    dict set margins "vga_code${code}_$name" $value
}

# VBASE_VGA with the VGA at code 31 as its load: the impedance at the legs' end, and the buffer's
# loop by Blackman's relation at its output, whose short kills the loop. The open loop holds the
# sink's gate at AC ground through a large capacitor.
set impedance $common
append impedance {
.param hold_sink=1e-18
Vinput VINT VBASE_INT DC 0
Xvga VDDA 0 EN_A IB_VGA VINT VBASE_VGA_FAR G4 G3 G2 G1 G0 C2 C1 C0 CLAMP OUT vga
Iprobe 0 VBASE_VGA_FAR DC 0 AC 1
Ibuffer 0 VBASE_VGA DC 0 AC 0
Chold_sink xbias.sink_gate 0 {hold_sink}
.control
set wr_vecnames
set wr_singlescale
ac dec 20 10 20meg
let z = mag(v(vbase_vga_far))
wrdata impedance.txt z
destroy all
foreach hold_sink 1e-18 1
  alterparam hold_sink = $hold_sink
  reset
  alter @iprobe[acmag] = 0
  alter @ibuffer[acmag] = 1
  ac dec 20 10k 2g
  let z_re = real(v(vbase_vga))
  let z_im = imag(v(vbase_vga))
  wrdata buffer_{$hold_sink}.txt z_re z_im
  destroy all
end
.endc
}
deck::run stability_vbase_vga $impedance
set z [measure::read_columns [file join $dir impedance.txt] {frequency z}]
lassign [measure::worst [concat {*}[lmap f [dict get $z frequency] value [dict get $z z] {list $f $value}]] max] fmax zmax
set closed [measure::read_columns [file join $dir buffer_1e-18.txt] {frequency z_re z_im}]
set open [measure::read_columns [file join $dir buffer_1.txt] {frequency z_re z_im}]
set loop [measure::blackman_loop_gain [measure::complex_column $open z_re z_im] [measure::complex_column $closed z_re z_im]]
dict set margins vbase_vga_buffer [dict get [measure::loop_phase_margin [dict get $closed frequency] $loop] pm]

lassign [measure::worst $margins min] where value
measure::print_figure pm_min_deg $value
puts "least phase margin: $where"
measure::print_figure pm_integrator_deg [dict get $margins integrator]
measure::print_figure pm_integrator_reset_deg [dict get $margins integrator_reset]
foreach name {at_rest held_0v9 held_1v3 held_top under_clamp} figure {rest 0v9 1v3 top clamp} {
    measure::print_figure pm_vga_${figure}_min_deg [lindex [measure::worst [dict get $vga_margins $name] min] 1]
    measure::print_figure out_${figure}_min_v [lindex [measure::worst [dict get $vga_out $name] min] 1]
    measure::print_figure out_${figure}_max_v [lindex [measure::worst [dict get $vga_out $name] max] 1]
}
measure::print_figure pm_buffer_deg [dict get $margins vbase_vga_buffer]
measure::print_figure z_vbase_vga_max_ohm $zmax
measure::print_figure z_vbase_vga_max_hz $fmax
