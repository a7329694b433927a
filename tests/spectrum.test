package require tcltest 2.5
namespace import ::tcltest::*

set tests_directory [file dirname [file normalize [info script]]]
set spectrum_script [file join $tests_directory .. tcl spectrum.tcl]
set cases [file join $tests_directory cases]
source $spectrum_script

# RECORD GENERATORS

proc tone {count cycles amplitude {phase 0.3}} {
    set step [expr {2.0 * acos(-1.0) * $cycles / $count}]
    set record {}
    for {set n 0} {$n < $count} {incr n} {
        lappend record [expr {$amplitude * sin($step * $n + $phase)}]
    }
    return $record
}

proc add {first args} {
    set total $first
    foreach record $args {
        set index 0
        foreach value $record {
            lset total $index [expr {[lindex $total $index] + $value}]
            incr index
        }
    }
    return $total
}

proc offset {record value} {
    lmap sample $record {expr {$sample + $value}}
}

# Uniform noise in [-amplitude, amplitude) from a 32-bit linear congruential generator
proc lcg_noise {count amplitude {seed 12345}} {
    set state $seed
    set record {}
    for {set n 0} {$n < $count} {incr n} {
        set state [expr {(1664525 * $state + 1013904223) % 4294967296}]
        lappend record [expr {$amplitude * (2.0 * $state / 4294967296.0 - 1.0)}]
    }
    return $record
}

# Mean-square value with the mean removed, found in time and not through the FFT
proc ac_power {record} {
    set count [llength $record]
    set mean [expr {[tcl::mathop::+ {*}$record] / $count}]
    set total 0.0
    foreach value $record {
        set total [expr {$total + ($value - $mean) ** 2}]
    }
    return [expr {$total / $count}]
}

proc decibels {ratio} {
    expr {10.0 * log10($ratio)}
}

proc figure {record cycles key args} {
    dict get [spectrum::analyse $record $cycles {*}$args] $key
}

# Expected result is {value tolerance}
proc within_tolerance {expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}
customMatch within within_tolerance

set amplitude 0.75
set h2_record [add [tone 1024 511 $amplitude] [tone 1024 1022 [expr {$amplitude * 1e-3}] 1.1]]

# KNOWN HARMONIC

test spectrum-1.1 {a -60 dBc second harmonic at 511/1024 reads -60 dBc} -body {
    figure $h2_record 511 thd_db
} -match within -result {-60.0 0.5}

test spectrum-1.2 {harmonics and noise near -70 dB keep a coherent record} -body {
    set record [add [tone 128 63 $amplitude] \
        [tone 128 126 [expr {$amplitude * 10 ** (-70 / 20.0)}] 0.7] \
        [tone 128 189 [expr {$amplitude * 10 ** (-70 / 20.0)}] 2.0] \
        [lcg_noise 128 [expr {$amplitude * sqrt(1.5e-7)}]]]
    figure $record 63 signal_bin
} -result 63

test spectrum-1.3 {a coherent record at 40 dB SNDR is not refused for its noise} -body {
    set noise [lcg_noise 128 [expr {$amplitude * sqrt(1.5e-4)}] 777]
    set expected [decibels [expr {$amplitude ** 2 / 2 / [ac_power $noise]}]]
    expr {[figure [add [tone 128 63 $amplitude] $noise] 63 sndr_db] - $expected}
} -match within -result {0.0 0.1}

# FOLDED SECOND HARMONIC AND DC

# A quadratic term k*x*x gives a second harmonic of k*A/2 relative to the
# fundamental and a DC shift of k*A*A/2.
set k [expr {2e-3 / $amplitude}]
set quadratic_record [lmap x [tone 128 63 $amplitude] {expr {0.9 + $x + $k * $x * $x}}]

test spectrum-2.1 {at 63/128 the second harmonic folds to bin 2} -body {
    figure $quadratic_record 63 harmonic_bins
} -result {2 61 4 59 6 57 8 55}

test spectrum-2.2 {the folded second harmonic counts as distortion} -body {
    figure $quadratic_record 63 thd_db
} -match within -result {-60.0 0.01}

test spectrum-2.3 {a large DC offset is excluded and leaves SNDR unchanged} -body {
    set record [add [tone 128 63 $amplitude] [lcg_noise 128 1e-3]]
    expr {[figure [offset $record 5.0] 63 sndr_db] - [figure $record 63 sndr_db]}
} -match within -result {0.0 1e-6}

# SCALE AND SIGN

test spectrum-3.1 {a sine of amplitude A has signal power A*A/2} -body {
    expr {[figure [tone 1024 511 $amplitude] 511 signal_power] / ($amplitude ** 2 / 2)}
} -match within -result {1.0 1e-12}

