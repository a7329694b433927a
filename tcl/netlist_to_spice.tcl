package require Tcl 8.6

namespace eval netlist_to_spice {
    variable supply {vddd vssd}
    variable rails {VPWR vddd VPB vddd VGND vssd VNB vssd}
    variable suffixes {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
}

proc netlist_to_spice::fail {message} {
    return -code error -errorcode {NETLIST_TO_SPICE} $message
}

# KIT CELLS
# Returns a dict from cell name to its pins and its body, a list of device
# lines with their line numbers. Continuation lines are joined, and comments
# are dropped (whole lines after '*', and the rest of a line after " $" or " ;").
proc netlist_to_spice::kit_cells {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set statements {}
    set number 0
    foreach line [split [string map {"\r" ""} $text] "\n"] {
        incr number
        regsub {\s[$;].*$} $line "" line
        if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $statements] == 0} {
                fail "$path line $number: continuation line with nothing before it"
            }
            lset statements end 1 "[lindex $statements end 1] [string range $line 1 end]"
        } else {
            lappend statements [list $number $line]
        }
    }

    set cells [dict create]
    set cell {}
    foreach statement $statements {
        lassign $statement number line
        set words [regexp -all -inline {\S+} $line]
        switch -- [string tolower [lindex $words 0]] {
            .subckt {
                if {$cell ne ""} {
                    fail "$path line $number: .subckt inside $cell"
                }
                set cell [lindex $words 1]
                set pins [lrange $words 2 end]
                if {$cell eq ""} {
                    fail "$path line $number: .subckt without a name"
                }
                if {[dict exists $cells $cell]} {
                    fail "$path line $number: $cell is defined twice"
                }
                if {[lsearch -glob $pins *=*] >= 0} {
                    fail "$path line $number: parameters on .subckt $cell are not supported"
                }
                dict set cells $cell [dict create pins $pins body {}]
            }
            .ends {
                if {$cell eq ""} {
                    fail "$path line $number: .ends outside a subcircuit"
                }
                set cell {}
            }
            default {
                if {$cell eq ""} {
                    fail "$path line $number: unexpected line outside a subcircuit: $line"
                }
                dict update cells $cell entry {
                    dict lappend entry body [list $number $line]
                }
            }
        }
    }
    if {$cell ne ""} {
        fail "$path ends inside $cell"
    }
    if {[dict size $cells] == 0} {
        fail "$path holds no .subckt"
    }
    return $cells
}

# SPICE NUMBERS
# The kit's models run under scale=1u, so a length reads in um once its
# suffix is applied (w=650000u is 0.65 um).
proc netlist_to_spice::spice_number {text} {
    variable suffixes
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)([a-z]*)$} \
            $text -> mantissa suffix]} {
        fail "\"$text\" is not a number"
    }
    set suffix [string tolower $suffix]
    if {![dict exists $suffixes $suffix]} {
        fail "\"$text\" has an unknown suffix \"$suffix\""
    }
    return [expr {double($mantissa) * [dict get $suffixes $suffix]}]
}

