# phase margins of a loop gain record written by benches/lib/tian.spice
source [file join [file dirname [info script]] wave.tcl]

# unity crossings of a loop gain, each as {frequency margin}, interpolated in log frequency;
# the phase trace is taken whole turns so that it starts within (-180, 180], and the margin
# is how far the phase stays from -180 or +180 (negative beyond them)
proc loop_crossings {frequency magnitude phase} {
    set turn [expr {360 * ceil(([lindex $phase 0] - 180) / 360.0)}]
    set result {}
    set previous {}
    foreach f $frequency m $magnitude p $phase {
        if {$m <= 0 || $f <= 0} {
            error "loop gain record has a zero magnitude or frequency at $f Hz"
        }
        set current [list [expr {log($f)}] [expr {log($m)}] [expr {$p - $turn}]]
        if {$previous ne {}} {
            lassign $previous lf0 lm0 p0
            lassign $current lf1 lm1 p1
            if {($lm0 > 0) != ($lm1 > 0)} {
                set share [expr {$lm0 / ($lm0 - $lm1)}]
                set fc [expr {exp($lf0 + $share * ($lf1 - $lf0))}]
                set pc [expr {$p0 + $share * ($p1 - $p0)}]
                lappend result [list $fc [expr {180 - abs($pc)}]]
            }
        }
        set previous $current
    }
    return $result
}

# the worst crossing of one loop: its margin, its frequency and the number of crossings, or
# nothing where the loop gain never reaches unity
proc loop_worst {frequency magnitude phase} {
    set crossings [loop_crossings $frequency $magnitude $phase]
    if {[llength $crossings] == 0} {
        return {}
    }
    set worst [lindex $crossings 0]
    foreach crossing $crossings {
        if {[lindex $crossing 1] < [lindex $worst 1]} {
            set worst $crossing
        }
    }
    return [list [lindex $worst 1] [lindex $worst 0] [llength $crossings]]
}

proc measure_loop {file} {
    set record [wave::read $file]
    set frequency [wave::column $record frequency]
    set figures [dict create]
    set notes {}
    foreach mode {dm cm} {
        set magnitude [wave::column $record ${mode}_mag]
        set peak [expr {20 * log10([tcl::mathfunc::max {*}$magnitude])}]
        dict set figures ${mode}_peak_db $peak
        set worst [loop_worst $frequency $magnitude [wave::column $record ${mode}_ph]]
        if {$worst eq {}} {
            lappend notes "the $mode loop gain has no unity crossing (it peaks at [format %.1f $peak] dB)"
            continue
        }
        lassign $worst margin fc count
        dict set figures ${mode}_deg $margin
        dict set figures ${mode}_hz $fc
        dict set figures ${mode}_crossings $count
    }
    set magnitude [wave::column $record dm_mag]
    dict set figures t6k_dm_db [expr {20 * log10([wave::at $frequency $magnitude 6000.0])}]
    dict set figures notes $notes
    return $figures
}

# a loop with no crossing has no margin, so a bench that needs one fails here
if {[info script] eq $argv0} {
    wave::post loop measure_loop {dm_deg cm_deg}
}
