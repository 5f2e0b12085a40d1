# casgen cell: kit devices from magic::gencell, wired by hand on Metal1 to TopMetal1

drc off
source [file join [file dirname [info script]] draw.tcl]

# Stripe k to the nearer ring side, in Metal1
proc tie {name k} {
    lassign $::device($name) x y l height width
    set stripe [sd $name $k]
    set edge [expr {$k == 0 ? $x : $x + $width}]
    set y [middle $name]
    rect metal1 [expr {$stripe - 0.1}] [expr {$y - 0.1}] $edge [expr {$y + 0.1}]
}

load casgen_parts

# Floorplan
# The 40 um units are four 10 um fingers, as in the schematic and in the users' unit
# sinks, because the kit's model covers at most 10 um per finger. Stripes 0, 2 and 4
# are sources and 1 and 3 drains.
# Neighbouring guard rings overlap exactly, so each pitch is the device boundary.
set npitch 18.54
set ppitch 3.78
set rowd 11.18
set rowa 13.68
set sources {0 2 4}
set drains {1 3}
set nudge {gate_to_polycont 0.42}

# NMOS row, sinks on vbnl interleaved with cascodes on vcn around M6, and the two
# follower loads side by side
set nrow {DN0 M14 M13 M7 M6 M10 M40 M18 M19 DN1}
set index 0
foreach name $nrow {
    place $name sg13_lv_nmos [expr {$index * $npitch}] 0 4 40 4
    incr index
}

# PMOS unit row, then the PMOS switches and the vcp diode in the same well
set index 0
foreach name {DA0 M2 M5 M15 M16 DA1} {
    place $name sg13_lv_pmos [expr {$index * $ppitch}] $rowa 1 20 2
    incr index
}
place M1 sg13_lv_pmos [right DA1] $rowa 0.13 4 1 {*}$nudge
place M4 sg13_lv_pmos [right M1] $rowa 0.13 4 1 {*}$nudge
place M8 sg13_lv_pmos [right M4] $rowa 0.13 0.5 1 {*}$nudge
place M38 sg13_lv_pmos [right M8] $rowa 0.13 0.5 1 {*}$nudge
place M11 sg13_lv_pmos [right M38] $rowa 1 3 1

# Small NMOS on top of the NMOS row, sharing its ring
place M3 sg13_lv_nmos 33.6 $rowd 4 6 1
place M12 sg13_lv_nmos [right M3] $rowd 0.13 1 1 {*}$nudge
place M17 sg13_lv_nmos [right M12] $rowd 0.13 1 1 {*}$nudge

# MIM pair above the NMOS row, right of the small devices, bottom plates abutting
set capx 48.0
set capy [expr {$rowd + 1.2}]
box [format %.3fum $capx] [format %.3fum $capy] [format %.3fum $capx] [format %.3fum $capy]
magic::gencell sg13g2::cap_cmim C1 w 28 l 28
box [format %.3fum [expr {$capx + 29.2}]] [format %.3fum $capy] [format %.3fum [expr {$capx + 29.2}]] [format %.3fum $capy]
magic::gencell sg13g2::cap_cmim C2 w 28 l 28

# Inner clamps of the sinks on top of the NMOS row, each over the stack it clamps
place M22 sg13_lv_nmos [right M17] $rowd 0.13 1 1 {*}$nudge
place M21 sg13_lv_nmos 62.0 $rowd 0.13 1 1 {*}$nudge
place M23 sg13_lv_nmos 154.5 $rowd 0.13 1 1 {*}$nudge

# Follower pair right of the MIM, over the loads, with the vbnl clamp beside it.
# M9 and M39 are each two halves of two fingers, in the order M9 M39 M39 M9, so
# the pair shares one centroid, with a one-finger dummy at each end.
place M41 sg13_lv_nmos 107.0 $rowd 0.13 1 1 {*}$nudge
set x [right M41]
foreach {name w nf} {DF0 8 1 M9A 16 2 M39A 16 2 M39B 16 2 M9B 16 2 DF1 8 1} {
    place $name sg13_lv_nmos $x $rowd 2 $w $nf
    set x [right $name]
}

