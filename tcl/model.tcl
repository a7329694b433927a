package require Tcl 8.6
package provide model 1.0

namespace eval model {
    namespace export characterise convert convert_dc hold_error fit

    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Plain decimal numbers only, because Tcl would read 0123 as octal and
    # accept NaN, Inf and hexadecimal.
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    variable boltzmann 1.380649e-23
    variable lsb [expr {1.6 / 1024}]

    # The eight DC inputs of the code rows, each at its code's centre
    variable dc_codes {12 1011 150 873 300 723 450 573}
}

# DECKS
# A bench deck becomes a run deck: its title, the sign-off header and cell
# netlist, the kit's standard cells, then its body with the project's own
# include files written in and $ROOT replaced, since signoff does neither
# for a command bench.
proc model::deck {bench header netlist} {
    variable root
    set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    foreach path [list $header $netlist $kit] {
        if {![file readable $path]} {
            error "cannot read \"$path\""
        }
    }
    set lines [split [read_file [file join $root $bench]] \n]
    set text [lindex $lines 0]\n
    append text ".include $header\n.include $netlist\n.include $kit\n"
    append text [inline [join [lrange $lines 1 end] \n]]
    return [string map [list {$ROOT} $root] $text]
}

proc model::inline {text} {
    variable root
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> path] && [file pathtype $path] eq "relative"} {
            set full [file join $root $path]
            if {![file readable $full]} {
                error "cannot read include \"$path\""
            }
            lappend out [inline [read_file $full]]
        } else {
            lappend out $line
        }
    }
    return [join $out \n]
}

proc model::read_file {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read \"$path\": $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc model::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# SIMULATION
# Each run has a folder of its own. ngspice's exit status, an error line or
# a missing figure each stop the bench.
proc model::simulate {bench folder header netlist} {
    file mkdir $folder
    write_file [file join $folder run.sp] [deck $bench $header $netlist]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b -o run.log run.sp >& /dev/null} message]
    cd $here
    set log [read_file [file join $folder run.log]]
    if {$status} {
        error "$bench: ngspice failed in $folder: $message"
    }
    foreach line [split $log \n] {
        if {[regexp {^\s*Error\M} $line]} {
            error "$bench: $line (in $folder)"
        }
    }
    return [figures $log]
}

# Lines "name = value" of a log, as ngspice's print and the benches' echo
# write them
proc model::figures {log} {
    variable number_pattern
    set found [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                && [regexp $number_pattern $value]} {
            dict set found $name [expr {double($value)}]
        }
    }
    return $found
}

proc model::figure {figures name bench} {
    if {![dict exists $figures $name]} {
        error "$bench printed no $name"
    }
    return [dict get $figures $name]
}

# HOLD ERROR
# The held input's error is a polynomial in the differential input x (V),
# its slope s (V/us) and its second derivative x'' (V/us^2): 1, x'', s,
# x^2, xs, x^2 x'', x^2 s. On one sine x'' is -w^2 x, so these terms span
# the sine's phase up to its third harmonic, which is what a single
# near-Nyquist record can tell apart. The odd terms are written with x'' in
# place of x and x^3 because a DC input carries no such error on the
# transistors, whose top plates have no DC path to the input.
proc model::terms {x s curve} {
    return [list 1.0 $curve $s [expr {$x * $x}] [expr {$x * $s}] [expr {$x * $x * $curve}] [expr {$x * $x * $s}]]
}

proc model::hold_error {coefficients x s curve} {
    set sum 0.0
    foreach c $coefficients t [terms $x $s $curve] {
        set sum [expr {$sum + $c * $t}]
    }
    return $sum
}

# Least squares through the normal equations, each column scaled to unit
# size first. Points are {x s x'' error}; returns the coefficients and the
# residual's rms.
proc model::fit {points} {
    set count [llength [terms 0 0 0]]
    if {[llength $points] < $count + 2} {
        error "hold-error fit needs at least [expr {$count + 2}] points, got [llength $points]"
    }
    set scale [lrepeat $count 0.0]
    foreach point $points {
        lassign $point x s curve e
        set index 0
        foreach t [terms $x $s $curve] {
            lset scale $index [expr {max([lindex $scale $index], abs($t))}]
            incr index
        }
    }
    if {[lsearch -exact $scale 0.0] >= 0} {
        error "hold-error fit: a term is zero at every point"
    }
    set normal {}
    for {set row 0} {$row < $count} {incr row} {
        lappend normal [lrepeat [expr {$count + 1}] 0.0]
    }
    foreach point $points {
        lassign $point x s curve e
        set row_terms {}
        foreach t [terms $x $s $curve] size $scale {
            lappend row_terms [expr {$t / $size}]
        }
        for {set row 0} {$row < $count} {incr row} {
            for {set column 0} {$column < $count} {incr column} {
                lset normal $row $column [expr {[lindex $normal $row $column]
                    + [lindex $row_terms $row] * [lindex $row_terms $column]}]
            }
            lset normal $row $count [expr {[lindex $normal $row $count] + [lindex $row_terms $row] * $e}]
        }
    }
    set solution [solve $normal]
    set coefficients {}
    foreach value $solution size $scale {
        lappend coefficients [expr {$value / $size}]
    }
    set sum 0.0
    foreach point $points {
        lassign $point x s curve e
        set sum [expr {$sum + ([hold_error $coefficients $x $s $curve] - $e) ** 2}]
    }
    return [list $coefficients [expr {sqrt($sum / [llength $points])}]]
}

