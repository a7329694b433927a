package require tcltest 2.5
namespace import ::tcltest::*

set tests_directory [file dirname [file normalize [info script]]]
set cases [file join $tests_directory cases]
set root [file dirname $tests_directory]
source [file join $root tcl spectrum.tcl]
source [file join $root tcl model.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_test_[pid]]
file mkdir $work

# Points on the ellipse of a 1.5 Vppd sine at 15/32 MHz, with the error
# of the given coefficients
proc ellipse {coefficients count} {
    set points {}
    for {set index 0} {$index < $count} {incr index} {
        set phase [expr {2 * acos(-1) * $index * 15.0 / 64}]
        set x [expr {0.75 * sin($phase)}]
        set s [expr {0.75 * 2 * acos(-1) * 0.46875 * cos($phase)}]
        set curve [expr {-(2 * acos(-1) * 0.46875) ** 2 * $x}]
        lappend points [list $x $s $curve [model::hold_error $coefficients $x $s $curve]]
    }
    return $points
}

proc close_to {values expected tolerance} {
    foreach value $values reference $expected {
        if {abs($value - $reference) > $tolerance} {
            return 0
        }
    }
    return 1
}

# HOLD-ERROR FIT

test model-1.1 {the fit recovers every coefficient from twelve points} -body {
    set coefficients {1e-5 -8e-4 -9e-3 2e-6 -3e-6 -1e-4 -2e-4}
    lassign [model::fit [ellipse $coefficients 12]] fitted residual
    list [close_to $fitted $coefficients 1e-12] [expr {$residual < 1e-15}]
} -result {1 1}

test model-1.2 {a slope term keeps its sign and size} -body {
    lassign [model::fit [ellipse {0 0 2e-3 0 0 0 0} 12]] fitted
    close_to $fitted {0 0 2e-3 0 0 0 0} 1e-12
} -result 1

test model-1.3 {an x^2 x'' term and a slope term are told apart} -body {
    lassign [model::fit [ellipse {0 0 0 0 0 -1e-4 0} 12]] fitted
    close_to $fitted {0 0 0 0 0 -1e-4 0} 1e-12
} -result 1

test model-1.4 {the residual reports a point off the polynomial} -body {
    set points [ellipse {0 1e-3 0 0 0 0 0} 12]
    lset points 3 3 [expr {[lindex $points 3 3] + 1e-3}]
    lassign [model::fit $points] fitted residual
    expr {$residual > 1e-4}
} -result 1

test model-1.5 {too few points are refused} -body {
    model::fit [ellipse {0 0 0 0 0 0 0} 8]
} -returnCodes error -match glob -result {*at least 9 points*}

test model-1.6 {points at one input and slope are refused} -body {
    model::fit [lrepeat 12 {0.1 0.5 -0.8 0.0}]
} -returnCodes error -match glob -result {*not independent*}

test model-1.7 {a DC record with no slope is refused} -body {
    set points {}
    foreach x {-0.7 -0.5 -0.3 -0.1 0.1 0.3 0.5 0.7 0.2 0.4 -0.2 -0.4} {
        lappend points [list $x 0.0 0.0 0.0]
    }
    model::fit $points
} -returnCodes error -match glob -result {*zero at every point*}

# STIMULUS

test model-2.1 {the stimulus gives the differential peak and the sampling edges} -body {
    set sine [model::stimulus [file join $cases model_stimulus.inc]]
    list [dict get $sine peak] [dict get $sine frequency] [lmap edge [dict get $sine edges] {format %.4e $edge}]
} -result {0.5 250000 {2.0000e-06 3.0000e-06 4.0000e-06}}

test model-2.2 {the input and its derivatives at a crest, a falling zero crossing and before the start} -body {
    set sine [model::stimulus [file join $cases model_stimulus.inc]]
    close_to [concat [model::sine_at $sine 2e-6] [model::sine_at $sine 3e-6] [model::sine_at $sine 0.5e-6]] \
        {0.5 0 -1.23370055 0 -0.785398163 0 0 0 0} 1e-8
} -result 1

test model-2.3 {sides of different size are refused} -body {
    model::stimulus [file join $cases model_stimulus_unequal.inc]
} -returnCodes error -match glob -result {*not one differential sine*}

test model-2.4 {a stimulus without sample times is refused} -body {
    model::stimulus [file join $cases model_stimulus_no_times.inc]
} -returnCodes error -match glob -result {*no sample times*}

test model-2.5 {a missing stimulus is refused} -body {
    model::stimulus [file join $cases no_such_stimulus.inc]
} -returnCodes error -match glob -result {cannot read*}

# READING

test model-3.1 {a garbled held sample is refused} -body {
    model::read_numbers [file join $cases model_held_garbled.txt]
} -returnCodes error -match glob -result {*line 3 is not a number*}

test model-3.2 {figures are read from print and echo lines only when numeric} -body {
    set figures [model::figures "noise_mv = 2.0e-01\n  weight_p9 = 510.7\nname = nan\nstress worst device: x\nerror_lsb=1"]
    lsort -stride 2 -index 0 $figures
} -result {error_lsb 1.0 noise_mv 0.2 weight_p9 510.7}

