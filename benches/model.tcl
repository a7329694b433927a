# Model bench: the blocks' benches at this corner and mismatch sample give
# the real-number model its parameters, then the model converts 1024 points
# of a 1.5 Vppd sine at 511/1024 of fs and the spectrum code reads them,
# and the eight DC inputs of the code rows. Every figure printed here comes
# from the model.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl spectrum.tcl]
source [file join $root tcl model.tcl]

proc fail {message} {
    puts stderr "model bench: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        fail "$name is not set; the bench runs under signoff"
    }
}
set work $env(SIGNOFF_DIR)

# PARAMETERS
if {[catch {model::characterise $work $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)} result]} {
    fail $result
}
lassign $result parameters residual_lsb
dict for {name value} $parameters {
    puts "parameter $name: [format %.6g $value]"
}

# CONVERSION
set frequency [expr {511.0 / 1024 * 1e6}]
if {[catch {model::convert [file join $work model] $parameters +sine=0.75 +frequency=$frequency +points=1024} codes]} {
    fail $codes
}
if {[catch {spectrum::analyse $codes 511} spectrum]} {
    fail "spectrum: $spectrum"
}
if {[catch {model::frontend_thd $parameters} frontend_thd]} {
    fail "front-end spectrum: $frontend_thd"
}

# DC CODES
# The code rows' eight inputs on this sample's parameters, noise off
if {[catch {model::convert_dc [file join $work dc] $parameters} dc_codes]} {
    fail $dc_codes
}
set dc_error 0
foreach expected $model::dc_codes code $dc_codes {
    puts "dc code $expected: model $code"
    set dc_error [expr {max($dc_error, abs($code - $expected))}]
}

puts [format "sndr_db = %.3f" [dict get $spectrum sndr_db]]
puts [format "sfdr_db = %.3f" [dict get $spectrum sfdr_db]]
puts [format "thd_dbc = %.3f" [dict get $spectrum thd_db]]
puts [format "enob = %.3f" [dict get $spectrum enob]]
puts [format "frontend_thd_dbc = %.3f" $frontend_thd]
puts [format "fit_residual_lsb = %.5f" $residual_lsb]
puts "dc_code_error_lsb = $dc_error"
puts [format "offset_mv = %.4f" [expr {[dict get $parameters offset] * 1e3}]]
puts [format "noise_mv = %.4f" [expr {[dict get $parameters noise] * 1e3}]]
