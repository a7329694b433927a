# Usage: tclsh scripts/reference.tcl ?OHMS ...?
#
# Runs the convert bench at tt with nominal devices, then reruns its
# transistor deck with each reference pin fed through OHMS in place of the
# benches' 2 ohm, as from an on-chip buffer with no decoupling beyond the
# arrays. The deck runs again at 2 ohm too, so every droop is measured the
# same way. Codes, code error, settling residue and the references' largest
# droop go to build/reference/result.md.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root tcl model.tcl]
set folder build/reference
set impedances [expr {$argc ? $argv : {50 200}}]
file delete -force $folder
file mkdir $folder

# SIGN-OFF DECK AT 2 OHM
set status [catch {exec signoff sim signoff/rhosa.toml convert --corner tt --samples 0 -j 1 \
    --out $folder/sim >& $folder/sim.log}]
set deck $folder/sim/spec/convert/tt/transistors/run.sp
if {$status || ![file readable $deck]} {
    puts stderr "reference: the convert bench failed; see $folder/sim.log"
    exit 1
}
set init [file normalize $folder/sim/spice]
set text [model::read_file $deck]

# DROOP
# The reference nodes against their sources, over the eight conversions
set droop {
.control
let sag_p = v(vrefp_source) - v(vrefp)
let sag_n = v(vrefn) - v(vrefn_source)
meas tran droop_p max sag_p from=1u
meas tran droop_n max sag_n from=1u
echo "droop_p_v = $&droop_p"
echo "droop_n_v = $&droop_n"
.endc
}
set end [string last "\n.end" $text]
set text "[string range $text 0 $end]$droop.end\n"

# RERUNS
set runs [dict create]
foreach ohms [concat 2 $impedances] {
    set variant $text
    foreach pin {p n} {
        set pattern "(?n)^rref$pin vref${pin}_source vref$pin 2\$"
        if {![regsub $pattern $variant "rref$pin vref${pin}_source vref$pin $ohms" variant]} {
            puts stderr "reference: no rref$pin line in $deck"
            exit 1
        }
    }
    file mkdir $folder/ohms_$ohms
    model::write_file $folder/ohms_$ohms/run.sp $variant
    set started [clock seconds]
    dict set runs $ohms [open "|env SPICE_USERINIT_DIR=$init sh -c {cd $folder/ohms_$ohms && exec ngspice -b -o run.log run.sp} 2>@1" r]
    dict set starts $ohms $started
}

set rows {}
set failed 0
foreach ohms [dict keys $runs] {
    set channel [dict get $runs $ohms]
    read $channel
    if {[catch {close $channel} message]} {
        puts stderr "reference: ngspice failed at $ohms ohm: $message"
        set failed 1
        continue
    }
    set minutes [format %.1f [expr {([clock seconds] - [dict get $starts $ohms]) / 60.0}]]
    set found [model::figures [model::read_file $folder/ohms_$ohms/run.log]]
    set codes {}
    for {set conversion 1} {$conversion <= 8} {incr conversion} {
        if {![dict exists $found code$conversion]} {
            puts stderr "reference: no code$conversion at $ohms ohm"
            set failed 1
        } else {
            lappend codes [expr {int([dict get $found code$conversion])}]
        }
    }
    set values {}
    foreach name {error_lsb residue_lsb droop_p_v droop_n_v} {
        if {![dict exists $found $name]} {
            puts stderr "reference: no $name at $ohms ohm"
            set failed 1
            lappend values -
        } else {
            lappend values [dict get $found $name]
        }
    }
    if {"-" in $values} {
        continue
    }
    lassign $values error residue droop_p droop_n
    lappend rows [format "| %s | %s | %s | %s | %.1f | %.1f | %s |" $ohms [join $codes {, }] \
        $error $residue [expr {$droop_p * 1e3}] [expr {$droop_n * 1e3}] $minutes]
}

set result "Convert bench at tt, nominal devices, references through the resistance given\n\n"
append result "| Ohm a pin | Codes | Code error (LSB) | Residue (LSB) | vrefp droop (mV) | vrefn rise (mV) | Minutes |\n"
append result "|---|---|---|---|---|---|---|\n"
append result [join $rows \n]\n
model::write_file $folder/result.md $result
puts $result
exit $failed
