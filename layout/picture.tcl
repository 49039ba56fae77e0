#!/usr/bin/env tclsh
# Draws a PNG of a cell from its GDS: Magic reads the GDS and flattens the cell, this script
# sorts the flat cell's rectangles into layer groups and gnuplot fills them, one colour a group.
# Usage: tclsh layout/picture.tcl CELL IN.gds OUT.png
# Needs magic, gnuplot (gnuplot-nox) and the kit under PDK_ROOT.

if {$argc != 3} {
    puts stderr "usage: tclsh layout/picture.tcl CELL IN.gds OUT.png"
    exit 2
}
lassign $argv cell gds png
set gds [file normalize $gds]
set png [file normalize $png]
set work [file normalize build/picture]
file delete -force $work
file mkdir $work

# Layer groups from the bottom up: Magic layer names, colour, fill density.
set groups {
    well    {nwell}                                               #d8c870 0.25
    diff    {ndiff pdiff nsubdiff psubdiff ndiffc pdiffc nsubdiffcont psubdiffcont nmos pmos nmoslvt pmoslvt} #30a030 0.55
    poly    {poly polycont npolyres ppolyres xpolycontact}       #d02020 0.55
    li      {locali viali}                                       #8a5a2a 0.35
    metal1  {metal1 via1}                                        #2050e0 0.35
    metal2  {metal2 via2}                                        #c030c0 0.30
    metal3  {metal3 via3}                                        #10a0b0 0.30
    mim     {mimcap mimcapcontact metal4}                        #e08020 0.30
}

# Magic: read the GDS, flatten the cell and save the flat copy, which lists every rectangle.
set script [file join $work flatten.tcl]
set f [open $script w]
puts $f "cd $work\ngds read $gds\nload $cell\nflatten ${cell}_flat\nload ${cell}_flat\nsave $work/${cell}_flat\nquit -noprompt"
close $f
set rc $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
exec magic -dnull -noconsole -rcfile $rc $script >& [file join $work magic.log]
set flat [file join $work ${cell}_flat.mag]
if {![file exists $flat]} { error "magic wrote no flat copy of $cell (see $work/magic.log)" }

# Rectangles of each group, in microns (Magic's internal unit is 5 nm after `snap internal`;
# the .mag header's magscale says which).
set f [open $flat]
set text [read $f]
close $f
set scale 0.01
if {[regexp -line {^magscale (\d+) (\d+)} $text -> num den]} { set scale [expr {0.01 * $num / double($den)}] }
set layer ""
set count 0
foreach line [split $text \n] {
    if {[regexp {^<< (\S+) >>} $line -> layer]} continue
    if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} continue
    foreach {group layers colour density} $groups {
        if {$layer in $layers} {
            lappend rects($group) [list [expr {$x1 * $scale}] [expr {$x2 * $scale}] [expr {$y1 * $scale}] [expr {$y2 * $scale}]]
            incr count
            break
        }
    }
}
if {$count == 0} { error "$flat: no rectangles on any drawn layer" }

# One data block a group, and one boxxy plot a group, bottom layers first.
set plots {}
set data [file join $work rects.dat]
set f [open $data w]
set index 0
foreach {group layers colour density} $groups {
    if {![info exists rects($group)]} continue
    foreach r $rects($group) {
        lassign $r x1 x2 y1 y2
        puts $f "[expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] $x1 $x2 $y1 $y2"
    }
    puts $f "\n"
    lappend plots "'$data' index $index using 1:2:3:4:5:6 with boxxy fs transparent solid $density noborder lc rgb '$colour' title '$group'"
    incr index
}
close $f
set f [open [file join $work picture.gp] w]
puts $f "set terminal pngcairo size 900,900 font ',10'"
puts $f "set output '$png'"
puts $f "set termoption noenhanced"
puts $f "set size ratio -1"
puts $f "set xlabel 'x (um)'\nset ylabel 'y (um)'"
puts $f "set key outside right top"
puts $f "set title '$cell, drawn from its GDS'"
puts $f "plot [join $plots {, }]"
close $f
exec gnuplot [file join $work picture.gp]
puts "picture: $png ($count rectangles)"
