load rhosa_comparator -silent
units internal
snap internal

source [file join [file dirname [info script]] common geometry.tcl]

source [file join [file dirname [info script]] common devices.tcl]

# CROSSINGS
# A net pair that needs both halves of the cell changes sides on the axis,
# between the track at a and the track b two pitches above it. The net on
# the left of a climbs on metal2 to the right of b, and its mirror net
# passes under it on metal1 from the right of a to the left of b. The same
# shapes are drawn again from b to c, two pitches higher, with the roles
# exchanged and ending there, so both nets carry the same metal and vias.
# The tracks end at -0.25 (via) and ~0.19 on a, and at -0.25 (via) and 0.25
# (via) on b.
proc cross {a} {
    global pitch
    set b [expr {$a + 2 * $pitch}]
    set c [expr {$a + 4 * $pitch}]
    foreach low [list $a $b] high [list $b $c] {
        set middle [expr {($low + $high) / 2.0}]
        rect metal1 0.27 [expr {$low - 0.1}] 0.47 [expr {$middle + 0.1}]
        rect metal1 -0.47 [expr {$middle - 0.1}] 0.47 [expr {$middle + 0.1}]
        rect metal1 -0.47 [expr {$middle - 0.1}] -0.27 [expr {$high + 0.1}]
    }
    rect metal2 -0.35 [expr {$a - 0.1}] 0.35 [expr {$a + 0.1}]
    rect metal2 0.15 [expr {$a - 0.1}] 0.35 $b
    rect metal2 -0.35 $b -0.15 [expr {$c + 0.1}]
    rect metal2 -0.35 [expr {$c - 0.1}] 0.35 [expr {$c + 0.1}]
    via1 0.25 $c
}

# Metal1 rail from x1 to x2, over a tap strip of kind n (well) or p
# (substrate)
proc rail {kind y x1 x2} {
    rect metal1 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    set t1 [expr {$x1 + 0.2}]
    set t2 [expr {$x2 - 0.2}]
    rect ${kind}sd $t1 [expr {$y - 0.085}] $t2 [expr {$y + 0.085}]
    rect ${kind}sc [expr {$t1 + 0.1}] [expr {$y - 0.085}] [expr {$t2 - 0.1}] [expr {$y + 0.085}]
    rect li $t1 [expr {$y - 0.085}] $t2 [expr {$y + 0.085}]
    rect mcon [expr {$t1 + 0.1}] [expr {$y - 0.085}] [expr {$t2 - 0.1}] [expr {$y + 0.085}]
}

# FLOOR PLAN
# From the bottom: the two integration capacitors, the tail, the input pair
# as a quad of two rows about its tail strip, the regeneration pair as a quad
# about a substrate tap rail, the PMOS loads and resets, then the buffers and
# the SR latch in a PMOS row and an NMOS row facing one channel. Each quad
# puts the halves of one device on a diagonal. Every track holds a net on
# the left half and its mirror net on the right half, and each vertical has
# its mirror, so the p side is the mirror image of the n side about x = 0
# except where a pair crosses the axis.
set rail_vss 0.0                ;# substrate taps
set tail_strip 8.6
set rail_mid 25.5               ;# substrate taps
set rail_vdd 31.4               ;# well taps
set rail_top 37.1               ;# substrate taps
set ch1 2.4                     ;# lowest track of each channel
set ch2 13.8
set ch3 27.2
set ch4 33.5
set pitch 0.5

set x_quad 1.2                  ;# columns of both quads
set x_in 2.2                    ;# inp on the left, inn on the right
set x_dint 3.4                  ;# dinp on the left, dinn on the right
set x_dint_other 3.9            ;# dinn on the left, dinp on the right
set x_clk 4.4
set x_reg_other 4.9             ;# rstn on the left, setn on the right
set x_reg 5.4                   ;# setn on the left, rstn on the right
set x_strap 5.9                 ;# vss

proc track {channel k} {
    global pitch
    return [expr {$channel + $k * $pitch}]
}