test spectrum-3.2 {SNDR with known noise matches the time-domain power ratio} -body {
    set noise [lcg_noise 1024 [expr {$amplitude * 1e-2}]]
    set expected [decibels [expr {$amplitude ** 2 / 2 / [ac_power $noise]}]]
    expr {[figure [add [tone 1024 511 $amplitude] $noise] 511 sndr_db] - $expected}
} -match within -result {0.0 0.1}

test spectrum-3.3 {ENOB follows the SNDR of the same record} -body {
    set noise [lcg_noise 1024 [expr {$amplitude * 1e-2}]]
    set expected [decibels [expr {$amplitude ** 2 / 2 / [ac_power $noise]}]]
    expr {[figure [add [tone 1024 511 $amplitude] $noise] 511 enob] - ($expected - 1.76) / 6.02}
} -match within -result {0.0 0.02}

test spectrum-3.4 {doubling the harmonic raises THD by 6.02 dB} -body {
    set fundamental [tone 128 63 $amplitude]
    set single [add $fundamental [tone 128 126 [expr {$amplitude * 1e-3}]]]
    set double [add $fundamental [tone 128 126 [expr {$amplitude * 2e-3}]]]
    expr {[figure $double 63 thd_db] - [figure $single 63 thd_db]}
} -match within -result {6.0206 0.001}

test spectrum-3.5 {SFDR is positive and THD negative} -body {
    set record [add [tone 128 63 $amplitude] [tone 128 126 [expr {$amplitude * 1e-3}]]]
    set figures [spectrum::analyse $record 63]
    format "%.3f %.3f" [dict get $figures sfdr_db] [dict get $figures thd_db]
} -result {60.000 -60.000}

# REFUSED RECORDS

test spectrum-4.1 {a record of 63.3 cycles is not coherent} -body {
    spectrum::analyse [tone 128 63.3 $amplitude] 63
} -returnCodes error -match glob -result {record is not coherent*}

test spectrum-4.2 {a frequency error of 0.01 cycle is not coherent} -body {
    spectrum::analyse [tone 1024 511.01 $amplitude] 511
} -returnCodes error -match glob -result {record is not coherent: leakage*}

test spectrum-4.3 {a record of 127 samples is truncated} -body {
    spectrum::analyse [lrange [tone 128 63 $amplitude] 0 end-1] 63
} -returnCodes error -result {record of 127 samples is not a power of two (truncated record?)}

test spectrum-4.4 {a record of 1000 samples is truncated} -body {
    spectrum::analyse [lrange $h2_record 0 999] 511
} -returnCodes error -result {record of 1000 samples is not a power of two (truncated record?)}

test spectrum-4.5 {a record of 8 samples is too short} -body {
    spectrum::analyse [tone 8 3 $amplitude] 3
} -returnCodes error -result {record of 8 samples is too short, at least 16 are needed}

test spectrum-4.6 {an even cycle count is refused} -body {
    spectrum::analyse [tone 128 62 $amplitude] 62
} -returnCodes error -result {cycle count 62 must be odd to be coprime with 128 samples}

test spectrum-4.7 {a cycle count above N/2 is refused} -body {
    spectrum::analyse [tone 128 65 $amplitude] 65
} -returnCodes error -result {cycle count 65 must be below 64 for 128 samples}

test spectrum-4.8 {a fractional cycle count is refused} -body {
    spectrum::analyse [tone 128 63 $amplitude] 63.3
} -returnCodes error -result {cycle count "63.3" must be a positive integer}

test spectrum-4.9 {a record with nothing at the given bin is refused} -body {
    spectrum::analyse [tone 128 21 $amplitude] 63
} -returnCodes error -match regexp -result {(no signal|not coherent).* bin 63$}

test spectrum-4.10 {a sample that is not a number is refused} -body {
    spectrum::analyse [lreplace [tone 16 7 $amplitude] 5 5 NaN] 7
} -returnCodes error -result {sample 5 is not a finite number: "NaN"}

test spectrum-4.11 {a missing file is refused} -body {
    spectrum::read_samples [file join $cases no_such_record.txt]
} -returnCodes error -match glob -result {cannot read sample record "*no_such_record.txt": *no such file*}

test spectrum-4.12 {an empty file is refused} -body {
    spectrum::read_samples [file join $cases samples_empty.txt]
} -returnCodes error -match glob -result {sample record "*samples_empty.txt" holds no samples}

test spectrum-4.13 {a file of comments alone is refused} -body {
    spectrum::read_samples [file join $cases samples_comments_only.txt]
} -returnCodes error -match glob -result {sample record "*samples_comments_only.txt" holds no samples}

test spectrum-4.14 {a garbled line is refused with its line number} -body {
    spectrum::read_samples [file join $cases samples_garbled.txt]
} -returnCodes error -match glob -result {sample record "*samples_garbled.txt" line 3 is not a number: "1.0e-3x"}

