package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas startup.tcl]
source [file join $root tests cases synth.tcl]

test startup-tap-bound {a tap settling with a 2 ms time constant is within 5% after 3 tau} -setup {
    set file [makeFile {} startup.dat]
    synth::startup $file 1e-3 2e-3
} -body {
    set t [dict get [measure_startup $file] t_run_ms]
    expr {$t > 5.8 && $t < 6.3}
} -result 1

test startup-clock-bound {a clock that runs slow until 9 ms sets the figure} -setup {
    set file [makeFile {} startup.dat]
    synth::startup $file 9e-3 0.5e-3
} -body {
    set t [dict get [measure_startup $file] t_run_ms]
    expr {$t > 8.9 && $t < 9.4}
} -result 1

test startup-never {a clock that never reaches its period fails} -setup {
    set file [makeFile {} startup.dat]
    synth::startup $file 1.0 0.5e-3
} -body {
    measure_startup $file
} -returnCodes error -match glob -result {*still off*}

test startup-truncated {a record shorter than 25 ms fails} -setup {
    set file [makeFile {} startup.dat]
    synth::startup $file 1e-3 0.5e-3 -end 0.02
} -body {
    measure_startup $file
} -returnCodes error -match glob -result {*truncated*}

test startup-clock-stops {a clock that stops at 18 ms fails, though its last periods were right} -setup {
    set file [makeFile {} startup.dat]
    synth::startup $file 1e-3 0.5e-3 -stop 18e-3
} -body {
    measure_startup $file
} -returnCodes error -match glob -result {*clock stops at*}

test startup-tap-small {a tap that settles at 1% of 2q/cf fails} -setup {
    set file [makeFile {} startup.dat]
    synth::startup $file 1e-3 0.5e-3 -tapfinal 0.008
} -body {
    measure_startup $file
} -returnCodes error -match glob -result {*not within 10% of 2q/cf*}

test startup-tap-error {a tap 3% above 2q/cf reads +3 %, one 3% below reads -3 %} -setup {
    set high [makeFile {} high.dat]
    set low [makeFile {} low.dat]
    synth::startup $high 1e-3 0.5e-3 -tapfinal 0.824
    synth::startup $low 1e-3 0.5e-3 -tapfinal 0.776
} -body {
    list [format %.1f [dict get [measure_startup $high] tap_err_pct]] \
        [format %.1f [dict get [measure_startup $low] tap_err_pct]]
} -result {3.0 -3.0}

cleanupTests
