# Control and input waveforms that follow the conversion table, for the
# front-end benches that run without the logic. Each bench has its own
# recipe in benches/*.stim.tcl, and make writes the PWL sources next to it.

namespace eval stimulus {
    variable period 62.5e-9
    variable edge 1e-9
    variable time 0.0
    variable waves
    variable levels
    variable order {}
    variable samples {}
    variable holds {}
    variable cases {}
}

proc stimulus::signal {name value} {
    variable waves
    variable levels
    variable order
    set waves($name) [list 0 $value]
    set levels($name) $value
    lappend order $name
}

# Logic signals start in the reset state, code 0 on the drivers
proc stimulus::begin {ramp_time inp inn} {
    variable time
    variable order {}
    variable samples {}
    variable holds {}
    variable cases {}
    variable sine {}
    signal trk_cm 1
    signal trk_in 0
    signal clk_cmp 0
    signal dac_en 1
    for {set bit 0} {$bit < 10} {incr bit} {
        signal dac_p$bit 0
        signal dac_n$bit 1
    }
    signal inp $inp
    signal inn $inn
    variable ramp $ramp_time
    set time $ramp_time
}

proc stimulus::set_at {when name value} {
    variable waves
    variable levels
    variable edge
    if {$levels($name) == $value} {
        return
    }
    lappend waves($name) $when $levels($name) [expr {$when + $edge}] $value
    set levels($name) $value
}

proc stimulus::code {when word} {
    for {set bit 0} {$bit < 10} {incr bit} {
        set value [expr {($word >> $bit) & 1}]
        set_at $when dac_p$bit $value
        set_at $when dac_n$bit [expr {1 - $value}]
    }
}

# Starts a named case of the bench: a window of the record from now, less
# the four tracking cycles by which a conversion's inputs lead it, to the
# start of the next case or the end. The first case starts at time zero.
proc stimulus::case {name} {
    variable cases
    variable time
    variable period
    set from [expr {[llength $cases] == 0 ? 0.0 : max(0.0, $time - 4 * $period)}]
    lappend cases $name $from
}

proc stimulus::wait {cycles} {
    variable time
    variable period
    set time [expr {$time + $cycles * $period}]
}

proc stimulus::now {} {
    variable time
    return $time
}

# One conversion with the DAC held at a fixed code from c5 to c15. Options:
#   -search 1     the trials follow the logic's search towards WORD instead
#   -track N      tracking cycles (4 in normal operation)
#   -step {C P N} the inputs step to P and N at cycle C of tracking
#   -reset C      reset is asserted at cycle C, and the next conversion
#                 starts eight cycles later
#   -hold N       cycles from the sampling edge to the next c0 (12 in
#                 normal operation); the sample is read two cycles earlier
proc stimulus::convert {inp inn word args} {
    variable time
    variable period
    variable samples
    variable holds
    array set option {-search 0 -track 4 -step {} -reset {} -hold 12}
    array set option $args
    set start $time

    # c0: tracking starts, drivers released
    set_at $start dac_en 0
    set_at $start trk_cm 1
    set_at $start trk_in 1
    set_at [expr {$start - 4 * $period}] inp $inp
    set_at [expr {$start - 4 * $period}] inn $inn
    if {$option(-step) ne {}} {
        lassign $option(-step) cycle step_inp step_inn
        set_at [expr {$start + $cycle * $period}] inp $step_inp
        set_at [expr {$start + $cycle * $period}] inn $step_inn
    }

    # Reset: code 0 at once, and the logic restarts from c15 after release
    if {$option(-reset) ne {}} {
        set assert [expr {$start + $option(-reset) * $period}]
        lappend samples [expr {$assert - 2e-9}]
        set_at $assert trk_in 0
        set_at $assert dac_en 1
        set_at $assert trk_cm 1
        code $assert 0
        set time [expr {$assert + 8 * $period}]
        return
    }

    # c4: top plates float, then the bottom plates half a cycle later
    set track $option(-track)
    set hold $option(-hold)
    lappend samples [expr {$start + $track * $period - 2e-9}]
    lappend holds [expr {$start + ($track + $hold - 2) * $period}]
    set_at [expr {$start + $track * $period}] trk_cm 0
    set_at [expr {$start + ($track + 0.5) * $period}] trk_in 0

    # c5 to c15: fixed code, held after bit 0 while the top plates go to vcm.
    # As in the logic, the code reaches the drivers at c0's falling edge and
    # stays hidden until dac_en rises, so the two never move together.
    # With -search the first trial is code 512, and at each falling edge from
    # c6 to c14 the bit under trial is kept or cleared as in WORD and the
    # next bit is set. The last trial stays on the plates after c15.
    if {$option(-search)} {
        set trial 512
        code [expr {$start + 0.5 * $period}] $trial
        for {set bit 9} {$bit > 0} {incr bit -1} {
            set trial [expr {($trial & ~(1 << $bit)) | ($word & (1 << $bit)) | (1 << ($bit - 1))}]
            code [expr {$start + ($track + 11.5 - $bit) * $period}] $trial
        }
    } else {
        code [expr {$start + 0.5 * $period}] $word
    }
    set_at [expr {$start + ($track + 1) * $period}] dac_en 1
    set_at [expr {$start + ($track + $hold - 0.5) * $period}] trk_cm 1
    set time [expr {$start + ($track + $hold) * $period}]
}

