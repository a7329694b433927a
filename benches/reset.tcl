# Reset bench of the control logic (design review S3): the reset testbench
# runs on the synthesised netlist of rhosa_sar with the kit's functional cell
# models in Icarus Verilog, releasing reset in both clock halves and near a
# rising edge. Prints the errors of two categories as figures:
#   release_errors  a first c0 after release not preceded by c15's low half
#   overlap_errors  trk_in and dac_en high together after any clock edge
# Exits non-zero when a tool or the netlist is missing, the run does not
# reach its end, or a category made no checks.

set root [file dirname [file dirname [file normalize [info script]]]]
set netlist [file join $root build rhosa_sar_synth.v]
set kit [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] \
    sky130A libs.ref sky130_fd_sc_hd verilog]
set work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build reset]}]

proc fail {message} {
    puts stderr "reset bench: $message"
    exit 1
}

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}
foreach path [list $netlist [file join $kit primitives.v] [file join $kit sky130_fd_sc_hd.v]] {
    if {![file exists $path]} {
        fail "no $path (the netlist comes from make synth)"
    }
}

file mkdir $work
set image [file join $work sar_reset_tb.vvp]
if {[catch {exec iverilog -g2012 -o $image [file join $root benches sar_reset_tb.sv] $netlist \
        -DFUNCTIONAL -DUNIT_DELAY=#0.1 \
        [file join $kit primitives.v] [file join $kit sky130_fd_sc_hd.v] 2>@1} output]} {
    fail "iverilog failed: $output"
}
if {[catch {exec vvp -n $image 2>@1} output]} {
    fail "vvp failed: $output"
}
puts $output
if {![regexp -line {^done$} $output] || [regexp -line {^error timeout} $output]} {
    fail "the testbench did not reach its end"
}
foreach category {release overlap} {
    if {![regexp -line "^category $category checks (\\d+) errors (\\d+)$" $output -> checks errors]} {
        fail "no count for category $category"
    }
    if {$checks == 0} {
        fail "category $category made no checks"
    }
    puts "${category}_errors = $errors"
}