# Gaussian elimination with partial pivoting on an augmented matrix
proc model::solve {matrix} {
    set size [llength $matrix]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-12} {
            error "hold-error fit: the terms are not independent over these points"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set index $column} {$index <= $size} {incr index} {
                lset matrix $row $index [expr {[lindex $matrix $row $index] - $factor * [lindex $matrix $column $index]}]
            }
        }
    }
    set solution {}
    for {set row 0} {$row < $size} {incr row} {
        lappend solution [expr {[lindex $matrix $row $size] / [lindex $matrix $row $row]}]
    }
    return $solution
}

# STIMULUS
# The differential sine and the falling edges of trk_cm of a generated
# stimulus file. The sample times there lie 2 ns before each edge.
proc model::stimulus {path} {
    set text [read_file $path]
    foreach side {inp inn} {
        if {![regexp -line "^vsine_$side \\S+ 0 sin\\(0 (\\S+) (\\S+) (\\S+)\\)\$" $text -> peak($side) frequency($side) delay($side)]} {
            error "no sine on $side in \"$path\""
        }
    }
    if {$frequency(inp) != $frequency(inn) || $delay(inp) != $delay(inn) || $peak(inp) != -$peak(inn)} {
        error "the sines of \"$path\" are not one differential sine"
    }
    if {![regexp -line {^set sample_times = \( ([^)]*) \)$} $text -> times]} {
        error "no sample times in \"$path\""
    }
    set edges {}
    foreach time $times {
        lappend edges [expr {$time + 2e-9}]
    }
    return [dict create peak [expr {2.0 * $peak(inp)}] frequency $frequency(inp) delay $delay(inp) edges $edges]
}

# Input, slope (V/us) and second derivative (V/us^2) of the stimulus's
# sine at time t
proc model::sine_at {sine time} {
    set phase [expr {2 * acos(-1) * [dict get $sine frequency] * ($time - [dict get $sine delay])}]
    if {$phase < 0} {
        return [list 0.0 0.0 0.0]
    }
    set peak [dict get $sine peak]
    set omega [expr {2 * acos(-1) * [dict get $sine frequency] * 1e-6}]
    return [list [expr {$peak * sin($phase)}] [expr {$peak * $omega * cos($phase)}] \
        [expr {-$peak * $omega * $omega * sin($phase)}]]
}

# PARAMETERS
# Runs the blocks' benches at the sign-off corner and sample and returns
# the model's parameters, with the front-end fit's residual beside them.
proc model::characterise {work header netlist} {
    variable root
    variable boltzmann
    variable lsb

    set dac [simulate benches/model_dac.sp [file join $work dac] $header $netlist]
    set offset [simulate benches/comparator_offset.sp [file join $work offset] $header $netlist]
    set noise [simulate benches/comparator_noise.sp [file join $work noise] $header $netlist]
    simulate benches/model_frontend.sp [file join $work frontend] $header $netlist

    set parameters [dict create vrefp 1.3 vrefn 0.5 vcm 0.9]
    foreach side {p n} {
        set sum($side) 0.0
        foreach bit {0 1 2 3 4 5 6 7 8 9 d} {
            set weight [figure $dac weight_$side$bit model_dac]
            dict set parameters weight_$side$bit $weight
            set sum($side) [expr {$sum($side) + $weight / 1024.0}]
        }
    }
    dict set parameters offset [expr {[figure $offset offset_mv comparator_offset] * 1e-3}]
    dict set parameters noise [expr {[figure $noise noise_mv comparator_noise] * 1e-3}]

    # kT/C of the smaller top plate, at the corner's temperature
    set kelvin [expr {$::env(SIGNOFF_TEMP) + 273.15}]
    set farad [expr {min([figure $dac capacitance_p_pf model_dac], [figure $dac capacitance_n_pf model_dac]) * 1e-12}]
    dict set parameters sampling_noise [expr {sqrt($boltzmann * $kelvin / $farad)}]

    # Front-end error: the held top-plate difference at code 512, less the
    # arrays' own share, referred back to the input by the mean attenuation
    set vrefp [dict get $parameters vrefp]
    set vrefn [dict get $parameters vrefn]
    set dac_p [expr {([dict get $parameters weight_p9] * $vrefp + ($sum(p) * 1024 - [dict get $parameters weight_p9]) * $vrefn) / 1024}]
    set dac_n [expr {([dict get $parameters weight_n9] * $vrefn + ($sum(n) * 1024 - [dict get $parameters weight_n9]) * $vrefp) / 1024}]
    set attenuation [expr {($sum(p) + $sum(n)) / 2}]
    set sine [stimulus [file join $root benches model_frontend.stim.inc]]
    set held [read_numbers [file join $work frontend held.txt]]
    if {[llength $held] != [llength [dict get $sine edges]]} {
        error "model_frontend: [llength $held] held samples for [llength [dict get $sine edges]] edges"
    }
    set points {}
    foreach value $held edge [dict get $sine edges] {
        lassign [sine_at $sine $edge] x s curve
        set input [expr {($value - $dac_n + $dac_p + 0.9 * ($sum(n) - $sum(p))) / $attenuation}]
        lappend points [list $x $s $curve [expr {$input - $x}]]
    }
    lassign [fit $points] coefficients residual
    set index 0
    foreach c $coefficients {
        dict set parameters hold_$index $c
        incr index
    }
    # The nominal run has no mismatch seed, and its noise takes seed 1
    set seed 1
    if {[info exists ::env(SIGNOFF_SEED)] && [string is integer -strict $::env(SIGNOFF_SEED)]} {
        set seed $::env(SIGNOFF_SEED)
    }
    dict set parameters seed $seed
    return [list $parameters [expr {$residual / $lsb}]]
}