# TAIL
# Two fingers with the drain in the middle, so the tail sits on the axis
mos nfet_01v8 xtail 1 0.15 0 [expr {$rail_vss + 0.7}] up 2
set dev(xtail,rail) $rail_vss
tie xtail L
tie xtail R
lassign [stripe_via xtail M] x y
vertical 0 $y $tail_strip
via1 0 $tail_strip

# INPUT QUAD
# Lower row xinp_a and xinn_a, upper row xinn_b and xinp_b. Sources are on
# the outer stripes, tied to the tail strip between the rows.
set base [expr {$tail_strip - 0.5}]
mos nfet_01v8 xinp_a 4 0.5 -$x_quad $base down
mos nfet_01v8 xinn_a 4 0.5 $x_quad $base down
set base [expr {$tail_strip + 0.5}]
mos nfet_01v8 xinn_b 4 0.5 -$x_quad $base up
mos nfet_01v8 xinp_b 4 0.5 $x_quad $base up
foreach {name term} {xinp_a L xinn_a R xinn_b L xinp_b R} {
    tie $name $term
}
rect metal1 [expr {-$x_quad - 0.6}] [expr {$tail_strip - 0.17}] \
    [expr {$x_quad + 0.6}] [expr {$tail_strip + 0.17}]

# REGENERATION QUAD
# Lower row xregp_a and xregn_a, upper row xregn_b and xregp_b. The halves of
# each device have their sources on the same side.
mos nfet_01v8 xregp_a 0.5 0.15 -$x_quad [expr {$rail_mid - 0.5}] down
mos nfet_01v8 xregn_a 0.5 0.15 $x_quad [expr {$rail_mid - 0.5}] down
mos nfet_01v8 xregn_b 0.5 0.15 -$x_quad [expr {$rail_mid + 0.5}] up
mos nfet_01v8 xregp_b 0.5 0.15 $x_quad [expr {$rail_mid + 0.5}] up

# LOADS AND RESETS
set base [expr {$rail_vdd - 0.5}]
mos pfet_01v8 xloadp 1 0.15 -0.54 $base down
mos pfet_01v8 xloadn 1 0.15 0.54 $base down
mos pfet_01v8 xresets 0.42 0.15 -1.62 $base down
mos pfet_01v8 xresetr 0.42 0.15 1.62 $base down
mos pfet_01v8 xresetp 1 0.15 -2.70 $base down
mos pfet_01v8 xresetn 1 0.15 2.70 $base down
foreach {name term} {xloadp L xloadn R xresets R xresetr L xresetp L xresetn R} {
    tie $name $term
}

# BUFFERS AND SR LATCH
# Columns from the axis outwards: hold pair, set or reset pair, buffer,
# inverter. The PMOS row stands on the vdd rail, the NMOS row hangs from
# the top vss rail.
set pbase [expr {$rail_vdd + 0.5}]
set nbase [expr {$rail_top - 0.5}]
foreach side {-1 1} p {outp outn} {
    set x [expr {$side * 0.54}]
    mos pfet_01v8 x${p}holdp 0.42 0.15 $x $pbase up
    mos nfet_01v8 x${p}holdn 0.84 0.15 $x $nbase down
}
mos pfet_01v8 xoutpsetp 0.42 0.15 -1.62 $pbase up
mos nfet_01v8 xoutpsetn 0.84 0.15 -1.62 $nbase down
mos pfet_01v8 xoutnrstp 0.42 0.15 1.62 $pbase up
mos nfet_01v8 xoutnrstn 0.84 0.15 1.62 $nbase down
mos pfet_01v8 xsetbufp 0.84 0.15 -2.70 $pbase up
mos nfet_01v8 xsetbufn 0.42 0.15 -2.70 $nbase down
mos pfet_01v8 xrstbufp 0.84 0.15 2.70 $pbase up
mos nfet_01v8 xrstbufn 0.42 0.15 2.70 $nbase down
mos pfet_01v8 xsetinvp 0.42 0.15 -3.78 $pbase up
mos nfet_01v8 xsetinvn 0.42 0.15 -3.78 $nbase down
mos pfet_01v8 xrstinvp 0.42 0.15 3.78 $pbase up
mos nfet_01v8 xrstinvn 0.42 0.15 3.78 $nbase down
foreach {name term} {xoutpholdp R xoutnholdp L xoutpsetp L xoutpsetn R
        xoutnrstp R xoutnrstn L xsetbufp L xsetbufn L xrstbufp R xrstbufn R
        xsetinvp L xsetinvn L xrstinvp R xrstinvn R} {
    tie $name $term
}

