load rhosa_bootswitch -silent
units internal
snap internal

source [file join [file dirname [info script]] common geometry.tcl]

source [file join [file dirname [info script]] common devices.tcl]

# RAILS
# Metal1 rail from x1 to x2 over a tap strip from t1 to t2; kind n is a
# well tap, kind p a substrate tap.
proc rail {kind y x1 x2 t1 t2} {
    rect metal1 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    rect ${kind}sd $t1 [expr {$y - 0.085}] $t2 [expr {$y + 0.085}]
    rect ${kind}sc [expr {$t1 + 0.1}] [expr {$y - 0.085}] [expr {$t2 - 0.1}] [expr {$y + 0.085}]
    rect li $t1 [expr {$y - 0.085}] $t2 [expr {$y + 0.085}]
    rect mcon [expr {$t1 + 0.1}] [expr {$y - 0.085}] [expr {$t2 - 0.1}] [expr {$y + 0.085}]
}

# FLOOR PLAN
# From the bottom edge: the bit switches under their poly gate bar, with the
# devices of the boosted gate at the bar's right end, then three pairs of
# rows. Each pair is a PMOS and an NMOS row facing one routing channel, and
# the middle pair is upside down so that it shares its rails with its
# neighbours.
set diff_top 5.05                   ;# bit switches
set rail_d 5.8                      ;# vss
set rail_c 14.9                     ;# vdd
set rail_b 22.8                     ;# vss
set rail_a 31.7                     ;# vdd
set ch0 9.2                         ;# lowest track of each channel
set ch1 17.1
set ch2 27.0
set pitch 0.5                       ;# track pitch
set spine {1.6 2.1 2.6 3.1 3.6}     ;# trk trk_b late late_b first
set middle {12.15 12.65 13.15 13.65} ;# boost boost_b drop lift
set vss_strap 0.4
set vdd_strap 1.0

proc track {channel k} {
    global pitch
    return [expr {$channel + $k * $pitch}]
}

# DELAY CHAIN
set top [expr {$rail_a - 0.5}]
set bot [expr {$rail_b + 0.5}]
mos pfet_01v8 xd1p 0.42 0.15 4.565 $top down
mos nfet_01v8 xd1n 0.42 0.15 4.565 $bot up
mos pfet_01v8 xd2s 0.42 2 6.57 $top down
mos nfet_01v8 xd2u 1 1 7.17 $bot up
mos pfet_01v8 xd2p 0.42 0.15 8.675 $top down
mos nfet_01v8 xd2n 0.42 0.15 8.675 $bot up
mos pfet_01v8 xd2k 1 1 11.18 $top down
mos nfet_01v8 xd2c 3 3 11.18 $bot up
mos pfet_01v8 xd3p 0.42 0.15 13.685 $top down
mos nfet_01v8 xd3n 0.42 0.15 13.685 $bot up
mos pfet_01v8 xd4s 0.42 2 15.69 $top down
mos nfet_01v8 xd4u 1 1 16.29 $bot up
mos pfet_01v8 xd4p 0.42 0.15 17.795 $top down
mos nfet_01v8 xd4n 0.42 0.15 17.795 $bot up
mos nfet_01v8 xd4t 0.42 2 19.8 $bot up
mos pfet_01v8 xd4k 1 1 23.23 $top down
mos nfet_01v8 xd4c 3 3 23.23 $bot up
mos pfet_01v8 xd5p 0.42 0.15 25.735 $top down
mos nfet_01v8 xd5n 0.42 0.15 25.735 $bot up
mos pfet_01v8 xd6p 0.84 0.15 26.815 $top down
mos nfet_01v8 xd6n 0.42 0.15 26.815 $bot up

foreach {name term} {xd1p L xd1n L xd2s L xd2u L xd2u R xd2n L xd2k L xd2k R
        xd2c L xd2c R xd3p L xd3n L xd4s L xd4u L xd4u R xd4t L xd4k L xd4k R
        xd4c L xd4c R xd5p L xd5n L xd6p L xd6n L} {
    tie $name $term
}

