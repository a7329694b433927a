load rhosa_cdac -silent
units internal
snap internal

# UNIT AND PITCH
# A capacitor keeps 1.34 um from the metal3 of any other plate, which sets
# the column pitch and the wide row gap. Within a column each unit's bottom
# contact lies between it and the next unit.
set unit 2.0            ;# MIM side
set column_pitch 3.6
set row_pitch 3.8       ;# same plate above and below
set wide_row_pitch 5.05 ;# a plate of another bit above
set columns 32
set rows 32
set centre_x 60.0
set first_row 18.7      ;# centre of row 0

# PATTERN
# Column pairs mirrored about the centre take bits 9 to 6 in a ruler sequence
# (bit 9 at odd distances, 8 at 2 mod 4, 7 at 4 mod 8, 6 at 8), and the centre
# pair holds the small bits in row blocks mirrored about the middle.
set centre_rows {5 5 5 5 5 5 5 5 4 4 4 4 3 3 2 {1 d} {0 1} 2 3 3 4 4 4 4 5 5 5 5 5 5 5 5}

# Lanes of the centre pair from left to right. A lane at the edge of its
# column's metal3 couples to the top-plate straps (0.02 LSB over the 80 um of
# the shortest), so the long lanes run in the middle and no bit takes two
# edges.
set lane_order {15 {0 3 5 4 2 1} 16 {d 3 5 4 1 2}}

proc unit_bit {column row} {
    global centre_rows
    if {$column == 15 || $column == 16} {
        set entry [lindex $centre_rows $row]
        return [lindex $entry [expr {[llength $entry] == 1 ? 0 : $column - 15}]]
    }
    set distance [expr {$column < 15 ? 15 - $column : $column - 16}]
    for {set bit 9} {$distance % 2 == 0} {incr bit -1} {
        set distance [expr {$distance / 2}]
    }
    return $bit
}

# BUS REGION
# Bus i carries the bit in this list, centred on y = 0.7 + 0.9 i.
set bus_bits {9 8 7 6 5 4 3 2 1 0 d}
set bus_width 0.7
set bus_x1 0.0
set bus_x2 120.0

# Bottom-plate lanes in metal2 under the array: pitch within a column, pitch
# of the metal3 stubs in the bus region, the jog levels under the ring, and
# the level where each lane climbs to its stub
set lane_pitch 0.35
set stub_pitch 0.7
set jog_top 15.8
set jog_pitch 0.4
set stub_top 10.9

source [file join [file dirname [info script]] common geometry.tcl]

# GRID
set column_x {}
for {set column 0} {$column < $columns} {incr column} {
    lappend column_x [expr {$centre_x + ($column - ($columns - 1) / 2.0) * $column_pitch}]
}
set row_y [list $first_row]
for {set row 1} {$row < $rows} {incr row} {
    set step $row_pitch
    for {set column 0} {$column < $columns} {incr column} {
        if {[unit_bit $column $row] ne [unit_bit $column [expr {$row - 1}]]} {
            set step $wide_row_pitch
        }
    }
    lappend row_y [expr {[lindex $row_y end] + $step}]
}
set left_x [expr {[lindex $column_x 0] - $column_pitch}]
set right_x [expr {[lindex $column_x end] + $column_pitch}]
set bottom_y [expr {$first_row - $wide_row_pitch}]
set top_y [expr {[lindex $row_y end] + $wide_row_pitch}]

# UNITS
# The generator draws the bottom contact to the right of the capacitor;
# turned by 270 degrees it lies above. Offsets below are from the capacitor's
# centre: metal3 spans -1.2 to 2.66 in y, the bottom contact's metal4 2.16 to
# 2.64, and the top contact's metal4 -0.805 to 0.805.
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xunit w $unit l $unit
set unit_cell [lindex [cellname list children rhosa_cdac] 0]
select cell xunit
delete
set unit_count 0

proc place_unit {x y} {
    global unit_cell unit_count
    # The generator's origin lies 0.73 um right of its capacitor's centre
    set y0 [expr {$y + 0.73}]
    box values [units $x] [units $y0] [units $x] [units $y0]
    getcell $unit_cell 270 child 0 0
    identify xc$unit_count
    select clear
    incr unit_count
}

for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        place_unit [lindex $column_x $column] [lindex $row_y $row]
    }
}

