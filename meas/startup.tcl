# time from power-up until the clock and the tap are both running; the tap's final is the
# same resonator's tap in a run from the operating point (RECORD_ref.dat beside the record)
source [file join [file dirname [info script]] wave.tcl]

set f0 6000.0

# half the peak-to-peak of y in each whole period from t = 0
proc cycle_amplitudes {time y period} {
    set windows {}
    set count [expr {int([lindex $time end] / $period)}]
    for {set k 0} {$k < $count} {incr k} {
        lappend windows [list [expr {$k * $period}] [expr {($k + 1) * $period}]]
    }
    set amplitudes {}
    foreach stats [wave::cycle_stats $time $y $windows] {
        lappend amplitudes [lindex $stats 1]
    }
    return [list $windows $amplitudes]
}

proc mean_of {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# the signed distance from t to the nearest time in times, Inf if times is empty
proc nearest {t times} {
    set best Inf
    foreach c $times {
        if {abs($t - $c) < abs($best)} {
            set best [expr {$t - $c}]
        }
    }
    return $best
}

proc measure_startup {file} {
    global f0
    set period [expr {1 / $f0}]
    set record [wave::read $file]
    set time [wave::column $record time]
    set tend [lindex $time end]
    wave::covers $record 0.025
    set reference [wave::read "[file rootname $file]_ref.dat"]
    wave::covers $reference [expr {20 * $period - 1e-6}]
    set clk [wave::column $record v(clk)]
    set tap [wave::differential $record v(tapp) v(tapn)]
    set notes {}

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

    # the final tap: the last five cycles of the run from the operating point, which must be
    # steady and within 10% of 2q/cf at this corner
    set ref_time [wave::column $reference time]
    lassign [cycle_amplitudes $ref_time [wave::differential $reference v(tapp) v(tapn)] $period] \
        ref_windows ref_amplitudes
    set last [lrange $ref_amplitudes end-4 end]
    set final [mean_of $last]
    foreach value $last {
        if {abs($value / $final - 1) > 0.01} {
            error "the reference tap is still moving over its last five cycles"
        }
    }
    set q_amplitude [lindex [wave::cycle_stats $ref_time [wave::column $reference v(q)] \
        [lrange $ref_windows end-4 end]] end 1]
    set cf_pf [expr {[lindex [wave::column $reference i(vcfm)] end] / 1e3 * 1e12}]
    set expected [expr {2 * $q_amplitude / $cf_pf}]
    if {abs($final / $expected - 1) > 0.1} {
        error "tap settles at [format %.4f $final] V, not within 10% of 2q/cf = [format %.4f $expected] V"
    }

    # the power-up's tap, each cycle against that final
    lassign [cycle_amplitudes $time $tap $period] windows amplitudes
    set tap_ok 0.0
    foreach amplitude $amplitudes window $windows {
        if {abs($amplitude / $final - 1) > 0.05} {
            set tap_ok [lindex $window 1]
        }
    }
    set tap_end [expr {[mean_of [lrange $amplitudes end-4 end]] / $final - 1}]
    if {$tap_ok >= [lindex $windows end 1]} {
        lappend notes "the tap is still more than 5% from its final in the record's last cycle\
            ([format %+.1f [expr {100 * $tap_end}]] % over its last five)"
    }

    # the virtual grounds' common mode, the csa's (inp, inn) and the hpf's: at the operating
    # point, over the record's last cycle, and the power-up's against the run from the
    # operating point over that run's last cycle, after the reset and the boost
    set t1 [lindex $windows end 1]
    set last_cycle [list [list [expr {$t1 - $period}] $t1]]
    set ref_cycle [list [lindex $ref_windows end]]
    set grounds {}
    foreach {name p n} {in v(inp) v(inn) hpf v(xdut.xhpf.xloop.vgp) v(xdut.xhpf.xloop.vgn)} {
        set cm [wave::common_mode $record $p $n]
        set ref_cm [wave::common_mode $reference $p $n]
        set end [lindex [wave::cycle_stats $time $cm $last_cycle] 0 0]
        set here [lindex [wave::cycle_stats $time $cm $ref_cycle] 0 0]
        set there [lindex [wave::cycle_stats $ref_time $ref_cm $ref_cycle] 0 0]
        lappend grounds ${name}_op_v [lindex $ref_cm 0] ${name}_end_v $end \
            ${name}_gap_mv [expr {1e3 * abs($here - $there)}]
    }

    # the clock's edges against the sine's zero crossings of the same sense: the last edge
    # more than 1 us away marks the time from which they all stand within 1 us
    set sine [wave::differential $record v(sinp) v(sinn)]
    set clk_fall [wave::crossings $time $clk $level falling]
    set sine_rise [wave::crossings $time $sine 0 rising]
    set sine_fall [wave::crossings $time $sine 0 falling]
    set edges_ok 0.0
    set end_offsets {}
    foreach {clock_edges sine_edges} [list $edges $sine_rise $clk_fall $sine_fall] {
        foreach edge $clock_edges {
            set offset [nearest $edge $sine_edges]
            if {abs($offset) > 1e-6} {
                set edges_ok [expr {max($edges_ok, $edge)}]
            }
            if {$edge > $tend - 5 * $period} {
                lappend end_offsets [expr {abs($offset) * 1e6}]
            }
        }
    }
    if {$edges_ok > $tend - $period} {
        lappend notes "the clock's edges still stand more than 1 us from the sine's crossings in the record's last period"
    }

    set t_run [expr {max($clock_ok, $tap_ok)}]
    return [dict create notes $notes t_run_ms [expr {$t_run * 1e3}] t_clock_ms [expr {$clock_ok * 1e3}] \
        t_tap_ms [expr {$tap_ok * 1e3}] tap_final_v $final tap_err_pct [expr {100 * ($final / $expected - 1)}] \
        tap_end_pct [expr {100 * $tap_end}] {*}$grounds \
        t_edges_ms [expr {$edges_ok * 1e3}] edges_end_us [tcl::mathfunc::max {*}$end_offsets]]
}

if {[info script] eq $argv0} {
    wave::post startup measure_startup
}