net [track $ch2 0] {xd1n.L xd2s.g}
net [track $ch2 0] {xd2s.R xd2u.g xd2p.L}
net [track $ch2 0] {xd3n.L xd4s.g}
net [track $ch2 0] {xd4n.L xd4t.R}
net [track $ch2 1] {1.6 xd1p.g xd1n.g}
net [track $ch2 1] {xd2p.R xd2n.R xd2k.g xd2c.g xd3p.g xd3n.g}
net [track $ch2 1] {xd4s.R xd4u.g xd4p.L}
net [track $ch2 1] {xd4t.g xd4k.L}
net [track $ch2 2] {2.1 xd1p.R xd1n.R xd2p.g xd2n.g}
net [track $ch2 2] {xd3p.R xd3n.R xd4p.g xd4n.g}
net [track $ch2 3] {xd4p.R xd4n.R xd4k.g xd4c.g xd5p.g xd5n.g}
net [track $ch2 4] {3.1 xd5p.R xd5n.R xd6p.g xd6n.g}
net [track $ch2 5] {2.6 xd6p.R xd6n.R}

# PHASE DECODE
set top [expr {$rail_b - 0.5}]
set bot [expr {$rail_c + 0.5}]
mos nfet_01v8 xtrkbn 1 0.5 1.38 $top down
mos pfet_01v8 xtrkbp 1 0.5 1.38 $bot up
mos nfet_01v8 xtrkn 1 1 3.06 $top down
mos pfet_01v8 xtrkp 1 1 3.06 $bot up
mos nfet_01v8 xf3 0.42 0.15 4.565 $top down
mos pfet_01v8 xf1 0.84 0.15 4.565 $bot up
mos nfet_01v8 xf4 0.42 0.15 5.645 $top down
mos pfet_01v8 xf2 0.84 0.15 5.645 $bot up
mos nfet_01v8 xfirstc 2 1 7.15 $top down
mos pfet_01v8 xfirstk 1 1 7.75 $bot up
mos nfet_01v8 xb3 0.42 0.15 9.255 $top down
mos pfet_01v8 xb1 0.84 0.15 9.255 $bot up
mos nfet_01v8 xb4 0.42 0.15 10.335 $top down
mos pfet_01v8 xb2 0.84 0.15 10.335 $bot up
mos nfet_01v8 xb5n 0.42 0.15 11.415 $top down
mos pfet_01v8 xb5p 0.84 0.15 11.415 $bot up
mos nfet_01v8 xboostc 1 1 12.92 $top down
mos nfet_01v8 xg3 0.42 0.15 14.425 $top down
mos pfet_01v8 xg1 0.84 0.15 14.425 $bot up
mos nfet_01v8 xg4 0.42 0.15 15.505 $top down
mos pfet_01v8 xg2 0.84 0.15 15.505 $bot up
mos nfet_01v8 xg5n 0.42 0.15 16.585 $top down
mos pfet_01v8 xg5p 0.42 0.15 16.585 $bot up
mos nfet_01v8 xdropc 1 1 18.09 $top down
mos pfet_01v8 xliftp 1 0.5 18.6 $bot up   ;# gate riser clear of xdropc's
mos nfet_01v8 xliftn 1 0.5 19.77 $top down

foreach {name term} {xf3 L xf1 R xf4 L xfirstc L xfirstc R xfirstk L xfirstk R
        xb3 L xb1 R xb4 L xb5n L xb5p L xboostc L xboostc R xg3 L xg1 R xg4 L
        xg5n L xg5p L xdropc L xdropc R xtrkbn L xtrkbn R xtrkbp L xtrkbp R
        xtrkn L xtrkn R xtrkp L xtrkp R xliftn L xliftn R xliftp L xliftp R} {
    tie $name $term
}