test spectrum-4.15 {an unknown option is refused} -body {
    spectrum::analyse $h2_record 511 -window hann
} -returnCodes error -result {unknown option "-window": should be -harmonics}

test spectrum-4.16 {a harmonic order below 2 is refused} -body {
    spectrum::analyse $h2_record 511 -harmonics 1
} -returnCodes error -result {harmonic order "1" must be an integer of at least 2}

# LARGEST SPUR

proc spur_record {first_bin first_dbc second_bin second_dbc} {
    variable amplitude
    add [tone 128 63 $amplitude] \
        [tone 128 $first_bin [expr {$amplitude * 10 ** ($first_dbc / 20.0)}] 0.4] \
        [tone 128 $second_bin [expr {$amplitude * 10 ** ($second_dbc / 20.0)}] 1.9]
}

proc spur_figures {record} {
    set figures [spectrum::analyse $record 63]
    format "%.2f %.2f" [dict get $figures sfdr_db] [dict get $figures thd_db]
}

test spectrum-5.1 {SFDR takes the larger spur when it sits at the lower bin} -body {
    format %.2f [figure [spur_record 10 -50 40 -56] 63 sfdr_db]
} -result 50.00

test spectrum-5.2 {SFDR takes the larger spur when it sits at the higher bin} -body {
    format %.2f [figure [spur_record 10 -56 40 -50] 63 sfdr_db]
} -result 50.00

test spectrum-5.3 {a larger harmonic at bin 2 beside a smaller spur at bin 40} -body {
    spur_figures [spur_record 2 -50 40 -56]
} -result {50.00 -50.00}

test spectrum-5.4 {a smaller harmonic at bin 2 beside a larger spur at bin 40} -body {
    spur_figures [spur_record 2 -56 40 -50]
} -result {50.00 -56.00}

# READING AND OPTIONS

test spectrum-6.1 {comments, blank lines and number forms are read} -body {
    spectrum::read_samples [file join $cases samples_format.txt]
} -result {0.5 -0.25 0.001 25.0 0.75 -3.0}

test spectrum-6.2 {the FFT matches a direct DFT} -body {
    set record [lcg_noise 16 1.0 99]
    set power [spectrum::power_spectrum $record]
    set worst 0.0
    for {set bin 0} {$bin <= 8} {incr bin} {
        set real 0.0
        set imaginary 0.0
        for {set n 0} {$n < 16} {incr n} {
            set angle [expr {2.0 * acos(-1.0) * $bin * $n / 16}]
            set real [expr {$real + [lindex $record $n] * cos($angle)}]
            set imaginary [expr {$imaginary - [lindex $record $n] * sin($angle)}]
        }
        set direct [expr {($real ** 2 + $imaginary ** 2) / 256.0}]
        if {$bin != 0 && $bin != 8} {
            set direct [expr {2.0 * $direct}]
        }
        set worst [expr {max($worst, abs([lindex $power $bin] - $direct))}]
    }
    set worst
} -match within -result {0.0 1e-12}

test spectrum-6.3 {a harmonic beyond -harmonics counts as noise} -body {
    set record [add [tone 128 63 $amplitude] [tone 128 252 [expr {$amplitude * 1e-3}]]]
    list [format %.2f [figure $record 63 thd_db]] \
        [expr {[figure $record 63 thd_db -harmonics 3] < -200}] \
        [format %.2f [figure $record 63 sndr_db -harmonics 3]]
} -result {-60.00 1 60.00}

test spectrum-6.4 {harmonics folding onto DC or the fundamental are skipped} -body {
    figure [tone 16 1 $amplitude] 1 harmonic_bins -harmonics 17
} -result {2 3 4 5 6 7 8}

# COMMAND LINE

test spectrum-7.1 {the command line prints the four figures} -setup {
    set record [add [tone 128 63 $amplitude] [tone 128 126 [expr {$amplitude * 1e-3}]]]
    set path [makeFile [join [lmap value $record {format %.17g $value}] \n] record_63_128.txt]
} -body {
    exec [info nameofexecutable] $spectrum_script $path 63
} -cleanup {
    removeFile record_63_128.txt
} -result "sndr_db = 60.000\nsfdr_db = 60.000\nthd_dbc = -60.000\nenob = 9.674"

test spectrum-7.2 {the command line exits non-zero on a garbled record} -body {
    catch {exec [info nameofexecutable] $spectrum_script \
        [file join $cases samples_garbled.txt] 63} message options
    list [lrange [dict get $options -errorcode] 0 0] [lindex [dict get $options -errorcode] 2] $message
} -match glob -result {CHILDSTATUS 1 {spectrum: sample record "*samples_garbled.txt" line 3 is not a number: "1.0e-3x"}}

cleanupTests
