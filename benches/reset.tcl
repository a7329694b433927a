# Reset bench of the control logic (design review S3): the reset testbench
# runs on the synthesised netlist of rhosa_sar with the kit's functional cell
# models in Icarus Verilog, releasing reset in both clock halves and near a
# rising edge. Prints the errors of two categories as figures:
#   release_errors  a first c0 after release not preceded by c15's low half
#   overlap_errors  trk_in and dac_en high together after any clock edge
# Exits non-zero when a tool or the netlist is missing, the run does not
# reach its end, or a category made no checks.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl reset_testbench.tcl]
set work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build reset]}]

proc fail {message} {
    puts stderr "reset bench: $message"
    exit 1
}

if {[catch {reset_testbench::run gates [file join $work sar_reset_tb.vvp]} output]} {
    fail $output
}
puts $output
if {![reset_testbench::finished $output]} {
    fail "the testbench did not reach its end"
}
foreach category {release overlap} {
    if {[catch {reset_testbench::count $output $category} count]} {
        fail $count
    }
    lassign $count checks errors
    if {$checks == 0} {
        fail "category $category made no checks"
    }
    puts "${category}_errors = $errors"
}
