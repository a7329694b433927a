# Shapes and vias come from layout/common/geometry.tcl, which the DAC's script
# sources before this file.

# Metal1 rail from x1 to x2 over a tap strip; kind n is a well tap, kind p a
# substrate tap
proc driver_rail {kind y x1 x2} {
    set t1 [expr {$x1 + 0.3}]
    set t2 [expr {$x2 - 0.3}]
    rect metal1 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    rect ${kind}sd $t1 [expr {$y - 0.085}] $t2 [expr {$y + 0.085}]
    rect ${kind}sc [expr {$t1 + 0.15}] [expr {$y - 0.085}] [expr {$t2 - 0.15}] [expr {$y + 0.085}]
    rect li $t1 [expr {$y - 0.085}] $t2 [expr {$y + 0.085}]
    rect mcon [expr {$t1 + 0.15}] [expr {$y - 0.085}] [expr {$t2 - 0.15}] [expr {$y + 0.085}]
}

# DEVICES
# Kit generator with gate contacts on both ends of every finger and no metal
# on them. The instance is moved so that its diffusion has its centre at x
# and its top edge at top. On the side named by gate, a poly bar joins the
# fingers and a local-interconnect bar runs over their contacts.
proc driver_mos {type name w nf x top gate} {
    global driver_dev driver_cells
    # The generator names its cell by a weak hash of the parameter values
    # (w 1.28 nf 1 and w 1.68 nf 2 share one name), and a second call with
    # the same name draws into the first cell. A cell of that name made for
    # other parameters is renamed first, so every size gets its own cell.
    set parameters [dict create w $w l 0.15 nf $nf guard 0 viagate 0]
    set full [sky130::sky130_fd_pr__${type}_check \
        [dict merge [sky130::sky130_fd_pr__${type}_defaults] $parameters]]
    set cell sky130_fd_pr__${type}_[magic::get_gencell_hash $full]
    if {[cellname list exists $cell] ne "0" &&
            (![info exists driver_cells($cell)] || $driver_cells($cell) ne $full)} {
        set count 1
        while {[cellname list exists ${cell}_$count] ne "0"} {
            incr count
        }
        cellname rename $cell ${cell}_$count
        if {[info exists driver_cells($cell)]} {
            set driver_cells(${cell}_$count) $driver_cells($cell)
        }
    }
    set driver_cells($cell) $full

    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$parameters
    if {[instance list celldef $name] ne $cell} {
        error "driver_mos: $name was drawn in [instance list celldef $name], not $cell"
    }
    select cell $name
    lassign [box values] llx lly urx ury
    set centre [expr {$top - $w / 2.0}]
    move to [expr {[units $x] - ($urx - $llx) / 2}] [expr {[units $centre] - ($ury - $lly) / 2}]
    select clear

    set driver_dev($name,x) $x
    set driver_dev($name,nf) $nf
    set driver_dev($name,top) $top
    set driver_dev($name,bottom) [expr {$top - $w}]
    set driver_dev($name,gate) $gate
    set driver_dev($name,half) [expr {$nf == 1 ? 0.365 : $nf * 0.24 + 0.145}]

    set margin [expr {[string match p* $type] ? 0.235 : 0.19}]
    if {$gate eq "top"} {
        set edge [expr {$top + $margin}]
        set driver_dev($name,gate_y) [expr {$edge + 0.085}]
        set poly [list [expr {$top + 0.13}] [expr {$top + 0.33}]]
    } else {
        set edge [expr {$top - $w - $margin}]
        set driver_dev($name,gate_y) [expr {$edge - 0.085}]
        set poly [list [expr {$top - $w - 0.33}] [expr {$top - $w - 0.13}]]
    }
    set first [driver_finger $name 0]
    set last [driver_finger $name [expr {$nf - 1}]]
    if {$nf > 1} {
        rect poly [expr {$first - 0.075}] [lindex $poly 0] [expr {$last + 0.075}] [lindex $poly 1]
    }
    set y $driver_dev($name,gate_y)
    rect li [expr {$first - 0.165}] [expr {$y - 0.085}] [expr {$last + 0.165}] [expr {$y + 0.085}]
}