# DUMMY RING
# Both plates of every dummy are tied to the ring's metal3, so extraction
# finds shorted capacitors that LVS drops.
set ring {}
foreach y [concat $bottom_y $row_y $top_y] {
    lappend ring [list $left_x $y] [list $right_x $y]
}
foreach x $column_x {
    lappend ring [list $x $bottom_y] [list $x $top_y]
}
foreach place $ring {
    lassign $place x y
    place_unit $x $y
    rect metal4 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$y + 2.4}]
}
rect metal3 [expr {$left_x - 1.2}] [expr {$bottom_y - 1.2}] [expr {$left_x + 1.2}] [expr {$top_y + 2.66}]
rect metal3 [expr {$right_x - 1.2}] [expr {$bottom_y - 1.2}] [expr {$right_x + 1.2}] [expr {$top_y + 2.66}]
rect metal3 [expr {$left_x - 1.2}] [expr {$bottom_y - 1.2}] [expr {$right_x + 1.2}] [expr {$bottom_y + 2.66}]
rect metal3 [expr {$left_x - 1.2}] [expr {$top_y - 1.2}] [expr {$right_x + 1.2}] [expr {$top_y + 2.66}]

# BOTTOM PLATES
# Units of one bit in rows a normal pitch apart share their metal3, and the
# wide gaps stay open in every column, so that each unit sees the same
# surroundings. One lane per bit and column takes a via2 into each block just
# above its lowest capacitor.
set lanes {}
for {set column 0} {$column < $columns} {incr column} {
    set bits {}
    for {set row 0} {$row < $rows} {incr row} {
        set bit [unit_bit $column $row]
        if {$bit ni $bits} {
            lappend bits $bit
        }
    }
    set lane_bits $bits
    if {[dict exists $lane_order $column]} {
        set lane_bits [dict get $lane_order $column]
        if {[lsort $lane_bits] ne [lsort $bits]} {
            error "lane order of column $column is not its bits $bits"
        }
    }
    set first [expr {[lindex $column_x $column] - ([llength $lane_bits] - 1) * $lane_pitch / 2.0}]
    foreach bit $lane_bits {
        set x [expr {$first + [lsearch $lane_bits $bit] * $lane_pitch}]
        set top $stub_top
        for {set row 0} {$row < $rows} {incr row} {
            set starts [expr {$row == 0 || [unit_bit $column [expr {$row - 1}]] ne $bit
                || [lindex $row_y $row] - [lindex $row_y [expr {$row - 1}]] > $row_pitch}]
            if {[unit_bit $column $row] eq $bit && $starts} {
                set top [expr {[lindex $row_y $row] + 1.3}]
                via2 $x $top
            }
        }
        lappend lanes [list $x $bit $top]
    }
}
set lanes [lsort -real -index 0 $lanes]

# Stub places: lanes closer than the stub pitch are spread about their mean
set clusters {}
foreach lane $lanes {
    lappend clusters [list [lindex $lane 0] 1]
    while {[llength $clusters] > 1} {
        lassign [lindex $clusters end-1] mean_a count_a
        lassign [lindex $clusters end] mean_b count_b
        set reach [expr {($count_a + $count_b) * $stub_pitch / 2.0}]
        if {$mean_b - $mean_a >= $reach} {
            break
        }
        set mean [expr {($mean_a * $count_a + $mean_b * $count_b) / ($count_a + $count_b)}]
        set clusters [lreplace $clusters end-1 end [list $mean [expr {$count_a + $count_b}]]]
    }
}
set stubs {}
foreach cluster $clusters {
    lassign $cluster mean count
    for {set i 0} {$i < $count} {incr i} {
        lappend stubs [expr {$mean + ($i - ($count - 1) / 2.0) * $stub_pitch}]
    }
}