test model-3.3 {a missing figure stops the bench} -body {
    model::figure [dict create noise_mv 0.2] offset_mv comparator_offset
} -returnCodes error -result {comparator_offset printed no offset_mv}

test model-3.4 {a deck whose include is missing is refused} -body {
    set env(PDK_ROOT) [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set header [file join $work header.spice]
    model::write_file $header "* header\n"
    model::deck tests/cases/model_missing_include.sp $header $header
} -returnCodes error -match glob -result {cannot read include "benches/no_such_file.inc"}

# FRONT-END SPECTRUM

test model-4.1 {a cubic hold error of -60 dBc reads as -60 dBc} -body {
    # x^3 puts a third of its size at the third harmonic: c A^3 / 4 over A,
    # and x^2 x'' is -w^2 x^3 on the sine
    set omega [expr {2 * acos(-1) * 63.0 / 128}]
    set parameters [dict create]
    foreach index {0 1 2 3 4 5 6} value [list 0 0 0 0 0 [expr {-4e-3 / 0.5625 / $omega ** 2}] 0] {
        dict set parameters hold_$index $value
    }
    format %.1f [model::frontend_thd $parameters]
} -result -60.0

test model-4.2 {a square-law hold error of -60 dBc reads as -60 dBc} -body {
    set parameters [dict create]
    foreach index {0 1 2 3 4 5 6} value [list 0 0 0 [expr {2e-3 / 0.75}] 0 0 0] {
        dict set parameters hold_$index $value
    }
    format %.1f [model::frontend_thd $parameters]
} -result -60.0

# MODEL RUNS

proc ideal_core {} {
    set core [dict create vrefp 1.3 vrefn 0.5 vcm 0.9 offset 0 noise 0 sampling_noise 0 seed 1]
    foreach side {p n} {
        foreach bit {0 1 2 3 4 5 6 7 8 9} {
            dict set core weight_$side$bit [expr {1 << $bit}]
        }
        dict set core weight_${side}d 1
    }
    foreach index {0 1 2 3 4 5 6} {
        dict set core hold_$index 0
    }
    return $core
}

proc levels_file {codes} {
    global work
    set path [file join $work levels.txt]
    set channel [open $path w]
    foreach code $codes {
        puts $channel [expr {($code - 511.5) * 1.6 / 1024}]
    }
    close $channel
    return $path
}

test model-5.1 {the ideal model converts code centres to their codes} -body {
    model::convert [file join $work ideal] [ideal_core] +dc=[levels_file {12 1011 150 873 0 1023}]
} -result {12 1011 150 873 0 1023}

test model-5.2 {a comparator offset of 2 LSB on the top plates moves the codes up} -body {
    # The offset is the trip point in top_p - top_n, which falls as the
    # input rises, so a positive offset reads as a higher input
    set core [ideal_core]
    dict set core offset [expr {2 * 1.6 / 1024}]
    model::convert [file join $work offset] $core +dc=[levels_file {12 573}]
} -result {14 575}

test model-5.3 {a missing parameter stops the model} -body {
    model::convert [file join $work missing] [dict remove [ideal_core] hold_6] +dc=[levels_file {12}]
} -returnCodes error -match glob -result {*35 parameters*36 expected*}

test model-5.4 {an unknown parameter stops the model} -body {
    model::convert [file join $work unknown] [dict replace [dict remove [ideal_core] hold_6] hold_7 0] +dc=[levels_file {12}]
} -returnCodes error -match glob -result {*unknown parameter hold_7*}

test model-5.5 {the code rows' DC inputs give their own codes on the ideal model} -body {
    model::convert_dc [file join $work dc_ideal] [ideal_core]
} -result {12 1011 150 873 300 723 450 573}

test model-5.6 {the DC conversion runs with the noise off} -body {
    # 3 mV of comparator noise would move codes half an LSB from a threshold
    set core [ideal_core]
    dict set core noise 3e-3
    dict set core sampling_noise 3e-3
    dict set core offset [expr {-3 * 1.6 / 1024}]
    model::convert_dc [file join $work dc_noise] $core
} -result {9 1008 147 870 297 720 447 570}

test model-5.7 {the odd hold terms leave a DC input alone} -body {
    set core [ideal_core]
    dict set core hold_1 0.01
    dict set core hold_5 0.01
    model::convert [file join $work odd_terms] $core +dc=[levels_file {12 1011 450 573}]
} -result {12 1011 450 573}

test model-5.8 {the top plates before bit 0 of a code centre are half an LSB apart} -body {
    set tops [file join $work tops.txt]
    model::convert [file join $work tops] [ideal_core] +dc=[levels_file {12 1011}] +tops=$tops
    set edges [model::read_numbers $tops]
    list [expr {[llength $edges] >= 20}] \
        [format %.4f [expr {[lindex $edges 9] / (1.6 / 1024)}]] [format %.4f [expr {[lindex $edges 19] / (1.6 / 1024)}]]
} -result {1 0.5000 -0.5000}

file delete -force $work
cleanupTests
