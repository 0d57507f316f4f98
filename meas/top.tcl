# figures of the top bench: tap, sine and clock over 20 resonator cycles
source [file join [file dirname [info script]] wave.tcl]

set f0 6000.0
set period [expr {1 / $f0}]
set qpeak_nominal 0.4

proc in_window {times t0 t1} {
    set result {}
    foreach t $times {
        if {$t >= $t0 && $t < $t1} {
            lappend result $t
        }
    }
    return $result
}

proc mean_over {time y t0 t1} {
    lindex [lindex [wave::cycle_stats $time $y [list [list $t0 $t1]]] 0] 0
}

proc measure_top {file} {
    global f0 period

    set record [wave::read $file]
    set time [wave::column $record time]
    foreach {key name} {q v(q) clk v(clk) supply i(vsup) cf i(vcfm)} {
        set column($key) [wave::column $record $name]
    }
    set tap [wave::differential $record v(tapp) v(tapn)]
    set tapcm [wave::common_mode $record v(tapp) v(tapn)]
    set sine [wave::differential $record v(sinp) v(sinn)]
    set clk $column(clk)
    set vdd_half [expr {([tcl::mathfunc::max {*}$clk] + [tcl::mathfunc::min {*}$clk]) / 2}]

    set sine_rise [wave::crossings $time $sine 0 rising]
    set sine_fall [wave::crossings $time $sine 0 falling]

    # measured cycles start at the sine's first rising crossing after cycle 14
    set starts [in_window $sine_rise [expr {14 * $period}] Inf]
    if {[llength $starts] < 1} {
        error "the sine never rises through zero after cycle 14"
    }
    set first [lindex $starts 0]
    set end [expr {$first + 20 * $period - $period / 4}]
    wave::covers $record $end

    # a failed operating point starts the resonator off its orbit
    foreach stats [wave::cycle_stats $time $column(q) [list [list $first [expr {$first + $period}]] [list [expr {$end - $period}] $end]]] {
        if {abs([lindex $stats 1] / $::qpeak_nominal - 1) > 0.02} {
            error "charge amplitude [format %.4f [lindex $stats 1]] pC, not the full-scale $::qpeak_nominal pC: the resonator is off its orbit"
        }
    }

    set cf_pf [expr {[mean_over $time $column(cf) $first $end] / 1e3 * 1e12}]

    set windows {}
    for {set k 0} {$k < 20} {incr k} {
        set t0 [expr {$first + ($k - 0.25) * $period}]
        lappend windows [list $t0 [expr {$t0 + $period}]]
    }
    set tap_stats [wave::cycle_stats $time $tap $windows]
    set sine_stats [wave::cycle_stats $time $sine $windows]
    set q_stats [wave::cycle_stats $time $column(q) $windows]

    # a slow servo must not pass on a snapshot of a drifting sine
    set sine_means {}
    foreach stats $sine_stats {
        lappend sine_means [lindex $stats 0]
    }
    set drift [expr {[tcl::mathfunc::max {*}$sine_means] - [tcl::mathfunc::min {*}$sine_means]}]
    if {$drift > 2e-3} {
        error "the sine's cycle mean moves by [format %.2f [expr {$drift * 1e3}]] mV over the measured cycles (more than 2 mV): not settled"
    }

    set q_rise [wave::crossings $time $column(q) 0 rising]
    set tap_rise [wave::crossings $time $tap 0 rising]
    set clk_rise [wave::crossings $time $clk $vdd_half rising]
    set clk_fall [wave::crossings $time $clk $vdd_half falling]

    set ok 0
    set tap_errors {}
    set rise_delays {}
    set fall_delays {}
    set duties {}
    set bad_edges {}
    set notes {}
    foreach window $windows tap_cycle $tap_stats sine_cycle $sine_stats q_cycle $q_stats k [lsearch -all $windows *] {
        lassign $window t0 t1
        set reasons {}
        set sr [in_window $sine_rise $t0 $t1]
        set sf [in_window $sine_fall $t0 $t1]
        set qr [in_window $q_rise $t0 $t1]
        set cr [in_window $clk_rise $t0 $t1]
        set cfl [in_window $clk_fall $t0 $t1]

        # tap against 2q/cf at this corner
        set expected [expr {2 * [lindex $q_cycle 1] / $cf_pf}]
        set ratio [expr {[lindex $tap_cycle 1] / $expected}]
        lappend tap_errors [expr {100 * ($ratio - 1)}]
        if {abs($ratio - 1) > 0.1} { lappend reasons "tap [format %.3f $ratio] of 2q/cf" }

        if {![wave::settled $tap_cycle]} { lappend reasons "tap mean [format %.4f [lindex $tap_cycle 0]] v" }
        if {![wave::settled $sine_cycle]} { lappend reasons "sine mean [format %.4f [lindex $sine_cycle 0]] v" }

        if {[llength $sr] != 1 || [llength $sf] != 1 || [llength $qr] != 1} {
            lappend reasons "sine or charge crossings: [llength $sr] rising, [llength $sf] falling, [llength $qr] charge"
        } else {
            set phase [expr {($qr - $sr) * 360 * $f0}]
            if {abs($phase - 90) > 10} { lappend reasons "phase [format %.2f $phase]" }

            # the tap is in phase with the charge
            set tr [in_window $tap_rise [expr {$qr - $period / 2}] [expr {$qr + $period / 2}]]
            if {[llength $tr] != 1} {
                lappend reasons "tap crossings: [llength $tr] rising"
            } else {
                set tap_phase [expr {($qr - $tr) * 360 * $f0}]
                if {abs($tap_phase) > 10} { lappend reasons "tap phase [format %.2f $tap_phase]" }
            }
        }

        if {[llength $cr] != 1 || [llength $cfl] != 1} {
            lappend reasons "clock edges: [llength $cr] rising, [llength $cfl] falling"
            lappend bad_edges "cycle [expr {$k + 15}] has [llength $cr] rising and [llength $cfl] falling clock edges"
        } elseif {[llength $sr] == 1 && [llength $sf] == 1} {
            set rise [expr {$cr - $sr}]
            set fall [expr {$cfl - $sf}]
            lappend rise_delays [expr {$rise * 1e6}]
            lappend fall_delays [expr {$fall * 1e6}]
            set next [in_window $clk_rise $t1 [expr {$t1 + $period}]]
            set span [expr {[llength $next] == 1 ? $next - $cr : $period}]
            lappend duties [expr {100 * ($cfl - $cr) / $span}]
            if {abs($rise) > 5e-6 || abs($fall) > 5e-6} {
                lappend reasons "clock edges [format %.2f [expr {$rise * 1e6}]] and [format %.2f [expr {$fall * 1e6}]] us off"
            }
        }
        if {[llength $reasons] == 0} {
            incr ok
        } else {
            lappend notes "cycle [expr {$k + 15}]: [join $reasons {, }]"
        }
    }

    set figures [dict create cycles_ok $ok cf_pf $cf_pf]
    lassign [wave::fourier $time $sine $f0 $first [expr {$first + 20 * $period}]] sine_amp sine_phase
    lassign [wave::fourier $time $column(q) $f0 $first [expr {$first + 20 * $period}]] q_amp q_phase
    set phase [expr {$sine_phase - $q_phase}]
    while {$phase > 180} { set phase [expr {$phase - 360}] }
    while {$phase <= -180} { set phase [expr {$phase + 360}] }
    dict set figures phase_deg $phase
    dict set figures sine_pk_v $sine_amp
    dict set figures sine_dc_mv [expr {1e3 * [mean_over $time $sine $first [expr {$first + 20 * $period}]]}]
    set cm_low Inf
    set cm_high -Inf
    foreach t $time value $tapcm {
        if {$t >= $first && $t <= $end} {
            set cm_low [expr {min($cm_low, $value)}]
            set cm_high [expr {max($cm_high, $value)}]
        }
    }
    dict set figures tap_err_pct [wave::worst $tap_errors]
    dict set figures tap_cm_pp_mv [expr {1e3 * ($cm_high - $cm_low)}]
    # a doubled or missing edge leaves no delay or duty to report
    if {[llength $bad_edges] > 0} {
        lappend notes "delay and duty withheld: [join $bad_edges {; }]"
    } elseif {[llength $rise_delays] > 0} {
        dict set figures delay_rise_us [wave::worst $rise_delays]
        dict set figures delay_fall_us [wave::worst $fall_delays]
        dict set figures duty_pct [wave::worst $duties 50.0]
    }
    dict set figures idd_ua [expr {-1e6 * [mean_over $time $column(supply) $first $end]}]
    dict set figures notes $notes
    return $figures
}

if {[info script] eq $argv0} {
    wave::post top measure_top {delay_rise_us delay_fall_us duty_pct}
}