# KIT DEVICES
# A transistor gains estimated junction areas, with each diffusion taken as
# 0.5 um long as on the project's schematics: ad = as = 0.5 w and
# pd = ps = 2 w + 1, in um2 and um. Resistors and diodes keep the kit's own
# geometry.
proc netlist_to_spice::device {line} {
    set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
    set name [lindex $words 0]
    if {![string match -nocase x* $name]} {
        fail "not an instance of a kit device: $line"
    }
    set first [lsearch -glob $words *=*]
    if {$first < 0} {
        set first [llength $words]
    }
    set model [string tolower [lindex $words $first-1]]
    set nodes [lrange $words 1 $first-2]
    set parameters [dict create]
    foreach word [lrange $words $first end] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=([^=]+)$} $word -> key value]} {
            fail "unreadable parameter \"$word\" in: $line"
        }
        set key [string tolower $key]
        if {[dict exists $parameters $key]} {
            fail "parameter $key is given twice in: $line"
        }
        dict set parameters $key $value
    }

    if {[regexp {^sky130_fd_pr__(special_)?[np]fet_} $model]} {
        set allowed {w l}
        set node_count 4
    } elseif {[regexp {^sky130_fd_pr__res_} $model]} {
        set allowed {w l}
        set node_count 2
    } elseif {[regexp {^sky130_fd_pr__diode_} $model]} {
        set allowed {area perim}
        set node_count 2
    } else {
        fail "$model is not a kit device that the converter knows, in: $line"
    }
    if {[llength $nodes] != $node_count} {
        fail "$name has [llength $nodes] nodes, and $model takes $node_count, in: $line"
    }
    foreach key $allowed {
        if {![dict exists $parameters $key]} {
            fail "$name has no $key, in: $line"
        }
        spice_number [dict get $parameters $key]
    }
    foreach key [dict keys $parameters] {
        if {$key ni $allowed} {
            fail "$name has parameter $key, which the converter does not handle, in: $line"
        }
    }
    if {$node_count == 2} {
        return [join $words]
    }

    set width [spice_number [dict get $parameters w]]
    if {$width <= 0} {
        fail "$name has a width of [dict get $parameters w], in: $line"
    }
    set area [format %.9g [expr {0.5 * $width}]]
    set perimeter [format %.9g [expr {2 * $width + 1}]]
    return "[join $words] ad=$area as=$area pd=$perimeter ps=$perimeter"
}

# Returns the project's copy of a kit cell under a new name
proc netlist_to_spice::cell_subcircuit {name cell kit} {
    if {![dict exists $kit $cell]} {
        fail "cell $cell is not in the kit's SPICE"
    }
    set body [dict get $kit $cell body]
    if {[llength $body] == 0} {
        fail "kit cell $cell has no devices"
    }
    set lines [list ".subckt $name [join [dict get $kit $cell pins]]"]
    foreach entry $body {
        lassign $entry number line
        if {[catch {device $line} result]} {
            fail "kit cell $cell, line $number: $result"
        }
        lappend lines $result
    }
    lappend lines .ends
    return $lines
}

# PIN DIRECTIONS
# Returns a dict from cell name to a dict of its signal pins and their
# directions, from the Liberty file. Yosys leaves unused outputs out of an
# instance, and this tells them from missing inputs.
proc netlist_to_spice::liberty_directions {path} {
    set handle [open $path r]
    set directions [dict create]
    set cell {}
    set pin {}
    while {[gets $handle line] >= 0} {
        if {[regexp {^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)} $line -> cell]} {
            set pin {}
        } elseif {[regexp {^\s*pin\s*\(\s*"?([^")\s]+)"?\s*\)} $line -> pin]} {
        } elseif {[regexp {^\s*(pg_pin|bus|bundle)\s*\(} $line]} {
            set pin {}
        } elseif {$cell ne "" && $pin ne "" && [regexp {^\s*direction\s*:\s*"?(\w+)"?} $line -> direction]} {
            dict set directions $cell $pin $direction
        }
    }
    close $handle
    if {[dict size $directions] == 0} {
        fail "$path gives no pin directions"
    }
    return $directions
}

