package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas headroom.tcl]
source [file join $root tests cases synth.tcl]

test headroom-crest-trough {the pfet loses 0.2 V at the crest, the nfet 0.1 V at the trough} -setup {
    set file [makeFile {} headroom.dat]
    synth::headroom $file
} -body {
    set rows [measure_headroom $file]
    list [llength $rows] [lmap row [lrange $rows 0 1] {lmap v [lrange $row 2 3] {format %.0f $v}}] \
        [format %.0f [dict get [least_headroom $file] least_mv]]
} -result {8 {{300 500} {500 400}} 300}

test headroom-missing-ota {a record without one ota's devices fails and names it} -setup {
    set file [makeFile {} headroom.dat]
    synth::headroom $file xdut.xhpf.xloop.xota.xcore
} -body {
    measure_headroom $file
} -returnCodes error -match glob -result {*no device of the hpf ota*}

cleanupTests