net [track $ch1 0] {xf1.L xf2.L xfirstc.g}
net [track $ch1 0] {xb1.L xb2.L xboostc.g}
net [track $ch1 0] {xg1.L xg2.L xdropc.g}
net [track $ch1 1] {3.6 xf3.R xf4.R xf2.R xfirstk.g}
net [track $ch1 1] {xb3.R xb4.R xb2.R xb5n.g xb5p.g 12.15}
net [track $ch1 1] {13.65 xg5n.R xg5p.R xliftp.g xliftn.g}
net [track $ch1 2] {2.1 xtrkbn.g xtrkbp.g xf3.g xf1.g xb3.g xb1.g}
net [track $ch1 2] {xb5n.R xb5p.R 12.65}
net [track $ch1 2] {13.15 xg3.R xg4.R xg2.R xg5n.g xg5p.g}
net [track $ch1 3] {3.1 xb4.g xb2.g}
net [track $ch1 4] {2.6 xf4.g xf2.g xg4.g xg2.g}
net [track $ch1 5] {1.6 xtrkn.g xtrkp.g xg3.g xg1.g}

# GATE-LOW FLAG AND BOTTOM PLATE
set top [expr {$rail_c - 0.5}]
set bot [expr {$rail_d + 0.5}]
mos pfet_01v8 xo1s 0.42 1 4.99 $top down
mos nfet_01v8 xo1c 2 1 5.59 $bot up
mos pfet_01v8 xo1p 0.42 0.15 7.095 $top down
mos nfet_01v8 xo1n 0.42 0.15 7.095 $bot up
mos pfet_01v8 xo2p 0.42 0.15 8.175 $top down
mos nfet_01v8 xo2n 0.42 0.15 8.175 $bot up
mos pfet_01v8 xo3p 0.84 0.15 9.255 $top down
mos nfet_01v8 xo3n 0.42 0.15 9.255 $bot up
mos pfet_01v8 xpass_up 0.42 0.15 10.335 $top down
mos pfet_01v8 xmid_up 0.42 0.15 17.0 $top down
mos nfet_01v8 xpass_down 0.42 0.5 10.935 $bot up
mos nfet_01v8 xpass_load 1 1 12.535 $bot up
mos nfet_01v8 xdown_r 0.42 0.5 14.15 $bot up
mos nfet_01v8 xdown 0.42 0.15 15.35 $bot up
# Its lower gate contact needs room above the rail
mos nfet_01v8 xbot_first 2 0.15 16.69 [expr {$bot + 0.2}] up 2
set dev(xbot_first,rail) $rail_d
mos pfet_01v8 xbot_p 1 0.15 18.205 $top down
mos nfet_01v8 xbot_gnd 0.42 0.3 18.205 $bot up
mos nfet_01v8 xbot_n 1 0.15 19.45 $bot up

foreach {name term} {xo1s L xo1c L xo1c R xo1n L xo2p L xo2n L xo3p L xo3n L
        xpass_up L xmid_up L xpass_down L xpass_load L xpass_load R xdown_r L xbot_first L
        xbot_first R xbot_gnd L} {
    tie $name $term
}

# BIT SWITCHES
# Tops aligned under one poly bar, which is the whole boosted gate of the
# eleven switches, xct and xpass_follow. The switches have no gate contacts of
# their own and the input stays away from the bar, because capacitance on
# this net lowers the boost about three times as much as on the top plate.
# The upper contact of bit 9's two fingers takes the drains of xcasc and
# xpass_top. The input strap runs along the bottom, and each plate leaves on
# metal2 across it to the bottom edge.
set bar_low [expr {$diff_top + 0.13}]
set bar_high [expr {$bar_low + 0.15}]
set strap_low 0.4
set strap_high 0.9

mos nfet_01v8 xsw9 4 0.15 20.3 [expr {$diff_top - 4}] up 2
set x 19.01
foreach bit {8 7 6 5 4 3 2 1 0 d} w {4 2 1 0.5 0.42 0.42 0.42 0.42 0.42 0.42} {
    mos nfet_01v8 xsw$bit $w 0.15 $x [expr {$diff_top - $w}] none
    set x [expr {$x - 1.03}]
}

