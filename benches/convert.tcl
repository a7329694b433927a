# Convert bench: the whole converter on transistors, with the logic through
# d_cosim, converts eight DC inputs (benches/convert.sp); then the real-number
# model, built from the blocks' benches at the same corner with nominal
# devices and its noise off, converts the same eight inputs. Either failing
# fails the bench.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl spectrum.tcl]
source [file join $root tcl model.tcl]

proc fail {message} {
    puts stderr "convert bench: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        fail "$name is not set; the bench runs under signoff"
    }
}
set work $env(SIGNOFF_DIR)
set codes $model::dc_codes

# TRANSISTORS
if {[catch {model::simulate benches/convert.sp [file join $work transistors] \
        $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)} circuit]} {
    fail $circuit
}
set circuit_codes {}
if {[catch {
    foreach name {error_lsb residue_lsb stress_v} {
        set $name [model::figure $circuit $name convert.sp]
    }
    for {set conversion 1} {$conversion <= [llength $codes]} {incr conversion} {
        lappend circuit_codes [expr {int([model::figure $circuit code$conversion convert.sp])}]
        lappend circuit_tops [model::figure $circuit top_difference$conversion convert.sp]
    }
} message]} {
    fail $message
}

# MODEL
if {[catch {model::characterise [file join $work blocks] $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)} result]} {
    fail $result
}
lassign $result parameters residual_lsb
set tops [file join $work model tops.txt]
if {[catch {model::convert_dc [file join $work model] $parameters +tops=$tops} model_codes]} {
    fail $model_codes
}

# Ten comparator edges a conversion, the last one on bit 0
if {[catch {model::read_numbers $tops} model_edges]} {
    fail $model_edges
}
if {[llength $model_edges] < 10 * [llength $codes]} {
    fail "the model wrote [llength $model_edges] top-plate differences for [llength $codes] conversions"
}
set model_tops {}
for {set conversion 1} {$conversion <= [llength $codes]} {incr conversion} {
    lappend model_tops [lindex $model_edges [expr {10 * $conversion - 1}]]
}

# AGREEMENT
set code_diff 0
foreach expected $codes circuit_code $circuit_codes model_code $model_codes {
    puts "code $expected: transistors $circuit_code, model $model_code"
    set code_diff [expr {max($code_diff, abs($circuit_code - $model_code))}]
}

# The top plates before the last decision, in LSB of the input
set residue_error 0
foreach expected $codes circuit_top $circuit_tops model_top $model_tops {
    set error [expr {($circuit_top - $model_top) / $model::lsb}]
    puts [format "code %d: top_p - top_n before bit 0, transistors %.4f mV, model %.4f mV, difference %+.4f LSB" \
        $expected [expr {$circuit_top * 1e3}] [expr {$model_top * 1e3}] $error]
    set residue_error [expr {max($residue_error, abs($error))}]
}
if {[catch {model::frontend_thd $parameters} frontend_thd]} {
    fail "front-end spectrum: $frontend_thd"
}

puts "error_lsb = $error_lsb"
puts "residue_lsb = $residue_lsb"
puts "stress_v = $stress_v"
puts "code_diff_lsb = $code_diff"
puts [format "residue_error_lsb = %.4f" $residue_error]
puts [format "model_frontend_thd_dbc = %.3f" $frontend_thd]
puts [format "model_fit_residual_lsb = %.5f" $residual_lsb]
