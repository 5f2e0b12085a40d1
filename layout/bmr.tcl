# bmr cell: kit devices from magic::gencell, wired by hand on Metal1 to Metal4

drc off
source [file join [file dirname [info script]] draw.tcl]

# This cell redefines hwire, vwire, place, stripe, gate and pin for its wider wires and
# its own device grid, so the shared procedures of those names are not used here.

# 0.3 um wires along x or y, centred on the given line
proc hwire {layer x1 x2 y} {
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
}

proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

proc place {name device x y args} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sg13g2::$device $name {*}$args
}

# Metal1 bars from one ring side to the other, across source, gate and drain
proc short {x y right heights} {
    foreach height $heights {
        rect metal1 [expr {$x - 0.08}] [expr {$y + $height}] [expr {$x + $right + 0.08}] [expr {$y + $height + 0.2}]
    }
}

load bmr_parts

# Floorplan
# Neighbouring guard rings overlap exactly, so the NMOS pitch is the device boundary,
# 1.02 + 4 (L + 0.38) um across and the 10 um finger plus 1.18 um up.
set x0 2.5
set nwidth 18.54
set nheight 11.18
set ppitch 2.4
set spitch 1.53
set ytop 45.0
set xswitch [expr {$x0 + 16.35}]
set xmirror [expr {$xswitch + 5 * $spitch}]
set xres [expr {$x0 + 5 * $nwidth}]

# NMOS array, M1 at the centre of the M2 units and a dummy at each corner
# Every unit is four 10 um fingers, as simulated (ng=4), because the kit's model covers
# at most 10 um per finger. Stripes 0, 2 and 4 are sources, 1 and 3 drains.
set narray {
    {DN0 M2A M2B M2C DN1}
    {M2D M2E M1 M2F M2G}
    {DN2 M2H M2I M2J DN3}
}
set row 0
foreach names $narray {
    set column 0
    foreach name $names {
        set nx($name) [expr {$x0 + $column * $nwidth}]
        set ny($name) [expr {$row * $nheight}]
        set nrow($name) $row
        place $name sg13_lv_nmos $nx($name) $ny($name) w 10 l 4 nf 4 guard 1
        incr column
    }
    incr row
}
set units [lsort [array names nx M2?]]

proc stripe {name k} {
    expr {$::nx($name) + 0.51 + 4.38 * $k}
}

proc gate {name k} {
    expr {$::nx($name) + 2.7 + 4.38 * $k}
}
set xms2 [expr {$x0 - $spitch}]
place MS2 sg13_lv_nmos $xms2 0 w 2 l 0.13 nf 1 guard 1

# PMOS mirror, interdigitated finger by finger
set prow {DP0 M3A M4A M5A M5B M4B M3B DP1}
foreach name $prow {
    set index [lsearch $prow $name]
    set px($name) [expr {$xmirror + $index * $ppitch}]
    place $name sg13_lv_pmos $px($name) $ytop w 10 l 1 nf 1 guard 1
}

# Cut switches
set srow {DS0 MS3 MS4 MS5 DS1}
foreach name $srow {
    set index [lsearch $srow $name]
    set sx($name) [expr {$xswitch + $index * $spitch}]
    place $name sg13_lv_pmos $sx($name) $ytop w 4 l 0.13 nf 1 guard 1
}

# Resistor, ten 68.6 um segments in series
set segments 10
set seglength 68.6
# The guard ring is moved out by 0.12 um, because the generator's default leaves EXTBlock
# 0.23 um from pSD where EXTB.c asks for 0.31 um.
place R1 rsil $xres 0 w 0.5 l $seglength nx $segments bar 0 vias 0 res_diff_spacing 0.6 end_spacing 0.6

# Dummies and tied sources
# The dummy gates go to the outer ring, on the pads that no gate line covers.
foreach name {DN0 DN1 DN2 DN3} {
    short $nx($name) $ny($name) $nwidth {3 5.5 8}
    set y [expr {$nrow($name) == 0 ? $ny($name) : $ny($name) + $nheight - 0.4}]
    for {set k 0} {$k < 4} {incr k} {
        rect metal1 [expr {[gate $name $k] - 0.14}] $y [expr {[gate $name $k] + 0.14}] [expr {$y + 0.4}]
    }
}
foreach height {3 5.5 8} {
    set y [expr {$ny(M1) + $height}]
    rect metal1 [expr {$nx(M1) - 0.08}] $y [expr {[stripe M1 0] + 0.15}] [expr {$y + 0.2}]
    rect metal1 [expr {[stripe M1 4] - 0.15}] $y [expr {$nx(M1) + $nwidth + 0.08}] [expr {$y + 0.2}]
}
foreach name {DP0 DP1} {
    short $px($name) $ytop $ppitch {3 7}
    vwire metal1 [expr {$px($name) + 1.2}] [expr {$ytop + 10.95}] [expr {$ytop + 11.05}]
}
foreach name {DS0 DS1} {
    short $sx($name) $ytop $spitch {2.5}
    vwire metal1 [expr {$sx($name) + 0.765}] [expr {$ytop + 4.95}] [expr {$ytop + 5.05}]
    rect metal2 [expr {$sx($name) + 0.665}] [expr {$ytop + 4.665}] [expr {$sx($name) + 0.965}] [expr {$ytop + 5.2}]
}
foreach name {MS3 MS4 MS5} {
    rect metal1 [expr {$sx($name) + 0.89}] [expr {$ytop + 2.5}] [expr {$sx($name) + 1.61}] [expr {$ytop + 2.7}]
}

