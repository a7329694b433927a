# Runs the stress, track and convert benches at the crossings of
# signoff/crossings/rhosa_crossings.toml and gathers each bench's figure
# lines in build/crossings/figures.txt.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set config signoff/crossings/rhosa_crossings.toml
set folder build/crossings
file mkdir $folder

# BENCHES
# One signoff sim for the three benches at every corner of the configuration,
# JOBS runs at a time (the first argument, every core if not given)
set jobs {}
if {$argc} {
    set jobs [list -j [lindex $argv 0]]
}
set status [catch {exec signoff sim $config stress track convert {*}$jobs >& $folder/runs.log}]
set channel [open $folder/runs.log r]
set lines [split [read $channel] \n]
close $channel
set figures [open $folder/figures.txt w]
foreach bench {stress track convert} {
    set found [lsearch -all -inline -glob $lines "$bench *:*"]
    if {$found eq {}} {
        set found "$bench: no figure; see $folder/runs.log"
    }
    puts $figures [join $found \n]
}
close $figures
puts [exec cat $folder/figures.txt]
exit $status
