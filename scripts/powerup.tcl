# Usage: tclsh scripts/powerup.tcl ?gather?
#
# Runs the two power-up benches of signoff/powerup/rhosa_powerup.toml and
# writes their figures into build/powerup/result.md. With gather, the
# figures are read again from the last run's log without simulating.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set config signoff/powerup/rhosa_powerup.toml
set folder build/powerup
set corner tt_1v71
set benches {powerup powerup_together}
set simulate [expr {[lindex $argv 0] ne "gather"}]
file mkdir $folder
file delete -force $folder/result.md

# RUNS
puts "powerup: $benches at $corner"
set status 0
if {$simulate} {
    set started [clock seconds]
    set status [catch {exec signoff sim $config {*}$benches --corner $corner >& $folder/runs.log}]
    set minutes [format %.1f [expr {([clock seconds] - $started) / 60.0}]]
    set timing "in $minutes min"
} else {
    set timing "(figures gathered again from its log)"
}

set channel [open $folder/runs.log r]
set lines [split [read $channel] \n]
close $channel

# FIGURES
# A bench with a figure missing fails, so a run that stopped early is never
# read as one without current.
set names {
    refp_peak_ma refn_peak_ma vcm_peak_ma inp_peak_ma inn_peak_ma vdda_back_peak_ma
    refp_held_ma vcm_held_ma
    refp_conversion_peak_ma refn_conversion_peak_ma vcm_conversion_peak_ma
    inp_conversion_peak_ma inn_conversion_peak_ma
    code1 expected1 code2 expected2 error_lsb
}
# signoff prints one line a run: BENCH CORNER: name=value, name=value, ...
set failures {}
foreach bench $benches {
    set figures($bench) {}
    foreach line $lines {
        if {![regexp "^$bench $corner: (.*)\$" $line -> items]} {
            continue
        }
        foreach item [split $items ,] {
            if {[regexp {^\s*(\w+)=(\S+)\s*$} $item -> name value] && [string is double -strict $value]} {
                dict set figures($bench) $name $value
            }
        }
    }
    foreach name $names {
        if {![dict exists $figures($bench) $name]} {
            lappend failures "$bench: no $name (see $folder/runs.log)"
        }
    }
    if {[dict exists $figures($bench) error_lsb] && [dict get $figures($bench) error_lsb] > 0} {
        lappend failures "$bench: codes off by [dict get $figures($bench) error_lsb] LSB"
    }
}
if {$status && $failures eq {}} {
    lappend failures "signoff sim exited with an error (see $folder/runs.log)"
}

proc figure {bench name {format %.3g}} {
    global figures
    if {![dict exists $figures($bench) $name]} {
        return "missing"
    }
    return [format $format [dict get $figures($bench) $name]]
}

# RESULT
set commit [string trim [exec git rev-parse --short HEAD]]
if {[exec git status --porcelain --untracked-files=no] ne ""} {
    append commit " with uncommitted changes"
}
set date [clock format [file mtime $folder/runs.log] -format %Y-%m-%d]

set result [open $folder/result.md w]
puts $result "# RHOSA power-up

The whole converter on transistors, with the logic through d_cosim, at tt and vdd = 1.71 V. vdda and vddd ramp from 0 to 1.71 V between 2 and 12 us, then reset is released and two conversions follow at codes 12 and 1011. In the first run the references (vrefp 1.3 V, vrefn 0.5 V), vcm (0.9 V) and the inputs are applied between 0.5 and 1.5 us, ahead of vdda. In the second they ramp with vdda. Every pin is fed through the impedances of the front-end harness (2 ohm, 10 ohm and 100 ohm), and the supplies are held at 0 V before their ramp. Commit $commit, corner $corner, run on $date $timing.

## Currents

Peak currents in mA drawn from each source, from 0.1 us to reset release. The first 0.1 us is left out because the logic's bridges step to vdd at time zero, a bench artefact. The held figures are taken at 1.9 us, just before vdda starts to ramp. The current back into vdda is the largest that leaves the core by its vdda pin, which only a pin above vdda can drive.

| Figure | Pins ahead of vdda | Pins with vdda |
|---|---|---|"
foreach {label name} {
    "vrefp, peak" refp_peak_ma
    "vrefp, held" refp_held_ma
    "vcm, peak" vcm_peak_ma
    "vcm, held" vcm_held_ma
    "vrefn, peak" refn_peak_ma
    "inp, peak" inp_peak_ma
    "inn, peak" inn_peak_ma
    "back into vdda, peak" vdda_back_peak_ma
} {
    puts $result "| $label | [figure powerup $name] | [figure powerup_together $name] |"
}
puts $result "
For scale, the peaks over the two conversions, where the DAC drivers switch the arrays:

| Figure | Pins ahead of vdda | Pins with vdda |
|---|---|---|"
foreach {label name} {
    vrefp refp_conversion_peak_ma
    vrefn refn_conversion_peak_ma
    vcm vcm_conversion_peak_ma
    inp inp_conversion_peak_ma
    inn inn_conversion_peak_ma
} {
    puts $result "| $label | [figure powerup $name] | [figure powerup_together $name] |"
}
puts $result "
## Codes

| Conversion | Expected | Pins ahead of vdda | Pins with vdda |
|---|---|---|---|"
foreach conversion {1 2} {
    puts $result "| $conversion | [figure powerup expected$conversion %.0f] | [figure powerup code$conversion %.0f] | [figure powerup_together code$conversion %.0f] |"
}
if {$failures ne {}} {
    puts $result "\n## Failures\n"
    foreach failure $failures {
        puts $result "- $failure"
    }
}
close $result

puts [exec cat $folder/result.md]
exit [expr {$failures ne {}}]