proc driver_finger {name j} {
    global driver_dev
    set nf $driver_dev($name,nf)
    return [expr {$driver_dev($name,x) + ($j - ($nf - 1) / 2.0) * 0.48}]
}

# Source and drain stripes from 0 at the left to nf at the right
proc driver_stripe {name k} {
    global driver_dev
    set nf $driver_dev($name,nf)
    if {$nf == 1} {
        return [expr {$driver_dev($name,x) + ($k == 0 ? -0.22 : 0.22)}]
    }
    return [expr {$driver_dev($name,x) + ($k - $nf / 2.0) * 0.48}]
}

# Even stripes are the outer terminal, odd stripes the inner one
proc driver_stripes {name parity} {
    global driver_dev
    set list {}
    for {set k $parity} {$k <= $driver_dev($name,nf)} {incr k 2} {
        lappend list $k
    }
    return $list
}

proc driver_left {name} {
    global driver_dev
    return [expr {$driver_dev($name,x) - $driver_dev($name,half)}]
}

proc driver_right {name} {
    global driver_dev
    return [expr {$driver_dev($name,x) + $driver_dev($name,half)}]
}

# CONNECTIONS
# Stripes of one parity carried on metal1 from the diffusion to y
proc driver_extend {name parity y} {
    global driver_dev
    foreach k [driver_stripes $name $parity] {
        set x [driver_stripe $name $k]
        set from [expr {$y > $driver_dev($name,top) ? $driver_dev($name,top) - 0.1 : $driver_dev($name,bottom) + 0.1}]
        rect metal1 [expr {$x - 0.115}] $from [expr {$x + 0.115}] $y
    }
}

# Stripes of one parity taken to a track on metal2, from a via at the
# diffusion edge nearest the track; returns their x
proc driver_stub {name parity y} {
    global driver_dev
    set xs {}
    foreach k [driver_stripes $name $parity] {
        set x [driver_stripe $name $k]
        if {$y > $driver_dev($name,top)} {
            set from [expr {$driver_dev($name,top) - 0.2}]
        } else {
            set from [expr {$driver_dev($name,bottom) + 0.2}]
        }
        via1 $x $from
        rect metal2 [expr {$x - 0.1}] $from [expr {$x + 0.1}] $y
        via1 $x $y
        lappend xs $x
    }
    return $xs
}

# Gate taken to a track on local interconnect from its last finger
proc driver_gate_pin {name y} {
    global driver_dev
    set x [driver_finger $name [expr {$driver_dev($name,nf) - 1}]]
    rect li [expr {$x - 0.085}] $driver_dev($name,gate_y) [expr {$x + 0.085}] $y
    mcon $x $y
    return $x
}

# Gate bar carried sideways to a via at x; returns the via's y
proc driver_gate_exit {name x} {
    global driver_dev
    set y $driver_dev($name,gate_y)
    rect li [driver_finger $name 0] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    mcon $x $y
    via1_square $x $y
    return $y
}

proc driver_track {y xs} {
    rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$y - 0.1}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$y + 0.1}]
}