# TOKENS
# Comments are dropped, escaped identifiers lose their backslash, and any
# character outside the expected set becomes an error.
proc netlist_to_spice::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text " " text
    set pattern {\\\S+|[A-Za-z_][A-Za-z0-9_$]*|[0-9]+'[bBhHdDoO][0-9a-fA-FxXzZ_]+|[0-9]+|[().,;:\[\]{}=#]|\S}
    set result {}
    foreach {start end} [join [regexp -all -indices -inline $pattern $text]] {
        set token [string range $text $start $end]
        if {[string index $token 0] eq "\\"} {
            lappend result [list id [string range $token 1 end]]
        } elseif {[regexp {^[A-Za-z_]} $token]} {
            lappend result [list id $token]
        } elseif {[regexp {^[0-9]+'} $token]} {
            lappend result [list constant $token]
        } elseif {[regexp {^[0-9]+$} $token]} {
            lappend result [list number $token]
        } elseif {[string first $token "().,;:\[\]{}=#"] >= 0} {
            lappend result [list punct $token]
        } else {
            set line [expr {[regexp -all "\n" [string range $text 0 $start]] + 1}]
            fail "line $line: unexpected character \"$token\""
        }
    }
    return $result
}

# STATEMENTS
# Splits the tokens at ';', with endmodule as a statement of its own.
proc netlist_to_spice::statements {tokens} {
    set statements {}
    set current {}
    foreach token $tokens {
        lassign $token kind value
        if {$kind eq "punct" && $value eq ";"} {
            lappend statements $current
            set current {}
        } elseif {$kind eq "id" && $value eq "endmodule"} {
            if {[llength $current]} {
                fail "statement before endmodule has no ';': [show $current]"
            }
            lappend statements [list $token]
        } else {
            lappend current $token
        }
    }
    if {[llength $current]} {
        fail "netlist ends inside a statement: [show $current]"
    }
    return $statements
}

proc netlist_to_spice::show {statement} {
    set words {}
    foreach token $statement {
        lappend words [lindex $token 1]
    }
    set text [join $words " "]
    if {[string length $text] > 120} {
        set text "[string range $text 0 116] ..."
    }
    return $text
}

proc netlist_to_spice::is {token kind value} {
    expr {[lindex $token 0] eq $kind && [lindex $token 1] eq $value}
}

# Reads one token of a kind (and value, when given) at index; returns the value
proc netlist_to_spice::expect {statement index kind {value ""}} {
    lassign [lindex $statement $index] found_kind found_value
    if {$found_kind ne $kind || ($value ne "" && $found_value ne $value)} {
        set wanted [expr {$value eq "" ? $kind : "\"$value\""}]
        fail "expected $wanted at token [expr {$index + 1}] of: [show $statement]"
    }
    return $found_value
}

# NETLIST MODEL
proc netlist_to_spice::parse {text} {
    set module {}
    set ports {}
    set nets [dict create]
    set directions [dict create]
    set instances {}
    set ended 0
    foreach statement [statements [tokens $text]] {
        if {[llength $statement] == 0} {
            fail "empty statement"
        }
        set keyword [lindex $statement 0 1]
        if {$ended} {
            fail "more than one module, or text after endmodule: [show $statement]"
        }
        switch -- $keyword {
            module {
                if {$module ne ""} {
                    fail "nested module: [show $statement]"
                }
                set module [expect $statement 1 id]
                set index 2
                if {[llength $statement] > 2} {
                    expect $statement $index punct "("
                    incr index
                    while {1} {
                        lappend ports [expect $statement $index id]
                        incr index
                        set separator [expect $statement $index punct]
                        incr index
                        if {$separator eq ")"} break
                        if {$separator ne ","} {
                            fail "unexpected \"$separator\" in the port list of $module"
                        }
                    }
                }
                if {$index != [llength $statement]} {
                    fail "unexpected text after the port list: [show $statement]"
                }
            }
            input - output - inout - wire {
                if {$module eq ""} {
                    fail "declaration outside a module: [show $statement]"
                }
                set index 1
                set range {}
                if {[is [lindex $statement 1] punct "\["]} {
                    set msb [expect $statement 2 number]
                    expect $statement 3 punct ":"
                    set lsb [expect $statement 4 number]
                    expect $statement 5 punct "\]"
                    set range [list $msb $lsb]
                    set index 6
                }
                while {1} {
                    set name [expect $statement $index id]
                    incr index
                    if {[dict exists $nets $name] && [dict get $nets $name] ne $range} {
                        fail "$name is declared with two ranges"
                    }
                    dict set nets $name $range
                    if {$keyword ne "wire"} {
                        dict set directions $name $keyword
                    }
                    if {$index == [llength $statement]} break
                    expect $statement $index punct ","
                    incr index
                }
            }
            endmodule {
                set ended 1
            }
            assign {
                fail "assign is not supported (insert buffers in synthesis): [show $statement]"
            }
            default {
                lappend instances [parse_instance $statement]
            }
        }
    }
    if {$module eq "" || !$ended} {
        fail "no complete module in the netlist"
    }
    foreach port $ports {
        if {![dict exists $directions $port]} {
            fail "port $port has no direction"
        }
    }
    return [dict create module $module ports $ports nets $nets instances $instances]
}

# CELL TYPE NAME ( .PIN(NET), ... )
proc netlist_to_spice::parse_instance {statement} {
    set cell [expect $statement 0 id]
    if {[is [lindex $statement 1] punct "#"]} {
        fail "parameters on an instance are not supported: [show $statement]"
    }
    set name [expect $statement 1 id]
    expect $statement 2 punct "("
    set index 3
    set connections {}
    if {[is [lindex $statement $index] punct ")"]} {
        incr index
    } else {
        while {1} {
            expect $statement $index punct "."
            set pin [expect $statement [incr index] id]
            expect $statement [incr index] punct "("
            incr index
            set net {}
            lassign [lindex $statement $index] kind value
            if {$kind eq "id"} {
                set net [list net $value]
                incr index
                if {[is [lindex $statement $index] punct "\["]} {
                    set bit [expect $statement [incr index] number]
                    expect $statement [incr index] punct "\]"
                    incr index
                    set net [list bit $value $bit]
                }
            } elseif {$kind eq "constant"} {
                set net [list constant $value]
                incr index
            } elseif {!($kind eq "punct" && $value eq ")")} {
                fail "connection of $name.$pin is not a net, a bit or a constant: [show $statement]"
            }
            expect $statement $index punct ")"
            incr index
            if {[dict exists $connections $pin]} {
                fail "$name connects pin $pin twice"
            }
            dict set connections $pin $net
            set separator [expect $statement $index punct]
            incr index
            if {$separator eq ")"} break
            if {$separator ne ","} {
                fail "unexpected \"$separator\" in the connections of $name"
            }
        }
    }
    if {$index != [llength $statement]} {
        fail "unexpected text after the connections of $name: [show $statement]"
    }
    return [list $cell $name $connections]
}

# SPICE NAMES
# Returns the node and the source bit that it stands for. Port bits keep their
# name with the index appended (dac_p[3] is dac_p3), and internal nets take an
# n_ prefix so that they never meet a port or a supply.
proc netlist_to_spice::node {model reference} {
    variable supply
    set nets [dict get $model nets]
    lassign $reference kind name bit
    if {$kind eq "constant"} {
        switch -- [string tolower $name] {
            1'b0 {set rail [lindex $supply 1]}
            1'b1 {set rail [lindex $supply 0]}
            default {fail "constant $name is not a single known bit"}
        }
        return [list $rail "supply $rail"]
    }
    if {![dict exists $nets $name]} {
        fail "net $name is not declared"
    }
    set range [dict get $nets $name]
    if {[llength $range]} {
        lassign $range msb lsb
        if {$kind eq "net"} {
            if {$msb != $lsb} {
                fail "bus $name \[$msb:$lsb\] is connected to a single pin"
            }
            set bit $msb
        } elseif {$bit < min($msb, $lsb) || $bit > max($msb, $lsb)} {
            fail "bit $bit of $name is outside \[$msb:$lsb\]"
        }
        set source "$name\[$bit\]"
    } elseif {$kind eq "bit"} {
        fail "$name has no range, but bit $bit is taken"
    } else {
        set source $name
    }

    set base [regsub -all {[^A-Za-z0-9_]} $name _]
    if {[lsearch -exact [dict get $model ports] $name] >= 0} {
        set spice [expr {[llength $range] ? "$base$bit" : $base}]
    } else {
        set spice [expr {[llength $range] ? "n_${base}_$bit" : "n_$base"}]
    }
    return [list $spice $source]
}

proc netlist_to_spice::port_nodes {model} {
    set nodes {}
    foreach port [dict get $model ports] {
        set range [dict get [dict get $model nets] $port]
        if {[llength $range]} {
            lassign $range msb lsb
            set step [expr {$msb >= $lsb ? 1 : -1}]
            for {set bit $lsb} {$bit != $msb + $step} {incr bit $step} {
                lappend nodes [lindex [node $model [list bit $port $bit]] 0]
            }
        } else {
            lappend nodes [lindex [node $model [list net $port]] 0]
        }
    }
    return $nodes
}

# SUBCIRCUIT
proc netlist_to_spice::convert {model kit directions source generator} {
    variable supply
    variable rails
    set ports [port_nodes $model]
    foreach name $supply {
        if {[lsearch -nocase -exact $ports $name] >= 0} {
            fail "port $name clashes with a supply name"
        }
    }

    # ngspice folds case, so nodes and instances are told apart in lower case
    set sources [dict create]
    foreach name $supply {
        dict set sources [string tolower $name] "supply $name"
    }
    set instance_names [dict create]
    set copies [dict create]
    set lines {}
    foreach instance [dict get $model instances] {
        lassign $instance cell name connections
        if {![string match sky130_fd_sc_hd__* $cell]} {
            fail "instance $name is of $cell, which is not a sky130_fd_sc_hd cell"
        }
        if {![dict exists $kit $cell]} {
            fail "cell $cell of instance $name is not in the kit's SPICE"
        }
        if {![dict exists $directions $cell]} {
            fail "cell $cell of instance $name is not in the Liberty file"
        }
        set spice_name x[regsub -all {[^A-Za-z0-9_]} $name _]
        set key [string tolower $spice_name]
        if {[dict exists $instance_names $key]} {
            fail "instances $name and [dict get $instance_names $key] both become $spice_name"
        }
        dict set instance_names $key $name
        set copy [dict get $model module]_[string range $cell [string length sky130_fd_sc_hd__] end]
        dict set copies $cell $copy

        set nodes {}
        foreach pin [dict get $kit $cell pins] {
            set reference {}
            set connected [dict exists $connections $pin]
            if {$connected} {
                set reference [dict get $connections $pin]
                dict unset connections $pin
            }
            if {[llength $reference]} {
                lassign [node $model $reference] net from
            } elseif {!$connected && [dict exists $rails $pin]} {
                set net [dict get $rails $pin]
                set from "supply $net"
            } elseif {[dict exists $directions $cell $pin] && [dict get $directions $cell $pin] eq "output"} {
                set net "nc_[string range $spice_name 1 end]_$pin"
                set from "open pin $name.$pin"
            } else {
                fail "pin $pin of $cell is left open in instance $name, and it is not an output"
            }
            set key [string tolower $net]
            if {[dict exists $sources $key] && [dict get $sources $key] ne $from} {
                fail "$from and [dict get $sources $key] both become the node $net"
            }
            dict set sources $key $from
            lappend nodes $net
        }
        if {[dict size $connections]} {
            fail "instance $name connects [join [dict keys $connections] {, }], which $cell does not have"
        }
        lappend lines "$spice_name [join $nodes] $copy"
    }

    foreach port $ports {
        if {![dict exists $sources [string tolower $port]]} {
            fail "port $port is connected to no cell"
        }
    }

    set header [list \
        "* Gate-level netlist of [dict get $model module], generated by $generator from $source." \
        "* Do not edit: rebuild it with make synth." \
        "" \
        ".subckt [dict get $model module] [join [concat $ports $supply]]"]
    set cells [list "" "* Kit cells, each diffusion estimated 0.5 um long"]
    foreach cell [lsort [dict keys $copies]] {
        lappend cells "" {*}[cell_subcircuit [dict get $copies $cell] $cell $kit]
    }
    return [join [concat $header $lines [list ".ends"] $cells] "\n"]\n
}

proc netlist_to_spice::main {arguments} {
    if {[llength $arguments] != 4} {
        fail "usage: tclsh tcl/netlist_to_spice.tcl NETLIST.v KIT.spice KIT.lib OUTPUT.spice"
    }
    lassign $arguments netlist_path kit_path liberty_path output_path
    set handle [open $netlist_path r]
    set text [read $handle]
    close $handle
    set model [parse $text]
    set spice [convert $model [kit_cells $kit_path] [liberty_directions $liberty_path] \
        $netlist_path tcl/netlist_to_spice.tcl]
    set temporary $output_path.tmp
    set handle [open $temporary w]
    puts -nonewline $handle $spice
    close $handle
    file rename -force $temporary $output_path
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {netlist_to_spice::main $argv} message]} {
        puts stderr "netlist_to_spice: $message"
        exit 1
    }
}
