# pdctl cell: kit devices from magic::gencell, wired by hand on Metal1 to Metal4

drc off
source [file join [file dirname [info script]] draw.tcl]

# This cell ties the left-hand source stripe, stubs one gate pad and labels ports on
# any layer, so it redefines sourcetie, stub and pin.

proc left {name} {
    lindex $::device($name) 0
}

# Left-hand source stripe to the ring, in Metal1
proc sourcetie {name} {
    set y [middle $name]
    rect metal1 [expr {[left $name] - 0.08}] [expr {$y - 0.1}] [expr {[sd $name 0] + 0.1}] [expr {$y + 0.1}]
}

# The 0.13 um gate pads are below the Metal2 minimum area
proc stub {name side} {
    set x [gate $name 0]
    set y [$side $name]
    rect metal2 [expr {$x - 0.4}] [expr {$y - 0.1}] [expr {$x + 0.4}] [expr {$y + 0.1}]
}

# Via2 on the middle of stripe k, under Metal3 as long as the stripe
proc stack {name k} {
    set x [sd $name $k]
    lassign [stripe $name] y1 y2
    rect metal3 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    cut via2 $x [middle $name]
}

load pdctl_parts

# Floorplan
# The small devices stand in columns, NMOS below the channel and PMOS above it. Neighbouring
# rings overlap exactly, so the pitch is the boundary of a 0.13 um finger. The poly contacts
# of the short devices are moved off the gate, as in startup and casgen.
# In a column the NMOS gate's track lies below the PMOS gate's, so that their Metal2 gate
# wires never meet, and the NMOS row leaves column 5 empty to keep the assist pairs in line.
set pitch 1.53
set nudge {gate_to_polycont 0.42}
set yp 7.16
proc column {index} {
    expr {$index * $::pitch}
}

set nrow {M2 M4 M5 M25 M24 {} M27 M6 M8 M20 M7 M16 M19}
set prow {M1 M3 M13 M21 M22 M23 M26 M10 M11 M12 M9 M14 M18}
foreach name $nrow index [lsearch -all $nrow *] {
    if {$name ne ""} {
        place $name sg13_lv_nmos [column $index] 0 0.13 1 1 {*}$nudge
    }
}
array set pwidth {M1 2 M3 2 M13 2 M21 2 M22 2 M23 2 M26 2 M18 2}
foreach name $prow index [lsearch -all $prow *] {
    set w [expr {[info exists pwidth($name)] ? $pwidth($name) : 1}]
    place $name sg13_lv_pmos [column $index] $yp 0.13 $w 1 {*}$nudge
}

# vcn assist's long sense and threshold devices beside the rows
# They keep 1 um from the other rows' wells. The threshold device sits 1.56 um below the PMOS
# row's top, because at that height its lower gate pads would cross the channel, and a rail
# joins its upper ring to the row's.
set ythreshold 1.0
place M17 sg13_lv_nmos [expr {[right M19] + 1.0}] 0 4 6 1
place M15 sg13_lv_pmos [expr {[right M17] + 1.0}] $ythreshold 1 14 2

select top cell
flatten -nolabels pdctl
load pdctl

# Channel tracks, bottom up
# The tracks that run on to M17 and M15 stay below the sense device's upper gate pad.
set y 2.9
foreach net {boost vcn boost_source vpg loff off lon on stby} {
    set channel($net) $y
    set reach($net) {}
    set y [expr {$y + 0.52}]
}

# Cell edges
set xleft -0.46
set ybottom -0.18
set ytop [expr {$yp + 4.04}]

# Wells and rails
# One well over the PMOS row, so an empty column leaves no gap in it
rect nwell $xleft [expr {$yp - 0.46}] [expr {[right M18] + 0.46}] $ytop
rect metal1 -0.08 -0.08 [expr {[left M17] + 0.08}] 0.08
rect metal1 -0.08 [expr {$yp - 0.08}] [expr {[right M18] + 0.08}] [expr {$yp + 0.08}]
set y [expr {$ythreshold + 8.18}]
rect metal1 [expr {[right M18] - 0.08}] [expr {$y - 0.08}] [expr {[left M15] + 0.08}] [expr {$y + 0.08}]

# Sources and spare gate pads
foreach name {M1 M2 M3 M4 M14 M16 M17 M18 M21 M24 M25 M26 M27} {
    sourcetie $name
}
foreach name {M2 M4 M24 M25 M27 M16 M19} {
    stub $name bottom
}
foreach name {M1 M3 M13 M21 M22 M23 M26 M14 M18} {
    stub $name top
}

# en
set x [gate M2 0]
set y $channel(vcn)
vwire metal2 $x [top M2] [bottom M1]
rect metal2 $xleft [expr {$y - 0.1}] $x [expr {$y + 0.1}]
set en [list $xleft $y]

