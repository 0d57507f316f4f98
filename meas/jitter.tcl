# clock jitter estimate from .noise: the noise at the comparator's first stage over its band,
# referred to its input, over the crossing slope; from the records of benches/jitter.sp
source [file join [file dirname [info script]] wave.tcl]

namespace eval jitter {
    variable f0 6000.0
    # full-scale charge, pC peak differential
    variable q_fs 0.4
    # an integral has converged when its last decade holds less than this share, %
    variable last_decade_limit 1.0
    # below this first-stage gain the stage is railed and its noise is not what .noise sees
    variable least_gain 10.0
}

# integral of a power density (per Hz) over [lo, hi], each grid segment a power law, which
# is exact for white, 1/f and every power-law slope; a segment with a zero end is linear
proc jitter::integrate {freq power lo hi} {
    if {$lo < [lindex $freq 0] * (1 - 1e-9) || $hi > [lindex $freq end] * (1 + 1e-9)} {
        error "band $lo to $hi Hz outside the record ([lindex $freq 0] to [lindex $freq end] Hz)"
    }
    set total 0.0
    for {set i 1} {$i < [llength $freq]} {incr i} {
        set f1 [lindex $freq $i-1]
        set f2 [lindex $freq $i]
        set x1 [expr {max($f1, $lo)}]
        set x2 [expr {min($f2, $hi)}]
        if {$x2 <= $x1} {
            continue
        }
        set s1 [lindex $power $i-1]
        set s2 [lindex $power $i]
        if {$s1 > 0 && $s2 > 0} {
            set a [expr {log($s2 / $s1) / log($f2 / $f1)}]
            if {abs($a + 1) < 1e-9} {
                set total [expr {$total + $s1 * $f1 * log($x2 / $x1)}]
            } else {
                set total [expr {$total + $s1 * $f1 / ($a + 1)
                    * (pow($x2 / $f1, $a + 1) - pow($x1 / $f1, $a + 1))}]
            }
        } else {
            set y1 [expr {$s1 + ($s2 - $s1) * ($x1 - $f1) / ($f2 - $f1)}]
            set y2 [expr {$s1 + ($s2 - $s1) * ($x2 - $f1) / ($f2 - $f1)}]
            set total [expr {$total + 0.5 * ($y1 + $y2) * ($x2 - $x1)}]
        }
    }
    return $total
}

# the frequency, log-interpolated, where y first falls below level going from index start
# in direction step (1 up, -1 down)
proc jitter::falls_below {freq y level start step} {
    for {set i [expr {$start + $step}]} {$i >= 0 && $i < [llength $freq]} {incr i $step} {
        set y2 [lindex $y $i]
        if {$y2 < $level} {
            set y1 [lindex $y $i-$step]
            set f1 [lindex $freq $i-$step]
            set f2 [lindex $freq $i]
            set share [expr {log($level / $y1) / log($y2 / $y1)}]
            return [expr {$f1 * pow($f2 / $f1, $share)}]
        }
    }
    error "never falls below $level within the record"
}

# index of the grid point nearest to f (on a log scale)
proc jitter::nearest {freq f} {
    set best 0
    set index 0
    foreach x $freq {
        if {abs(log($x / $f)) < abs(log([lindex $freq $best] / $f))} {
            set best $index
        }
        incr index
    }
    return $best
}

# an integral's rms over the whole record, refused if its last decade holds too much
proc jitter::converged_rms {freq power what} {
    variable last_decade_limit
    set lo [lindex $freq 0]
    set hi [lindex $freq end]
    set whole [integrate $freq $power $lo $hi]
    if {!($whole > 0)} {
        error "$what: no noise over the band"
    }
    set last [expr {100 * [integrate $freq $power [expr {$hi / 10}] $hi] / $whole}]
    if {$last > $last_decade_limit} {
        error [format "%s: not converged, the last decade (%g to %g Hz) holds %.2f %% of it" \
            $what [expr {$hi / 10}] $hi $last]
    }
    return [list [expr {sqrt($whole)}] $last $whole]
}

