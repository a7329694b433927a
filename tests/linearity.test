package require tcltest 2.5
namespace import ::tcltest::*

set tests_directory [file dirname [file normalize [info script]]]
set linearity_script [file join $tests_directory .. tcl linearity.tcl]
set cases [file join $tests_directory cases]
source $linearity_script

# WEIGHT AND LEVEL GENERATORS

proc ideal_weights {} {
    lmap bit {0 1 2 3 4 5 6 7 8 9} {expr {double(1 << $bit)}}
}

# Ideal weights with an error in units added to each listed bit
proc weights_with {args} {
    set weights [ideal_weights]
    foreach {bit error} $args {
        lset weights $bit [expr {[lindex $weights $bit] + $error}]
    }
    return $weights
}

proc ideal_levels {} {
    set levels {}
    for {set code 0} {$code < 1024} {incr code} {
        lappend levels [expr {double($code)}]
    }
    return $levels
}

proc levels_with {args} {
    set levels [ideal_levels]
    foreach {code error} $args {
        lset levels $code [expr {[lindex $levels $code] + $error}]
    }
    return $levels
}

proc figures {weights args} {
    set result [linearity::analyse $weights]
    lmap key $args {dict get $result $key}
}

proc level_figures {levels args} {
    set result [linearity::analyse_levels $levels]
    lmap key $args {dict get $result $key}
}

