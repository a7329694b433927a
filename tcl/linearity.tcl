package require Tcl 8.6
package provide linearity 1.0

namespace eval linearity {
    namespace export read_weights levels analyse analyse_levels

    variable bits 10

    # Plain decimal numbers only, because Tcl would read 0123 as octal and
    # accept NaN, Inf and hexadecimal.
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# READING

# Lines of "weightK = value" for K = 0 to 9, as the cdac_weights bench
# prints them. weight_dummy may appear and is not used, since the dummy sits
# on a fixed reference and only offsets every level.
proc linearity::read_weights {path} {
    variable bits
    variable number_pattern

    if {[catch {open $path r} channel]} {
        error "cannot read weights \"$path\": $channel"
    }
    set text [read $channel]
    close $channel

    set found [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {# *}} {
            continue
        }
        if {![regexp {^([A-Za-z_0-9]+)\s*=\s*(\S+)$} $line -> name value]} {
            error "weights \"$path\" line $line_number is not \"name = value\": \"$line\""
        }
        if {![regexp $number_pattern $value]} {
            error "weights \"$path\" line $line_number has no number for $name: \"$value\""
        }
        if {$name eq "weight_dummy"} {
            continue
        }
        if {![regexp {^weight([0-9])$} $name -> bit] || $bit >= $bits} {
            error "weights \"$path\" line $line_number names no bit: \"$name\""
        }
        if {[dict exists $found $bit]} {
            error "weights \"$path\" line $line_number repeats $name"
        }
        dict set found $bit [scan $value %g]
    }

    if {[dict size $found] == 0} {
        error "weights \"$path\" holds no weights"
    }
    set weights {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        if {![dict exists $found $bit]} {
            error "weights \"$path\" has no weight$bit"
        }
        lappend weights [dict get $found $bit]
    }
    return $weights
}

# LEVELS

# Level of every code, LSB weight first
proc linearity::levels {weights} {
    variable bits

    if {[llength $weights] != $bits} {
        error "[llength $weights] weights given, $bits are needed"
    }
    set bit 0
    foreach weight $weights {
        if {[catch {expr {abs(double($weight)) < Inf}} finite] || !$finite} {
            error "weight$bit is not a finite number: \"$weight\""
        }
        incr bit
    }

    set levels {}
    for {set code 0} {$code < (1 << $bits)} {incr code} {
        set level 0.0
        for {set bit 0} {$bit < $bits} {incr bit} {
            if {($code >> $bit) & 1} {
                set level [expr {$level + [lindex $weights $bit]}]
            }
        }
        lappend levels $level
    }
    return $levels
}

# ANALYSIS

# DNL and INL against the end-point line. DNL of code D is the step from
# D - 1 to D, so it is listed from code 1. A tie for the worst value goes to
# the lowest code.
proc linearity::analyse_levels {levels} {
    set count [llength $levels]
    if {$count < 3} {
        error "$count levels given, at least 3 are needed"
    }
    set code 0
    foreach level $levels {
        if {[catch {expr {abs(double($level)) < Inf}} finite] || !$finite} {
            error "level of code $code is not a finite number: \"$level\""
        }
        incr code
    }

    set first [lindex $levels 0]
    set span [expr {[lindex $levels end] - $first}]
    if {$span <= 0} {
        error "levels span [format %g $span], so there is no end-point line"
    }
    set lsb [expr {$span / ($count - 1)}]

    set dnl {}
    set dnl_worst 0.0
    set dnl_code 1
    for {set code 1} {$code < $count} {incr code} {
        set value [expr {([lindex $levels $code] - [lindex $levels $code-1]) / $lsb - 1.0}]
        lappend dnl $value
        if {abs($value) > abs($dnl_worst)} {
            set dnl_worst $value
            set dnl_code $code
        }
    }

    set inl {}
    set inl_worst 0.0
    set inl_code 0
    set square_sum 0.0
    for {set code 0} {$code < $count} {incr code} {
        set value [expr {([lindex $levels $code] - $first) / $lsb - $code}]
        lappend inl $value
        set square_sum [expr {$square_sum + $value * $value}]
        if {abs($value) > abs($inl_worst)} {
            set inl_worst $value
            set inl_code $code
        }
    }

    return [dict create \
        lsb $lsb \
        dnl $dnl \
        inl $inl \
        dnl_worst $dnl_worst \
        dnl_code $dnl_code \
        dnl_lsb [expr {abs($dnl_worst)}] \
        inl_worst $inl_worst \
        inl_code $inl_code \
        inl_lsb [expr {abs($inl_worst)}] \
        inl_rms_lsb [expr {sqrt($square_sum / $count)}]]
}

proc linearity::analyse {weights} {
    analyse_levels [levels $weights]
}

# COMMAND LINE

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh linearity.tcl WEIGHTS"
        exit 2
    }
    if {[catch {
        set figures [linearity::analyse [linearity::read_weights [lindex $::argv 0]]]
    } message]} {
        puts stderr "linearity: $message"
        exit 1
    }
    puts [format "dnl_lsb = %.6f" [dict get $figures dnl_lsb]]
    puts [format "dnl_code = %d" [dict get $figures dnl_code]]
    puts [format "inl_lsb = %.6f" [dict get $figures inl_lsb]]
    puts [format "inl_code = %d" [dict get $figures inl_code]]
    puts [format "inl_rms_lsb = %.6f" [dict get $figures inl_rms_lsb]]
}
