package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas settle.tcl]
source [file join $root tests cases synth.tcl]

test settle-steps {a clean 21 ms record reads two steps, each tap and sine at 0.8 V with no dc} -setup {
    set file [makeFile {} long.dat]
    synth::top $file -end 0.021 -step 4e-6
} -body {
    set rows [measure_settle $file]
    list [llength $rows] {*}[lmap row $rows {
        lassign $row t tap_amp tap_dc sine_amp sine_dc
        expr {abs($tap_amp - 0.8) < 2e-3 && abs($tap_dc) < 0.05 && abs($sine_amp - 0.8) < 2e-3 && abs($sine_dc) < 0.05}
    }]
} -result {2 1 1}

test settle-sine-dc {a sine dc of 12 mV reads 12 mV at every step} -setup {
    set file [makeFile {} long.dat]
    synth::top $file -end 0.021 -step 4e-6 -sinedc 0.012
} -body {
    lmap row [measure_settle $file] {format %.1f [lindex $row 4]}
} -result {12.0 12.0}

test settle-short {a record shorter than one step fails} -setup {
    set file [makeFile {} short.dat]
    synth::top $file -end 0.005
} -body {
    measure_settle $file
} -returnCodes error -match glob -result {*shorter than one step*}

cleanupTests
