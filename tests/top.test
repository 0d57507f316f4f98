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

test top-doubled-edge {a doubled clock edge in one cycle withholds the delay and duty figures} -body {
    set f [top_figures -glitch 20]
    list [dict get $f cycles_ok] [dict exists $f delay_rise_us] [dict exists $f delay_fall_us] \
        [dict exists $f duty_pct] [string match {*delay and duty withheld*} [dict get $f notes]]
} -result {19 0 0 0 1}

test top-doubled-edge-post {the post fails when a doubled edge withholds the delays} -setup {
    set file [makeFile {} top.dat]
    synth::top $file -glitch 20
} -body {
    list [catch {exec tclsh [file join $root meas top.tcl] $file} message] \
        [string match {*no delay_rise_us was measured*} $message]
} -result {1 1}

test top-tap-inverted {a tap of the wrong sign fails every cycle} -body {
    dict get [top_figures -taplag 180] cycles_ok
} -result 0

test top-tap-quarter-late {a tap a quarter period late fails every cycle} -body {
    dict get [top_figures -taplag 90] cycles_ok
} -result 0

test top-tap-slightly-late {a tap 5 degrees late still passes} -body {
    dict get [top_figures -taplag 5] cycles_ok
} -result 20

test top-sine-dc {30 mV of sine dc reads 30 mV and moves the edges by +0.995 and -0.995 us} -body {
    set f [top_figures -sinedc 0.030]
    list [near [dict get $f sine_dc_mv] 30 0.01] [near [dict get $f delay_rise_us] 0.995 0.01] \
        [near [dict get $f delay_fall_us] -0.995 0.01] [dict get $f cycles_ok]
} -result {1 1 1 0}

test top-sine-dc-negative {-30 mV of sine dc moves the edges the other way} -body {
    set f [top_figures -sinedc -0.030]
    list [near [dict get $f sine_dc_mv] -30 0.01] [near [dict get $f delay_rise_us] -0.995 0.01] \
        [near [dict get $f delay_fall_us] 0.995 0.01]
} -result {1 1 1}

test top-drift {a sine mean that moves by 3 mV over the measured cycles is refused} -body {
    top_figures -drift [expr {3e-3 / (20 / 6000.0)}]
} -returnCodes error -match glob -result {*moves by 2.85 mV*not settled*}

test top-drift-small {a sine mean that moves by 1 mV over the measured cycles is measured} -body {
    dict get [top_figures -drift [expr {1e-3 / (20 / 6000.0)}]] cycles_ok
} -result 20

test top-tap-error {a tap 3% high reads +3 %, one 1.5% low reads -1.5 %} -body {
    list [format %.2f [dict get [top_figures -tapgain 1.03] tap_err_pct]] \
        [format %.2f [dict get [top_figures -tapgain 0.985] tap_err_pct]]
} -result {3.00 -1.50}

test top-tap-cm {a tap common mode of 20 mV peak reads 40 mV peak to peak} -body {
    list [near [dict get [top_figures -tapcm 0.020] tap_cm_pp_mv] 40 0.2] \
        [near [dict get [top_figures] tap_cm_pp_mv] 0 0.01]
} -result {1 1}

test top-missing-column {a record without the clock fails and names the vector} -setup {
    set file [makeFile {} top.dat]
    synth::top $file
    set fh [open $file]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    set fh [open $file w]
    foreach line $lines {
        puts $fh [lreplace $line 6 6]
    }
    close $fh
} -body {
    measure_top $file
} -returnCodes error -match glob -result {*no vector v(clk)*}

test top-post-garbled {the post exits non-zero on a garbled record and prints no figure} -body {
    list [catch {exec tclsh [file join $root meas top.tcl] [file join $root tests cases garbled.dat]} message] \
        [string match {*garbled*} $message] [string match {*cycles_ok =*} $message]
} -result {1 1 0}

cleanupTests
