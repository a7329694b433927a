package require Tcl 8.6

# Runs the reset testbench of the control logic (benches/sar_reset_tb.sv) in
# Icarus Verilog and reads its per-category counts. Used by the reset bench
# and by the logic tests, so that both compile the same sources the same way.

namespace eval reset_testbench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable bench [file join $root benches sar_reset_tb.sv]
}

# Design sources of the RTL, or of the synthesised netlist with the kit's
# functional cell models (0.1 ns unit delay, so that clock-to-output order
# stays visible)
proc reset_testbench::sources {design} {
    variable root
    switch -- $design {
        rtl {
            return [list [file join $root rtl rhosa_sar.sv]]
        }
        gates {
            global env
            set kit [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] \
                sky130A libs.ref sky130_fd_sc_hd verilog]
            return [list [file join $root build rhosa_sar_synth.v] -DFUNCTIONAL -DUNIT_DELAY=#0.1 \
                [file join $kit primitives.v] [file join $kit sky130_fd_sc_hd.v]]
        }
        default {
            error "unknown design $design: rtl or gates"
        }
    }
}

# Compiles the testbench with the design into image and runs it; returns the
# simulator's whole output, or an error naming the missing tool or file, or
# the failing step with its output
proc reset_testbench::run {design image} {
    variable bench
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed"
        }
    }
    set sources [sources $design]
    foreach path [concat [list $bench] $sources] {
        if {![string match -* $path] && ![file exists $path]} {
            if {[string match *_synth.v $path]} {
                error "no $path: run make synth first"
            }
            error "no $path"
        }
    }
    file mkdir [file dirname $image]
    file delete $image
    if {[catch {exec iverilog -g2012 -o $image $bench {*}$sources 2>@1} output]} {
        error "iverilog failed: $output"
    }
    if {[catch {exec vvp -n $image 2>@1} output]} {
        error "vvp failed: $output"
    }
    return $output
}

# 1 when the output shows the testbench's last line and no time-out
proc reset_testbench::finished {output} {
    expr {[regexp -line {^done$} $output] && ![regexp -line {^error timeout} $output]}
}

# Checks and errors of one category as a two-element list, or an error when
# the output has no count for it
proc reset_testbench::count {output name} {
    if {![regexp -line "^category $name checks (\\d+) errors (\\d+)$" $output -> checks errors]} {
        error "no count for category $name"
    }
    list $checks $errors
}
