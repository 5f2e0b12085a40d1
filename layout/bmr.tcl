# bmr cell: kit devices from magic::gencell, wired by hand on Metal1 to Metal4

drc off

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# 0.3 um wires along x or y, centred on the given line
proc hwire {layer x1 x2 y} {
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
}

proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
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
# Neighbouring guard rings overlap exactly, which sets the device pitch to L + 1.4 um.
set x0 2.5
set npitch 5.4
set ppitch 2.4
set spitch 1.53
set ytop 45.0
set xswitch [expr {$x0 + 16.35}]
set xmirror [expr {$xswitch + 5 * $spitch}]
set xres [expr {$x0 + 13 * $npitch}]

# NMOS row, M1 in the middle of the M2 units
set nrow {DN0 M2A M2B M2C M2D M2E M1 M2F M2G M2H M2I M2J DN1}
foreach name $nrow {
    set index [lsearch $nrow $name]
    set nx($name) [expr {$x0 + $index * $npitch}]
    place $name sg13_lv_nmos $nx($name) 0 w 40 l 4 nf 1 guard 1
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

# Resistor, ten 68 um segments in series
set segments 10
set seglength 68
# The guard ring is moved out by 0.12 um, because the generator's default leaves EXTBlock
# 0.23 um from pSD where EXTB.c asks for 0.31 um.
place R1 rsil $xres 0 w 0.5 l $seglength nx $segments bar 0 vias 0 res_diff_spacing 0.6 end_spacing 0.6

# Dummies and tied sources
foreach name {DN0 DN1} {
    short $nx($name) 0 $npitch {10 20 30}
    vwire metal1 [expr {$nx($name) + 2.7}] 40.95 41.05
}
foreach height {10 20 30} {
    rect metal1 [expr {$nx(M1) + 4.74}] $height [expr {$nx(M1) + 5.48}] [expr {$height + 0.2}]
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

# NMOS gates on vng
set ygate 41.75
foreach name [lrange $nrow 1 end-1] {
    vwire metal2 [expr {$nx($name) + 2.7}] 40.95 $ygate
}
hwire metal2 [expr {$nx(M2A) + 2.7}] [expr {$nx(M2J) + 2.7}] $ygate

# M1 diode, drain up to the gate line on Metal3
set xdrain [expr {$nx(M1) + 0.51}]
set xgate [expr {$nx(M1) + 2.7}]
set xvng [expr {$nx(M1) + 1.5}]
cut via2 $xdrain 40.3
vwire metal3 $xdrain 40.3 $ygate
hwire metal3 $xdrain $xgate $ygate
cut via2 $xgate $ygate

# d2 and sr across the row
set yd2 1.15
set ysr 2.15
hwire metal3 [expr {$xms2 + 1.02}] [expr {$nx(M2J) + 0.51}] $yd2
hwire metal3 [expr {$nx(M2A) + 4.89}] [expr {$xres + 0.93}] $ysr
cut via2 [expr {$xms2 + 1.02}] $yd2
foreach name [lsearch -all -inline $nrow M2?] {
    cut via2 [expr {$nx($name) + 0.51}] $yd2
    cut via2 [expr {$nx($name) + 4.89}] $ysr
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

# Cut switch gates on off
set yoff [expr {$ytop + 5.75}]
foreach name {MS3 MS4 MS5} {
    rect metal2 [expr {$sx($name) + 0.665}] [expr {$ytop + 4.9}] [expr {$sx($name) + 0.865}] [expr {$yoff + 0.15}]
}
hwire metal2 0 [expr {$sx(MS5) + 0.765}] $yoff

# Metal4 risers for vpg and vng
vwire metal4 $xvpg 2.6 $yp(vpg)
cut via3 $xvpg $yp(vpg)
vwire metal4 $xvng $ygate $yp(vng)
cut via3 $xvng $ygate
cut via3 $xvng $yp(vng)

# Flat copy with the ports
flatten -nolabels bmr
load bmr
proc pin {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name center $layer
    port make
}
pin vdd metal1 [expr {$px(DP1) + 1.05}] [expr {$ytop + 10.95}] [expr {$px(DP1) + 1.35}] [expr {$ytop + 11.05}]
pin vss metal1 [expr {$nx(DN0) + 2.55}] 40.95 [expr {$nx(DN0) + 2.85}] 41.05
pin on metal2 0 [expr {$yon - 0.15}] 0.3 [expr {$yon + 0.15}]
pin off metal2 0 [expr {$yoff - 0.15}] 0.3 [expr {$yoff + 0.15}]
pin vpg metal3 [expr {$xvpg - 0.15}] [expr {$yp(vpg) - 0.15}] [expr {$xvpg + 0.15}] [expr {$yp(vpg) + 0.15}]
pin vpm metal2 0 [expr {$yvpm - 0.15}] 0.3 [expr {$yvpm + 0.15}]
pin vng metal3 [expr {$xvng - 0.15}] [expr {$ygate - 0.15}] [expr {$xvng + 0.15}] [expr {$ygate + 0.15}]
pin iref metal3 0 [expr {$yp(iref) - 0.15}] 0.3 [expr {$yp(iref) + 0.15}]

gds write bmr
quit -noprompt
