# startup cell: kit devices from magic::gencell, wired by hand on Metal1 and Metal2

source [file join [file dirname [info script]] draw.tcl]

set width 0.2
set gap 0.6
# guard ring contact centre to the device's outer edge
set ring 0.46

# This cell rotates its devices and finds their terminals by label, so it redefines
# place and stub and takes only rect from the shared procedures.

# Manhattan wire through a list of points
proc wire {layer points} {
    set half [expr {$::width / 2}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc place {name device x y angle args} {
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    if {$angle != 0} {
        rotate $angle
        select cell $name
    }
    move to [format %.3fum $x] [format %.3fum $y]
    select cell $name
    set ::edge($name) [box values]
}

proc side {device which} {
    return [lindex $::edge($device) [lsearch {left bottom right top} $which]]
}

proc at {label} {
    box 0 0 0 0
    findlabel $label
    return [lrange [box values] 0 1]
}

# The gate label marks the upper poly contact, and the lower one mirrors it about the diffusion
proc lower {device} {
    lassign [at $device.G] x y
    lassign [at $device.D] dx dy
    return [list $x [expr {2 * $dy - $y}]]
}

# Metal1 strip from a pad to its own guard ring. The Metal2 copy gives the
# pad's own Metal2 its minimum area.
proc tie {label where} {
    lassign [at $label] x y
    set device [lindex [split $label .] 0]
    switch $where {
        left {
            set edge [side $device left]
            rect metal1 [expr {$edge + 0.38}] [expr {$y - 0.105}] $x [expr {$y + 0.105}]
            rect metal2 [expr {$edge + 0.3}] [expr {$y - 0.1}] $x [expr {$y + 0.1}]
        }
        right {
            set edge [side $device right]
            rect metal1 $x [expr {$y - 0.105}] [expr {$edge - 0.38}] [expr {$y + 0.105}]
            rect metal2 $x [expr {$y - 0.1}] [expr {$edge - 0.3}] [expr {$y + 0.1}]
        }
        top {
            rect metal1 [expr {$x - 1}] $y [expr {$x + 1}] [expr {[side $device top] - 0.38}]
        }
    }
}

# Contact pads of the 0.15 um devices are below the Metal1 minimum area
proc pad {label} {
    lassign [at $label] x y
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.205}] [expr {$x + 0.15}] [expr {$y + 0.205}]
}

# Unused gate pads are below the Metal2 minimum area
proc stub {point} {
    lassign $point x y
    rect metal2 [expr {$x - 0.4}] [expr {$y - 0.1}] [expr {$x + 0.4}] [expr {$y + 0.1}]
}

# Ring bridge on Metal1 between two neighbours
proc bridge {a b y} {
    rect metal1 [expr {[side $a right] - 0.5}] [expr {$y - 0.1}] [expr {[side $b left] + 0.5}] [expr {$y + 0.1}]
}

load startup_parts

# NMOS row
# We move the poly contacts further from the gate than the kit default, because
# otherwise the pads of the 0.15 um devices break Metal1 and Metal2 spacing.
set nudge {gate_to_polycont 0.42}
set nrow 1.0
place M5 sg13_lv_nmos 0 $nrow 0 w 0.5 l 2 nf 1 guard 1 {*}$nudge
place M6 sg13_lv_nmos [expr {[side M5 right] + $gap}] $nrow 0 w 0.5 l 0.13 nf 1 guard 1 {*}$nudge
place M3 sg13_lv_nmos [expr {[side M6 right] + $gap}] $nrow 270 w 10 l 4 nf 1 guard 1

# PMOS row, with the hold device M4 at its end above M3
set prow [expr {[side M3 top] + 1.0}]
place M1 sg13_lv_pmos 0 $prow 0 w 0.15 l 0.13 nf 1 guard 1 {*}$nudge
place M2 sg13_lv_pmos [expr {[side M1 right] + $gap}] $prow 0 w 0.15 l 15 nf 1 guard 1 {*}$nudge
place M4 sg13_lv_nmos [expr {[side M2 right] + $gap}] $prow 0 w 0.15 l 0.13 nf 1 guard 1 {*}$nudge