proc model::read_numbers {path} {
    variable number_pattern
    set values {}
    set line_number 0
    foreach line [split [read_file $path] \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {![regexp $number_pattern $line]} {
            error "\"$path\" line $line_number is not a number: \"$line\""
        }
        lappend values [expr {double($line)}]
    }
    return $values
}

proc model::write_parameters {path parameters} {
    set text {}
    dict for {name value} $parameters {
        append text "$name [format %.12g $value]\n"
    }
    write_file $path $text
}

# MODEL RUNS
# Icarus compiles the RTL and the model into the run's folder, so a
# patched copy of either is what runs. Options are the harness's plusargs.
proc model::convert {folder parameters args} {
    variable root
    file mkdir $folder
    set core [file join $folder core.txt]
    write_parameters $core $parameters
    set image [file join $folder model.vvp]
    set sources [lmap name {model/rhosa_core.sv model/rhosa_model_tb.sv rtl/rhosa_sar.sv} {file join $root $name}]
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
        error "model: iverilog failed: $message"
    }
    set codes [file join $folder codes.txt]
    file delete $codes
    if {[catch {exec vvp -n $image +core=$core +codes=$codes {*}$args 2>@1} message]} {
        error "model: the model run failed: $message"
    }
    if {![regexp {model: (\d+) codes} $message -> count]} {
        error "model: the model run did not finish: $message"
    }
    set values [read_numbers $codes]
    if {[llength $values] != $count} {
        error "model: [llength $values] codes written, $count reported"
    }
    return [lmap value $values {expr {int($value)}}]
}

# The DC inputs at their code centres, with the model's noise off, so the
# codes show the static error alone. Returns the model's codes. Further
# arguments go to the model's run as they are.
proc model::convert_dc {folder parameters args} {
    variable lsb
    variable dc_codes
    dict set parameters noise 0.0
    dict set parameters sampling_noise 0.0
    file mkdir $folder
    set levels [file join $folder levels.txt]
    set text {}
    foreach code $dc_codes {
        append text [format %.9g [expr {($code - 511.5) * $lsb}]]\n
    }
    write_file $levels $text
    set codes [convert $folder $parameters +dc=$levels {*}$args]
    if {[llength $codes] != [llength $dc_codes]} {
        error "model: [llength $codes] codes for [llength $dc_codes] DC inputs"
    }
    return $codes
}

# Front-end THD of the fitted hold error alone, 1.5 Vppd at 63/128 of fs
proc model::frontend_thd {parameters} {
    set coefficients [lmap index {0 1 2 3 4 5 6} {dict get $parameters hold_$index}]
    set peak 0.75
    set frequency [expr {63.0 / 128 * 1e6}]
    set omega [expr {2 * acos(-1) * $frequency * 1e-6}]
    set record {}
    for {set sample 0} {$sample < 128} {incr sample} {
        set phase [expr {2 * acos(-1) * $frequency * $sample * 1e-6}]
        set x [expr {$peak * sin($phase)}]
        set s [expr {$peak * $omega * cos($phase)}]
        set curve [expr {-$omega * $omega * $x}]
        lappend record [expr {$x + [hold_error $coefficients $x $s $curve]}]
    }
    return [dict get [spectrum::analyse $record 63] thd_db]
}