# Expected result is {values tolerance}, compared element by element
proc within_tolerance {expected actual} {
    lassign $expected values tolerance
    if {[llength $values] != [llength $actual]} {
        return 0
    }
    foreach value $values got $actual {
        if {abs($got - $value) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch within within_tolerance

# IDEAL ARRAY

test linearity-1.1 {ideal weights give the levels 0 to 1023} -body {
    expr {[linearity::levels [ideal_weights]] == [ideal_levels]}
} -result 1

test linearity-1.2 {ideal weights give zero DNL and INL} -body {
    figures [ideal_weights] dnl_lsb inl_lsb inl_rms_lsb lsb
} -match within -result {{0 0 0 1} 1e-12}

test linearity-1.3 {a uniform gain such as the attenuation leaves zero DNL and INL} -body {
    figures [lmap weight [ideal_weights] {expr {0.99729 * $weight}}] dnl_lsb inl_lsb
} -match within -result {{0 0} 1e-12}

test linearity-1.4 {DNL is listed from code 1 and INL from code 0} -body {
    set result [linearity::analyse [ideal_weights]]
    list [llength [dict get $result dnl]] [llength [dict get $result inl]]
} -result {1023 1024}

# KNOWN MSB ERROR

# One unit too many on bit 9: the levels are D below 512 and D + 1 from 512,
# so the end-point LSB is 1024/1023. The step into 512 is 2 LSB wide in
# units, giving DNL 2 * 1023/1024 - 1 = 1022/1024 there and -1/1024 at every
# other code. INL is -511/1024 at 511 and +511/1024 at 512, and the lower
# code wins the tie.
test linearity-2.1 {one unit too many on the MSB gives DNL 1022/1024 at code 512} -body {
    figures [weights_with 9 1.0] dnl_worst dnl_code
} -match within -result {{0.998046875 512} 1e-12}

test linearity-2.2 {one unit too many on the MSB gives INL 511/1024} -body {
    figures [weights_with 9 1.0] inl_worst inl_code lsb
} -match within -result {{-0.4990234375 511 1.0009775171065494} 1e-12}

test linearity-2.3 {every other step is 1/1024 narrow} -body {
    set dnl [dict get [linearity::analyse [weights_with 9 1.0]] dnl]
    list [lindex $dnl 0] [lindex $dnl 510] [lindex $dnl 512] [lindex $dnl end]
} -match within -result {{-0.0009765625 -0.0009765625 -0.0009765625 -0.0009765625} 1e-12}

# One unit short: the step into 512 has zero width, a missing code.
test linearity-2.4 {one unit short on the MSB gives DNL -1 and INL 0.5} -body {
    figures [weights_with 9 -1.0] dnl_worst dnl_code inl_lsb
} -match within -result {{-1.0 512 0.5} 1e-12}

test linearity-2.5 {half a unit too many on the MSB gives 511/1023.5 and 255.5/1023.5} -body {
    figures [weights_with 9 0.5] dnl_worst inl_lsb
} -match within -result [list [list [expr {511 / 1023.5}] [expr {255.5 / 1023.5}]] 1e-12]

test linearity-2.6 {the command line reads the bench's file and prints the figures} -body {
    exec [info nameofexecutable] $linearity_script [file join $cases weights_msb_error.txt]
} -result "dnl_lsb = 0.998047\ndnl_code = 512\ninl_lsb = 0.499023\ninl_code = 511\ninl_rms_lsb = 0.288252"

# WORST OF UNEQUAL ERRORS

# An error e8 on bit 8 and e9 on bit 9 widen the steps into codes 256 and
# 768 to 1 + e8 units and the step into 512 to 1 + e9 - e8, and leave every
# other step at one unit. The end-point LSB is (1023 + e8 + e9) / 1023.
proc expected_dnl {step e8 e9} {
    expr {$step * 1023.0 / (1023.0 + $e8 + $e9) - 1.0}
}

test linearity-3.1 {the larger DNL at the lower code is taken} -body {
    figures [weights_with 8 0.6 9 0.9] dnl_worst dnl_code
} -match within -result [list [list [expected_dnl 1.6 0.6 0.9] 256] 1e-12]

test linearity-3.2 {the larger DNL at the higher code is taken} -body {
    figures [weights_with 8 0.3 9 0.9] dnl_worst dnl_code
} -match within -result [list [list [expected_dnl 1.6 0.3 0.9] 512] 1e-12]

test linearity-3.3 {a negative DNL larger in size than a positive one is taken with its sign} -body {
    figures [weights_with 8 0.3 9 -0.4] dnl_worst dnl_code
} -match within -result [list [list [expected_dnl 0.3 0.3 -0.4] 512] 1e-12]

test linearity-3.4 {the larger INL error at the higher code is taken} -body {
    level_figures [levels_with 100 0.3 700 -0.6] inl_worst inl_code dnl_worst dnl_code
} -match within -result {{-0.6 700 -0.6 700} 1e-12}

test linearity-3.5 {the larger INL error at the lower code is taken} -body {
    level_figures [levels_with 100 -0.6 700 0.3] inl_worst inl_code dnl_worst dnl_code
} -match within -result {{-0.6 100 -0.6 100} 1e-12}

test linearity-3.6 {the worst figures are magnitudes} -body {
    level_figures [levels_with 100 -0.6 700 0.3] dnl_lsb inl_lsb
} -match within -result {{0.6 0.6} 1e-12}

test linearity-3.7 {the rms INL counts every code} -body {
    level_figures [levels_with 100 0.3 700 -0.6] inl_rms_lsb
} -match within -result [list [list [expr {sqrt((0.09 + 0.36) / 1024)}]] 1e-12]

# MISSING AND GARBLED INPUT

test linearity-4.1 {a missing file is refused} -body {
    linearity::read_weights [file join $cases no_such_weights.txt]
} -returnCodes error -match glob -result {cannot read weights "*no_such_weights.txt": *no such file*}

test linearity-4.2 {an empty file is refused} -body {
    linearity::read_weights [file join $cases weights_empty.txt]
} -returnCodes error -match glob -result {weights "*weights_empty.txt" holds no weights}

test linearity-4.3 {a missing bit is refused} -body {
    linearity::read_weights [file join $cases weights_missing_bit.txt]
} -returnCodes error -match glob -result {weights "*weights_missing_bit.txt" has no weight5}

test linearity-4.4 {a repeated bit is refused} -body {
    linearity::read_weights [file join $cases weights_repeated.txt]
} -returnCodes error -match glob -result {weights "*weights_repeated.txt" line 5 repeats weight3}

test linearity-4.5 {a garbled number is refused with its line} -body {
    linearity::read_weights [file join $cases weights_garbled.txt]
} -returnCodes error -match glob -result {weights "*weights_garbled.txt" line 3 has no number for weight2: "4.0000000000e+0x"}

test linearity-4.6 {a bit beyond the tenth is refused} -body {
    linearity::read_weights [file join $cases weights_unknown_name.txt]
} -returnCodes error -match glob -result {weights "*weights_unknown_name.txt" line 11 names no bit: "weight10"}

test linearity-4.7 {a truncated file is refused} -body {
    linearity::read_weights [file join $cases weights_truncated.txt]
} -returnCodes error -match glob -result {weights "*weights_truncated.txt" line 5 is not "name = value": "weight4 ="}

test linearity-4.8 {nine weights are refused} -body {
    linearity::analyse [lrange [ideal_weights] 0 8]
} -returnCodes error -result {9 weights given, 10 are needed}

test linearity-4.9 {a weight that is not a number is refused} -body {
    linearity::analyse [lreplace [ideal_weights] 4 4 NaN]
} -returnCodes error -result {weight4 is not a finite number: "NaN"}

test linearity-4.10 {an array with no span is refused} -body {
    linearity::analyse {0 0 0 0 0 0 0 0 0 0}
} -returnCodes error -result {levels span 0, so there is no end-point line}

test linearity-4.11 {a level that is not a number is refused} -body {
    linearity::analyse_levels [lreplace [ideal_levels] 7 7 x]
} -returnCodes error -result {level of code 7 is not a finite number: "x"}

test linearity-4.12 {the command line exits non-zero on a missing bit} -body {
    catch {exec [info nameofexecutable] $linearity_script \
        [file join $cases weights_missing_bit.txt]} message options
    list [lindex [dict get $options -errorcode] 0] [lindex [dict get $options -errorcode] 2] $message
} -match glob -result {CHILDSTATUS 1 {linearity: weights "*weights_missing_bit.txt" has no weight5}}

# READING

test linearity-5.1 {comments, blank lines, any order and number forms are read} -body {
    linearity::read_weights [file join $cases weights_format.txt]
} -result {1.0 2.0 4.0 8.0 16.0 32.0 64.0 128.0 256.0 512.0}

cleanupTests
