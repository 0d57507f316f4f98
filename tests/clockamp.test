package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas clockamp.tcl]
source [file join $root tests cases synth.tcl]

# a top-bench record with the charge, tap and sine at scale percent of full scale
proc scaled_record {scale args} {
    set file [makeFile {} clockamp.dat]
    synth::top $file {*}$args
    set s [expr {$scale / 100.0}]
    set fh [open $file]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    set fh [open $file w]
    puts $fh [lindex $lines 0]
    foreach line [lrange $lines 1 end] {
        lassign $line t q tapp tapn sinp sinn
        set row [list $t [expr {$q * $s}]]
        foreach v [list $tapp $tapn $sinp $sinn] {
            lappend row [expr {0.8 + ($v - 0.8) * $s}]
        }
        puts $fh [concat $row [lrange $line 6 end]]
    }
    close $fh
    return $file
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test clockamp-quarter {at 25 % the edges 0.4 us late and 0.3 us early read so, and the duty follows} -body {
    set f [measure_clockamp [scaled_record 25 -rise 0.4e-6 -fall -0.3e-6] 25]
    list [dict get $f scale_pct] [dict get $f cycles_ok] [near [dict get $f delay_rise_us] 0.4 0.01] \
        [near [dict get $f delay_fall_us] -0.3 0.01] \
        [near [dict get $f duty_pct] [expr {50 - 100 * 0.7e-6 * 6000}] 0.02] \
        [near [dict get $f sine_pk_v] 0.2 0.002]
} -result {25 20 1 1 1 1}

test clockamp-large {at 150 % the edges read as at full scale} -body {
    set f [measure_clockamp [scaled_record 150 -rise -0.5e-6 -fall 0.2e-6] 150]
    list [dict get $f cycles_ok] [near [dict get $f delay_rise_us] -0.5 0.01] \
        [near [dict get $f delay_fall_us] 0.2 0.01] [near [dict get $f sine_pk_v] 1.2 0.012]
} -result {20 1 1 1}

test clockamp-swapped {a clock with its edges swapped reads edges half a period off} -body {
    set f [measure_clockamp [scaled_record 25 -swap 1] 25]
    list [dict get $f cycles_ok] [expr {abs([dict get $f delay_rise_us]) > 80}]
} -result {0 1}

test clockamp-half-scale-wrong {a 25 % record measured as 50 % is refused as off its orbit} -body {
    measure_clockamp [scaled_record 25] 50
} -returnCodes error -match glob -result {*not the full-scale 0.2 pC*off its orbit*}

test clockamp-full-scale-wrong {a full-scale record measured as 10 % is refused} -body {
    measure_clockamp [scaled_record 100] 10
} -returnCodes error -match glob -result {*off its orbit*}

test clockamp-bad-scale {an amplitude that is no number is refused} -body {
    measure_clockamp [scaled_record 25] abc
} -returnCodes error -match glob -result {*no percentage*}

test clockamp-doubled-edge {a doubled clock edge withholds the delays and the post fails} -setup {
    set file [scaled_record 10 -glitch 20]
} -body {
    set env(SIGNOFF_SCALE_PCT) 10.0
    list [catch {exec tclsh [file join $root meas clockamp.tcl] $file} message] \
        [string match {*no delay_rise_us was measured*} $message]
} -cleanup {
    unset env(SIGNOFF_SCALE_PCT)
} -result {1 1}

test clockamp-post {the post reads the amplitude from SIGNOFF_SCALE_PCT and prints it} -setup {
    set file [scaled_record 50 -rise 0.1e-6]
} -body {
    set env(SIGNOFF_SCALE_PCT) 50.0
    set out [exec tclsh [file join $root meas clockamp.tcl] $file]
    list [regexp -line {^scale_pct = 50$} $out] [regexp -line {^delay_rise_us = 0\.1} $out]
} -cleanup {
    unset env(SIGNOFF_SCALE_PCT)
} -result {1 1}

test clockamp-post-no-scale {without SIGNOFF_SCALE_PCT the post fails and prints no figure} -setup {
    set file [scaled_record 50]
    catch {unset env(SIGNOFF_SCALE_PCT)}
} -body {
    list [catch {exec tclsh [file join $root meas clockamp.tcl] $file} message] \
        [string match {*SIGNOFF_SCALE_PCT is not set*} $message] [string match {*cycles_ok =*} $message]
} -result {1 1 0}

test clockamp-post-garbled {the post fails on a garbled record and prints no figure} -body {
    set env(SIGNOFF_SCALE_PCT) 50.0
    list [catch {exec tclsh [file join $root meas clockamp.tcl] [file join $root tests cases garbled.dat]} message] \
        [string match {*garbled*} $message] [string match {*cycles_ok =*} $message]
} -cleanup {
    unset env(SIGNOFF_SCALE_PCT)
} -result {1 1 0}

test clockamp-post-missing {the post fails on a missing record} -body {
    set env(SIGNOFF_SCALE_PCT) 50.0
    list [catch {exec tclsh [file join $root meas clockamp.tcl] [file join [temporaryDirectory] none.dat]} message] \
        [string match {*no such record*} $message]
} -cleanup {
    unset env(SIGNOFF_SCALE_PCT)
} -result {1 1}

cleanupTests