# CHANNEL 1
net [track $ch1 0] "-$x_clk xtail.g $x_clk"
net [track $ch1 1] "-$x_dint xinp_a.R"
net [track $ch1 1] "xinn_a.L $x_dint"
net [track $ch1 2] "-$x_in xinp_a.g"
net [track $ch1 2] "xinn_a.g $x_in"

# CHANNEL 2
# Three crossings, three free tracks apart: inp and inn, dinn and dinp, setn
# and rstn
net [track $ch2 0] "-$x_in -0.25"
net [track $ch2 0] "~0.19 $x_in"
net [track $ch2 2] "xinn_b.g -0.25"
net [track $ch2 2] "0.25 xinp_b.g"
cross [track $ch2 0]

net [track $ch2 8] "-$x_dint_other xinn_b.R -0.25"
net [track $ch2 8] "~0.19 xinp_b.L $x_dint_other"
net [track $ch2 10] "-$x_dint xregp_a.L -0.25"
net [track $ch2 10] "0.25 xregn_a.R $x_dint"
cross [track $ch2 8]

net [track $ch2 16] "-$x_reg xregp_a.R -0.25"
net [track $ch2 16] "~0.19 xregn_a.L $x_reg"
net [track $ch2 18] "-$x_reg_other xregp_a.g -0.25"
net [track $ch2 18] "0.25 xregn_a.g $x_reg_other"
cross [track $ch2 16]

# CHANNEL 3
net [track $ch3 0] "-$x_dint_other xregn_b.R"
net [track $ch3 0] "xregp_b.L $x_dint_other"
net [track $ch3 1] "-$x_reg_other xregn_b.L xloadp.g"
net [track $ch3 1] "xloadn.g xregp_b.R $x_reg_other"
net [track $ch3 2] "-$x_reg xresets.L xregn_b.g xloadp.R"
net [track $ch3 2] "xloadn.L xregp_b.g xresetr.R $x_reg"
net [track $ch3 3] "-$x_dint xresetp.R"
net [track $ch3 3] "xresetn.L $x_dint"
net [track $ch3 4] "-$x_clk xresetp.g xresets.g xresetr.g xresetn.g $x_clk"

# CHANNEL 4
net [track $ch4 0] "-$x_reg xsetinvp.g xsetinvn.g"
net [track $ch4 0] "xrstinvp.g xrstinvn.g $x_reg"
net [track $ch4 0] "xsetbufp.R xsetbufn.R xoutpsetp.g xoutpsetn.g"
net [track $ch4 0] "xoutnrstp.g xoutnrstn.g xrstbufp.L xrstbufn.L"
net [track $ch4 1] "xsetinvp.R xsetinvn.R xsetbufp.g xsetbufn.g"
net [track $ch4 1] "xrstbufp.g xrstbufn.g xrstinvp.L xrstinvn.L"
net [track $ch4 1] "xoutpsetn.L xoutpholdn.R"
net [track $ch4 1] "xoutnholdn.L xoutnrstn.R"
net [track $ch4 2] "xoutpsetp.R xoutpholdp.L xoutpholdn.L xoutnholdp.g xoutnholdn.g"
net [track $ch4 3] "xoutpholdp.g xoutpholdn.g xoutnholdp.R xoutnholdn.R xoutnrstp.L"

# VERTICALS
foreach side {-1 1} {
    vertical [expr {$side * $x_in}] [track $ch1 2] [track $ch2 0]
    vertical [expr {$side * $x_dint}] -1.0 [track $ch3 3]
    vertical [expr {$side * $x_dint_other}] [track $ch2 8] [track $ch3 0]
    vertical [expr {$side * $x_clk}] [track $ch1 0] [track $ch3 4]
    vertical [expr {$side * $x_reg_other}] [track $ch2 18] [track $ch3 1]
    vertical [expr {$side * $x_reg}] [track $ch2 16] [track $ch4 0]
}

