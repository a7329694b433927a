# Coordinates in um, 200 internal units to the um
proc units {um} {
    return [expr {round($um * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [units [expr {min($x1, $x2)}]] [units [expr {min($y1, $y2)}]] \
        [units [expr {max($x1, $x2)}]] [units [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# VIAS
# A via1 on a source or drain stripe sits on 0.26 x 0.32 um of both metals,
# long side vertical, which keeps the pads of neighbouring stripes 0.18 um
# apart. Elsewhere a via1 gets 0.32 um square pads. A bare via1 box on a
# 0.23 um stripe fails via.5a and m2.5.
proc via1 {x y} {
    foreach layer {metal1 metal2} {
        rect $layer [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    square via1 $x $y 0.13
}

proc via1_square {x y} {
    foreach layer {metal1 metal2} {
        square $layer $x $y 0.16
    }
    square via1 $x $y 0.13
}

proc mcon {x y} {
    square li $x $y 0.085
    square mcon $x $y 0.085
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    square via2 $x $y 0.14
    square metal3 $x $y 0.2
}

proc via3 {x y} {
    square metal3 $x $y 0.25
    square via3 $x $y 0.16
    square metal4 $x $y 0.25
}