# Slew assists above the PMOS unit row, which is where vcp and vbp are made
# The PMOS sit on the unit row and share its ring, and the pmid clamp stands among
# them over M15. The NMOS row above is clear of the PMOS well by 0.35 um.
set rowp [expr {$rowa + 11.18}]
set rown [expr {$rowp + 7.14}]
place M32 sg13_lv_pmos 0 $rowp 1 5 1
place M36 sg13_lv_pmos [right M32] $rowp 0.13 2 1 {*}$nudge
place M35 sg13_lv_pmos [right M36] $rowp 0.13 1 1 {*}$nudge
place M31 sg13_lv_pmos [right M35] $rowp 0.13 1 1 {*}$nudge
place M20 sg13_lv_pmos [right M31] $rowp 0.13 1 1 {*}$nudge
place M24 sg13_lv_pmos [right M20] $rowp 0.13 1 1 {*}$nudge
place M28 sg13_lv_pmos [right M24] $rowp 0.13 1 1 {*}$nudge
place M29 sg13_lv_pmos [right M28] $rowp 0.13 2 1 {*}$nudge
place M25 sg13_lv_pmos [right M29] $rowp 1 0.75 1
place M37 sg13_lv_nmos [right M36] $rown 0.13 1 1 {*}$nudge
place M34 sg13_lv_nmos [right M37] $rown 4 4 1
place M33 sg13_lv_nmos [right M34] $rown 0.13 1 1 {*}$nudge
place M26 sg13_lv_nmos [right M33] $rown 0.13 1 1 {*}$nudge
place M27 sg13_lv_nmos [right M26] $rown 4 7 1
place M30 sg13_lv_nmos [right M27] $rown 0.13 1 1 {*}$nudge

select top cell
flatten -nolabels casgen
load casgen

# Dummies
foreach name {DN0 DN1 DA0 DA1 DF0 DF1} {
    dummy $name
}
foreach name {DF0 DF1} {
    tie $name 0
    tie $name 1
}

# Small device fixes
# One well over the switches, because the short M8 and M38 leave notches in it
rect nwell [expr {[right DA1] - 0.46}] [expr {$rowa - 0.46}] [expr {[right M11] + 0.46}] [expr {$rowa + 6.04}]
foreach name {M1 M4 M8 M38 M12 M17} {
    stub $name
}
# The 0.5 um stripes of M8 and M38 are too small for Metal2, so widen them sideways,
# by 0.4 um only, which keeps the two cuts' pieces 0.22 um apart
foreach name {M8 M38} {
    rect metal2 [expr {[sd $name 0] - 0.4}] [expr {$rowa + 0.82}] [sd $name 0] [expr {$rowa + 1.26}]
    rect metal2 [sd $name 1] [expr {$rowa + 0.82}] [expr {[sd $name 1] + 0.4}] [expr {$rowa + 1.26}]
}

# Diodes, drain to upper gate pad in Metal1
foreach name {M3 M11} {
    set x [sd $name 0]
    set y [top $name]
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.5}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.5}] [expr {$y + 0.105}]
}
# The follower loads the same way, each drain stripe to the pads on both sides
foreach name {M10 M40} {
    foreach k $drains {
        set x [sd $name $k]
        set y [top $name]
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.5}] [expr {$x + 0.15}] [expr {$y + 0.105}]
        rect metal1 [expr {$x - 0.5}] [expr {$y - 0.105}] [expr {$x + 0.5}] [expr {$y + 0.105}]
    }
}

# vdd
sourcetie M1 [expr {$rowa + 2.14}]
sourcetie M4 [expr {$rowa + 2.14}]
sourcetie M8 [expr {$rowa + 1.04}]
sourcetie M38 [expr {$rowa + 1.04}]
sourcetie M11 [expr {$rowa + 1.14}]
set y [expr {$rowa + 9.74}]
track $y 0 [right DA1] [sd DA0 0] [sd DA0 1] [sd DA0 2] [sd M15 1] [sd DA1 0] [sd DA1 1] [sd DA1 2]
for {set index 0} {$index <= 6} {incr index} {
    ringtie [expr {$index * $ppitch}] $y
}
set vdd [list 2.58 $y]

