package require tcltest 2.5
namespace import ::tcltest::*

set tests_directory [file dirname [file normalize [info script]]]
set root [file dirname $tests_directory]
set cases [file join $tests_directory cases]
set work [file join $root build tests logic]
source [file join $root tcl logic_testbench.tcl]

proc read_case {name} {
    variable cases
    set handle [open [file join $cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

# LOG COUNTS

test logic-1.1 {a whole log gives every category's checks and errors} -body {
    logic_testbench::counts [read_case logic_good.log]
} -result {ramp {2050 0} sine {1024 0} sense {2 0} sequence {785877 2} valid {143034 0} reset {804 0} recovery {64 0} unknown {137437 1}}

test logic-1.2 {a garbled line is refused} -body {
    logic_testbench::counts [read_case logic_garbled.log]
} -returnCodes error -result {line 8: unexpected line: category valid checks 143034 errrors 0}

test logic-1.3 {a log cut short is refused} -body {
    logic_testbench::counts [read_case logic_truncated.log]
} -returnCodes error -result {line 8: unexpected line: category valid checks 1430}

test logic-1.4 {a log without its closing line is refused} -body {
    logic_testbench::counts [read_case logic_unfinished.log]
} -returnCodes error -result {the testbench did not reach its end}

test logic-1.5 {a time-out is refused} -body {
    logic_testbench::counts [read_case logic_timeout.log]
} -returnCodes error -result {line 4: the testbench timed out}

test logic-1.6 {a category without checks is refused} -body {
    logic_testbench::counts [read_case logic_no_checks.log]
} -returnCodes error -result {category recovery made no checks}

test logic-1.7 {a category without its count is refused} -body {
    logic_testbench::counts [read_case logic_missing_category.log]
} -returnCodes error -result {no count for category sense}

test logic-1.8 {an error count that disagrees with the listed errors is refused} -body {
    logic_testbench::counts [read_case logic_error_count.log]
} -returnCodes error -result {category sequence counts 3 errors but lists 2}

test logic-1.9 {an empty log is refused} -body {
    logic_testbench::counts ""
} -returnCodes error -result {the testbench did not reach its end}

# CORE PARAMETERS

test logic-2.1 {the ideal core file holds the model's 36 parameters, one a line} -body {
    file mkdir $work
    set path [file join $work core.txt]
    logic_testbench::write_core $path [logic_testbench::ideal_core]
    set handle [open $path r]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    list [llength $lines] [llength [lsearch -all -not -regexp $lines {^[a-z_]+[0-9d]? -?[0-9.]+$}]] \
        [lsearch -inline $lines {weight_p9 *}] [lsearch -inline $lines {weight_nd *}] \
        [lsearch -inline $lines {vrefp *}] [lsearch -inline $lines {noise *}]
} -result {36 0 {weight_p9 512} {weight_nd 1} {vrefp 1.3} {noise 0}}

# BENCH REFUSALS
# The bench runs from a copy of its sources, so that a file can be left out

proc bench_copy {name} {
    variable root
    variable work
    set copy [file join $work $name]
    file delete -force $copy
    foreach path {benches/logic.tcl benches/sar_logic_tb.sv
        tcl/logic_testbench.tcl tcl/reset_testbench.tcl model/rhosa_core.sv rtl/rhosa_sar.sv} {
        file mkdir [file join $copy [file dirname $path]]
        file copy [file join $root $path] [file join $copy $path]
    }
    return $copy
}

# Exit status, and whether a figure was printed, and the first line of stderr
proc run_bench {copy args} {
    set status [catch {exec {*}$args [info nameofexecutable] [file join $copy benches logic.tcl] \
        2> [file join $copy stderr.txt]} output]
    set handle [open [file join $copy stderr.txt] r]
    set message [lindex [split [read $handle] \n] 0]
    close $handle
    list $status [regexp -line {^(failures|unknown_outputs) =} $output] $message
}

test logic-3.1 {the bench refuses a missing netlist and prints no figure} -body {
    set copy [bench_copy no_netlist]
    run_bench $copy env SIGNOFF_DIR=[file join $copy run]
} -match glob -result {1 0 {logic bench: no */build/rhosa_sar_synth.v: run make synth first}}

test logic-3.2 {the bench refuses a missing simulator and prints no figure} -body {
    set copy [bench_copy no_tool]
    run_bench $copy env PATH=[file join $copy empty] SIGNOFF_DIR=[file join $copy run]
} -result {1 0 {logic bench: iverilog is not installed}}

test logic-3.3 {the bench refuses a missing model and prints no figure} -body {
    set copy [bench_copy no_model]
    file delete [file join $copy model rhosa_core.sv]
    run_bench $copy env SIGNOFF_DIR=[file join $copy run]
} -match glob -result {1 0 {logic bench: no */model/rhosa_core.sv}}

cleanupTests