# RAILS, STRAPS AND WELL
rail p $rail_vss -13.3 10.5
rail p $rail_mid -6.1 6.1
rail n $rail_vdd -4.7 4.7
rail p $rail_top -6.1 6.1
foreach side {-1 1} {
    set x [expr {$side * $x_strap}]
    rect metal2 [expr {$x - 0.15}] $rail_vss [expr {$x + 0.15}] $rail_top
    foreach y [list $rail_vss $rail_mid $rail_top] {
        via1 $x $y
    }
}
rect nwell -4.95 [expr {$rail_vdd - 2.1}] 4.95 [expr {$ch4 - 0.1}]

# INTEGRATION CAPACITORS
# Side by side in the same orientation, each with its top plate taken up on
# metal4 from its centre line and dropped through a via stack 1.25 um clear
# of its bottom plate, and its bottom plate taken up on a metal3 tab to the
# vss rail. The centre lines sit at the same distance either side of the
# axis, so dinp and dinn get the same wiring.
set cap_x 5.6
set cap_y -6.7
set stack -1.0
foreach side {-1 1} name {xcintp xcintn} {
    set x [expr {$side * $cap_x}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 8 l 8
    select cell $name
    lassign [box values] llx lly urx ury
    move to [expr {[units $x] - ($urx - $llx) / 2}] [expr {[units $cap_y] - ($ury - $lly) / 2}]
    select clear

    rect metal4 [expr {$x - 0.25}] [expr {$cap_y + 3.7}] [expr {$x + 0.25}] $stack
    via3 $x $stack
    via2 $x $stack
    rect metal2 [expr {$x - 0.14}] [expr {$stack - 0.1}] [expr {$side * $x_dint}] [expr {$stack + 0.1}]

    set tab [expr {$x + 3.9}]
    rect metal3 [expr {$tab - 0.2}] [expr {$cap_y + 4.0}] [expr {$tab + 0.2}] [expr {$stack + 0.2}]
    via2 $tab $stack
    rect metal2 [expr {$tab - 0.14}] $stack [expr {$tab + 0.14}] $rail_vss
    via1 $tab $rail_vss
}

# The top plate of xcintn faces the bottom-plate contact strip of xcintp
# across the gap. A copy of that strip and its metal3 edge, on vss at the
# same distance from xcintp's top plate, gives dinp the same load.
set edge [expr {-$cap_x - 4.53 - 1.735}]
set left [expr {$edge - 1.66}]
rect metal3 $left [expr {$cap_y - 4.2}] $edge [expr {$cap_y + 4.2}]
rect metal4 [expr {$edge - 0.5}] [expr {$cap_y - 4.14}] [expr {$edge - 0.02}] [expr {$cap_y + 4.14}]
rect via3 [expr {$edge - 0.42}] [expr {$cap_y - 4.0}] [expr {$edge - 0.1}] [expr {$cap_y + 4.0}]
set tab [expr {$left + 0.5}]
rect metal3 [expr {$tab - 0.2}] [expr {$cap_y + 4.0}] [expr {$tab + 0.2}] [expr {$stack + 0.2}]
via2 $tab $stack
rect metal2 [expr {$tab - 0.14}] $stack [expr {$tab + 0.14}] $rail_vss
via1 $tab $rail_vss

# PORTS
proc port_label {name layer x y index} {
    box values [units $x] [units $y] [units $x] [units $y]
    label $name c $layer
    port make $index
}
port_label inp metal2 -$x_in $tail_strip 1
port_label inn metal2 $x_in $tail_strip 2
port_label clk metal1 -1.0 [track $ch1 0] 3
port_label outp metal1 0 [track $ch4 2] 4
port_label outn metal1 0 [track $ch4 3] 5
port_label vdd metal1 0 $rail_vdd 6
port_label vss metal1 0 $rail_vss 7

select top cell
gds write rhosa_comparator.gds
quit -noprompt