foreach bit {9 8 7 6 5 4 3 2 1 0 d} {
    set name xsw$bit
    set plate [expr {$bit == 9 ? "M" : "L"}]
    set inputs [expr {$bit == 9 ? {L R} : {R}}]
    lassign [stripe_via $name $plate bottom] x y
    vertical $x 0 $y
    set plate_x($bit) $x
    foreach side $inputs {
        set x [stripe $name $side]
        rect metal1 [expr {$x - 0.115}] $strap_low [expr {$x + 0.115}] [expr {$dev($name,bottom) + 0.1}]
    }
}
rect metal1 [expr {[stripe xswd R] - 0.115}] $strap_low [expr {[stripe xsw9 R] + 0.115}] $strap_high

# Input up to xbot_n, from the stripe of bit 8 right below it
lassign [stripe_via xsw8 R top] x y1
lassign [stripe_via xbot_n L bottom] x y2
vertical $x $y1 $y2

# BOOSTED GATE
# xcasc and xpass_top stand clear of the bar and reach it through the upper
# contact of bit 9; xct and xpass_follow sit on it. xcasc has two fingers, so
# its drain on the gate is the small inner diffusion. The well of xpass_top
# and xct is the top plate's, 0.34 um clear of every n diffusion.
set on_bar [expr {$bar_high + 0.13}]
set well_left 21.8
set well_right 23.95
mos nfet_01v8 xcasc 0.5 0.15 20.78 [expr {$diff_top + 1.1}] up 2
mos pfet_01v8 xpass_top 2 0.15 22.36 [expr {$diff_top + 0.8}] up
mos pfet_01v8 xct 1 0.15 23.36 $on_bar none
mos nfet_01v8 xpass_follow 0.42 0.5 24.85 $on_bar none

rect poly [expr {$dev(xswd,x) - 0.075}] $bar_low [expr {$dev(xpass_follow,x) + 0.25}] $bar_high

set hub [expr {$diff_top + 0.275}]
mcon $dev(xsw9,gate) $hub
rect metal1 [expr {$dev(xsw9,gate) - 0.145}] [expr {$hub - 0.115}] [expr {[stripe xpass_top L] + 0.115}] [expr {$hub + 0.115}]
foreach {name side} {xcasc M xpass_top L} {
    set x [stripe $name $side]
    rect metal1 [expr {$x - 0.115}] $hub [expr {$x + 0.115}] [expr {$dev($name,bottom) + 0.1}]
}

# Top plate: source of xpass_top, drain of xct and their well tap
set x1 [stripe xpass_top R]
set x2 [stripe xct L]
set bridge [expr {$on_bar + 0.6}]
rect metal1 [expr {$x1 - 0.115}] [expr {$bridge - 0.2}] [expr {$x2 + 0.115}] [expr {$bridge + 0.2}]
set tap_y [expr {$dev(xct,top) + 0.6}]
set tap_x [expr {$x1 + 0.47}]
rail n $tap_y [expr {$tap_x - 0.05}] [expr {$tap_x + 0.75}] $tap_x [expr {$tap_x + 0.7}]
rect metal1 [expr {$x2 - 0.115}] $bridge [expr {$x2 + 0.115}] $tap_y
rect nwell $well_left [expr {$on_bar - 0.18}] $well_right [expr {$dev(xpass_top,top) + 0.18}]