select top cell
flatten startup
load startup

# Wells and rings
rect nwell [side M1 right] $prow [side M2 left] [expr {min([side M1 top], [side M2 top])}]
bridge M1 M2 [expr {$prow + $ring}]
foreach {a b} {M5 M6 M6 M3} {
    bridge $a $b [expr {$nrow + $ring}]
}

# M4 stands beside the vdd ring of M2, and its own ring reaches vss through the M3 ring below,
# with a jog back over that ring where M4 sits past its right side
set x [expr {([side M4 left] + [side M4 right]) / 2}]
set y [expr {[side M3 top] - $ring}]
rect metal1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {[side M4 bottom] + 0.5}]
rect metal1 [expr {min($x, [side M3 right] - 1.0) - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]

# vdd and vss ties
tie M1.D left
tie M4.D left
tie M6.S right
tie M3.S top

# pull
pad M1.S
pad M2.D
lassign [at M1.S] x1 y1
lassign [at M2.D] x2 y2
set middle [expr {[side M1 right] + $gap / 2}]
wire metal2 [list $x1 $y1 $middle $y1 $middle $y2 $x2 $y2]

# off
lassign [at M1.G] x1 y1
lassign [at M2.G] x2 y2
wire metal2 [list $x1 $y1 $middle $y1 $middle $y2 $x2 $y2]
set off [list $middle $y2]
# The wire to M4 rises to its gate height over the gate contacts of M2. At the gate height
# of M2 it would pass 0.175 um from the source and drain pads of M4 (M2.b).
lassign [at M4.G] x y
wire metal2 [list $x2 $y2 $x2 $y $x $y]

# kick
# M2 reaches the spine below M4, clear of the drain tie of M4
set spine [expr {[side M4 right] + 0.3}]
set track [expr {$nrow - 0.35}]
set below [expr {$prow - 0.5}]
pad M2.S
pad M4.S
lassign [at M2.S] x y
set middle [expr {[side M2 right] + $gap / 2}]
wire metal2 [list $x $y $middle $y $middle $below $spine $below]
lassign [at M4.S] x y
wire metal2 [list $x $y $spine $y $spine $track]
lassign [lower M5] x y
wire metal2 [list $x $y $x $track $spine $track]
lassign [at M3.D] x y
wire metal2 [list $x $y $x $track]

# inject
lassign [at M5.S] x1 y1
lassign [at M6.D] x2 y2
set middle [expr {[side M5 right] + $gap / 2}]
wire metal2 [list $x1 $y1 $middle $y1 $middle $y2 $x2 $y2]

# Spare gate pads
stub [at M5.G]
stub [lower M1]
stub [lower M4]
stub [lower M6]

# Port stubs
lassign [at M5.D] x y
set vpg [list [expr {[side M5 left] - 0.3}] $y]
wire metal2 [concat $x $y $vpg]
lassign [at M6.G] x y
set on [list $x [expr {$prow - 0.5}]]
wire metal2 [concat $x $y $on]
lassign [at M3.G] x y
set vng [list [expr {[side M3 left] - 0.3}] $y]
wire metal2 [concat $x $y $vng]
set vdd [list [expr {[side M1 right] + $gap / 2}] [expr {$prow + $ring}]]
set vss [list [expr {[side M5 right] + $gap / 2}] [expr {$nrow + $ring}]]

# Ports in schematic order
select top cell
erase labels
foreach {name layer} {vdd metal1 vss metal1 on metal2 off metal2 vpg metal2 vng metal2} {
    lassign [set $name] x y
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name center $layer
    port make
}

select top cell
gds write startup
quit -noprompt
