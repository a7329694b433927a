set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tcl/spectrum.tcl
source tcl/model.tcl

set folder build/datasheet
file mkdir $folder
set sample 1

proc fail {message} {
    puts stderr "datasheet data: $message"
    exit 1
}

proc write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc read_core {path} {
    set parameters [dict create]
    foreach line [split [model::read_file $path] \n] {
        if {[llength $line] == 2} {
            dict set parameters {*}$line
        }
    }
    return $parameters
}

# Power of each bin relative to the fundamental's in dB, and the figures
proc spectrum_lines {codes cycles title} {
    set figures [spectrum::analyse $codes $cycles]
    set power [spectrum::power_spectrum $codes]
    set carrier [lindex $power $cycles]
    set lines [list "# $title" [format "# sndr_db %.2f sfdr_db %.2f thd_dbc %.2f" \
        [dict get $figures sndr_db] [dict get $figures sfdr_db] [dict get $figures thd_db]]]
    set count [llength $codes]
    for {set bin 1} {$bin < [llength $power]} {incr bin} {
        lappend lines [format "%.6f %.2f" [expr {double($bin) / $count}] \
            [expr {10 * log10(max([lindex $power $bin], 1e-30) / $carrier)}]]
    }
    return [list $lines $figures]
}

# MODEL BENCH
# Sample 1 of the model bench at tt is plotted. signoff draws two samples at
# the least, and the first is the same draw as the sign-off's sample 1.
if {[catch {exec signoff sim signoff/rhosa.toml model --corner tt --samples 2 >@ stdout 2>@ stderr} message]} {
    fail "the model bench failed: $message"
}
set run [glob -nocomplain build/signoff/rhosa.sim.model/spec/model/tt_sample_$sample]
if {$run eq ""} {
    fail "no run folder of tt sample $sample"
}
set parameters [read_core [file join $run model core.txt]]
set codes [lmap value [model::read_numbers [file join $run model codes.txt]] {expr {int($value)}}]
lassign [spectrum_lines $codes 511 "model, tt, mismatch sample $sample, 1.5 Vppd at 511/1024 of fs, 1024 points"] lines
write_lines [file join $folder model_spectrum.txt] $lines

# LINEARITY
# A ramp of 128 points a code through the model with its noise off; code
# widths from the histogram, the end codes left out. The ramp runs 32 LSB
# past each end, so the comparator's offset (up to 8 LSB) leaves no code
# near the ends unreached.
set points 128
set overrange 32
dict set parameters noise 0.0
dict set parameters sampling_noise 0.0
set levels {}
for {set index 0} {$index < (1024 + 2 * $overrange) * $points} {incr index} {
    lappend levels [format %.9g [expr {(($index + 0.5) / $points - 512 - $overrange) * $model::lsb}]]
}
write_lines [file join $folder ramp.txt] $levels
if {[catch {model::convert [file join $folder ramp] $parameters +dc=[file join $folder ramp.txt]} ramp]} {
    fail $ramp
}
set count [lrepeat 1024 0]
foreach code $ramp {
    lset count $code [expr {[lindex $count $code] + 1}]
}
set widths [lrange $count 1 end-1]
set mean [expr {([tcl::mathop::+ {*}$widths]) / double([llength $widths])}]
set lines [list "# model, tt, mismatch sample $sample, noise off, ramp of $points points a code" "# code dnl_lsb inl_lsb"]
set inl 0.0
set worst_dnl 0.0
set worst_inl 0.0
for {set code 1} {$code < 1023} {incr code} {
    set dnl [expr {[lindex $count $code] / $mean - 1}]
    set inl [expr {$inl + $dnl}]
    set worst_dnl [expr {max($worst_dnl, abs($dnl))}]
    set worst_inl [expr {max($worst_inl, abs($inl))}]
    lappend lines [format "%d %.4f %.4f" $code $dnl $inl]
}
lset lines 0 "[lindex $lines 0], worst DNL [format %.3f $worst_dnl] LSB, worst INL [format %.3f $worst_inl] LSB"
write_lines [file join $folder model_linearity.txt] $lines

# TRANSISTOR FFT
# The record of `make fft`, and the model on the same input with the
# parameters of a nominal run at tt: 128 points at 63/128 of fs, with the
# model's noise estimate and without it
set fft build/fft/codes.txt
if {![file readable $fft]} {
    fail "no transistor record at $fft; run make fft first"
}
set codes {}
foreach line [split [model::read_file $fft] \n] {
    if {[string trim $line] ne "" && ![string match #* $line]} {
        lappend codes [expr {int($line)}]
    }
}
if {[llength $codes] != 128} {
    fail "$fft holds [llength $codes] codes, not 128"
}
lassign [spectrum_lines $codes 63 "transistors, tt, nominal devices, 1.5 Vppd at 63/128 of fs, 128 points"] lines circuit
write_lines [file join $folder fft_spectrum.txt] $lines

if {[catch {exec signoff sim signoff/rhosa.toml model --corner tt --samples 0 >@ stdout 2>@ stderr} message]} {
    fail "the nominal model bench failed: $message"
}
set nominal [glob -nocomplain build/signoff/rhosa.sim.model/spec/model/tt]
if {$nominal eq ""} {
    fail "no run folder of the nominal tt run"
}
set parameters [read_core [file join $nominal model core.txt]]
set sine [list +sine=0.75 +frequency=[expr {63.0 / 128 * 1e6}] +points=128]
if {[catch {model::convert [file join $folder model_fft] $parameters {*}$sine} codes]} {
    fail $codes
}
lassign [spectrum_lines $codes 63 "model, tt, nominal devices, noise estimate on, 1.5 Vppd at 63/128 of fs, 128 points"] lines model
write_lines [file join $folder model_fft_spectrum.txt] $lines
dict set parameters noise 0.0
dict set parameters sampling_noise 0.0
if {[catch {model::convert [file join $folder model_fft_quiet] $parameters {*}$sine} codes]} {
    fail $codes
}
set quiet [spectrum::analyse $codes 63]
foreach {name figures} [list transistors $circuit model $model "model, noise off" $quiet] {
    puts [format "%s at 63/128: sndr_db %.2f sfdr_db %.2f thd_dbc %.2f" $name \
        [dict get $figures sndr_db] [dict get $figures sfdr_db] [dict get $figures thd_db]]
}
