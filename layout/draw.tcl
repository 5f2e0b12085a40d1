# Drawing procedures shared by the layout scripts

# Shapes and wires
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2} {
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.1}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.1}]
}

proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.15}]
}

proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Tracks and risers
proc track {y x1 x2 args} {
    hwire metal3 $y $x1 $x2
    foreach x $args {
        cut via2 $x $y
    }
}

proc riser {x y1 y2} {
    vwire metal4 $x $y1 $y2
    cut via3 $x $y1
    cut via3 $x $y2
}

proc ringtie {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
    cut via1 $x $y
    cut via2 $x $y
}

# Devices in their own guard rings
proc place {name device x y l w nf args} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sg13g2::$device $name w [expr {double($w) / $nf}] l $l nf $nf guard 1 {*}$args
    set height [expr {double($w) / $nf + 1.18}]
    if {$l < 0.2} {
        set height [expr {$height + 0.4}]
    }
    set ::device($name) [list $x $y $l $height [expr {1.02 + $nf * ($l + 0.38)}] $nf]
}

proc right {name} {
    lassign $::device($name) x y l height width
    expr {$x + $width}
}

# Stripes and gates
proc sd {name k} {
    lassign $::device($name) x y l
    expr {$x + 0.51 + $k * ($l + 0.38)}
}

proc gate {name k} {
    lassign $::device($name) x y l
    expr {$x + 0.51 + ($k + 0.5) * ($l + 0.38)}
}

proc stripes {name ks} {
    lmap k $ks {sd $name $k}
}

proc gates {name} {
    set nf [lindex $::device($name) 5]
    set result {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend result [gate $name $k]
    }
    return $result
}

# Gate pad rows and stripe extent
proc bottom {name} {
    expr {[lindex $::device($name) 1] + 0.37}
}

proc top {name} {
    lassign $::device($name) x y l height
    expr {$y + $height - 0.37}
}

proc middle {name} {
    lassign $::device($name) x y l height
    expr {$y + $height / 2}
}

proc stripe {name} {
    lassign $::device($name) x y l height
    set inset [expr {$l < 0.2 ? 0.925 : 0.62}]
    list [expr {$y + $inset}] [expr {$y + $height - $inset}]
}

# Dummies, ties and stubs
proc dummy {name} {
    lassign $::device($name) x y l height width nf
    for {set k 0} {$k < $nf} {incr k} {
        set center [gate $name $k]
        rect metal1 [expr {$center - 0.14}] $y [expr {$center + 0.14}] [expr {$y + 0.4}]
    }
}

proc sourcetie {name y} {
    set x [sd $name 1]
    rect metal1 [expr {$x - 0.1}] [expr {$y - 0.15}] [right $name] [expr {$y + 0.15}]
}

proc stub {name} {
    set x [gate $name 0]
    foreach y [list [bottom $name] [top $name]] {
        rect metal2 [expr {$x - 0.4}] [expr {$y - 0.1}] [expr {$x + 0.4}] [expr {$y + 0.1}]
    }
}

# Channel tracks
proc tap {net via x} {
    cut $via $x $::channel($net)
    lappend ::reach($net) $x
}

proc gateto {name net} {
    set side [expr {[lindex $::device($name) 1] < $::channel($net) ? "top" : "bottom"}]
    set x [gate $name 0]
    vwire metal2 $x [$side $name] $::channel($net)
    tap $net via2 $x
}

proc riseto {name k y} {
    set x [sd $name $k]
    lassign [stripe $name] y1 y2
    rect metal3 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    cut via2 $x [middle $name]
    riser $x [middle $name] $y
}

proc stripeto {name k net} {
    riseto $name $k $::channel($net)
    tap $net via3 [sd $name $k]
}

# Ports
proc pin {name x y} {
    box [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] \
        [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    label $name center metal3
    port make
}