# every noise source's share of the first-stage output from the record jitter_sources.dat:
# the power (per Hz) of each block of the readout (csa, hpf, integ, comp, bias; bench for the
# rest) and of the poly resistors' bodies; the sources must add up to the whole
proc jitter::sources {file} {
    set record [wave::read $file]
    set names [dict keys $record]
    set freq [wave::column $record frequency]
    # a source with parts (a device's total, a resistor's total) is left out for its parts
    set parents {}
    foreach name $names {
        foreach parent [list [regsub {\.[^.]*$} $name {}] [regsub {_[^_.]*$} $name {}]] {
            if {$parent ne $name} {
                dict set parents $parent 1
            }
        }
    }
    set zero [lrepeat [llength $freq] 0.0]
    set blocks [dict create]
    set poly $zero
    set bodies 0
    set leaves 0
    foreach name $names {
        if {![string match onoise* $name] || $name eq "onoise_spectrum" || [dict exists $parents $name]} {
            continue
        }
        incr leaves
        if {![regexp {^onoise[._][a-z]+\.xdut\.x([a-z0-9]+)\.} $name -> block]} {
            set block bench
        }
        if {![dict exists $blocks $block]} {
            dict set blocks $block $zero
        }
        set values [wave::column $record $name]
        set sum {}
        foreach p [dict get $blocks $block] v $values {
            lappend sum [expr {$p + $v * $v}]
        }
        dict set blocks $block $sum
        if {[regexp {^onoise_r\..*\.rbody_thermal$} $name]} {
            incr bodies
            if {!([tcl::mathfunc::max {*}$values] > 0)} {
                error "$file: poly resistor $name makes no noise"
            }
            set sum {}
            foreach p $poly v $values {
                lappend sum [expr {$p + $v * $v}]
            }
            set poly $sum
        }
    }
    if {$leaves == 0} {
        error "$file: no noise source in the record"
    }
    if {$bodies == 0} {
        error "$file: no poly resistor among the noise sources"
    }
    # the parts must add up to the whole at every frequency
    set index 0
    foreach f $freq whole [wave::column $record onoise_spectrum] {
        set sum 0.0
        dict for {block power} $blocks {
            set sum [expr {$sum + [lindex $power $index]}]
        }
        if {abs($sum / ($whole * $whole) - 1) > 0.01} {
            error [format "%s: at %g Hz the sources add up to %.4g of the whole" $file $f \
                [expr {$sum / ($whole * $whole)}]]
        }
        incr index
    }
    dict create frequency $freq blocks $blocks poly $poly
}

# figures from the record jitter.dat and, beside it, jitter_6k.dat
proc jitter::measure {file} {
    variable f0
    variable q_fs
    variable least_gain
    set record [wave::read $file]
    set six [wave::read [file join [file dirname $file] jitter_6k.dat]]

    # gains at f0 per pC, the first stage's gain, the slopes of the crossing at full scale
    set grid6 [wave::column $six frequency]
    foreach name {ghp gsin gout} {
        set $name [wave::at $grid6 [wave::column $six $name] $f0]
        if {!([set $name] > 0)} {
            error "no gain $name at $f0 Hz"
        }
    }
    set gain [expr {$gout / $ghp}]
    if {$gain < $least_gain} {
        error [format "first stage railed at the operating point: gain %.3g (output at %.3g V of %.3g V)" \
            $gain [lindex [wave::column $six out_v] 0] [lindex [wave::column $six vdd_v] 0]]
    }
    set w0 [expr {2 * acos(-1) * $f0}]
    # V/s to mV/us is a factor of 1e-3
    set slope [expr {1e-3 * $w0 * $ghp * $q_fs}]
    set slope_sine [expr {1e-3 * $w0 * $gsin * $q_fs}]
    set hpf0 [expr {$ghp / $gsin}]

    # the noise grid and the ac grid must be one
    set freq [wave::column $record frequency]
    foreach f $freq g [wave::column $record fac] {
        if {abs($g / $f - 1) > 1e-6} {
            error "noise and ac grids differ: $f Hz against $g Hz"
        }
    }
    if {$f0 < [lindex $freq 0] || $f0 > [lindex $freq end]} {
        error "the band misses $f0 Hz"
    }

    # power densities referred to the first-stage input, weighted by the first stage's
    # response over its gain at f0; flat is the same with the sine's noise passed below f0 by
    # the high-pass's division at f0 in place of its corner at the operating point (above f0
    # the two are one, and there the ratios of the charge's responses lose their meaning)
    set total {}
    set flat {}
    set input {}
    set sine {}
    foreach f $freq nout [wave::column $record nout] nhp [wave::column $record nhp] \
        nsine [wave::column $record nsine] a1 [wave::column $record a1] \
        hpf [wave::column $record hpf] {
        set s [expr {($nout / $gain) ** 2}]
        lappend total $s
        if {$f < $f0} {
            lappend flat [expr {$s + max(($a1 * $nsine / $gain) ** 2 * ($hpf0 ** 2 - $hpf ** 2), 0.0)}]
        } else {
            lappend flat $s
        }
        lappend input [expr {$nhp ** 2}]
        lappend sine [expr {$nsine ** 2}]
    }
    set lo [lindex $freq 0]
    set hi [lindex $freq end]
    lassign [converged_rms $freq $total "noise at the first stage"] vn last whole
    set vn_flat [lindex [converged_rms $freq $flat "noise without the high-pass"] 0]
    set vn_input [lindex [converged_rms $freq $input "noise at the first-stage input"] 0]
    set vn_sine [lindex [converged_rms $freq $sine "noise at the sine"] 0]
    set below [expr {100 * [integrate $freq $total $lo 1e3] / $whole}]

    # each block's share, from the sources on the same grid
    set sources [sources [file join [file dirname $file] jitter_sources.dat]]
    foreach f $freq g [dict get $sources frequency] {
        if {abs($g / $f - 1) > 1e-6} {
            error "the sources' grid differs: $f Hz against $g Hz"
        }
    }
    set shares {}
    foreach block {csa hpf integ bias comp} {
        if {![dict exists $sources blocks $block]} {
            error "no noise source in the $block block"
        }
    }
    dict for {block power} [dict get $sources blocks] {
        set referred [lmap p $power {expr {$p / $gain ** 2}}]
        dict set shares vn_${block}_uv [expr {1e6 * sqrt([integrate $freq $referred $lo $hi])}]
    }
    set referred [lmap p [dict get $sources poly] {expr {$p / $gain ** 2}}]
    dict set shares vn_poly_uv [expr {1e6 * sqrt([integrate $freq $referred $lo $hi])}]

    # the first stage's bandwidth and the high-pass's corner at the operating point
    set at0 [nearest $freq $f0]
    set a1 [wave::column $record a1]
    set bandwidth [falls_below $freq $a1 [expr {[lindex $a1 $at0] / sqrt(2)}] $at0 1]
    set hpf [wave::column $record hpf]
    set corner [falls_below $freq $hpf [expr {[lindex $hpf $at0] / sqrt(2)}] $at0 -1]

    # V over mV/us is ms, 1e6 ns
    dict create \
        band_low_hz [lindex $freq 0] \
        band_high_hz [lindex $freq end] \
        slope_fs_mv_per_us $slope \
        slope_sine_fs_mv_per_us $slope_sine \
        vn_uv [expr {1e6 * $vn}] \
        vn_input_uv [expr {1e6 * $vn_input}] \
        vn_sine_uv [expr {1e6 * $vn_sine}] \
        vn_below_1khz_pct $below \
        vn_last_decade_pct $last \
        jitter_fs_ns_estimate [expr {1e6 * $vn / $slope}] \
        jitter_10pct_ns_estimate [expr {1e6 * $vn / (0.1 * $slope)}] \
        jitter_fs_nohpf_ns_estimate [expr {1e6 * $vn_flat / $slope}] \
        gain_first_stage $gain \
        first_stage_bw_khz [expr {1e-3 * $bandwidth}] \
        hpf_corner_op_hz $corner \
        {*}$shares
}

