package require Tcl 8.6
package provide spectrum 1.0

namespace eval spectrum {
    namespace export read_samples analyse

    variable default_harmonics 9

    # Neighbour leakage above -60 dBc is refused because a frequency error of
    # 0.001 cycle over the record already puts about -57 dBc there, while the
    # noise of a coherent 10-bit record leaves -74 dBc or less in those bins.
    variable leakage_limit_db -60.0

    # Leakage must also stand this far above the median noise bin, so that a
    # coherent but noisy record is not refused as non-coherent.
    variable noise_margin_db 10.0

    # Plain decimal numbers only, because Tcl would read 0123 as octal and
    # accept NaN, Inf and hexadecimal.
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# READING

proc spectrum::read_samples {path} {
    variable number_pattern

    if {[catch {open $path r} channel]} {
        error "cannot read sample record \"$path\": $channel"
    }
    set text [read $channel]
    close $channel

    set samples {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {# *}} {
            continue
        }
        if {![regexp $number_pattern $line]} {
            error "sample record \"$path\" line $line_number is not a number: \"$line\""
        }
        lappend samples [scan $line %g]
    }

    if {[llength $samples] == 0} {
        error "sample record \"$path\" holds no samples"
    }
    return $samples
}

# FFT

proc spectrum::fft {real imaginary} {
    set count [llength $real]

    # Bit-reversed order
    set j 0
    for {set i 0} {$i < $count - 1} {incr i} {
        if {$i < $j} {
            set swap [lindex $real $i]
            lset real $i [lindex $real $j]
            lset real $j $swap
            set swap [lindex $imaginary $i]
            lset imaginary $i [lindex $imaginary $j]
            lset imaginary $j $swap
        }
        set bit [expr {$count >> 1}]
        while {$j & $bit} {
            set j [expr {$j ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set j [expr {$j | $bit}]
    }

    # Twiddle factors
    set cosines {}
    set sines {}
    set angle [expr {2.0 * acos(-1.0) / $count}]
    for {set m 0} {$m < $count / 2} {incr m} {
        lappend cosines [expr {cos($angle * $m)}]
        lappend sines [expr {sin($angle * $m)}]
    }

    # Butterflies
    for {set size 2} {$size <= $count} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        set stride [expr {$count / $size}]
        for {set start 0} {$start < $count} {incr start $size} {
            for {set k 0} {$k < $half} {incr k} {
                set c [lindex $cosines [expr {$k * $stride}]]
                set s [lindex $sines [expr {$k * $stride}]]
                set top [expr {$start + $k}]
                set bottom [expr {$top + $half}]
                set bottom_real [lindex $real $bottom]
                set bottom_imaginary [lindex $imaginary $bottom]
                set product_real [expr {$bottom_real * $c + $bottom_imaginary * $s}]
                set product_imaginary [expr {$bottom_imaginary * $c - $bottom_real * $s}]
                set top_real [lindex $real $top]
                set top_imaginary [lindex $imaginary $top]
                lset real $bottom [expr {$top_real - $product_real}]
                lset imaginary $bottom [expr {$top_imaginary - $product_imaginary}]
                lset real $top [expr {$top_real + $product_real}]
                lset imaginary $top [expr {$top_imaginary + $product_imaginary}]
            }
        }
    }
    return [list $real $imaginary]
}

# One-sided mean-square power in bins 0 to N/2, so that a sine of amplitude A
# reads A*A/2 in its own bin.
proc spectrum::power_spectrum {samples} {
    set count [llength $samples]
    lassign [fft $samples [lrepeat $count 0.0]] real imaginary

    set power {}
    set scale [expr {1.0 / (double($count) * $count)}]
    for {set bin 0} {$bin <= $count / 2} {incr bin} {
        set magnitude [expr {[lindex $real $bin] ** 2 + [lindex $imaginary $bin] ** 2}]
        if {$bin == 0 || $bin == $count / 2} {
            lappend power [expr {$magnitude * $scale}]
        } else {
            lappend power [expr {2.0 * $magnitude * $scale}]
        }
    }
    return $power
}

# HELPERS

proc spectrum::fold_bin {frequency count} {
    set bin [expr {$frequency % $count}]
    if {$bin > $count / 2} {
        set bin [expr {$count - $bin}]
    }
    return $bin
}

proc spectrum::decibels {ratio} {
    # Floor at -300 dB to avoid a domain error on an exactly empty bin set
    return [expr {10.0 * log10(max($ratio, 1e-30))}]
}

proc spectrum::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count == 0} {
        return 0.0
    }
    if {$count % 2} {
        return [lindex $sorted [expr {$count / 2}]]
    }
    return [expr {([lindex $sorted [expr {$count / 2 - 1}]] + [lindex $sorted [expr {$count / 2}]]) / 2.0}]
}

# ANALYSIS

proc spectrum::analyse {samples cycles args} {
    variable default_harmonics
    variable leakage_limit_db
    variable noise_margin_db

    # Options
    set harmonics $default_harmonics
    if {[llength $args] % 2} {
        error "wrong # args: should be \"spectrum::analyse samples cycles ?-harmonics N?\""
    }
    foreach {option value} $args {
        switch -- $option {
            -harmonics {
                if {![regexp {^[0-9]+$} $value] || [scan $value %d] < 2} {
                    error "harmonic order \"$value\" must be an integer of at least 2"
                }
                set harmonics [scan $value %d]
            }
            default {
                error "unknown option \"$option\": should be -harmonics"
            }
        }
    }

    # Record checks
    set count [llength $samples]
    if {$count < 16} {
        error "record of $count samples is too short, at least 16 are needed"
    }
    if {$count & ($count - 1)} {
        error "record of $count samples is not a power of two (truncated record?)"
    }
    set index 0
    foreach sample $samples {
        if {[catch {expr {abs(double($sample)) < Inf}} finite] || !$finite} {
            error "sample $index is not a finite number: \"$sample\""
        }
        incr index
    }
    if {![regexp {^[0-9]+$} $cycles]} {
        error "cycle count \"$cycles\" must be a positive integer"
    }
    set cycles [scan $cycles %d]
    if {$cycles % 2 == 0} {
        error "cycle count $cycles must be odd to be coprime with $count samples"
    }
    if {$cycles >= $count / 2} {
        error "cycle count $cycles must be below [expr {$count / 2}] for $count samples"
    }

    set power [power_spectrum $samples]
    set half [expr {$count / 2}]
    set signal_power [lindex $power $cycles]
    if {$signal_power <= 0.0} {
        error "record holds no signal at bin $cycles"
    }

    # Peak search, DC excluded
    set peak_bin 1
    for {set bin 2} {$bin <= $half} {incr bin} {
        if {[lindex $power $bin] > [lindex $power $peak_bin]} {
            set peak_bin $bin
        }
    }
    if {$peak_bin != $cycles} {
        error "record is not coherent: spectral peak at bin $peak_bin, expected bin $cycles"
    }

    # Harmonic bins
    set harmonic_bins {}
    for {set order 2} {$order <= $harmonics} {incr order} {
        set bin [fold_bin [expr {$order * $cycles}] $count]
        if {$bin == 0 || $bin == $cycles || $bin in $harmonic_bins} {
            continue
        }
        lappend harmonic_bins $bin
    }

    # Neighbour bins
    # Near Nyquist the third harmonic folds next to the fundamental (bin 61 at
    # 63/128), so harmonic bins are left out of the leakage check. A 16-point
    # record has no other neighbour, and then the harmonic ones are checked.
    set neighbour_bins {}
    set harmonic_neighbours {}
    foreach offset {-2 -1 1 2} {
        set bin [fold_bin [expr {$cycles + $offset}] $count]
        if {$bin == 0 || $bin == $cycles || $bin in $neighbour_bins
                || $bin in $harmonic_neighbours} {
            continue
        }
        if {$bin in $harmonic_bins} {
            lappend harmonic_neighbours $bin
        } else {
            lappend neighbour_bins $bin
        }
    }
    if {[llength $neighbour_bins] == 0} {
        set neighbour_bins $harmonic_neighbours
    }

    # Power sums
    set distortion_power 0.0
    foreach bin $harmonic_bins {
        set distortion_power [expr {$distortion_power + [lindex $power $bin]}]
    }
    set noise_power 0.0
    set largest_spur 0.0
    set floor_bins {}
    for {set bin 1} {$bin <= $half} {incr bin} {
        if {$bin == $cycles} {
            continue
        }
        set largest_spur [expr {max($largest_spur, [lindex $power $bin])}]
        if {$bin in $harmonic_bins} {
            continue
        }
        set noise_power [expr {$noise_power + [lindex $power $bin]}]
        if {$bin ni $neighbour_bins} {
            lappend floor_bins [lindex $power $bin]
        }
    }

    # Coherence
    set leakage 0.0
    foreach bin $neighbour_bins {
        set leakage [expr {$leakage + [lindex $power $bin]}]
    }
    set leakage_limit [expr {max($signal_power * 10.0 ** ($leakage_limit_db / 10.0),
        [llength $neighbour_bins] * [median $floor_bins] * 10.0 ** ($noise_margin_db / 10.0))}]
    if {$leakage > $leakage_limit} {
        error [format "record is not coherent: leakage next to bin %d is %.1f dBc, limit %.1f dBc" \
            $cycles [decibels [expr {$leakage / $signal_power}]] \
            [decibels [expr {$leakage_limit / $signal_power}]]]
    }

    # Figures
    set sndr_db [expr {-[decibels [expr {($noise_power + $distortion_power) / $signal_power}]]}]
    return [dict create \
        signal_bin $cycles \
        signal_power $signal_power \
        noise_power $noise_power \
        distortion_power $distortion_power \
        harmonic_bins $harmonic_bins \
        sndr_db $sndr_db \
        sfdr_db [expr {-[decibels [expr {$largest_spur / $signal_power}]]}] \
        thd_db [decibels [expr {$distortion_power / $signal_power}]] \
        enob [expr {($sndr_db - 1.76) / 6.02}]]
}

# COMMAND LINE

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] < 2} {
        puts stderr "usage: tclsh spectrum.tcl FILE CYCLES ?-harmonics N?"
        exit 2
    }
    if {[catch {
        set record [spectrum::read_samples [lindex $::argv 0]]
        set figures [spectrum::analyse $record [lindex $::argv 1] {*}[lrange $::argv 2 end]]
    } message]} {
        puts stderr "spectrum: $message"
        exit 1
    }
    puts [format "sndr_db = %.3f" [dict get $figures sndr_db]]
    puts [format "sfdr_db = %.3f" [dict get $figures sfdr_db]]
    puts [format "thd_dbc = %.3f" [dict get $figures thd_db]]
    puts [format "enob = %.3f" [dict get $figures enob]]
}