# A differential sine of PEAK volts on each side rides on the input levels
# from the current time on, in series with their PWL sources
proc stimulus::sine {peak frequency} {
    variable sine
    variable time
    set sine [list $peak $frequency $time]
}

# Time of cycle C of the conversion that started at START
proc stimulus::cycle {start cycle} {
    variable period
    return [expr {$start + $cycle * $period}]
}

# PWL sources named src_<signal>; logic levels scale with the supply ramp
proc stimulus::write {path} {
    variable waves
    variable order
    variable ramp
    variable time
    variable sine
    variable samples
    variable holds
    set channel [open $path w]
    puts $channel "* Generated by scripts/stimulus.tcl from benches/[file rootname [file tail $path]].tcl, do not edit"
    foreach name $order {
        set points {}
        set first 1
        foreach {when value} $waves($name) {
            if {$name in {inp inn}} {
                set level [format %.9g $value]
            } else {
                set level [expr {$value ? "{vdd}" : "0"}]
            }
            if {$first} {
                lappend points 0 0 [format %.9g $ramp] $level
                set first 0
            } else {
                lappend points [format %.9g $when] $level
            }
        }
        lappend points [format %.9g [expr {$time + 1e-6}]] [lindex $points end]
        set lines {}
        set node 0
        if {$sine ne {} && $name in {inp inn}} {
            lassign $sine peak frequency start
            set node sine_$name
            set sign [expr {$name eq "inp" ? 1 : -1}]
            puts $channel "vsine_$name sine_$name 0 sin(0 [format %.9g [expr {$sign * $peak}]] [format %.9g $frequency] [format %.9g $start])"
        }
        set line "vsrc_$name src_$name $node pwl("
        foreach {when value} $points {
            if {[string length $line] > 90} {
                lappend lines $line
                set line "+"
            }
            append line " $when $value"
        }
        append line " )"
        lappend lines $line
        puts $channel [join $lines \n]
    }
    puts $channel ".param stop_time=[format %.9g $time]"
    puts $channel ".control"
    foreach {list values} [list sample_times $samples hold_times $holds] {
        set words {}
        foreach value $values {
            lappend words [format %.9g $value]
        }
        puts $channel "set $list = ( $words )"
    }
    # Case windows: names, starts and ends in seconds, as three lists in
    # the same order; each case ends where the next begins, the last at
    # the end of the record
    variable cases
    if {$cases ne {}} {
        set names {}
        set starts {}
        foreach {name from} $cases {
            lappend names $name
            lappend starts [format %.9g $from]
        }
        set ends [concat [lrange $starts 1 end] [list [format %.9g $time]]]
        puts $channel "set case_names = ( $names )"
        puts $channel "set case_froms = ( $starts )"
        puts $channel "set case_tos = ( $ends )"
    }
    puts $channel ".endc"
    puts $channel ".param ramp_time=[format %.9g $ramp]"
    close $channel
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    foreach recipe $::argv {
        source $recipe
        stimulus::write [string map {.stim.tcl .stim.inc} $recipe]
    }
}