# vss
sourcetie M3 [expr {$rowd + 2.64}]
set y 2.0
set taps [concat [stripes DN0 {0 1 2 3 4}] [stripes DN1 {0 1 2 3 4}]]
foreach name {M14 M7 M10 M40 M19} {
    lappend taps {*}[stripes $name $sources]
}
track $y 0 [right DN1] {*}$taps
for {set index 0} {$index <= [llength $nrow]} {incr index} {
    ringtie [expr {$index * $npitch}] $y
}
set vss [list 2.7 $y]

# Stack midpoints
foreach {bottom cascode} {M14 M13 M7 M6 M19 M18} {
    set xs [concat [stripes $bottom $drains] [stripes $cascode $sources]]
    track 3.2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] {*}$xs
}

# vbnl
set y [top M7]
set xs {}
foreach name {M14 M7 M10 M19} {
    lappend xs {*}[gates $name]
}
track $y [gate M14 0] [gate M19 3] {*}$xs
set vbnl [list [gate M13 0] $y]

# vbnl onto the MIM bottom plates
set x [expr {$capx - 0.7}]
set yb [expr {$capy + 1.0}]
vwire metal4 $x $y $yb
cut via3 $x $y
rect metal5 [expr {$capx - 0.9}] [expr {$yb - 0.2}] [expr {$capx + 0.1}] [expr {$yb + 0.2}]
cut via4 $x $yb

# vcn
set y [bottom M6]
track $y 5.5 [gate M18 3] {*}[gates M13] {*}[gates M6] {*}[gates M18]
set x [gate M3 0]
set yb [bottom M3]
rect metal3 [expr {$x - 0.1}] [expr {$yb - 0.4}] [expr {$x + 0.1}] [expr {$yb + 0.4}]
cut via2 $x $yb
riser $x $y $yb
set ya [expr {$rowa + 6.14}]
track $ya [sd M2 0] [sd M2 2] [sd M2 0] [sd M2 2]
riser 5.5 $y $ya
set vcn [list [gate M7 0] $y]

# vpg
set y [top M2]
track $y [gate M2 0] [gate M5 1] [gate M2 0] [gate M2 1] [gate M5 0] [gate M5 1]
set vpg [list 7.5 $y]

# nsource1 and nsource2
track [expr {$rowa + 2.14}] [sd M2 1] [sd M1 0] [sd M2 1] [sd M1 0]
track [expr {$rowa + 2.74}] [sd M5 1] [sd M4 0] [sd M5 1] [sd M4 0]

# pmid
track [expr {$rowa + 8.54}] [sd M15 0] [sd M16 1] [sd M15 0] [sd M15 2] [sd M16 1]

# off
set y [bottom M1]
track $y [gate M1 0] [gate M38 0] [gate M1 0] [gate M4 0] [gate M8 0] [gate M38 0]
set off [list 24.2 $y]

# ntop
set x [expr {$capx - 1.6}]
set yb 6.8
set ya [expr {$rowa + 7.34}]
set xntop [right M9A]
track $yb $x $xntop {*}[stripes M6 $drains]
track $ya [sd M5 0] $x [sd M5 0] [sd M5 2]
riser $x $yb $ya
set ntop [list [expr {[sd M6 1] + 2.0}] $yb]

# ntop onto the MIM top plates, through a Metal5 island
set y 16.0
cut via4 $x $y
rect metal5 [expr {$x - 0.65}] [expr {$y - 0.65}] [expr {$x + 0.65}] [expr {$y + 0.65}]
rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
rect metal6 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$capx + 1.5}] [expr {$y + 0.9}]
# The plates are 1.6 um apart, short of the TopMetal1 space, so join them edge to edge
rect metal6 [expr {$capx + 28.0}] [expr {$capy + 0.8}] [expr {$capx + 30.4}] [expr {$capy + 28.4}]

# vcp
set y [top M16]
track $y [gate M16 0] [gate M16 1] [gate M16 0] [gate M16 1]
set ya [expr {$rowa + 1.54}]
set x [expr {[sd M16 1] - 0.01}]
riser $x $ya $y
set yd [expr {$rowd + 1.29}]
track $ya $x [sd M12 0] [sd M11 0]
vwire metal3 [sd M12 0] $yd $ya
cut via2 [sd M12 0] $yd
set vcp [list 30.0 $ya]

