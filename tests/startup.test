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

test startup-tap-small {a reference tap at 1% of 2q/cf fails} -setup {
    set file [makeFile {} startup.dat]
    synth::startup $file 1e-3 0.5e-3 -tapfinal 0.008
} -body {
    measure_startup $file
} -returnCodes error -match glob -result {*not within 10% of 2q/cf*}

test startup-tap-error {a reference tap 3% above 2q/cf reads +3 %, one 3% below reads -3 %} -setup {
    set high [makeFile {} high.dat]
    set low [makeFile {} low.dat]
    synth::startup $high 1e-3 0.5e-3 -tapfinal 0.824
    synth::startup $low 1e-3 0.5e-3 -tapfinal 0.776
} -body {
    list [format %.1f [dict get [measure_startup $high] tap_err_pct]] \
        [format %.1f [dict get [measure_startup $low] tap_err_pct]]
} -result {3.0 -3.0}

test startup-tap-low {a tap that levels off 25% under the reference runs the figure to the end of the record's last whole cycle} -setup {
    set file [makeFile {} startup.dat]
    synth::startup $file 1e-3 0.5e-3 -tapfinal 0.6 -reffinal 0.8
} -body {
    set figures [measure_startup $file]
    list [format %.2f [dict get $figures t_run_ms]] [format %.1f [dict get $figures tap_end_pct]] \
        [llength [dict get $figures notes]]
} -result {24.83 -25.0 1}

test startup-no-reference {a record without its reference run fails} -setup {
    set file [makeFile {} startup.dat]
    synth::startup $file 1e-3 0.5e-3 -noref 1
    file delete [file join [file dirname $file] startup_ref.dat]
} -body {
    measure_startup $file
} -returnCodes error -match glob -result {*startup_ref.dat: no such record*}

test startup-edges {sine crossings 2 us ahead of the clock until 12 ms: the edges stand within 1 us from the first edge after it} -setup {
    set file [makeFile {} startup.dat]
    synth::startup $file 1e-3 0.5e-3 -edgeoff 2e-6 -edgeuntil 12e-3
} -body {
    set figures [measure_startup $file]
    list [expr {[dict get $figures t_edges_ms] > 11.9 && [dict get $figures t_edges_ms] < 12.0}] \
        [expr {[dict get $figures edges_end_us] < 0.01}]
} -result {1 1}

test startup-edges-late {edges 2 us off to the record's end leave a note and read 2 us at the end} -setup {
    set file [makeFile {} startup.dat]
    synth::startup $file 1e-3 0.5e-3 -edgeoff 2e-6 -edgeuntil 1.0
} -body {
    set figures [measure_startup $file]
    list [format %.2f [dict get $figures edges_end_us]] [llength [dict get $figures notes]]
} -result {2.00 1}

test startup-virtual-grounds {the virtual grounds' dc at the operating point and at the end, and their gaps} -setup {
    set file [makeFile {} startup.dat]
    synth::startup $file 1e-3 0.5e-3 -ingap 0.012 -hpfgap -0.004
} -body {
    set figures [measure_startup $file]
    lmap name {in_op_v in_end_v in_gap_mv hpf_op_v hpf_end_v hpf_gap_mv} {
        format %.3f [dict get $figures $name]
    }
} -result {0.800 0.812 12.000 0.800 0.796 4.000}

# the references that synth::startup wrote beside each record
foreach file [glob -nocomplain -directory [temporaryDirectory] *_ref.dat] {
    file delete $file
}
cleanupTests
