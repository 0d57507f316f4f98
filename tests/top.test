package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas top.tcl]
source [file join $root tests cases synth.tcl]

proc top_figures {args} {
    set file [makeFile {} top.dat]
    synth::top $file {*}$args
    measure_top $file
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test top-clean {an ideal record: 20 good cycles, 90 degrees, the given delays} -body {
    set f [top_figures -rise 0.3e-6 -fall -0.2e-6]
    list [dict get $f cycles_ok] [near [dict get $f phase_deg] 90 0.05] \
        [near [dict get $f delay_rise_us] 0.3 0.01] [near [dict get $f delay_fall_us] -0.2 0.01] \
        [near [dict get $f duty_pct] [expr {50 - 100 * 0.5e-6 * 6000}] 0.02] \
        [near [dict get $f idd_ua] 15 0.01] [near [dict get $f cf_pf] 1.0 1e-6]
} -result {20 1 1 1 1 1 1}

test top-swapped-edges {a clock with its edges swapped fails every cycle} -body {
    set f [top_figures -swap 1]
    list [dict get $f cycles_ok] [expr {abs([dict get $f delay_rise_us]) > 80}]
} -result {0 1}

test top-lagging-sine {a sine lagging by 90 degrees reads -90 and fails every cycle} -body {
    set f [top_figures -lead -90]
    list [dict get $f cycles_ok] [near [dict get $f phase_deg] -90 0.05]
} -result {0 1}

test top-late-edge {a clock 6 us late fails every cycle} -body {
    dict get [top_figures -rise 6e-6 -fall 6e-6] cycles_ok
} -result 0

test top-tap-corner-cf {the tap is judged against 2q/cf at the corner's cf} -body {
    list [dict get [top_figures -cf 1.136] cycles_ok] [near [dict get [top_figures -cf 1.136] cf_pf] 1.136 1e-6]
} -result {20 1}

test top-decaying-offset {a tap offset that decays slowly fails the settle check} -body {
    dict get [top_figures -offset 0.3 -tau 2e-3] cycles_ok
} -result 0

test top-truncated {a record that stops before the last measured cycle fails} -body {
    top_figures -end 4e-3
} -returnCodes error -match glob -result {*truncated*}

test top-garbled {a garbled record fails} -body {
    measure_top [file join $root tests cases garbled.dat]
} -returnCodes error -match glob -result {*garbled*}

test top-off-orbit {a record whose charge is not at full scale is refused} -setup {
    set file [makeFile {} top.dat]
    synth::top $file
    set fh [open $file]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    set fh [open $file w]
    puts $fh [lindex $lines 0]
    foreach line [lrange $lines 1 end] {
        puts $fh [lreplace $line 1 1 [expr {0.6 * [lindex $line 1]}]]
    }
    close $fh
} -body {
    measure_top $file
} -returnCodes error -match glob -result {*off its orbit*}

cleanupTests