proc driver_vertical {x y1 y2} {
    rect metal2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# FLOOR PLAN
# From the bus region down: output straps, the up drivers in the upper well,
# vrefp, vdd, vss, the down drivers, vrefn, vss, the logic NMOS row, the
# channel, the logic PMOS row in the lower well and vdd along the bottom.
# Each bit is one column: its logic at the left, its drivers at the right,
# and at its right edge two metal2 spines that take up and down from the
# channel to the driver gates. The logic NMOS row uses only the upper six
# channel tracks and the PMOS row only the lower six, so a metal2 stub or a
# gate riser of one row never meets one of the other, wherever the devices
# sit. Up, down, d, en and en_b have a track in each half.
proc driver_levels {} {
    global driver_y
    array set driver_y {
        strap -0.7 up_top -1.4 vrefp -6.3 vdd_upper -7.43 vss_upper -8.6
        drain_strap -9.175 down_top -9.6 vrefn -13.8 vss_lower -15.0
        logic_n_bottom -18.7 logic_p_top -25.6 vdd_lower -29.5 edge -29.8
    }
    foreach net {stack_n up_n down_n d_n en_n en_b_n en_b_p en_p d_p down_p up_p stack_p} k {0 1 2 3 4 5 6 7 8 9 10 11} {
        set driver_y($net) [expr {-19.6 - 0.5 * $k}]
    }
}

# Finger width and finger count of every device, to the schematic's total widths
proc driver_sizes {} {
    return {
        9 {up {3.75 16} down {3 2} nand_n {3 1} nand_p {3 4} nor_n {0.64 1} nor_p {1.28 1}}
        8 {up {3.75 8} down {3 1} nand_n {0.6 1} nand_p {3 1} nor_n {0.42 1} nor_p {0.84 1}}
        7 {up {3.75 4} down {1.5 1} nand_n {0.84 1} nand_p {1 1} nor_n {0.42 1} nor_p {0.84 1}}
        6 {up {3.75 2} down {0.75 1} nand_n {0.42 1} nand_p {0.84 1} nor_n {0.42 1} nor_p {0.84 1}}
        5 {up {1.9 2} down {0.42 1} nand_n {0.42 1} nand_p {0.42 1} nor_n {0.42 1} nor_p {0.84 1}}
        4 {up {1.9 1} down {0.42 1} nand_n {0.42 1} nand_p {0.42 1} nor_n {0.42 1} nor_p {0.84 1}}
        3 {up {0.84 1} down {0.42 1} nand_n {0.42 1} nand_p {0.42 1} nor_n {0.42 1} nor_p {0.84 1}}
        2 {up {0.42 1} down {0.42 1} nand_n {0.42 1} nand_p {0.42 1} nor_n {0.42 1} nor_p {0.84 1}}
        1 {up {0.42 1} down {0.42 1} nand_n {0.42 1} nand_p {0.42 1} nor_n {0.42 1} nor_p {0.84 1}}
        0 {up {0.42 1} down {0.42 1} nand_n {0.42 1} nand_p {0.42 1} nor_n {0.42 1} nor_p {0.84 1}}
        d {up {0.42 1} down {0.42 1} nand_n {0.42 1} nand_p {0.42 1} nor_n {0.42 1} nor_p {0.84 1}}
    }
}

proc driver_half {size} {
    lassign $size w nf
    return [expr {$nf == 1 ? 0.365 : $nf * 0.24 + 0.145}]
}

proc driver_snap {x} {
    return [expr {ceil($x * 100 - 1e-6) / 100.0}]
}

# An output driver right-aligned on its gate exit at the spine, its sources
# extended to the reference rail and its drains joined by a metal1 strap
# that reaches the input column. Returns the gate exit and the drain stripes.
proc driver_output {type name w nf spine half top strap strap_half reach vref input} {
    driver_mos $type $name $w $nf [expr {$spine - 0.35 - $half}] $top bottom
    driver_extend $name 1 [expr {$strap - $reach}]
    driver_extend $name 0 [expr {$vref + 0.3}]
    set gate [driver_gate_exit $name $spine]
    set drains [lmap k [driver_stripes $name 1] {driver_stripe $name $k}]
    rect metal1 [expr {$input - 0.16}] [expr {$strap - $strap_half}] \
        [expr {[tcl::mathfunc::max {*}$drains] + 0.115}] [expr {$strap + $strap_half}]
    via1_square $input $strap
    return [list $gate $drains]
}

# ONE BIT
# Places the column of one bit from x0 and returns the x where the next
# column may start. The global pins of en and en_b are added to driver_pins.
proc driver_bit {bit index x0 size} {
    global driver_y driver_pins driver_riser
    set gap 0.6
    set input [expr {$x0 + 0.3}]

    # Logic rows, left to right
    set rows {
        n {nand_enable nand_n nand_data nand_n nor_data nor_n nor_enable nor_n}
        p {nand_data nand_p nand_enable nand_p nor_enable nor_p nor_data nor_p}
    }
    set right(n) 0
    set right(p) 0
    foreach {row devices} $rows {
        set cursor [expr {$x0 + 0.8}]
        foreach {role key} $devices {
            set half [driver_half [dict get $size $key]]
            set place($row,$role) [expr {$cursor + $half}]
            set cursor [expr {$cursor + 2 * $half + $gap}]
        }
        set right($row) [expr {$cursor - $gap}]
    }

    # Spines right of the logic and of both drivers
    set down_half [driver_half [dict get $size down]]
    set up_half [driver_half [dict get $size up]]
    set spine_down [driver_snap [tcl::mathfunc::max \
        [expr {$right(n) + 0.6}] [expr {$right(p) + 0.6}] \
        [expr {$x0 + 0.95 + 2 * $down_half}] [expr {$x0 + 0.45 + 2 * $up_half}]]]
    set spine_up [expr {$spine_down + 0.5}]

    # LOGIC NMOS ROW
    set bottom $driver_y(logic_n_bottom)
    foreach role {nand_enable nand_data nor_data nor_enable} key {nand_n nand_n nor_n nor_n} {
        lassign [dict get $size $key] w nf
        set name drv_${role}_n$bit
        driver_mos nfet_01v8 $name $w $nf $place(n,$role) [expr {$bottom + $w}] bottom
    }
    driver_extend drv_nand_enable_n$bit 0 $driver_y(vss_lower)
    driver_extend drv_nor_data_n$bit 0 $driver_y(vss_lower)
    driver_extend drv_nor_enable_n$bit 0 $driver_y(vss_lower)
    set stack_n [driver_stub drv_nand_enable_n$bit 1 $driver_y(stack_n)]
    lappend stack_n {*}[driver_stub drv_nand_data_n$bit 0 $driver_y(stack_n)]
    set up_n [driver_stub drv_nand_data_n$bit 1 $driver_y(up_n)]
    set down_n [driver_stub drv_nor_data_n$bit 1 $driver_y(down_n)]
    lappend down_n {*}[driver_stub drv_nor_enable_n$bit 1 $driver_y(down_n)]
    set d_n [list [driver_gate_pin drv_nand_data_n$bit $driver_y(d_n)] [driver_gate_pin drv_nor_data_n$bit $driver_y(d_n)]]
    lappend driver_pins(en_n) [driver_gate_pin drv_nand_enable_n$bit $driver_y(en_n)]
    lappend driver_pins(en_b_n) [driver_gate_pin drv_nor_enable_n$bit $driver_y(en_b_n)]

    # LOGIC PMOS ROW
    set top $driver_y(logic_p_top)
    foreach role {nand_data nand_enable nor_enable nor_data} key {nand_p nand_p nor_p nor_p} {
        lassign [dict get $size $key] w nf
        set name drv_${role}_p$bit
        driver_mos pfet_01v8 $name $w $nf $place(p,$role) $top top
    }
    driver_extend drv_nand_data_p$bit 0 $driver_y(vdd_lower)
    driver_extend drv_nand_enable_p$bit 0 $driver_y(vdd_lower)
    driver_extend drv_nor_enable_p$bit 0 $driver_y(vdd_lower)
    set up_p [driver_stub drv_nand_data_p$bit 1 $driver_y(up_p)]
    lappend up_p {*}[driver_stub drv_nand_enable_p$bit 1 $driver_y(up_p)]
    set stack_p [driver_stub drv_nor_enable_p$bit 1 $driver_y(stack_p)]
    lappend stack_p {*}[driver_stub drv_nor_data_p$bit 0 $driver_y(stack_p)]
    set down_p [driver_stub drv_nor_data_p$bit 1 $driver_y(down_p)]
    set d_p [list [driver_gate_pin drv_nand_data_p$bit $driver_y(d_p)] [driver_gate_pin drv_nor_data_p$bit $driver_y(d_p)]]
    lappend driver_pins(en_p) [driver_gate_pin drv_nand_enable_p$bit $driver_y(en_p)]
    lappend driver_pins(en_b_p) [driver_gate_pin drv_nor_enable_p$bit $driver_y(en_b_p)]

    # DOWN AND UP DRIVERS
    # The down driver's drains go to a strap above it, the up driver's to the
    # output strap
    lassign [dict get $size down] w nf
    lassign [driver_output nfet_01v8 drv_down$bit $w $nf $spine_down $down_half \
        $driver_y(down_top) $driver_y(drain_strap) 0.175 0.025 $driver_y(vrefn) $input] gate_down
    lassign [dict get $size up] w nf
    lassign [driver_output pfet_01v8 drv_up$bit $w $nf $spine_up $up_half \
        $driver_y(up_top) $driver_y(strap) 0.3 0.1 $driver_y(vrefp) $input] gate_up drains

    # Down driver drains up to the output strap
    driver_vertical $input $driver_y(drain_strap) $driver_y(strap)

    # RISER
    # Centred on the up driver's drains, with a row of cuts on the bus line.
    # Bit 9 carries the largest plate current, so its riser is 1 um wide with
    # three cuts, and bit 8's is 0.7 um with two.
    set riser_x [expr {([tcl::mathfunc::min {*}$drains] + [tcl::mathfunc::max {*}$drains]) / 2.0}]
    set width [expr {$bit eq "9" ? 1.0 : $bit eq "8" ? 0.7 : 0.4}]
    set bus [expr {0.7 + 0.9 * $index}]
    set half [expr {$width / 2.0}]
    rect metal1 [expr {$riser_x - $half}] [expr {$driver_y(strap) - 0.3}] [expr {$riser_x + $half}] [expr {$bus + 0.16}]
    rect metal2 [expr {$riser_x - $half}] [expr {$bus - 0.16}] [expr {$riser_x + $half}] [expr {$bus + 0.16}]
    rect via1 [expr {$riser_x - $half + 0.03}] [expr {$bus - 0.13}] [expr {$riser_x + $half - 0.03}] [expr {$bus + 0.13}]
    set driver_riser($bit) [list [format %.3f $riser_x] $width]

    # SPINES AND INPUT
    driver_vertical $spine_up $driver_y(up_p) $gate_up
    driver_vertical $spine_down $driver_y(down_p) $gate_down
    foreach net {up_n up_p} {
        via1_square $spine_up $driver_y($net)
    }
    foreach net {down_n down_p} {
        via1_square $spine_down $driver_y($net)
    }
    driver_vertical $input $driver_y(edge) $driver_y(d_n)
    via1_square $input $driver_y(d_n)
    via1_square $input $driver_y(d_p)
    box values [units $input] [units [expr {$driver_y(edge) + 0.1}]] \
        [units $input] [units [expr {$driver_y(edge) + 0.1}]]
    label d$bit c metal2
    port make

    # CHANNEL TRACKS OF THE BIT
    driver_track $driver_y(stack_n) $stack_n
    driver_track $driver_y(up_n) [list {*}$up_n $spine_up]
    driver_track $driver_y(down_n) [list {*}$down_n $spine_down]
    driver_track $driver_y(d_n) [list {*}$d_n $input]
    driver_track $driver_y(d_p) [list {*}$d_p $input]
    driver_track $driver_y(down_p) [list {*}$down_p $spine_down]
    driver_track $driver_y(up_p) [list {*}$up_p $spine_up]
    driver_track $driver_y(stack_p) $stack_p

    return [expr {$spine_up + 0.16 + 0.3}]
}

# ENABLE INVERTER
# Its NMOS drain stub runs down to the PMOS drain stub, so both en_b tracks
# meet on one metal2 line.
proc driver_enable {x0} {
    global driver_y driver_pins
    set input [expr {$x0 + 0.3}]
    set x [expr {$x0 + 0.8 + 0.365}]
    driver_mos nfet_01v8 drv_en_n 1.68 1 $x [expr {$driver_y(logic_n_bottom) + 1.68}] bottom
    driver_extend drv_en_n 0 $driver_y(vss_lower)
    lappend driver_pins(en_n) [driver_gate_pin drv_en_n $driver_y(en_n)]
    set output [driver_stripe drv_en_n 1]
    via1 $output [expr {$driver_y(logic_n_bottom) + 0.2}]
    driver_vertical $output [expr {$driver_y(logic_n_bottom) + 0.2}] $driver_y(en_b_p)
    via1 $output $driver_y(en_b_n)
    lappend driver_pins(en_b_n) $output

    driver_mos pfet_01v8 drv_en_p 1.68 2 $output $driver_y(logic_p_top) top
    driver_extend drv_en_p 0 $driver_y(vdd_lower)
    lappend driver_pins(en_b_p) {*}[driver_stub drv_en_p 1 $driver_y(en_b_p)]
    lappend driver_pins(en_p) [driver_gate_pin drv_en_p $driver_y(en_p)]

    driver_vertical $input $driver_y(edge) $driver_y(en_n)
    via1_square $input $driver_y(en_n)
    via1_square $input $driver_y(en_p)
    lappend driver_pins(en_n) $input
    lappend driver_pins(en_p) $input
    box values [units $input] [units [expr {$driver_y(edge) + 0.1}]] \
        [units $input] [units [expr {$driver_y(edge) + 0.1}]]
    label en c metal2
    port make
    return [expr {[driver_right drv_en_p] + 0.6}]
}

# Metal2 straps joining the two vdd rails and the two vss rails
proc driver_supply_straps {vdd_x vss_x} {
    global driver_y
    driver_vertical $vdd_x $driver_y(vdd_lower) $driver_y(vdd_upper)
    via1_square $vdd_x $driver_y(vdd_lower)
    via1_square $vdd_x $driver_y(vdd_upper)
    driver_vertical $vss_x $driver_y(vss_lower) $driver_y(vss_upper)
    via1_square $vss_x $driver_y(vss_lower)
    via1_square $vss_x $driver_y(vss_upper)
}

proc driver_label {name layer x y} {
    box values [units $x] [units $y] [units $x] [units $y]
    label $name c $layer
    port make
}

# THE ROW
proc cdac_drivers {} {
    global driver_y driver_pins driver_riser driver_width driver_dev
    snap internal
    array unset driver_pins
    array unset driver_dev
    driver_levels
    foreach net {en_n en_p en_b_n en_b_p} {
        set driver_pins($net) {}
    }

    set x 1.5
    set index 0
    foreach {bit size} [driver_sizes] {
        set x [driver_bit $bit $index $x $size]
        incr index
    }
    set end [driver_snap [expr {[driver_enable $x] + 1.3}]]
    set driver_width $end

    # Global enable tracks
    foreach net {en_n en_p en_b_n en_b_p} {
        driver_track $driver_y($net) $driver_pins($net)
    }

    # RAILS AND WELLS
    rect metal1 0 [expr {$driver_y(vrefp) - 0.5}] $end [expr {$driver_y(vrefp) + 0.5}]
    rect metal1 0 [expr {$driver_y(vrefn) - 0.5}] $end [expr {$driver_y(vrefn) + 0.5}]
    driver_rail n $driver_y(vdd_upper) 0 $end
    driver_rail p $driver_y(vss_upper) 0 $end
    driver_rail p $driver_y(vss_lower) 0 $end
    driver_rail n $driver_y(vdd_lower) 0 $end
    driver_supply_straps 0.4 1.0
    driver_supply_straps [expr {$end - 0.4}] [expr {$end - 1.0}]
    rect nwell 0 [expr {$driver_y(vdd_upper) - 0.37}] $end [expr {$driver_y(up_top) + 0.6}]
    rect nwell 0 $driver_y(edge) $end [expr {$driver_y(logic_p_top) + 0.6}]

    # PORTS
    driver_label vrefp metal1 2.0 $driver_y(vrefp)
    driver_label vrefn metal1 2.0 $driver_y(vrefn)
    driver_label vdd metal1 2.0 [expr {$driver_y(vdd_lower) - 0.13}]
    driver_label vss metal1 2.0 [expr {$driver_y(vss_lower) + 0.13}]
    select clear
}