# vbp
set y [bottom M15]
track $y [gate M15 0] 14.3 [gate M15 0] [gate M15 1]
set ya [expr {$rowa + 3.34}]
riser 14.3 $y $ya
track $ya 14.3 [sd M17 0] [sd M16 0] [sd M16 2]
vwire metal3 [sd M17 0] $yd $ya
cut via2 [sd M17 0] $yd
set vbp [list 30.0 $ya]

# pfeed1 and pfeed2, from the switches down to the cascode drains
foreach {switch cascode y} {M12 M13 4.4 M17 M18 5.6} {
    set x [sd $switch 1]
    rect metal3 [expr {$x - 0.1}] [expr {$yd - 0.4}] [expr {$x + 0.1}] [expr {$yd + 0.4}]
    cut via2 $x $yd
    track $y $x [sd $cascode 3] {*}[stripes $cascode $drains]
    riser $x $y $yd
}

# on
set y [bottom M12]
track $y [gate M12 0] [gate M17 0] [gate M12 0] [gate M17 0]
set on [list [expr {([gate M12 0] + [gate M17 0]) / 2}] $y]

# Follower pair
# fdrain and bdrain run from the cuts to the pair side by side under the MIM
set yfdrain 18.0
set ybdrain 18.6
foreach {cut y} [list M8 $yfdrain M38 $ybdrain] {
    set x [sd $cut 0]
    set ya [expr {$rowa + 1.04}]
    hwire metal3 $ya $x [expr {$x + 0.5}]
    cut via2 $x $ya
    riser $x $ya $y
}
track $yfdrain [sd M8 0] [sd M9B 1] [sd M9A 1] [sd M9B 1]
track $ybdrain [sd M38 0] [sd M39B 1] [sd M39A 1] [sd M39B 1]

# nshift and ntop on the lower and upper gate pads
set y [bottom M9A]
track $y [gate M9A 0] [gate M9B 1] {*}[gates M9A] {*}[gates M9B]
set nshift [list [gate M39B 0] $y]
set y [top M39A]
track $y $xntop [gate M39B 1] {*}[gates M39A] {*}[gates M39B]
riser $xntop [lindex $ntop 1] $y

# Sources down to the drain tracks of their loads, vbnl beside the clamp and vbn at
# the ring between the M39 halves
set ydiode 8.0
set y 14.4
set x [right M41]
track $y $x [sd M9B 2] {*}[stripes M9A {0 2}] {*}[stripes M9B {0 2}]
track $ydiode [sd M10 1] $x {*}[stripes M10 $drains]
riser $x $ydiode $y
set y 15.6
set x [right M39A]
track $y [sd M39A 0] [sd M39B 2] {*}[stripes M39A {0 2}] {*}[stripes M39B {0 2}]
track $ydiode [sd M40 1] [sd M40 3] {*}[stripes M40 $drains]
riser $x $ydiode $y
set vbn [list [sd M39A 1] $y]

# Inner clamps, drains down to the stack midpoints and gates on an off track
set yoff [top M22]
foreach name {M22 M21 M23} {
    riseto $name 0 3.2
    tie $name 1
    stub $name
}
riseto M41 0 [top M7]
tie M41 1
stub M41
# off comes down from the assist channel at xdrop, between M22 and the ntop riser
set xdrop 45.3
track $yoff [gate M22 0] [gate M23 0] [gate M22 0] [gate M21 0] [gate M41 0] [gate M23 0]
hwire metal3 $yoff $xdrop [gate M22 0]

# Slew assist channel, bottom up
set y [expr {[top M36] + 0.53}]
foreach net {sense_source assist line off pull on} {
    set channel($net) $y
    set y [expr {$y + 0.56}]
}

# Wells and substrate ties of the assists
rect nwell -0.46 [expr {$rowp - 0.46}] [expr {[right M25] + 0.46}] [expr {[top M32] + 0.83}]
foreach {name k} {M35 1 M31 1 M24 0 M28 0 M37 1 M33 1 M26 0 M30 1} {
    tie $name $k
}
foreach name {M36 M35 M31 M24 M28 M29 M37 M33 M26 M30} {
    stub $name
}

