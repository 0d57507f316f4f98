package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas ampstep.tcl]
source [file join $root tests cases synth.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# a cycle whose envelope grows by 10 % has a mean of its own, 3.79 mV for this sine
test ampstep-clean {a clean step reads 90 degrees, the envelope's mean, a 20 % step and 25 cycles} -setup {
    set file [makeFile {} step.dat]
    synth::ampstep $file
} -body {
    set f [measure_ampstep $file]
    list [near [dict get $f phase_deg] 90 0.05] [near [dict get $f sine_mean_mv] 3.79 0.05] \
        [near [dict get $f step_pct] 20 0.1] [dict get $f cycles]
} -result {1 1 1 25}

test ampstep-bump {a 15 mV dc on the high plateau reads 15 mV, and -15 mV reads -15 mV} -setup {
    set up [makeFile {} up.dat]
    set down [makeFile {} down.dat]
    synth::ampstep $up -bump 0.015
    synth::ampstep $down -bump -0.015
} -body {
    list [near [dict get [measure_ampstep $up] sine_mean_mv] 15 0.05] \
        [near [dict get [measure_ampstep $down] sine_mean_mv] -15 0.05]
} -result {1 1}

test ampstep-lagging {a sine leading by 84 degrees reads 84} -setup {
    set file [makeFile {} lag.dat]
    synth::ampstep $file -lead 84
} -body {
    near [dict get [measure_ampstep $file] phase_deg] 84 0.05
} -result 1

test ampstep-no-step {a record without the step reads no step} -setup {
    set file [makeFile {} flat.dat]
    synth::ampstep $file -step 0
} -body {
    near [dict get [measure_ampstep $file] step_pct] 0 0.1
} -result 1

test ampstep-truncated {a record that ends before the last cycle fails} -setup {
    set file [makeFile {} short.dat]
    synth::ampstep $file -end 5e-3
} -body {
    measure_ampstep $file
} -returnCodes error -match glob -result {*truncated*}

cleanupTests
