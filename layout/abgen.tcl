# abgen cell: kit devices from magic::gencell, wired by hand on Metal1 to Metal4

drc off
source [file join [file dirname [info script]] draw.tcl]

# 0.2 um wires at least 0.8 um long, which keeps every piece above the minimum metal
# area. They replace the shared hwire and vwire, so the shared track and riser draw them too.
proc hwire {layer y x1 x2} {
    set left [expr {min($x1, $x2) - 0.15}]
    set right [expr {max(max($x1, $x2) + 0.15, $left + 0.8)}]
    rect $layer $left [expr {$y - 0.1}] $right [expr {$y + 0.1}]
}

proc vwire {layer x y1 y2} {
    set low [expr {min($y1, $y2) - 0.15}]
    set high [expr {max(max($y1, $y2) + 0.15, $low + 0.8)}]
    rect $layer [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
}

# Short stripe up to a riser: Via2 at y, Via3 0.45 um above it, never stacked
proc lift {x y top} {
    vwire metal3 $x $y [expr {$y + 0.45}]
    cut via2 $x $y
    riser $x [expr {$y + 0.45}] $top
}

# Gate pad to a riser beside it, on a short Metal3 piece
proc hop {x y dx top} {
    track $y $x [expr {$x + $dx}] $x
    riser [expr {$x + $dx}] $y $top
}

# Devices from the parts table, left to right from x with rings shared; gives the right edge
proc row {x y names} {
    foreach name $names {
        lassign $::parts($name) device w l nf
        set extra {}
        if {$l < 0.2} {
            set extra {gate_to_polycont 0.42}
        }
        place $name $device $x $y $l $w $nf {*}$extra
        set x [right $name]
    }
    return $x
}

# Metal1 bars from ring to ring across every stripe of a dummy, so that with its gates
# all four terminals sit on the ring's net
proc bars {name heights} {
    lassign $::device($name) x y l height width
    foreach level $heights {
        rect metal1 [expr {$x - 0.08}] [expr {$y + $level - 0.1}] [expr {$x + $width + 0.08}] [expr {$y + $level + 0.1}]
    }
}

# Metal2 on the narrow pads of a 0.5 um gate, grown outward over the ring, where the
# lower one stops 0.21 um short of the pads below it
proc tallstub {name} {
    lassign $::device($name) x y l height
    set center [gate $name 0]
    rect metal2 [expr {$center - 0.14}] [expr {$y - 0.01}] [expr {$center + 0.14}] [expr {$y + 0.515}]
    rect metal2 [expr {$center - 0.14}] [expr {$y + $height - 0.515}] [expr {$center + 0.14}] [expr {$y + $height + 0.25}]
}

load abgen_parts

# Devices: kit device, W, L and fingers, as on the schematic
# The 80u/1u PMOS are eight 10 um fingers and the 40u/4u NMOS four, because the
# kit's model covers at most 10 um per finger and the extraction must match.
array set parts {
    M1 {sg13_lv_pmos 4 0.13 1}
    M2 {sg13_lv_pmos 20 1 2}
    M3 {sg13_lv_nmos 4 1 1}
    M4 {sg13_lv_nmos 4 1 1}
    M5 {sg13_lv_nmos 4 1 1}
    M6 {sg13_lv_nmos 4 1 1}
    M7 {sg13_lv_nmos 4 1 1}
    M8 {sg13_lv_nmos 4 1 1}
    M9 {sg13_lv_pmos 80 1 8}
    M10 {sg13_lv_pmos 80 1 8}
    M11 {sg13_lv_pmos 80 1 8}
    M12 {sg13_lv_pmos 80 1 8}
    M13 {sg13_lv_pmos 80 1 8}
    M14 {sg13_lv_pmos 80 1 8}
    M15 {sg13_lv_nmos 2 0.13 1}
    M16 {sg13_lv_nmos 40 4 4}
    M17 {sg13_lv_nmos 40 4 4}
    M18 {sg13_lv_pmos 1 0.13 1}
    M19 {sg13_lv_pmos 20 1 2}
    M20 {sg13_lv_nmos 5 4 1}
    M21 {sg13_lv_nmos 1 0.13 1}
    M22 {sg13_lv_pmos 1 0.13 1}
    M23 {sg13_lv_pmos 2 1 1}
    M24 {sg13_lv_pmos 1 0.13 1}
    M25 {sg13_lv_nmos 1 0.5 1}
    M26 {sg13_lv_nmos 1 2 1}
    M27 {sg13_lv_nmos 1 0.13 1}
    M28 {sg13_lv_pmos 1 0.13 1}
    M29 {sg13_lv_nmos 1 0.13 1}
    M30 {sg13_lv_nmos 4 1 1}
    DN0 {sg13_lv_nmos 4 1 1}
    DN1 {sg13_lv_nmos 4 1 1}
    DP0 {sg13_lv_pmos 10 1 1}
    DP1 {sg13_lv_pmos 10 1 1}
    DQ0 {sg13_lv_pmos 10 1 1}
    DQ1 {sg13_lv_pmos 10 1 1}
}

# Floorplan
# Bottom row: the PMOS heads of both legs and the assist in one vdd well, the feed
# units, then the N diode stack with the small NMOS on top of it, the pull-down's
# limit M30 last, over the stack's end dummy and close to nmid. Top row: the
# vabp diodes, the output-side one in a vdd well and the five floating-side ones
# in a well of their own on pmid, 3 um of ring pitch apart so that the wells keep
# NW.b1 (1.8 um between wells on different nets).
set heads {M2 M1 M19 M18 M22 M23 M24 M28}
set units {M17 M16}
set diodes {DN0 M8 M3 M4 M5 M6 M7 DN1}
set small {M29 M15 M20 M21 M25 M26 M27 M30}
set vddwell {DP0 M9 DP1}
set pmidwell {DQ0 M10 M11 M12 M13 M14 DQ1}
set rowp 14.0
set wellgap 3.0

set headright [row 0 0 $heads]
set x [row 19.0 0 $units]
row $x 0 $diodes
row $x [lindex $device(DN0) 3] $small
set x [row 0 $rowp $vddwell]
set pmidright [row [expr {$x + $wellgap}] $rowp $pmidwell]

select top cell
flatten -nolabels abgen
load abgen

# Wells, dummies and ties
# One well over the heads, because their heights differ and leave notches
rect nwell -0.46 -0.46 [expr {$headright + 0.46}] [expr {[lindex $device(M2) 3] + 0.46}]
foreach name {DN0 DN1} {
    dummy $name
    bars $name {2.2 3.4}
}
foreach name {DP0 DP1 DQ0 DQ1} {
    dummy $name
    bars $name {3.0 6.0 9.0}
}
foreach name {M1 M18 M22 M24 M28 M15 M21 M27 M29} {
    stub $name
}
tallstub M25
foreach {name level} {M1 2.14 M18 1.3 M22 1.3 M24 1.3 M28 1.3 M8 2.6 M20 2.5 M21 1.3 M27 1.3 M29 1.3} {
    sourcetie $name [expr {[lindex $device($name) 1] + $level}]
}

# vdd
set y [expr {$rowp + 1.2}]
track $y 0 [right DP1] {*}[stripes DP0 {0 1}] {*}[stripes M9 {0 2 4 6 8}] {*}[stripes DP1 {0 1}]
foreach x [list 0 [right DP0] [right M9] [right DP1]] {
    ringtie $x $y
}
set x [gate DP0 0]
ringtie 0 9.6
hwire metal3 9.6 0 $x
riser $x 9.6 $y
set vdd [list [gate M9 3] $y]

# vss
set y 1.2
track $y [lindex $device(M17) 0] [right M16] {*}[stripes M17 {0 2 4}]
foreach name [list M17 M16 DN0] {
    ringtie [lindex $device($name) 0] $y
}
set vss [list [expr {[sd M17 1] + 1.0}] $y]

# vabn, from the unit copy across to the floating-side diodes
set y 2.3
set xs [lmap name {M3 M4 M5 M6 M7} {sd $name 0}]
track $y [sd M2 1] [sd M7 0] [sd M2 1] {*}$xs
set gy [bottom M3]
track $gy [gate M3 0] [gate M7 0] {*}[lmap name {M3 M4 M5 M6 M7} {gate $name 0}]
vwire metal3 [gate M3 0] $gy $y
set vabn [list [expr {[right M17] + 1.0}] $y]

# nmid, on to the limit's lower gate pad
set y 3.6
set xs [concat [sd M8 0] [lmap name {M3 M4 M5 M6 M7} {sd $name 1}]]
track $y [sd M8 0] [gate M30 0] {*}$xs
track [top M8] [gate M8 0] [gate M8 0] [gate M8 0]
vwire metal3 [gate M8 0] $y [top M8]
vwire metal3 [gate M30 0] $y [bottom M30]
cut via2 [gate M30 0] [bottom M30]

# nsource
track 4.0 [sd M2 0] [sd M1 0] {*}[stripes M2 {0 2}] [sd M1 0]

# sense_source, assist_source and assist, each between neighbours
track 1.3 [sd M19 0] [sd M18 0] {*}[stripes M19 {0 2}] [sd M18 0]
track 1.3 [sd M22 0] [sd M23 0] [sd M22 0] [sd M23 0]
track 1.3 [sd M23 1] [sd M24 0] [sd M23 1] [sd M24 0]

# Channel over the bottom row, from the heads to the small NMOS
set ysense 8.2
set yassist 8.8
set yoff 9.4
set yon 10.0

# sense
track $ysense [sd M19 1] [expr {[gate M25 0] + 0.43}] [sd M19 1] [sd M20 0]
lift [sd M21 0] 6.4 $ysense
hop [gate M25 0] [bottom M25] 0.43 $ysense

# assist
set x [expr {([sd M23 1] + [sd M24 0]) / 2}]
riser $x 1.3 $yassist
track $yassist $x [gate M26 0]
lift [sd M25 0] 6.35 $yassist
hop [gate M26 0] [top M26] -0.42 $yassist

# assist_drain and assist_limit
# The stripe of the short M27 starts higher than those of its neighbours, so
# assist_limit runs 0.5 um above assist_drain and crosses the limit's drain stripe.
track 6.0 [sd M25 1] [sd M30 0] [sd M25 1] [sd M26 0] [sd M30 0]
track 6.5 [sd M27 0] [sd M30 1] [sd M27 0] [sd M30 1]

# off
set gy [bottom M1]
track $gy [gate M1 0] [gate M22 0] [gate M1 0] [gate M18 0] [gate M22 0]
set x [expr {[gate M18 0] + 0.75}]
riser $x $gy $yoff
track $yoff $x [expr {[gate M21 0] + 0.42}]
hop [gate M29 0] [bottom M29] 0.4 $yoff
hop [gate M21 0] [bottom M21] 0.42 $yoff
set off [list [sd M17 2] $yoff]

# on
track $gy [gate M24 0] [gate M28 0] [gate M24 0] [gate M28 0]
set x [expr {[gate M24 0] + 0.6}]
riser $x $gy $yon
track $yon $x [expr {[gate M27 0] + 0.42}]
hop [gate M15 0] [bottom M15] -0.42 $yon
hop [gate M27 0] [bottom M27] 0.42 $yon
set on [list [sd M17 2] $yon]

# vpg
track $gy [gate M2 0] [gate M2 1] {*}[gates M2]
set x [sd M2 1]
set y [top M23]
riser $x $gy $y
track $y $x [gate M23 0] [gate M23 0]
set vpg [list [sd M19 1] $y]

# pmid, from the heads up to the output-side diode and across the floating well
set y [top M19]
track $y [gate M19 0] [sd M28 0] {*}[gates M19]
lift [sd M28 0] 1.3 $y
set yp [expr {$rowp + 9.6}]
set xs [concat [stripes M9 {1 3 5 7}] [stripes DQ0 {0 1}] [stripes DQ1 {0 1}]]
foreach name {M10 M11 M12 M13 M14} {
    lappend xs {*}[stripes $name {0 2 4 6 8}]
}
track $yp [gate M9 0] $pmidright {*}$xs
foreach name $pmidwell {
    ringtie [lindex $device($name) 0] $yp
}
ringtie $pmidright $yp
set gy [top M9]
track $gy [gate M9 0] [gate M9 7] {*}[gates M9]
vwire metal3 [gate M9 0] $yp $gy
riser [gate M9 6] $y $yp

# vabp, the floating-side diodes down to the feed cut and the assist pull-down
set gy [bottom M10]
set y [expr {$rowp + 2.4}]
set xs {}
set gs {}
foreach name {M10 M11 M12 M13 M14} {
    lappend xs {*}[stripes $name {1 3 5 7}]
    lappend gs {*}[gates $name]
}
track $y [gate M10 0] [sd M14 7] {*}$xs
track $gy [gate M10 0] [gate M14 7] {*}$gs
vwire metal3 [gate M10 0] $gy $y
lift [sd M15 1] 6.4 $gy
lift [sd M26 1] 6.5 $gy
set vabp [list [expr {([sd M11 3] + [sd M11 5]) / 2}] $y]

# pfeedmid and pfeed
track 6.4 [sd M17 1] [sd M29 0] {*}[stripes M17 {1 3}] {*}[stripes M16 {0 2 4}] [sd M29 0]
track 7.4 [sd M16 1] [sd M15 0] {*}[stripes M16 {1 3}] [sd M15 0]

# vbn, the feed bottom's upper gate pads and the sense reference sink
set y [top M17]
track $y [gate M17 0] [gate M20 0] {*}[gates M17]
set x [gate M20 0]
rect metal3 [expr {$x - 0.4}] [expr {$y - 0.1}] [expr {$x + 0.4}] [expr {[top M20] + 0.1}]
cut via2 $x [top M20]
set vbn [list [expr {([gate M16 1] + [gate M16 2]) / 2}] $y]

# vcn
set y [bottom M16]
track $y [gate M16 0] [gate M16 3] {*}[gates M16]
set vcn [list [sd M16 1] $y]

# Ports in schematic order
foreach name {vdd vss on off vpg vbn vcn vabn vabp} {
    pin $name {*}[set $name]
}

select top cell
gds write abgen
quit -noprompt