# The unused lower gate pads of the short devices are below the Metal2 minimum area
foreach x [list $xms2 $sx(DS0) $sx(MS3) $sx(MS4) $sx(MS5) $sx(DS1)] y [list 0 $ytop $ytop $ytop $ytop $ytop] {
    rect metal2 [expr {$x + 0.665}] [expr {$y - 0.3}] [expr {$x + 0.865}] [expr {$y + 0.515}]
}

# NMOS gates on vng, one Metal3 strip over each ring shared by two rows
set xstrip [expr {$x0 + 5 * $nwidth - 0.5}]
set ystrips [list $nheight [expr {2 * $nheight}]]
foreach y $ystrips {
    rect metal3 [expr {$x0 + 0.5}] [expr {$y - 0.57}] $xstrip [expr {$y + 0.57}]
}
foreach name [concat $units M1] {
    set y [expr {$ny($name) + 0.37}]
    if {$nrow($name) == 0} {
        set y [expr {$ny($name) + $nheight - 0.37}]
    }
    for {set k 0} {$k < 4} {incr k} {
        cut via2 [gate $name $k] $y
    }
}
foreach name [lindex $narray 1] {
    for {set k 0} {$k < 4} {incr k} {
        cut via2 [gate $name $k] [expr {$ny($name) + $nheight - 0.37}]
    }
}

# M1 diode, sources to vss and drains up to the gate strip
set y [expr {$ny(M1) + 7.0}]
hwire metal3 [stripe M1 0] [stripe M1 4] $y
foreach k {0 2 4} {
    cut via2 [stripe M1 $k] $y
}
set y [expr {$ny(M1) + 9.0}]
hwire metal3 [stripe M1 1] [stripe M1 3] $y
foreach k {1 3} {
    cut via2 [stripe M1 $k] $y
}
vwire metal3 [stripe M1 1] $y [lindex $ystrips 1]

# d2 and sr along each row, joined on Metal4 over the left column
set xd2 [expr {$x0 + 1.6}]
set xsr [expr {$x0 + 3.4}]
set yd2 1.15
set ysr 2.15
set xend [stripe DN1 4]
hwire metal3 [expr {$xms2 + 1.02}] $xend $yd2
hwire metal3 [stripe DN0 0] [expr {$xres + 0.93}] $ysr
cut via2 [expr {$xms2 + 1.02}] $yd2
vwire metal4 $xd2 $yd2 [expr {2 * $nheight + $yd2}]
vwire metal4 $xsr $ysr [expr {2 * $nheight + $ysr}]
for {set row 0} {$row < 3} {incr row} {
    set y [expr {$row * $nheight}]
    if {$row > 0} {
        hwire metal3 [stripe DN0 0] $xend [expr {$y + $yd2}]
        hwire metal3 [stripe DN0 0] $xend [expr {$y + $ysr}]
    }
    cut via3 $xd2 [expr {$y + $yd2}]
    cut via3 $xsr [expr {$y + $ysr}]
}
foreach name $units {
    set y [expr {$ny($name) + $yd2}]
    foreach k {1 3} {
        cut via2 [stripe $name $k] $y
    }
    set y [expr {$ny($name) + $ysr}]
    foreach k {0 2 4} {
        cut via2 [stripe $name $k] $y
    }
}

# Resistor chain, sr at the first segment and vss at the last
for {set index 0} {$index < $segments - 1} {incr index} {
    set left [expr {$xres + 0.7 + 0.68 * $index}]
    set y [expr {$index % 2 == 0 ? $seglength + 1.23 : 0.83}]
    rect metal1 $left [expr {$y - 0.105}] [expr {$left + 1.14}] [expr {$y + 0.105}]
}
set xfirst [expr {$xres + 0.93}]
set xlast [expr {$xfirst + 0.68 * ($segments - 1)}]
rect metal1 [expr {$xfirst - 0.15}] 0.68 [expr {$xfirst + 0.15}] 0.98
cut via1 $xfirst 0.83
vwire metal2 $xfirst 0.83 $ysr
cut via2 $xfirst $ysr
vwire metal1 $xlast 0 0.83

# MS2 between vpg and d2, gate on
set xon [expr {$xms2 + 0.765}]
set yon 3.75
vwire metal2 $xon 2.9 $yon
hwire metal2 0 $xon $yon
set xvpg [expr {$xms2 + 0.51}]
cut via2 $xvpg 2.1
vwire metal3 $xvpg 2.05 2.6
cut via3 $xvpg 2.6

