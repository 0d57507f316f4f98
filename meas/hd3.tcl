# third harmonic of the differential tap from a coherent record of 16 cycles
source [file join [file dirname [info script]] wave.tcl]

set f0 6000.0

# the tap's target amplitude is 0.8 V times the record's share column where it has one
proc measure_hd3 {file {target 0.8}} {
    global f0
    set record [wave::read $file]
    if {[dict exists $record share]} {
        set target [expr {$target * [lindex [dict get $record share] 0]}]
    }
    set time [wave::column $record time]
    set tap [wave::differential $record v(tapp) v(tapn)]
    set t0 [expr {15 / $f0}]
    set t1 [expr {31 / $f0}]
    wave::covers $record $t1
    set first [lindex [wave::fourier $time $tap $f0 $t0 $t1] 0]
    set third [lindex [wave::fourier $time $tap [expr {3 * $f0}] $t0 $t1] 0]
    if {$first <= 0} {
        error "no fundamental at the tap"
    }
    if {abs($first / $target - 1) > 0.01} {
        error "tap amplitude [format %.4f $first] V, not within 1% of $target V"
    }
    set hd3 [expr {$third > 0 ? 20 * log10($third / $first) : -300.0}]
    return [dict create hd3_dbc $hd3 tap_pk_v $first]
}

if {[info script] eq $argv0} {
    wave::post hd3 measure_hd3
}
