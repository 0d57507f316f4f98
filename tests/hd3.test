package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas hd3.tcl]
source [file join $root tests cases synth.tcl]

test hd3-known {a tone with a third harmonic 63 dB down reads within 0.5 dB} -setup {
    set file [makeFile {} tone.dat]
    synth::tone $file 0.8 -63
} -body {
    set hd3 [dict get [measure_hd3 $file] hd3_dbc]
    expr {abs($hd3 + 63) < 0.5}
} -result 1

test hd3-pure-tone {a tone with no harmonic reads far below any limit, its window ends off the grid} -setup {
    set file [makeFile {} pure.dat]
    synth::tone $file 0.8 -200
} -body {
    expr {[dict get [measure_hd3 $file] hd3_dbc] < -110}
} -result 1

test hd3-factor-two {twice the harmonic reads 6 dB higher, so a factor of 2 is caught} -setup {
    set one [makeFile {} one.dat]
    set two [makeFile {} two.dat]
    synth::tone $one 0.8 -63
    synth::tone $two 0.8 [expr {-63 + 20 * log10(2)}]
} -body {
    set difference [expr {[dict get [measure_hd3 $two] hd3_dbc] - [dict get [measure_hd3 $one] hd3_dbc]}]
    expr {abs($difference - 6.02) < 0.2}
} -result 1

test hd3-amplitude-off {an amplitude 2% off 0.8 V is refused} -setup {
    set file [makeFile {} low.dat]
    synth::tone $file 0.784 -63
} -body {
    measure_hd3 $file
} -returnCodes error -match glob -result {*not within 1%*}

test hd3-share {a record with a share column is held to 0.8 V times that share} -setup {
    set file [makeFile {} half.dat]
    set wrong [makeFile {} halfwrong.dat]
    synth::tone $file 0.4 -75
    synth::tone $wrong 0.8 -75
    foreach name [list $file $wrong] {
        set fh [open $name]
        set lines [split [string trim [read $fh]] \n]
        close $fh
        set fh [open $name w]
        puts $fh "[lindex $lines 0] share"
        foreach line [lrange $lines 1 end] { puts $fh "$line 0.5" }
        close $fh
    }
} -body {
    list [expr {abs([dict get [measure_hd3 $file] hd3_dbc] + 75) < 0.5}] \
        [catch {measure_hd3 $wrong} message] [string match {*not within 1%*} $message]
} -result {1 1 1}

test hd3-truncated {a record shorter than the coherent window fails} -setup {
    set file [makeFile {} short.dat]
    synth::tone $file 0.8 -63 20
} -body {
    measure_hd3 $file
} -returnCodes error -match glob -result {*truncated*}

test hd3-garbled {a garbled line fails} -body {
    measure_hd3 [file join $root tests cases garbled.dat]
} -returnCodes error -match glob -result {*garbled*}

cleanupTests