# PMOS source and drain lines
foreach {net y} {s3 1.2 s4 2.2 s5 3.2 iref 5.0 vng 6.6 vpg 8.2} {
    set yp($net) [expr {$ytop + $y}]
}
foreach {name drain source} {M3A vpg s3 M3B vpg s3 M4A vng s4 M4B vng s4 M5A iref s5 M5B iref s5} {
    cut via2 [expr {$px($name) + 0.51}] $yp($drain)
    cut via2 [expr {$px($name) + 1.89}] $yp($source)
}
foreach {name net} {MS3 s3 MS4 s4 MS5 s5} {
    cut via2 [expr {$sx($name) + 0.51}] $yp($net)
}
set xright [expr {$px(DP1) + $ppitch + 1.0}]
hwire metal3 [expr {$sx(MS3) + 0.51}] [expr {$px(M3B) + 1.89}] $yp(s3)
hwire metal3 [expr {$sx(MS4) + 0.51}] [expr {$px(M4B) + 1.89}] $yp(s4)
hwire metal3 [expr {$sx(MS5) + 0.51}] [expr {$px(M5B) + 1.89}] $yp(s5)
hwire metal3 0 [expr {$px(M5B) + 0.51}] $yp(iref)
hwire metal3 [expr {$px(M4A) + 0.51}] [expr {$px(M4B) + 0.51}] $yp(vng)
hwire metal3 $xvpg $xright $yp(vpg)

# PMOS gates, vpg on top and vpm below
set yvpg [expr {$ytop + 11.75}]
set yvpm [expr {$ytop - 0.75}]
foreach name {M3A M5A M5B M3B} {
    vwire metal2 [expr {$px($name) + 1.2}] [expr {$ytop + 10.95}] $yvpg
}
foreach name {M4A M4B} {
    vwire metal2 [expr {$px($name) + 1.2}] [expr {$ytop + 0.3}] $yvpm
}
hwire metal2 [expr {$px(M3A) + 1.2}] $xright $yvpg
hwire metal2 0 [expr {$px(M4B) + 1.2}] $yvpm
vwire metal3 $xright $yp(vpg) $yvpg
cut via2 $xright $yvpg

# Cut switch gates, MS3 and MS4 on off, MS5 on loff
# MS5's stub rises past the off wire to its own line 0.75 um higher, because the switches' Metal2
# stripes leave no way out below the gate pads.
set yoff [expr {$ytop + 5.75}]
set yloff [expr {$yoff + 0.75}]
foreach name {MS3 MS4} {
    rect metal2 [expr {$sx($name) + 0.665}] [expr {$ytop + 4.9}] [expr {$sx($name) + 0.865}] [expr {$yoff + 0.15}]
}
rect metal2 [expr {$sx(MS5) + 0.665}] [expr {$ytop + 4.9}] [expr {$sx(MS5) + 0.865}] [expr {$yloff + 0.15}]
hwire metal2 0 [expr {$sx(MS4) + 0.765}] $yoff
hwire metal2 0 [expr {$sx(MS5) + 0.765}] $yloff

# Metal4 risers for vpg and vng, vng within the drain line of M4A and M4B
set xvng 35.0
vwire metal4 $xvpg 2.6 $yp(vpg)
cut via3 $xvpg $yp(vpg)
vwire metal4 $xvng [lindex $ystrips 0] $yp(vng)
foreach y [concat $ystrips $yp(vng)] {
    cut via3 $xvng $y
}

# Flat copy with the ports
# The top cell reaches every pin at these local coordinates, so moving one means changing
# layout/biasgen.tcl as well.
flatten -nolabels bmr
load bmr
proc pin {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name center $layer
    port make
}
pin vdd metal1 [expr {$px(DP1) + 1.05}] [expr {$ytop + 10.95}] [expr {$px(DP1) + 1.35}] [expr {$ytop + 11.05}]
pin vss metal1 [expr {[gate DN0 0] - 0.14}] 0 [expr {[gate DN0 0] + 0.14}] 0.4
pin on metal2 0 [expr {$yon - 0.15}] 0.3 [expr {$yon + 0.15}]
pin off metal2 0 [expr {$yoff - 0.15}] 0.3 [expr {$yoff + 0.15}]
pin loff metal2 0 [expr {$yloff - 0.15}] 0.3 [expr {$yloff + 0.15}]
pin vpg metal3 [expr {$xvpg - 0.15}] [expr {$yp(vpg) - 0.15}] [expr {$xvpg + 0.15}] [expr {$yp(vpg) + 0.15}]
pin vpm metal2 0 [expr {$yvpm - 0.15}] 0.3 [expr {$yvpm + 0.15}]
pin vng metal3 [expr {$xvng + 1.0}] [expr {$nheight - 0.15}] [expr {$xvng + 1.3}] [expr {$nheight + 0.15}]
pin iref metal3 0 [expr {$yp(iref) - 0.15}] 0.3 [expr {$yp(iref) + 0.15}]

gds write bmr
quit -noprompt
