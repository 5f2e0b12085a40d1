# biasgen top cell: the five drawn cells placed and wired by explicit segments

source [file join [file dirname [info script]] draw.tcl]

foreach cell {bmr startup casgen abgen pdctl} {
    gds read ../$cell.gds
}
load biasgen

# Placement
# casgen and bmr are flipped, so that the MIM capacitors sit at the bottom edge with no metal of
# ours over them, and bmr's empty upper strip comes down beside the channel to hold pdctl and startup.
proc inst {cell orient x y} {
    box 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    } else {
        getcell $cell $orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    }
    set ::origin($cell) [list $orient $x $y]
}

proc at {cell lx ly} {
    lassign $::origin($cell) orient x y
    if {$orient eq "v"} {
        return [list [expr {$x + $lx}] [expr {$y - $ly}]]
    }
    return [list [expr {$x + $lx}] [expr {$y + $ly}]]
}

inst casgen v 10 41.58
inst bmr v 10 129.34
inst abgen "" 117 59.04
inst pdctl "" 16 59.68
inst startup "" 74 58.5

set right 205.0
set top 131.5

# Via stacks
set metals {metal1 metal2 metal3 metal4 metal5 metal6}
set vias {via1 via2 via3 via4 via5}

# A single cut on each level from a cell's pin up to Metal5, on pads of the minimum area
proc stack {layer x y {upto metal5}} {
    set from [lsearch $::metals $layer]
    set to [lsearch $::metals $upto]
    for {set level $from} {$level < $to} {incr level} {
        cut [lindex $::vias $level] $x $y
        rect [lindex $::metals [expr {$level + 1}]] [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    }
}

# Supply tap: a row of cuts on every level along a cell's supply line, from its layer up to
# TopMetal1. Magic fills each via area with as many cuts as fit.
proc rowtap {layer x1 x2 y} {
    set from [lsearch $::metals $layer]
    if {$layer eq "metal1"} {
        rect metal1 [expr {$x1 - 0.05}] [expr {$y - 0.13}] [expr {$x2 + 0.05}] [expr {$y + 0.13}]
    }
    for {set level $from} {$level < 4} {incr level} {
        rect [lindex $::vias $level] $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
        rect [lindex $::metals [expr {$level + 1}]] [expr {$x1 - 0.1}] [expr {$y - 0.15}] [expr {$x2 + 0.1}] [expr {$y + 0.15}]
    }
    rect metal5 [expr {$x1 - 0.2}] [expr {$y - 0.4}] [expr {$x2 + 0.2}] [expr {$y + 0.4}]
    rect via5 $x1 [expr {$y - 0.31}] $x2 [expr {$y + 0.31}]
}

# Supply tap in free space: full via areas over a box, from its layer up to TopMetal1
proc padtap {layer x1 y1 x2 y2} {
    set from [lsearch $::metals $layer]
    rect $layer $x1 $y1 $x2 $y2
    for {set level $from} {$level < 5} {incr level} {
        rect [lindex $::metals [expr {$level + 1}]] $x1 $y1 $x2 $y2
        rect [lindex $::vias $level] [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
}

# Supply tap along a cell's own supply line, from lx1 to lx2 at ly in the cell's coordinates
proc celltap {cell layer lx1 lx2 ly} {
    lassign [at $cell $lx1 $ly] x1 y
    lassign [at $cell $lx2 $ly] x2 y
    rowtap $layer $x1 $x2 $y
}

# Supply tap beside pdctl's left edge, on a Metal1 lead from its ring at ly
proc edgetap {ly x1 x2} {
    lassign [at pdctl 0.05 $ly] x y
    rect metal1 $x1 [expr {$y - 0.3}] $x [expr {$y + 0.3}]
    padtap metal1 $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
}

# Channel: one Metal4 track a net, Metal5 drops onto it
array set track {
    vcn 43.0 vbn 44.2 vcp 45.4 vbp 46.6 vabn 47.8 vabp 49.0
    ntop 50.2 vbnl 51.4 on 52.6 off 53.8 vpg 55.0 vng 56.2 lon 57.4 loff 58.6
}

proc drop {net x y} {
    vwire metal5 $x $y $::track($net)
    cut via4 $x $::track($net)
    lappend ::reach($net) $x
}

proc pindrop {cell net lx ly {layer metal3}} {
    lassign [at $cell $lx $ly] x y
    stack $layer $x $y
    drop $net $x $y
    return [list $x $y]
}

# casgen pins, from below
pindrop casgen loff 24.3 14.05
pindrop casgen vbp 33.0 17.02
pindrop casgen vcp 35.0 15.22
pindrop casgen lon 39.1 11.55
pindrop casgen vbnl 43.5 10.81
pindrop casgen vcn 70.0 0.37
pindrop casgen ntop 85.0 6.8
pindrop casgen vbn 120.5 15.6
# nshift, the loop follower's gate, joins ntop on its track
pindrop casgen ntop 130.0 11.55

# pdctl's pins end in bare 0.2 um stubs, so each via onto one gets a Metal3 pad for its endcaps
proc pdctlpad {lx ly} {
    lassign [at pdctl $lx $ly] x y
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# pdctl's lower pins, from above
foreach {net lx} {vng 4.08 vbn 11.73 vabn 13.26 ntop 14.79 vcn 16.32} {
    pdctlpad $lx -0.08
    pindrop pdctl $net $lx -0.08
}

# pdctl's upper pins reach down past its lower ones, half a pitch aside
foreach {net lx} {vbp 11.73 vcp 13.26 vabp 14.79} {
    pdctlpad $lx 11.1
    lassign [at pdctl $lx 11.1] x y
    stack metal3 $x $y
    hwire metal5 $y $x [expr {$x + 0.765}]
    drop $net [expr {$x + 0.765}] $y
}

# startup pins
pindrop startup vpg 0.5 2.5 metal2
pindrop startup on 6.145 5.5 metal2
pindrop startup off 12.0 10.1 metal2
set vng [pindrop startup vng 8.8 4.5 metal2]

# abgen pins
pindrop abgen vpg 7.24 2.81
pindrop abgen lon 30.0 10.0
pindrop abgen loff 28.0 9.4
pindrop abgen vcn 45.0 0.37
pindrop abgen vbnl 50.0 10.81
pindrop abgen vabn 20.0 2.3
pindrop abgen vabp 60.0 14.37

# vpg trunk
# casgen's copies and pdctl's clamp go straight up to the reference's diode node in bmr, and
# the channel track carries vpg on to startup and abgen.
lassign [at casgen 8.5 24.49] x y
lassign [at bmr 8.5 53.2] x2 y2
stack metal3 $x $y
stack metal3 $x2 $y2
vwire metal5 $x $y $y2
cut via4 $x $track(vpg)
lappend reach(vpg) $x
pdctlpad 16.32 11.1
lassign [at pdctl 16.32 11.1] x y
lassign [at bmr 22.32 53.2] x2 y2
cut via3 $x $y
vwire metal4 $x $y $y2
cut via3 $x $y2

# vng, from the reference's NMOS gate line down to startup
lassign [at bmr 72.8 11.18] x y
stack metal3 $x $y
vwire metal5 $x $y [lindex $vng 1]

# Left channel: bmr's edge pins and pdctl's enable side
# on and off come down on Metal4 to their tracks; the mirror gate vpm joins vpg here.
lassign [at bmr 0.15 3.75] x y
hwire metal2 $y 6.5 $x
stack metal2 6.5 $y metal4
vwire metal4 6.5 $y $track(on)
lappend reach(on) 6.5

lassign [at bmr 0.15 50.75] x y
hwire metal2 $y 7.5 $x
stack metal2 7.5 $y metal4
vwire metal4 7.5 $y $track(off)
lappend reach(off) 7.5

lassign [at bmr 0.15 44.25] x y
lassign [at bmr 1.48 53.2] x2 y2
hwire metal2 $y 8.8 $x
stack metal2 8.8 $y metal4
vwire metal4 8.8 $y $y2
cut via3 8.8 $y2
hwire metal3 $y2 8.8 $x2

lassign [at pdctl -0.36 6.54] x y
hwire metal3 $y 6.5 $x
cut via3 6.5 $y
lassign [at pdctl -0.36 5.50] x y
hwire metal3 $y 7.5 $x
cut via3 7.5 $y

# bmr's monitor cut comes down to pdctl's loff on that net's riser, drawn below
lassign [at bmr 0.15 51.5] x y
lassign [at pdctl -0.36 4.98] x2 y2
hwire metal2 $y 9.8 $x
stack metal2 9.8 $y metal4
vwire metal4 9.8 $y $y2

# The line enables come down on Metal4 beside them to their own tracks.
foreach {net lx ly} {lon 8.8 6.02 loff 9.8 4.98} {
    lassign [at pdctl -0.36 $ly] x y
    hwire metal3 $y $lx $x
    cut via3 $lx $y
    vwire metal4 $lx $y $track($net)
    lappend reach($net) $lx
}

# Pins at the left edge
lassign [at pdctl -0.36 3.42] x y
hwire metal2 $y 0.15 $x
set pin(en) [list metal2 0 [expr {$y - 0.1}] 0.5 [expr {$y + 0.1}]]
lassign [at pdctl -0.36 7.06] x y
hwire metal3 $y 0.15 $x
set pin(stby) [list metal3 0 [expr {$y - 0.1}] 0.5 [expr {$y + 0.1}]]
lassign [at bmr 0.15 50.0] x y
hwire metal3 $y 0.15 $x
set pin(iref) [list metal3 0 [expr {$y - 0.1}] 0.5 [expr {$y + 0.1}]]

# Tracks, and the six lines on to the right edge
foreach net [array names track] {
    set xs [lsort -real $reach($net)]
    set x1 [lindex $xs 0]
    set x2 [lindex $xs end]
    if {$net in {vbn vcn vbp vcp vabn vabp}} {
        set x2 [expr {$right - 0.15}]
        set pin($net) [list metal4 [expr {$right - 0.5}] [expr {$track($net) - 0.1}] $right [expr {$track($net) + 0.1}]]
    }
    hwire metal4 $track($net) $x1 $x2
}

# vdd strap on TopMetal1
# The foot lies along casgen's vdd line over its PMOS copies, the left leg takes pdctl, and the bar
# takes the reference's PMOS in bmr, startup and abgen's copies.
rect metal6 0 16 8 75.5
rect metal6 0 16 33 21
rect metal6 0 63.6 129.5 75.5
set pin(vdd) [list metal6 0 30 5 35]

foreach {a b} {2.75 6.95 9.8 16.45 17.55 20.3 21.4 22.45} {
    celltap casgen metal3 $a $b 23.42
}

# pdctl: its vdd ring reaches the cell's left edge. The tap stands above the ring's lead, clear of
# stby's Metal3 run to the edge.
lassign [at pdctl 0.05 7.76] x y
rect metal1 1.0 [expr {$y - 0.3}] $x [expr {$y + 0.3}]
padtap metal1 1.0 [expr {$y - 0.3}] 4.0 [expr {$y + 0.7}]

# bmr: the PMOS ring comes out into the empty strip on Metal1
lassign [at bmr 38.0 56.16] x1 y1
lassign [at bmr 45.0 61.34] x2 y2
rect metal1 $x1 $y1 $x2 $y2
padtap metal1 $x1 $y2 $x2 [expr {$y2 + 3.9}]

celltap startup metal1 2.11 3.51 8.78
celltap abgen metal3 1.63 11.45 15.2

# vss strap on TopMetal1: the top bar over bmr's NMOS, the middle and right legs, bar C over the
# lower edges of pdctl, startup and abgen, and bar A along casgen's vss line and over the channel.
# Bar A stays clear of the MIM capacitors below it.
rect metal6 10 122 $right $top
rect metal6 132 30.5 150 $top
rect metal6 197 30.5 $right $top
rect metal6 10 59.0 $right 61.9
rect metal6 60 30.5 $right 47
set pin(vss) [list metal6 160 [expr {$top - 1}] 170 $top]

# bmr: a row of cuts just outside its substrate ring along the NMOS array, joined to the ring
# by short bridges. A ring widened along its whole length would break the wide-line spacing
# to the gate pads inside it.
lassign [at bmr 3.0 -0.5] x1 y1
lassign [at bmr 94.0 -0.76] x2 y2
rowtap metal1 $x1 $x2 [expr {($y1 + $y2) / 2}]
for {set lx 3.0} {$lx <= 94.0} {set lx [expr {$lx + 4.6}]} {
    lassign [at bmr $lx -0.04] x y
    rect metal1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $y2
}

lassign [at casgen 0 2.0] x y
foreach {x1 x2} {62 72 100 112 115 125 145 160 165 180 183 194} {
    rowtap metal3 $x1 $x2 $y
}

edgetap 0.6 11.0 14.0
celltap startup metal1 3.92 5.32 1.46

lassign [at abgen 0 1.2] x y
foreach {x1 x2} {139 143.5 149 160 169 173} {
    rowtap metal3 $x1 $x2 $y
}

# Inner nets that the benches probe, named in the top cell as the flat extraction names them, so
# that a probe finds them even in a layout that does not match its schematic
foreach {name lx ly} {xcascode_vbp_assist 4.0 29.16 xcascode_vcp_assist 15.0 29.16} {
    lassign [at casgen $lx $ly] x y
    box [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    label $name center metal3
}

# Ports in the subcircuit's order
foreach name {vdd vss en vbn vcn vbp vcp vabn vabp iref stby} {
    lassign $pin($name) layer x1 y1 x2 y2
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name center $layer
    port make
}
port vdd use power
port vss use ground
port en class input
port stby class input
foreach name {vbn vcn vbp vcp vabn vabp iref} {
    port $name class output
}

select top cell
gds write biasgen
lef write biasgen -hide
quit -noprompt