# vss onto the assist NMOS ring, from the vss track of the unit row
set x [right M30]
set y [expr {$rown + 2.0}]
ringtie $x $y
rect metal3 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
riser $x 2.0 $y

# pmid clamp, drain down to the pmid track
set y [expr {$rowa + 8.54}]
riseto M20 0 $y
hwire metal3 $y [sd M20 0] [sd M15 0]
tie M20 1
stub M20

# Threshold nodes, threshold source to cut drain across the shared ring in Metal2,
# at the middle of the short cut
foreach {left k right j cut} {M34 1 M33 0 M33 M26 1 M27 0 M26} {
    set y [middle $cut]
    rect metal2 [expr {[sd $left $k] - 0.1}] [expr {$y - 0.1}] [expr {[sd $right $j] + 0.1}] [expr {$y + 0.1}]
}

# Each assist on its own stretch of the channel, so the two share the track heights
foreach net {on off} {
    set reach($net) {}
}
gateto M20 on
foreach {line cut sense up follower ncut threshold npull} {vbp M31 M32 M35 M36 M33 M34 M37 vcp M24 M25 M28 M29 M26 M27 M30} {
    foreach net {sense_source assist line pull} {
        set reach($net) {}
    }
    set k [expr {$line eq "vbp" ? 0 : 1}]
    stripeto $cut $k sense_source
    stripeto $up $k assist
    stripeto $threshold $k assist
    stripeto $npull 0 pull
    stripeto $follower 0 line
    stripeto $follower 1 pull
    gateto $follower assist
    gateto $sense line
    gateto $cut off
    foreach name [list $up $ncut $npull] {
        gateto $name on
    }

    # The tall vbp sense device takes its tracks straight onto its stripes
    if {$line eq "vbp"} {
        tap sense_source via2 [sd $sense 0]
        tap assist via2 [sd $sense 1]
    } else {
        stripeto $sense 0 sense_source
        stripeto $sense 1 assist
        # The 0.75 um stripes are below the Metal2 and Metal3 minimum area, so widen them outwards
        lassign [stripe $sense] y1 y2
        foreach layer {metal2 metal3} {
            rect $layer [expr {[sd $sense 0] - 0.4}] $y1 [expr {[sd $sense 0] + 0.1}] $y2
            rect $layer [expr {[sd $sense 1] - 0.1}] $y1 [expr {[sd $sense 1] + 0.4}] $y2
        }
    }

    # Line up from its leg
    if {$line eq "vbp"} {
        set x 2.2
        hwire metal3 [expr {$rowa + 3.34}] $x 14.3
        riser $x [expr {$rowa + 3.34}] $channel(line)
    } else {
        set x [expr {[sd M16 1] - 0.01}]
        riser $x [top M16] $channel(line)
    }
    tap line via3 $x

    foreach net {sense_source assist line pull} {
        set xs $reach($net)
        hwire metal3 $channel($net) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
}

# vbnl onto the threshold gates
# The track steps down 0.31 um at M27, whose assist stripe on Metal3 starts just above
# the gate pads
set x 23.0
set y [bottom M34]
set ylow [expr {$y - 0.31}]
track $y [gate M34 0] [gate M27 0] [gate M34 0] [gate M27 0]
set xg [gate M27 0]
rect metal3 [expr {$xg - 0.15}] [expr {$ylow - 0.1}] [expr {$xg + 0.15}] [expr {$y + 0.1}]
hwire metal3 $ylow $xg $x
riser $x [top M7] $ylow

# off from the switch gates, and down again to the clamp track
set x 25.6
riser $x [bottom M1] $channel(off)
tap off via3 $x
riser $xdrop $yoff $channel(off)
tap off via3 $xdrop

# on from the cut gates of the P leg
set x 38.2
hwire metal3 [bottom M12] $x [gate M12 0]
riser $x [bottom M12] $channel(on)
tap on via3 $x

foreach net {on off} {
    set xs $reach($net)
    hwire metal3 $channel($net) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# Ports in schematic order
foreach name {vdd vss on off vpg vbn vcn vbp vcp ntop nshift vbnl} {
    pin $name {*}[set $name]
}

select top cell
gds write casgen
quit -noprompt
