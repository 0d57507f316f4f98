# phase and mean of the sine, cycle by cycle, through a step of the amplitude and back
source [file join [file dirname [info script]] wave.tcl]

set f0 6000.0

proc measure_ampstep {file {cycles 25}} {
    global f0
    set period [expr {1 / $f0}]
    set record [wave::read $file]
    set time [wave::column $record time]
    set q [wave::column $record v(q)]
    set sine [wave::differential $record v(sinp) v(sinn)]

    # cycles from the sine's first rising crossing after cycle 14
    set sine_rise [wave::crossings $time $sine 0 rising]
    set first {}
    foreach t $sine_rise {
        if {$t >= 14 * $period} {
            set first $t
            break
        }
    }
    if {$first eq {}} {
        error "the sine never rises through zero after cycle 14"
    }
    set windows {}
    for {set k 0} {$k < $cycles} {incr k} {
        set t0 [expr {$first + ($k - 0.25) * $period}]
        lappend windows [list $t0 [expr {$t0 + $period}]]
    }
    wave::covers $record [lindex $windows end 1]

    set q_rise [wave::crossings $time $q 0 rising]
    set phases {}
    set means {}
    set amplitudes {}
    foreach window $windows stats [wave::cycle_stats $time $sine $windows] {
        lassign $window t0 t1
        set sr {}
        set qr {}
        foreach t $sine_rise { if {$t >= $t0 && $t < $t1} { lappend sr $t } }
        foreach t $q_rise { if {$t >= $t0 && $t < $t1} { lappend qr $t } }
        if {[llength $sr] != 1 || [llength $qr] != 1} {
            error "cycle from [format %.4f [expr {$t0 * 1e3}]] ms has [llength $sr] sine and [llength $qr] charge rising crossings"
        }
        lappend phases [expr {($qr - $sr) * 360 * $f0}]
        lappend means [expr {1e3 * [lindex $stats 0]}]
        lappend amplitudes [lindex $stats 1]
    }
    set low [tcl::mathfunc::min {*}$amplitudes]
    set high [tcl::mathfunc::max {*}$amplitudes]
    return [dict create phase_deg [wave::worst $phases 90.0] sine_mean_mv [wave::worst $means] \
        step_pct [expr {100 * ($high / $low - 1)}] cycles [llength $windows]]
}

if {[info script] eq $argv0} {
    wave::post ampstep measure_ampstep {phase_deg sine_mean_mv}
}
