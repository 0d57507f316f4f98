package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas wave.tcl]
source [file join $root tests cases synth.tcl]
set cases [file join $root tests cases]

test read-garbled {a line with a bad number fails and names the line} -body {
    wave::read [file join $cases garbled.dat]
} -returnCodes error -match glob -result {*line 4: garbled*}

test read-short-row {a cut-off last line fails} -body {
    wave::read [file join $cases short_row.dat]
} -returnCodes error -match glob -result {*line 5: garbled, 2 fields where 3 are named*}

test read-missing {a missing record fails} -body {
    wave::read [file join $cases no_such_record.dat]
} -returnCodes error -match glob -result {*no such record*}

test covers-truncated {a record that stops early is reported as truncated} -setup {
    set file [makeFile {} tone.dat]
    synth::tone $file 0.8 -80 10
} -body {
    wave::covers [wave::read $file] [expr {16 / 6000.0}]
} -returnCodes error -match glob -result {*truncated*}

test worst-both-orders {the value farthest from the reference wins in either order} -body {
    list [wave::worst {0.5 -0.7}] [wave::worst {-0.7 0.5}] \
        [wave::worst {49.0 51.2} 50.0] [wave::worst {51.2 49.0} 50.0] \
        [wave::worst {50.9 48.6} 50.0] [wave::worst {48.6 50.9} 50.0]
} -result {-0.7 -0.7 51.2 51.2 48.6 48.6}

test crossings-directions {rising and falling crossings of a sine sit where they should} -body {
    set time {}
    set y {}
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * 1e-6}]
        lappend time $t
        lappend y [expr {sin(2 * acos(-1) * 1000 * $t)}]
    }
    set rising [wave::crossings $time $y 0 rising 1e-4]
    set falling [wave::crossings $time $y 0 falling]
    list [format %.6f [lindex $rising 0]] [format %.6f [lindex $falling 0]]
} -result {0.001000 0.000500}

test settled-decaying-offset {cycles with a decaying offset fail the settle check, late ones pass} -body {
    set time {}
    set y {}
    for {set i 0} {$i <= 6000} {incr i} {
        set t [expr {$i * 1e-6}]
        lappend time $t
        lappend y [expr {0.8 * sin(2 * acos(-1) * 6000 * $t) + 0.1 * exp(-$t / 1e-3)}]
    }
    set windows {}
    foreach k {1 35} {
        lappend windows [list [expr {$k / 6000.0}] [expr {($k + 1) / 6000.0}]]
    }
    lmap stats [wave::cycle_stats $time $y $windows] {wave::settled $stats}
} -result {0 1}

test read-nan {a nan or an inf in a record fails} -setup {
    set nan [makeFile "time v(a)\n0 0.1\n1e-6 nan\n2e-6 0.3" nan.dat]
    set inf [makeFile "time v(a)\n0 0.1\n1e-6 0.2\n2e-6 -inf" inf.dat]
} -body {
    list [catch {wave::read $nan} a] [string match {*line 3: garbled*} $a] \
        [catch {wave::read $inf} b] [string match {*line 4: garbled*} $b]
} -result {1 1 1 1}

test crossings-off-grid {a crossing between samples is interpolated, not snapped to the grid} -body {
    set time {0 1e-6 2e-6 3e-6 4e-6}
    set y {-2.37 -1.37 -0.37 0.63 1.63}
    set t [lindex [wave::crossings $time $y 0 rising] 0]
    format %.3f [expr {$t * 1e6}]
} -result {2.370}

test differential-common-mode {a pair's difference and mean, point by point} -body {
    set record [dict create time {0 1 2} v(p) {1.0 0.9 0.4} v(n) {0.6 0.7 1.2}]
    list [lmap v [wave::differential $record V(P) v(n)] {format %.2f $v}] \
        [lmap v [wave::common_mode $record v(p) v(n)] {format %.2f $v}]
} -result {{0.40 0.20 -0.80} {0.80 0.80 0.80}}

test differential-missing {a pair with a missing vector fails} -body {
    wave::differential [dict create time {0 1} v(p) {1 2}] v(p) v(n)
} -returnCodes error -match glob -result {*no vector v(n)*}

cleanupTests