# off
stack M2 1
stack M1 1
riser [sd M2 1] [middle M2] [middle M1]
tap off via3 [sd M2 1]
foreach name {M3 M4 M13 M24 M22 M23} {
    gateto $name off
}

# on, through the stacked pull-up
set y [middle M3]
rect metal2 [expr {[sd M3 1] - 0.1}] [expr {$y - 0.1}] [expr {[sd M13 0] + 0.1}] [expr {$y + 0.1}]
stripeto M4 1 on
stripeto M13 1 on

# lon, NOR of off and stby with the stacked pull-up
foreach name {M25 M21} {
    gateto $name stby
}
foreach {upper lower} {M21 M22 M22 M23} {
    set y [middle $upper]
    rect metal2 [expr {[sd $upper 1] - 0.1}] [expr {$y - 0.1}] [expr {[sd $lower 0] + 0.1}] [expr {$y + 0.1}]
}
foreach name {M25 M24 M23} {
    stripeto $name 1 lon
}

# loff
foreach name {M27 M26} {
    gateto $name lon
}
stack M27 1
stack M26 1
riser [sd M27 1] [middle M27] [middle M26]
tap loff via3 [sd M27 1]

# Clamps with their lines at the bottom and top edges
set nclamps {M5 vng off M6 vbn loff M8 vabn loff M20 ntop loff M7 vcn loff}
set pclamps {M10 vbp lon M11 vcp lon M12 vabp lon M9 vpg on}
foreach {name line enable} $nclamps {
    sourcetie $name
    stub $name bottom
    gateto $name $enable
    set x [sd $name 1]
    rect metal3 [expr {$x - 0.1}] $ybottom [expr {$x + 0.1}] [lindex [stripe $name] 1]
    cut via2 $x [middle $name]
    set $line [list $x [expr {$ybottom + 0.1}]]
    set clamp($line) $name
}
foreach {name line enable} $pclamps {
    sourcetie $name
    stub $name top
    gateto $name $enable
    set x [sd $name 1]
    rect metal3 [expr {$x - 0.1}] [lindex [stripe $name] 0] [expr {$x + 0.1}] $ytop
    cut via2 $x [middle $name]
    set $line [list $x [expr {$ytop - 0.1}]]
    set clamp($line) $name
}

# vcn and vpg into the channel
foreach line {vcn vpg} {
    set name $clamp($line)
    riser [sd $name 1] [middle $name] $channel($line)
    tap $line via3 [sd $name 1]
}

# Slew assist
foreach name {M16 M14 M18} {
    gateto $name loff
}
gateto M19 boost
stripeto M16 1 boost
stripeto M14 1 boost_source
stripeto M19 0 vcn
stack M19 1
stack M18 1
riser [sd M19 1] [middle M19] [middle M18]
tap boost via2 [sd M17 1]
tap boost via2 [sd M15 1]
tap boost_source via2 [sd M15 0]
tap boost_source via2 [sd M15 2]

# Sense gate on vcn, from its top pad
set x [gate M17 0]
set y [top M17]
cut via2 $x $y
rect metal3 [expr {$x - 0.4}] [expr {$y - 0.1}] [expr {$x + 0.4}] [expr {$y + 0.1}]
riser $x $y $channel(vcn)
tap vcn via3 $x

# Threshold gates on vpg, from the bottom pads
set y [bottom M15]
hwire metal3 $y [gate M15 0] [gate M15 1]
cut via2 [gate M15 0] $y
cut via2 [gate M15 1] $y
riser [gate M15 0] $y $channel(vpg)
tap vpg via3 [gate M15 0]

# Tracks, with the enables and stby carried to the left edge
foreach net [array names channel] {
    set xs $reach($net)
    hwire metal3 $channel($net) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}
foreach net {on off lon loff stby} {
    set y $channel($net)
    rect metal3 $xleft [expr {$y - 0.1}] [tcl::mathfunc::min {*}$reach($net)] [expr {$y + 0.1}]
    set $net [list $xleft $y]
}

# Supplies on the rings at the left edge
set vdd [list 0 [expr {$yp + 0.6}]]
set vss [list 0 0.6]

# Ports in schematic order
proc pin {name layer x y} {
    set half [expr {$layer eq "metal1" ? 0.08 : 0.1}]
    set x [expr {max($x, $::xleft + $half)}]
    box [format %.3fum [expr {$x - $half}]] [format %.3fum [expr {$y - 0.1}]] \
        [format %.3fum [expr {$x + $half}]] [format %.3fum [expr {$y + 0.1}]]
    label $name center $layer
    port make
}
foreach {name layer} {vdd metal1 vss metal1 en metal2 stby metal3 on metal3 off metal3 lon metal3 loff metal3
        vpg metal3 vng metal3 vbn metal3 vcn metal3 vbp metal3 vcp metal3 vabn metal3 vabp metal3 ntop metal3} {
    pin $name $layer {*}[set $name]
}

select top cell
gds write pdctl
quit -noprompt
