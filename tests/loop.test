package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas loop.tcl]
source [file join $root tests cases synth.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# a pole at 10 Hz with a gain of 1e5 crosses near 1 MHz, where a second pole at 1 MHz
# leaves 51.8 degrees at the crossing; with the second pole at 3 MHz, 72.4
test loop-two-poles {two-pole loops read their textbook margins and crossings} -setup {
    set file [makeFile {} loop.dat]
    synth::loop $file {1e5 {10 1e6}} {1e5 {10 3e6}}
} -body {
    set f [measure_loop $file]
    list [near [dict get $f dm_deg] 51.8 0.3] [near [dict get $f dm_hz] 7.86e5 0.02e5] \
        [near [dict get $f cm_deg] 72.4 0.3] [dict get $f dm_crossings] \
        [near [dict get $f t6k_dm_db] [expr {20 * log10(1e5 / hypot(1, 600))}] 0.01]
} -result {1 1 1 1 1}

# three crossings: falling at about 14 Hz (phase -100, margin 80), rising at about 35 Hz
# (phase -10), falling at about 45 Hz (phase -80, margin 100)
test loop-worst-first {of three crossings the worst is reported, when it comes first} -body {
    lassign [loop_worst {10 20 30 40 50} {2 0.5 0.5 2 0.5} {-100 -100 -10 -10 -150}] margin fc count
    list $margin [format %.3f $fc] $count
} -result {80.0 14.142 3}

test loop-worst-last {of three crossings the worst is reported, when it comes last} -body {
    lrange [loop_worst {10 20 30 40 50} {2 0.5 0.5 2 0.5} {-60 -60 -10 -10 -190}] 0 0
} -result {80.0}

test loop-beyond {a phase that falls from 0 to beyond -180 at the crossing gives a negative margin} -body {
    lindex [loop_worst {1 2 3} {4 2 0.5} {0 -200 -200}] 0
} -result -20.0

test loop-whole-turn {a phase trace a whole turn off reads as it would without} -body {
    list [lindex [loop_worst {1 2} {2 0.5} {-450 -450}] 0] [lindex [loop_worst {1 2} {2 0.5} {270 270}] 0]
} -result {90.0 90.0}

test loop-positive-phase {a crossing with the phase at +150 keeps 30 degrees from +180} -body {
    lindex [loop_worst {1 2} {0.5 2} {150 150}] 0
} -result 30.0

test loop-no-crossing {a loop gain below unity everywhere gives no margin, its peak and a note} -setup {
    set file [makeFile {} loop.dat]
    synth::loop $file {1e5 {10 1e6}} {0.5 {10}}
} -body {
    set f [measure_loop $file]
    list [dict exists $f cm_deg] [near [dict get $f cm_peak_db] [expr {20 * log10(0.5)}] 0.01] \
        [string match {*cm loop gain has no unity crossing*} [dict get $f notes]]
} -result {0 1 1}

test loop-no-crossing-post {the stability post fails on a loop gain with no unity crossing} -setup {
    set file [makeFile {} loop.dat]
    synth::loop $file {1e5 {10 1e6}} {0.5 {10}}
} -body {
    list [catch {exec tclsh [file join $root meas loop.tcl] $file} message] \
        [string match {*no cm_deg was measured*} $message]
} -result {1 1}

test loop-missing-column {a record without the common-mode columns fails} -setup {
    set file [makeFile "frequency dm_mag dm_ph\n1 10 -90\n10 1 -95\n100 0.1 -120" loop.dat]
} -body {
    measure_loop $file
} -returnCodes error -match glob -result {*no vector cm_mag*}

test loop-servo-post {the servo's post measures a loop whose common mode has no crossing} -setup {
    set file [makeFile {} loop.dat]
    synth::loop $file {1e5 {10 1e6}} {0.5 {10}}
} -body {
    set output [exec tclsh [file join $root meas servo.tcl] $file]
    list [string match {*dm_deg = 51.8*} $output] [string match {*cm_peak_db = -6.02*} $output]
} -result {1 1}

cleanupTests
