load rhosa_cmswitch -silent
units internal
snap internal

set pitch 4.2       ;# axis to switch column
set pmos_row 9.8    ;# centre of the PMOS row; the NMOS row is centred at 0
set trk_line 5.55
set trk_b_line 6.25

source [file join [file dirname [info script]] common geometry.tcl]

# Kit generator, then the instance moved so its centre sits at x y
proc device {type name x y args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    select cell $name
    set bounds [box values]
    set width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    move to [expr {[units $x] - $width / 2}] [expr {[units $y] - $height / 2}]
    select clear
}

# Shapes of one side, with x given as the distance outwards from its switch
# column
proc side_rect {side layer out1 y1 out2 y2} {
    global pitch
    rect $layer [expr {$side * ($pitch + $out1)}] $y1 [expr {$side * ($pitch + $out2)}] $y2
}

proc side_via {side out y} {
    global pitch
    via1_square [expr {$side * ($pitch + $out)}] $y
}

# ONE SIDE
# Both switches have two fingers, with the top plate on the shared middle
# stripe and vcm on the outer two. The NMOS fingers are 8 um wide because at
# ss_cold the LVT model conducts about 23 % less per um in 4 um fingers, which
# gave 910 ohm with four of them.
proc draw_side {side suffix} {
    global pitch pmos_row trk_line trk_b_line
    set yp $pmos_row

    device nfet_01v8_lvt xn_$suffix [expr {$side * $pitch}] 0 w 8 l 0.15 nf 2 viagb 100
    device pfet_01v8_lvt xp_$suffix [expr {$side * $pitch}] $yp w 3.5 l 0.35 nf 2 viagt 100

    # NMOS gate bars, joined on the inner side and taken up to trk
    side_rect $side metal1 -1.7 4.16 0.405 4.39
    side_rect $side metal1 -1.7 -4.39 0.405 -4.16
    side_rect $side metal1 -1.7 -4.39 -1.4 [expr {$trk_line + 0.15}]

    # PMOS gate bars, joined on the inner side and taken down to trk_b
    side_rect $side metal1 -2.3 [expr {$yp + 1.955}] 0.475 [expr {$yp + 2.185}]
    side_rect $side metal1 -2.3 [expr {$yp - 2.185}] 0.475 [expr {$yp - 1.955}]
    side_rect $side metal1 -2.3 [expr {$trk_b_line - 0.15}] -2.0 [expr {$yp + 2.185}]

    # NMOS straps for vcm and the top plate
    side_rect $side metal2 -2.7 -2.15 0.64 -1.85
    side_via $side -0.48 -2.0
    side_via $side 0.48 -2.0
    side_rect $side metal2 -0.16 1.85 2.1 2.15
    side_via $side 0 2.0

    # PMOS straps for vcm and the top plate
    side_rect $side metal2 -2.7 [expr {$yp + 0.65}] 0.8 [expr {$yp + 0.95}]
    side_via $side -0.64 [expr {$yp + 0.8}]
    side_via $side 0.64 [expr {$yp + 0.8}]
    side_rect $side metal2 -0.16 [expr {$yp - 0.95}] 2.1 [expr {$yp - 0.65}]
    side_via $side 0 [expr {$yp - 0.8}]

    # Top plate column outside, vcm column inside
    side_rect $side metal2 1.8 1.85 2.1 [expr {$yp - 0.65}]
    side_rect $side metal2 -2.7 -5.6 -2.4 [expr {$yp + 0.95}]
}

# The top_n side is the mirror image of the top_p side about x = 0, with its
# devices in the same orientation, so the two sides inject the same charge.
draw_side -1 p
draw_side 1 n

# INVERTER
set yp $pmos_row
set yin -3.655               ;# ring bottom level with the switch NMOS rings
set yip [expr {$yp + 0.925}] ;# ring top level with the switch PMOS rings
device nfet_01v8 xinv_n 0 $yin w 1 l 0.15 nf 1 botc 0 viagb 100
device pfet_01v8 xinv_p 0 $yip w 2 l 0.15 nf 1 topc 0 viagt 100

# Sources to their rings
rect locali -0.875 [expr {$yin - 0.25}] -0.135 [expr {$yin - 0.05}]
rect locali -0.875 [expr {$yip + 0.08}] -0.135 [expr {$yip + 0.28}]

# trk straight up to the NMOS gate, and over trk_b to the PMOS gate
rect metal1 -0.15 [expr {$yin + 0.505}] 0.15 [expr {$trk_line + 0.15}]
rect metal1 -0.68 [expr {$yip - 1.29}] 0.145 [expr {$yip - 0.99}]
via1_square -0.55 [expr {$yip - 1.14}]
via1_square -0.55 $trk_line
rect metal2 -0.68 [expr {$trk_line - 0.13}] -0.42 [expr {$yip - 1.01}]

# trk_b from drain to drain
via1_square 0.22 [expr {$yin - 0.155}]
via1_square 0.22 [expr {$yip + 0.18}]
via1_square 0.22 $trk_b_line
rect metal2 0.09 [expr {$yin - 0.285}] 0.35 [expr {$yip + 0.31}]

# SHARED LINES
set reach [expr {$pitch - 1.4}] ;# trk, between the NMOS gate columns
rect metal1 -$reach [expr {$trk_line - 0.15}] $reach [expr {$trk_line + 0.15}]
set reach [expr {$pitch - 2.0}] ;# trk_b, between the PMOS gate columns
rect metal1 -$reach [expr {$trk_b_line - 0.15}] $reach [expr {$trk_b_line + 0.15}]
set reach [expr {$pitch - 2.4}] ;# vcm, between the vcm columns
rect metal2 -$reach -5.6 $reach -5.3
set reach [expr {$pitch + 1.1}] ;# vss, over the NMOS ring bottoms
rect metal1 -$reach -4.935 $reach -4.635
set reach [expr {$pitch + 1.2}] ;# vdd, over the PMOS ring tops
rect metal1 -$reach [expr {$yp + 2.43}] $reach [expr {$yp + 2.73}]

# One n-well for the three PMOS
set reach [expr {$pitch + 1.475}]
rect nwell -$reach [expr {$yp - 2.845}] $reach [expr {$yp + 2.845}]

# PORTS
proc pin {name layer x y index} {
    box values [units $x] [units $y] [units $x] [units $y]
    label $name c $layer
    port make $index
}
set outer [expr {$pitch + 1.95}]
pin top_p metal2 -$outer 5.0 1
pin top_n metal2 $outer 5.0 2
pin vcm metal2 0 -5.45 3
pin trk metal1 -1.2 $trk_line 4
pin vdd metal1 0 [expr {$yp + 2.58}] 5
pin vss metal1 0 -4.785 6

select top cell
gds write rhosa_cmswitch.gds
quit -noprompt
