# time from power-up until the clock and the tap are both running
source [file join [file dirname [info script]] wave.tcl]

set f0 6000.0

proc measure_startup {file} {
    global f0
    set period [expr {1 / $f0}]
    set record [wave::read $file]
    set time [wave::column $record time]
    set tend [lindex $time end]
    wave::covers $record 0.025
    set clk [wave::column $record v(clk)]
    set tap {}
    foreach p [wave::column $record v(tapp)] n [wave::column $record v(tapn)] {
        lappend tap [expr {$p - $n}]
    }

    # clock: the last period off by more than 1% marks the start of good running
    set level [expr {[tcl::mathfunc::max {*}$clk] / 2}]
    set edges [wave::crossings $time $clk $level rising]
    if {[llength $edges] < 12} {
        error "only [llength $edges] rising clock edges in [format %.1f [expr {$tend * 1e3}]] ms"
    }
    set clock_ok [lindex $edges 0]
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        if {abs(($b - $a) / $period - 1) > 0.01} {
            set clock_ok $b
        }
    }
    if {$clock_ok > [lindex $edges end-10]} {
        error "clock period still off by more than 1% at [format %.2f [expr {$clock_ok * 1e3}]] ms"
    }
    if {$tend - [lindex $edges end] > 1.5 * $period} {
        error "clock stops at [format %.2f [expr {[lindex $edges end] * 1e3}]] ms, before the record ends"
    }

    # tap: cycle amplitudes against the mean of the last five cycles
    set windows {}
    set count [expr {int($tend / $period)}]
    for {set k 0} {$k < $count} {incr k} {
        lappend windows [list [expr {$k * $period}] [expr {($k + 1) * $period}]]
    }
    set amplitudes {}
    foreach stats [wave::cycle_stats $time $tap $windows] {
        lappend amplitudes [lindex $stats 1]
    }
    set last [lrange $amplitudes end-4 end]
    set final [expr {[tcl::mathop::+ {*}$last] / 5.0}]
    foreach value $last {
        if {abs($value / $final - 1) > 0.01} {
            error "tap still moving over the last five cycles"
        }
    }
    # the settled tap against 2q/cf, as in the top bench's cycles
    set q_amplitude [lindex [lindex [wave::cycle_stats $time [wave::column $record v(q)] [lrange $windows end-4 end]] end] 1]
    set cf_pf [expr {[lindex [wave::column $record i(vcfm)] end] / 1e3 * 1e12}]
    set expected [expr {2 * $q_amplitude / $cf_pf}]
    if {abs($final / $expected - 1) > 0.1} {
        error "tap settles at [format %.4f $final] V, not within 10% of 2q/cf = [format %.4f $expected] V"
    }

    set tap_ok 0.0
    foreach amplitude $amplitudes window $windows {
        if {abs($amplitude / $final - 1) > 0.05} {
            set tap_ok [lindex $window 1]
        }
    }
    set t_run [expr {max($clock_ok, $tap_ok)}]
    return [dict create t_run_ms [expr {$t_run * 1e3}] t_clock_ms [expr {$clock_ok * 1e3}] \
        t_tap_ms [expr {$tap_ok * 1e3}] tap_final_v $final tap_err_pct [expr {100 * ($final / $expected - 1)}]]
}

if {[info script] eq $argv0} {
    wave::post startup measure_startup
}
