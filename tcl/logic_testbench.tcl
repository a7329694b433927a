package require Tcl 8.6

# Design sources as the reset testbench finds them
source [file join [file dirname [file normalize [info script]]] reset_testbench.tcl]

namespace eval logic_testbench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable bench [file join $root benches sar_logic_tb.sv]
    variable model [file join $root model rhosa_core.sv]
    variable categories {ramp sine sense sequence valid reset recovery unknown}
}

# IDEAL CORE
# Parameters of the model with ideal weights and no noise, offset or hold error
proc logic_testbench::ideal_core {} {
    set core [dict create vrefp 1.3 vrefn 0.5 vcm 0.9 offset 0 noise 0 sampling_noise 0 seed 1]
    foreach side {p n} {
        for {set bit 0} {$bit < 10} {incr bit} {
            dict set core weight_$side$bit [expr {1 << $bit}]
        }
        dict set core weight_${side}d 1
    }
    for {set term 0} {$term < 7} {incr term} {
        dict set core hold_$term 0
    }
    return $core
}

proc logic_testbench::write_core {path core} {
    set handle [open $path w]
    dict for {name value} $core {
        puts $handle "$name $value"
    }
    close $handle
}

# SOURCES
proc logic_testbench::sources {design} {
    variable bench
    variable model
    concat [list $bench $model] [reset_testbench::sources $design]
}

# Refuses a missing tool or source before anything runs
proc logic_testbench::check_inputs {designs} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed"
        }
    }
    foreach design $designs {
        foreach path [sources $design] {
            if {[string match -* $path] || [file exists $path]} {
                continue
            }
            if {[string match *_synth.v $path]} {
                error "no $path: run make synth first"
            }
            error "no $path"
        }
    }
}

# RUN
# Compiles and runs one design in folder, leaves the image, the core file and
# the log there, and returns the simulator's whole output
proc logic_testbench::run {design folder} {
    check_inputs [list $design]
    file mkdir $folder
    set core [ideal_core]
    set core_file [file join $folder core_$design.txt]
    write_core $core_file $core

    set image [file join $folder sar_logic_$design.vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 -o $image {*}[sources $design] 2>@1} output]} {
        error "iverilog failed on $design: $output"
    }
    set status [catch {exec vvp -n $image +core=$core_file \
        +vrefp=[dict get $core vrefp] +vrefn=[dict get $core vrefn] 2>@1} output]
    set handle [open [file join $folder sar_logic_$design.log] w]
    puts $handle $output
    close $handle
    if {$status} {
        error "vvp failed on $design: [lrange [split $output \n] end-4 end]"
    }
    return $output
}

# COUNTS
# Checks and errors of every category as a dict of two-element lists. Every
# line must be a count, an error, the closing line or the simulator's $finish
# note, each category must be counted once with at least one check, and its
# error lines must agree with its count.
proc logic_testbench::counts {output} {
    variable categories
    set counts [dict create]
    set listed [dict create]
    set done 0
    set number 0
    foreach line [split $output \n] {
        incr number
        if {$line eq ""} {
            continue
        } elseif {[regexp {^category (\S+) checks (\d+) errors (\d+)$} $line -> name checks errors]} {
            if {$name ni $categories} {
                error "line $number: unknown category $name"
            }
            if {[dict exists $counts $name]} {
                error "line $number: category $name counted twice"
            }
            dict set counts $name [list $checks $errors]
        } elseif {[regexp {^error timeout } $line]} {
            error "line $number: the testbench timed out"
        } elseif {[regexp {^error (\S+) at [\d.]+ ns: } $line -> name]} {
            if {$name ni $categories} {
                error "line $number: error of unknown category $name"
            }
            dict incr listed $name
        } elseif {$line eq "done"} {
            set done 1
        } elseif {![regexp {^\S+:\d+: \$finish called at \d+ \(\d+[munpf]?s\)$} $line]} {
            error "line $number: unexpected line: $line"
        }
    }
    if {!$done} {
        error "the testbench did not reach its end"
    }
    foreach name $categories {
        if {![dict exists $counts $name]} {
            error "no count for category $name"
        }
        lassign [dict get $counts $name] checks errors
        if {$checks == 0} {
            error "category $name made no checks"
        }
        set lines [expr {[dict exists $listed $name] ? [dict get $listed $name] : 0}]
        if {$lines != $errors} {
            error "category $name counts $errors errors but lists $lines"
        }
    }
    return $counts
}