# the figures of several runs (folders named by corner) as a markdown table
proc jitter::table {folders} {
    set rows {
        band_low_hz {band, low edge (Hz)} %.3g
        band_high_hz {band, high edge (Hz)} %.3g
        gain_first_stage {first-stage gain at 6 kHz} %.0f
        first_stage_bw_khz {first-stage bandwidth (kHz)} %.0f
        hpf_corner_op_hz {high-pass corner at the operating point (Hz)} %.0f
        slope_sine_fs_mv_per_us {crossing slope at the sine, full scale (mV/us)} %.1f
        slope_fs_mv_per_us {crossing slope at the first stage, full scale (mV/us)} %.1f
        vn_uv {rms noise at the first stage, whole (uV)} %.0f
        vn_csa_uv {of it from the CSA (uV)} %.0f
        vn_hpf_uv {of it from the HPF (uV)} %.0f
        vn_integ_uv {of it from the integrator (uV)} %.0f
        vn_poly_uv {of it from the poly resistors (uV)} %.0f
        vn_bias_uv {of it from the bias block (uV)} %.0f
        vn_comp_uv {of it from the comparator itself (uV)} %.0f
        vn_below_1khz_pct {share of the noise power below 1 kHz (%)} %.0f
        vn_last_decade_pct {share of the noise power in the last decade (%)} %.3f
        jitter_fs_ns_estimate {jitter estimate, full scale (ns rms)} %.1f
        jitter_10pct_ns_estimate {jitter estimate, 10 % of full scale (ns rms)} %.0f
        jitter_fs_nohpf_ns_estimate {jitter estimate without the high-pass's corner, full scale (ns rms)} %.1f
    }
    set corners {}
    set figures {}
    foreach folder $folders {
        lappend corners [file tail $folder]
        lappend figures [measure [file join $folder jitter.dat]]
    }
    set lines [list "| figure | [join $corners { | }] |" "|---[string repeat {|---} [llength $corners]]|"]
    foreach {name words format} $rows {
        set cells {}
        foreach values $figures {
            lappend cells [format $format [dict get $values $name]]
        }
        lappend lines "| $words | [join $cells { | }] |"
    }
    join $lines \n
}

# as the bench's post, its figures; with --table and run folders, the table of doc/jitter.md
if {[info script] eq $argv0} {
    if {[lindex $argv 0] eq "--table"} {
        if {[llength $argv] < 2 || [catch {jitter::table [lrange $argv 1 end]} table]} {
            puts stderr "jitter: [expr {[info exists table] ? $table : {no run folders}}]"
            exit 1
        }
        puts $table
        exit 0
    }
    wave::post jitter jitter::measure {vn_uv jitter_fs_ns_estimate jitter_10pct_ns_estimate}
}