# Lanes moving left jog from the leftmost down, lanes moving right from the
# rightmost down, so no two cross.
set indices {}
for {set i 0} {$i < [llength $lanes]} {incr i} {
    lappend indices $i
}
set jog [dict create]
set level_left 0
foreach i $indices {
    if {[lindex $stubs $i] < [lindex $lanes $i 0] - 0.001} {
        dict set jog $i [expr {$jog_top - $level_left * $jog_pitch}]
        incr level_left
    }
}
set level_right 0
foreach i [lreverse $indices] {
    if {[lindex $stubs $i] > [lindex $lanes $i 0] + 0.001} {
        dict set jog $i [expr {$jog_top - $level_right * $jog_pitch}]
        incr level_right
    }
}
foreach i $indices {
    lassign [lindex $lanes $i] x bit top
    set stub [lindex $stubs $i]
    set bus [lsearch $bus_bits $bit]
    set bus_y [expr {0.7 + 0.9 * $bus}]
    if {[dict exists $jog $i]} {
        set y [dict get $jog $i]
        rect metal2 [expr {$x - 0.07}] [expr {$y - 0.1}] [expr {$x + 0.07}] $top
        rect metal2 [expr {min($x, $stub) - 0.07}] [expr {$y - 0.1}] [expr {max($x, $stub) + 0.07}] [expr {$y + 0.1}]
        rect metal2 [expr {$stub - 0.07}] $stub_top [expr {$stub + 0.07}] [expr {$y + 0.1}]
    } else {
        rect metal2 [expr {$x - 0.07}] $stub_top [expr {$x + 0.07}] $top
    }
    via2 $stub $stub_top
    rect metal3 [expr {$stub - 0.15}] $bus_y [expr {$stub + 0.15}] $stub_top
    via2 $stub $bus_y
}

# BUSES
foreach bit $bus_bits {
    set y [expr {0.7 + 0.9 * [lsearch $bus_bits $bit]}]
    rect metal2 $bus_x1 [expr {$y - $bus_width / 2}] $bus_x2 [expr {$y + $bus_width / 2}]
}

# TOP PLATE
# Every unit's top contact reaches a via4 in the gap to its right, under a
# metal5 strap per column, and the straps meet in a bar over the top row of
# the ring. A strap and via4 pads over the gap left of column 0 give the
# first column the same neighbours as the others. Metal4 lines across the
# array would load the outer columns and the top row with their own share of
# wiring (0.5 LSB on bit 9). Magic does not stack a via4 on the capacitor
# contact.
set via4_offset 1.8
proc via4 {x y} {
    square metal4 $x $y 0.59
    square via4 $x $y 0.59
    square metal5 $x $y 0.71
}
set bar_bottom [expr {$top_y + 0.8}]
set bar_top [expr {$top_y + 2.4}]
foreach x [concat $left_x $column_x] {
    set strap [expr {$x + $via4_offset}]
    rect metal5 [expr {$strap - 0.8}] [expr {$first_row - 0.8}] [expr {$strap + 0.8}] $bar_top
}
foreach y $row_y {
    via4 [expr {$left_x + $via4_offset}] $y
}
foreach x $column_x {
    foreach y $row_y {
        rect metal4 [expr {$x + 0.8}] [expr {$y - 0.59}] [expr {$x + $via4_offset}] [expr {$y + 0.59}]
        via4 [expr {$x + $via4_offset}] $y
    }
}
rect metal5 [expr {$left_x + $via4_offset - 0.8}] $bar_bottom \
    [expr {[lindex $column_x end] + $via4_offset + 0.8}] $bar_top

# DRIVERS
source [file join [file dirname [info script]] cdac drivers.tcl]
cdac_drivers

# RING TO VSS
# A metal3 strap comes down left of the buses and the drivers to the end of
# the drivers' upper vss rail at x = 0, whose height the drivers' script
# keeps in driver_y.
set vss_y $driver_y(vss_upper)
set strap_x [expr {$left_x - 0.95}]
rect metal3 [expr {$strap_x - 0.25}] [expr {$vss_y - 0.2}] [expr {$strap_x + 0.25}] [expr {$bottom_y - 1.0}]
via2 $strap_x $vss_y
via1_square $strap_x $vss_y
rect metal1 [expr {$strap_x - 0.16}] [expr {$vss_y - 0.17}] 0.0 [expr {$vss_y + 0.17}]

# PORTS
proc port_label {name layer x y} {
    box values [units $x] [units $y] [units $x] [units $y]
    label $name c $layer
    port make
}
port_label top metal5 $centre_x [expr {($bar_bottom + $bar_top) / 2}]
foreach bit $bus_bits {
    port_label bp$bit metal2 [expr {$bus_x1 + 0.3}] [expr {0.7 + 0.9 * [lsearch $bus_bits $bit]}]
}

select top cell
gds write rhosa_cdac.gds
quit -noprompt
