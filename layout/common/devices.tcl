# DEVICES
# Each device is drawn by the kit's generator and placed by the diffusion
# edge on its rail side (base). Orientation down has the rail above and the
# gate contact and channel below, up the reverse, and none draws no gate
# contact for a gate joined by poly. The gate contacts carry no metal1, since
# every gate is reached on local interconnect. Every device has the same
# outline about its own centre, so devices at x and -x are mirror images.
proc mos {type name w l x base orient {nf 1}} {
    global dev
    set pmos [string match pfet* $type]
    if {$nf > 1} {
        set contacts {}
        set offset 0.44
    } elseif {$orient eq "down"} {
        set contacts {topc 0}
        set offset [expr {$pmos ? 0.5 : 0.44}]
    } elseif {$orient eq "up"} {
        set contacts {botc 0}
        set offset [expr {$pmos ? 0.31 : 0.13}]
    } else {
        set contacts {topc 0 botc 0}
        set offset [expr {$pmos ? 0.31 : 0.13}]
    }
    set bottom [expr {$orient eq "down" ? $base - $w : $base}]

    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf guard 0 viagate 0 {*}$contacts
    select cell $name
    lassign [box values] llx lly urx ury
    move to [expr {[units $x] - ($urx - $llx) / 2}] [units [expr {$bottom - $offset}]]
    select clear

    set dev($name,x) $x
    set dev($name,l) $l
    set dev($name,nf) $nf
    set dev($name,pmos) $pmos
    set dev($name,orient) $orient
    set dev($name,bottom) $bottom
    set dev($name,top) [expr {$bottom + $w}]
    set dev($name,rail) [expr {$orient eq "down" ? $base + 0.5 : $base - 0.5}]

    # Two fingers: the upper gate contact is on the right finger, and a poly
    # bar over the diffusion joins the left finger to it
    set dev($name,gate) $x
    if {$nf == 2} {
        set dev($name,gate) [expr {$x + 0.24}]
        rect poly [expr {$x - 0.315}] [expr {$dev($name,top) + 0.13}] \
            [expr {$x + 0.405}] [expr {$dev($name,top) + 0.33}]
    }
}

# The generator's local-interconnect gate pad, as {low high}
proc gate_li {name} {
    global dev
    set margin [expr {$dev($name,pmos) ? 0.235 : 0.19}]
    if {$dev($name,orient) eq "down"} {
        set edge [expr {$dev($name,bottom) - $margin}]
        return [list [expr {$edge - 0.17}] $edge]
    }
    set edge [expr {$dev($name,top) + $margin}]
    return [list $edge [expr {$edge + 0.17}]]
}

# Source and drain stripes L and R, and M between two fingers
proc stripe {name side} {
    global dev
    if {$side eq "M"} {
        return $dev($name,x)
    }
    if {$dev($name,nf) == 2} {
        set offset 0.48
    } else {
        set offset [expr {$dev($name,l) / 2.0 + 0.145}]
    }
    return [expr {$side eq "L" ? $dev($name,x) - $offset : $dev($name,x) + $offset}]
}

# A via on a source or drain stripe, 0.2 um in from the given edge, by
# default its channel side
proc stripe_via {name side {edge {}}} {
    global dev
    if {$edge eq {}} {
        set edge [expr {$dev($name,orient) eq "down" ? "bottom" : "top"}]
    }
    set x [stripe $name $side]
    if {$edge eq "bottom"} {
        set y [expr {$dev($name,bottom) + 0.2}]
    } else {
        set y [expr {$dev($name,top) - 0.2}]
    }
    via1 $x $y
    return [list $x $y]
}

# PINS
# A gate reaches its track on local interconnect, a source or drain on
# metal2 from a via on its stripe, and a track is metal1.
proc pin {name term y} {
    global dev
    if {$term eq "g"} {
        set x $dev($name,gate)
        lassign [gate_li $name] low high
        rect li [expr {$x - 0.085}] [expr {($low + $high) / 2.0}] [expr {$x + 0.085}] $y
        mcon $x $y
        return $x
    }
    lassign [stripe_via $name $term] x from
    rect metal2 [expr {$x - 0.1}] $from [expr {$x + 0.1}] $y
    via1 $x $y
    return $x
}

# A source or drain tied to the rail of its row, on its own stripe
proc tie {name term} {
    global dev
    set x [stripe $name $term]
    if {$dev($name,orient) eq "down"} {
        set from $dev($name,top)
    } else {
        set from $dev($name,bottom)
    }
    rect metal1 [expr {$x - 0.115}] $from [expr {$x + 0.115}] $dev($name,rail)
}

# One track with its pins: dev.g, dev.L, dev.R, dev.M, a bare x for a via
# to metal2, or ~x for an end on metal1 alone
proc net {y pins} {
    set xs {}
    foreach item $pins {
        if {[string index $item 0] eq "~"} {
            set x [string range $item 1 end]
            lappend xs [expr {$x > 0 ? $x + 0.06 : $x - 0.06}]
        } elseif {[string is double -strict $item]} {
            via1 $item $y
            lappend xs $item
        } else {
            lassign [split $item .] name term
            lappend xs [pin $name $term $y]
        }
    }
    rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$y - 0.1}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$y + 0.1}]
}

proc vertical {x y1 y2} {
    rect metal2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}