# CHANNEL OF THE LOWER PAIR
net [track $ch0 0] {3.6 xpass_down.g xbot_first.g}
net [track $ch0 0] {xbot_p.L xbot_n.L}
net [track $ch0 1] {xo1p.g xo1n.g xdown.R xmid_up.R xcasc.L xcasc.R}
net [track $ch0 2] {xo1c.L xo1s.g}
net [track $ch0 2] {xo2p.R xo2n.R xo3p.g xo3n.g}
net [track $ch0 2] {xpass_up.g 13.65}
net [track $ch0 2] {xdown_r.R xdown.L}
net [track $ch0 3] {xo1c.g xo1p.R xo1n.R xo2p.g xo2n.g}
net [track $ch0 3] {xo3p.R xo3n.R}
net [track $ch0 3] {12.15 xbot_n.g}
net [track $ch0 4] {xo1s.R xo1p.L}
net [track $ch0 4] {12.65 xmid_up.g xbot_p.g xbot_gnd.g}
net [track $ch0 5] {xpass_up.R xpass_down.R xpass_load.g xpass_top.g xpass_follow.R}
net [track $ch0 6] {xpass_up.L xdown_r.g xcasc.g xct.R}
net [track $ch0 7] {13.15 xdown.g}
net [track $ch0 7] {16.05 xbot_first.M xbot_p.R xbot_gnd.R xbot_n.R xpass_follow.L}

# VERTICALS BETWEEN THE CHANNELS
foreach x [lrange $spine 0 3] k1 {5 2 4 3} k2 {1 2 5 4} {
    vertical $x [track $ch1 $k1] [track $ch2 $k2]
}
vertical 3.6 [track $ch0 0] [track $ch1 1]
foreach x $middle k0 {3 4 7 2} k1 {1 2 2 1} {
    vertical $x [track $ch0 $k0] [track $ch1 $k1]
}

# RAILS, STRAPS AND WELLS
rail p $rail_d $vss_strap 19.9 4.0 19.8
rail n $rail_c $vdd_strap 19.4 4.1 19.3
rail p $rail_b $vss_strap 27.4 4.0 27.3
rail n $rail_a $vdd_strap 27.4 4.1 27.3

rect metal2 [expr {$vss_strap - 0.2}] $rail_d [expr {$vss_strap + 0.2}] $rail_b
via1 $vss_strap $rail_d
via1 $vss_strap $rail_b
rect metal2 [expr {$vdd_strap - 0.2}] $rail_c [expr {$vdd_strap + 0.2}] $rail_a
via1 $vdd_strap $rail_c
via1 $vdd_strap $rail_a

rect nwell 3.9 [expr {$rail_a - 2.05}] 27.5 [expr {$rail_a + 0.3}]
rect nwell 0.6 [expr {$rail_c - 2.05}] 19.5 [expr {$rail_c + 2.05}]

# BOOST CAPACITOR
# Mirrored, so that its bottom-plate strip faces away from the top-plate
# stack. The bottom plate reaches its track through a metal3 tab below it.
# The top plate leaves on metal4 past the right edge and drops through a via
# stack, 1.2 um clear of the bottom plate (capm.2b), to the bridge between
# xpass_top and xct.
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcb w 14 l 14
select cell xcb
sideways
move to [units 7.0] [units [expr {[track $ch0 7] + 0.3}]]
select clear

set y [track $ch0 7]
rect metal3 15.85 [expr {$y - 0.2}] 16.25 [expr {$y + 0.4}]
via2 16.05 $y

set x [expr {($x1 + $x2) / 2.0}]
set stack [expr {$y - 1.21}]
rect metal4 21.96 [expr {$stack - 0.25}] [expr {$x + 0.25}] [expr {$y + 1.1}]
via3 $x $stack
via2 $x $stack
vertical $x $bridge $stack
via1 $x $bridge

# PORTS
proc port_label {name layer x y index} {
    box values [units $x] [units $y] [units $x] [units $y]
    label $name c $layer
    port make $index
}
port_label in metal1 [stripe xswd R] 0.65 1
set index 2
foreach bit {0 1 2 3 4 5 6 7 8 9 d} {
    port_label bp$bit metal2 $plate_x($bit) 0.15 $index
    incr index
}
port_label trk metal2 1.6 24.0 13
port_label off metal1 [stripe xo3p R] [track $ch0 3] 14
port_label vdd metal1 2.0 $rail_a 15
port_label vss metal1 2.0 $rail_d 16

select top cell
gds write rhosa_bootswitch.gds
quit -noprompt
