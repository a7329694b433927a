# Writes the thd and track decks at reltol 1e-3, 1e-4 and 1e-5 into
# build/convergence, runs each at tt and ss_cold with signoff sim, and
# gathers the figure lines in build/convergence/figures.txt.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set config signoff/convergence/rhosa_convergence.toml
set folder build/convergence
file mkdir $folder

# DECKS
# The tolerance line goes right after the title line.
set runs {}
foreach bench {thd track} {
    set channel [open benches/$bench.sp r]
    set lines [split [read $channel] \n]
    close $channel
    foreach tolerance {1e-3 1e-4 1e-5} {
        set deck [open $folder/${bench}_$tolerance.sp w]
        puts $deck [lindex $lines 0]
        puts $deck ".option reltol=$tolerance"
        puts -nonewline $deck [join [lrange $lines 1 end] \n]
        close $deck
        foreach corner {tt ss_cold} {
            lappend runs ${bench}_$tolerance $corner
        }
    }
}

# RUNS
# One signoff sim for all twelve, which spreads them over the cores
set benches {}
foreach {bench corner} $runs {
    if {$bench ni $benches} {
        lappend benches $bench
    }
}
set status [catch {exec signoff sim $config {*}$benches --corner tt,ss_cold >& $folder/runs.log}]

# FIGURES
set channel [open $folder/runs.log r]
set lines [split [read $channel] \n]
close $channel
set figures [open $folder/figures.txt w]
foreach {bench corner} $runs {
    set found [lsearch -all -inline -glob $lines "$bench $corner*:*"]
    if {$found eq {}} {
        set found "$bench $corner: no figure; see $folder/runs.log"
    }
    puts $figures [join $found \n]
}
close $figures
puts [exec cat $folder/figures.txt]
exit $status
