# synthetic records in the layout that the benches write (wrdata, one time column)

namespace eval synth {}

proc synth::write {file names rows} {
    set fh [open $file w]
    puts $fh [join $names " "]
    foreach row $rows {
        puts $fh [join $row " "]
    }
    close $fh
}

# differential tone of amplitude amp (V) with a third harmonic hd3_db below it, around 0.8 V
proc synth::tone {file amp hd3_db {cycles 32} {step 2e-6}} {
    set f0 6000.0
    set w [expr {2 * acos(-1) * $f0}]
    set a3 [expr {$amp * pow(10, $hd3_db / 20.0)}]
    set rows {}
    set count [expr {int(round($cycles / $f0 / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        set d [expr {$amp * sin($w * $t) + $a3 * sin(3 * $w * $t + 0.7)}]
        lappend rows [list $t [expr {0.8 + $d / 2}] [expr {0.8 - $d / 2}]]
    }
    write $file {time v(tapp) v(tapn)} $rows
}

# a top-bench record: charge q (pC), tap 2q/cf (times tapgain, lagging q by taplag degrees,
# with a common mode of tapcm volts peak at twice the frequency), sine leading q by lead
# degrees with a dc of sinedc volts plus drift volts a second, a clock whose edges sit rise and
# fall seconds after the sine's crossings without its dc (swap exchanges them; in cycle glitch
# the clock falls and rises again 2 and 3 us after its rising edge), an optional decaying
# offset on the tap, and a supply current of idd amperes
proc synth::top {file args} {
    array set option {-rise 0.0 -fall 0.0 -swap 0 -lead 90.0 -cf 1.0 -offset 0.0 -tau 1e-3
        -idd 15e-6 -end 5.8e-3 -step 2e-6 -vdd 1.8 -tapgain 1.0 -taplag 0.0 -tapcm 0.0
        -sinedc 0.0 -drift 0.0 -glitch -1}
    array set option $args
    set taplag [expr {$option(-taplag) * acos(-1) / 180}]
    set f0 6000.0
    set w [expr {2 * acos(-1) * $f0}]
    set lead [expr {$option(-lead) * acos(-1) / 180}]
    set period [expr {1 / $f0}]

    # sine = -0.8 sin(wt + lead - 90 deg); its rising zero crossings, then the clock edges
    set phase0 [expr {$lead - acos(-1) / 2}]
    set edges {}
    for {set n 0} {$n < 40} {incr n} {
        set rise [expr {((0.5 + $n) * 2 * acos(-1) - $phase0) / $w}]
        set fall [expr {$rise - $period / 2}]
        if {$option(-swap)} {
            lappend edges [list [expr {$fall + $option(-rise)}] 1] [list [expr {$rise + $option(-fall)}] 0]
        } else {
            lappend edges [list [expr {$fall + $option(-fall)}] 0] [list [expr {$rise + $option(-rise)}] 1]
        }
        if {$n == $option(-glitch)} {
            set tr [expr {$rise + $option(-rise)}]
            lappend edges [list [expr {$tr + 2e-6}] 0] [list [expr {$tr + 3e-6}] 1]
        }
    }
    set edges [lsort -real -index 0 $edges]

    # sample grid plus both ends of every clock edge (1 ns transitions)
    set times {}
    for {set t 0.0} {$t <= $option(-end) + 1e-12} {set t [expr {$t + $option(-step)}]} {
        lappend times $t
    }
    foreach edge $edges {
        set te [lindex $edge 0]
        if {$te > 0 && $te < $option(-end)} {
            lappend times [expr {$te - 0.5e-9}] [expr {$te + 0.5e-9}]
        }
    }
    set times [lsort -real -unique $times]

    set rows {}
    set state [expr {[lindex $edges 0 1] ? 0 : 1}]
    set next 0
    foreach t $times {
        while {$next < [llength $edges] && [lindex $edges $next 0] <= $t} {
            set state [lindex $edges $next 1]
            incr next
        }
        set q [expr {0.4 * cos($w * $t)}]
        set tap [expr {2 * 0.4 * $option(-tapgain) * cos($w * $t - $taplag) / $option(-cf)
            + $option(-offset) * exp(-$t / $option(-tau))}]
        set cm [expr {0.8 + $option(-tapcm) * sin(2 * $w * $t)}]
        set sine [expr {-0.8 * sin($w * $t + $phase0) + $option(-sinedc) + $option(-drift) * $t}]
        set clk [expr {$state ? $option(-vdd) : 0.0}]
        lappend rows [list $t $q [expr {$cm + $tap / 2}] [expr {$cm - $tap / 2}] \
            [expr {0.8 + $sine / 2}] [expr {0.8 - $sine / 2}] $clk \
            [expr {-$option(-idd)}] [expr {$option(-cf) * 1e-12 * 1e3}]]
    }
    write $file {time v(q) v(tapp) v(tapn) v(sinp) v(sinn) v(clk) i(vsup) i(vcfm)} $rows
}

# a start-up record and its reference beside it (FILE and FILE_ref.dat, as benches/startup.sp
# writes them): the clock runs 5% slow until tclock, then at 6 kHz, and stops at stop; the
# charge is at full scale (0.4 pC peak) and the tap's amplitude approaches tapfinal as
# 1 - exp(-t/tau); the sine's zero crossings stand edgeoff before the clock's edges until
# edgeuntil and on them after; the virtual grounds sit at 0.8 V, the power-up's csa and hpf
# ones ingap and hpfgap above; the reference run from the operating point holds a tap of
# reffinal (tapfinal unless given; 2q/cf = 0.8 V) for 20 cycles; cf is 1 pF, read as by the
# bench's ramp
proc synth::startup {file tclock tau args} {
    array set option {-end 0.025 -step 2e-6 -stop Inf -tapfinal 0.8 -reffinal {} -edgeoff 0.0
        -edgeuntil 0.0 -noref 0 -ingap 0.0 -hpfgap 0.0}
    array set option $args
    if {$option(-reffinal) eq {}} {
        set option(-reffinal) $option(-tapfinal)
    }
    set end $option(-end)
    set f0 6000.0
    set w [expr {2 * acos(-1) * $f0}]
    set pi [expr {acos(-1)}]
    set edges {}
    set t 0.0
    while {$t < $end && $t < $option(-stop)} {
        set period [expr {$t < $tclock ? 1.05 / $f0 : 1 / $f0}]
        lappend edges [list $t 1] [list [expr {$t + $period / 2}] 0]
        set t [expr {$t + $period}]
    }
    # the sine's crossings, one a clock edge, each a half sine wave to the next
    set crossings {}
    foreach edge $edges {
        set te [lindex $edge 0]
        lappend crossings [expr {$te < $option(-edgeuntil) ? $te - $option(-edgeoff) : $te}]
    }
    set times {}
    for {set t 0.0} {$t <= $end + 1e-12} {set t [expr {$t + $option(-step)}]} {
        lappend times $t
    }
    foreach edge $edges {
        set te [lindex $edge 0]
        if {$te > 1e-9 && $te < $end} {
            lappend times [expr {$te - 0.5e-9}] [expr {$te + 0.5e-9}]
        }
    }
    set times [lsort -real -unique $times]
    set rows {}
    set state 0
    set next 0
    set half 0
    foreach t $times {
        while {$next < [llength $edges] && [lindex $edges $next 0] <= $t} {
            set state [lindex $edges $next 1]
            incr next
        }
        while {$half < [llength $crossings] - 1 && [lindex $crossings $half+1] <= $t} {
            incr half
        }
        set sine 0.0
        if {$half < [llength $crossings] - 1 && [lindex $crossings $half] <= $t} {
            set a [lindex $crossings $half]
            set b [lindex $crossings $half+1]
            set sign [expr {[lindex $edges $half 1] ? 1 : -1}]
            set sine [expr {$sign * 0.6 * sin($pi * ($t - $a) / ($b - $a))}]
        }
        set q [expr {0.4 * sin($w * $t)}]
        set tap [expr {$option(-tapfinal) * (1 - exp(-$t / $tau)) * sin($w * $t)}]
        set in [expr {0.8 + $option(-ingap)}]
        set hpf [expr {0.8 + $option(-hpfgap)}]
        lappend rows [list $t $q [expr {0.8 + $tap / 2}] [expr {0.8 - $tap / 2}] \
            [expr {0.8 + $sine / 2}] [expr {0.8 - $sine / 2}] [expr {$state ? 1.8 : 0.0}] $in $in $hpf $hpf 1e-9]
    }
    write $file {time v(q) v(tapp) v(tapn) v(sinp) v(sinn) v(clk) v(inp) v(inn) v(xdut.xhpf.xloop.vgp)
        v(xdut.xhpf.xloop.vgn) i(vcfm)} $rows
    if {$option(-noref)} {
        return
    }
    set rows {}
    set count [expr {int(round(20 / $f0 / $option(-step))) + 1}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $option(-step)}]
        set q [expr {0.4 * sin($w * $t)}]
        set tap [expr {$option(-reffinal) * sin($w * $t)}]
        lappend rows [list $t $q [expr {0.8 + $tap / 2}] [expr {0.8 - $tap / 2}] 1.8 0.8 0.8 0.8 0.8 1e-9]
    }
    write "[file rootname $file]_ref.dat" {time v(q) v(tapp) v(tapn) v(clk) v(inp) v(inn) v(xdut.xhpf.xloop.vgp)
        v(xdut.xhpf.xloop.vgn) i(vcfm)} $rows
}

# a loop gain record as benches/lib/tian.spice writes it: for each mode a gain k with real
# poles and zeros (Hz), magnitude and phase (degrees, continuous) from 0.1 Hz to 1 GHz
proc synth::loop {file dm cm} {
    set rows {}
    for {set i 0} {$i <= 400} {incr i} {
        set f [expr {0.1 * pow(10, $i / 40.0)}]
        set row [list $f]
        foreach mode [list $dm $cm] {
            lassign $mode k poles zeros
            set magnitude $k
            set phase 0.0
            foreach p $poles {
                set magnitude [expr {$magnitude / hypot(1, $f / $p)}]
                set phase [expr {$phase - atan($f / $p) * 180 / acos(-1)}]
            }
            foreach z $zeros {
                set magnitude [expr {$magnitude * hypot(1, $f / $z)}]
                set phase [expr {$phase + atan($f / $z) * 180 / acos(-1)}]
            }
            lappend row $magnitude $phase
        }
        lappend rows $row
    }
    write $file {frequency dm_mag dm_ph cm_mag cm_ph} $rows
}

# an amplitude-step record: q = 0.4 pC cos(wt) and a sine leading it by lead degrees, both
# scaled by 1 + step over two cycles from tup and back from tdown; the sine carries a dc of
# bump volts during the high plateau
proc synth::ampstep {file args} {
    array set option {-lead 90.0 -step 0.2 -tup 3.1667e-3 -tdown 4.8333e-3 -bump 0.0
        -end 6.6667e-3 -dt 2e-6}
    array set option $args
    set f0 6000.0
    set w [expr {2 * acos(-1) * $f0}]
    set ramp [expr {2 / $f0}]
    set lead [expr {$option(-lead) * acos(-1) / 180}]
    set rows {}
    for {set t 0.0} {$t <= $option(-end) + 1e-12} {set t [expr {$t + $option(-dt)}]} {
        set up [expr {$t < $option(-tup) ? 0 : $t < $option(-tup) + $ramp ?
            0.5 * (1 - cos(acos(-1) * ($t - $option(-tup)) / $ramp)) : 1}]
        set down [expr {$t < $option(-tdown) ? 0 : $t < $option(-tdown) + $ramp ?
            0.5 * (1 - cos(acos(-1) * ($t - $option(-tdown)) / $ramp)) : 1}]
        set scale [expr {1 + $option(-step) * ($up - $down)}]
        set q [expr {0.4 * $scale * cos($w * $t)}]
        set dc [expr {$up == 1 && $down == 0 ? $option(-bump) : 0.0}]
        set sine [expr {0.76 * $scale * cos($w * $t + $lead) + $dc}]
        lappend rows [list $t $q [expr {0.8 + $sine / 2}] [expr {0.8 - $sine / 2}]]
    }
    write $file {time v(q) v(sinp) v(sinn)} $rows
}

# a headroom record: each ota's differential output a sine, and per ota one pfet whose |vds|
# falls by 0.2 V at the output's crest and one nfet whose vds falls by 0.1 V at its trough;
# vdsat is 0.1 V (pfet -0.1 V), so the headroom is 0.5 V at rest
proc synth::headroom {file {drop {}}} {
    set paths {xdut.xcsa.xota xdut.xhpf.xloop.xota.xcore xdut.xinteg.xloop.xbuf.xcore xdut.xinteg.xloop.xint.xcore}
    set outs {v(xdut.qp) v(xdut.qn) v(tapp) v(tapn) v(xdut.xinteg.bufp) v(xdut.xinteg.bufn) v(sinp) v(sinn)}
    set names [concat time $outs]
    foreach path $paths {
        if {$path eq $drop} continue
        lappend names @m.$path.xinp.msky130_fd_pr__pfet_01v8_lvt\[vds\] @m.$path.xinp.msky130_fd_pr__pfet_01v8_lvt\[vdsat\]
        lappend names @m.$path.xsinkp1.msky130_fd_pr__nfet_01v8\[vds\] @m.$path.xsinkp1.msky130_fd_pr__nfet_01v8\[vdsat\]
    }
    set w [expr {2 * acos(-1) * 6000}]
    set rows {}
    for {set i 0} {$i <= 200} {incr i} {
        set t [expr {$i * 1e-6}]
        set s [expr {sin($w * $t)}]
        set row [list $t]
        foreach k {1 2 3 4} {
            lappend row [expr {0.8 + 0.2 * $s}] [expr {0.8 - 0.2 * $s}]
        }
        foreach path $paths {
            if {$path eq $drop} continue
            lappend row [expr {-0.6 + 0.2 * max($s, 0)}] -0.1 [expr {0.6 - 0.1 * max(-$s, 0)}] 0.1
        }
        lappend rows $row
    }
    write $file $names $rows
}

# complex helpers for the model's synthetic records, {re im}
proc synth::cmul {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc synth::cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc synth::cadd {args} {
    set re 0.0; set im 0.0
    foreach a $args { set re [expr {$re + [lindex $a 0]}]; set im [expr {$im + [lindex $a 1]}] }
    list $re $im
}

# the ac record that the model's fit reads, made from the model's own equations with the
# parameters p (a dict as the model card's, single-pole otas); q = 2 pC, cs 2 pF, cpad 1 pF
proc synth::ac {file p} {
    dict with p {}
    set names {frequency}
    foreach v {vin vcsa vghpf vtap vbuf vgint vsine} { lappend names real($v) imag($v) }
    set rows {}
    for {set k 0} {$k <= 50} {incr k} {
        set f [expr {10 ** ($k / 10.0)}]
        set s [list 0.0 [expr {2 * acos(-1) * $f}]]
        set ota {}
        foreach block {csa hpf int} {
            set a0 [set a0_$block]
            set gbw [set gbw_$block]
            dict set ota $block [cdiv [list $a0 0.0] [cadd {1 0} [cmul $s [list [expr {$a0 / (2 * acos(-1) * $gbw)}] 0.0]]]]
        }
        set ct [expr {2e-12 + 1e-12 + $cpar_csa}]
        set a [dict get $ota csa]
        set y [cadd [cmul $s [list $cf 0]] [list [expr {1.0 / $rpr_csa}] 0]]
        set vin [cdiv [cmul $s {2e-12 0}] [cadd [cmul $s [list $ct 0]] [cmul $y [cadd {1 0} $a]]]]
        set vcsa [cmul {-1 0} [cmul $a $vin]]
        set cin [expr {$ratio_hpf * 0.5e-12}]
        set a [dict get $ota hpf]
        set y [cadd [cmul $s {0.5e-12 0}] [list [expr {1.0 / $rpr_hpf}] 0]]
        set vghpf [cdiv [cmul [cmul $s [list $cin 0]] $vcsa] \
            [cadd [cmul $s [list [expr {$cin + $cpar_hpf}] 0]] [cmul $y [cadd {1 0} $a]]]]
        set vtap [cmul {-1 0} [cmul $a $vghpf]]
        set vbuf [cmul [list $gain_buf 0] [cdiv [cmul $s $vtap] [cadd $s [list [expr {2 * acos(-1) * $fc_buf}] 0]]]]
        set a [dict get $ota int]
        set inva [cdiv {1 0} $a]
        set tau [expr {$r_int * 5e-12}]
        set z [cadd $inva [cmul [cmul $s [list $tau 0]] [cadd {1 0} $inva]] \
            [cmul [cmul $s $s] [list [expr {$tau * $r_int * $c_mid / 4}] 0]] [list $servo_lead 0] \
            [cdiv [list $servo_g 0] [cadd {1 0} [cmul $s [list $servo_ts 0]]]]]
        set vsine [cdiv [cmul {-1 0} $vbuf] $z]
        set vgint [cmul {-1 0} [cmul $inva $vsine]]
        set row [list $f]
        foreach v [list $vin $vcsa $vghpf $vtap $vbuf $vgint $vsine] { lappend row {*}$v }
        lappend rows $row
    }
    write $file $names $rows
}

# a full-scale record for the model's cubic and comparator: tap t = h - a3 h^3 with h of
# amplitude amp, a sine of amplitude sine leading it by 90 degrees, and a clock of 5 ns edges
# that rise rise seconds after the sine's rising crossings and fall fall seconds after its
# falling ones
proc synth::fullscale {file amp a3 sine rise fall {vdd 1.8} {cycles 17} {step 0.2e-6}} {
    set f0 6000.0
    set w [expr {2 * acos(-1) * $f0}]
    set period [expr {1 / $f0}]
    set edge 5e-9
    set end [expr {$cycles / $f0}]
    # the grid, plus both ends of every clock edge so that the edges are in the record
    set times {}
    for {set i 0} {$i * $step <= $end + $step} {incr i} { lappend times [expr {$i * $step}] }
    for {set n 0} {$n < $cycles} {incr n} {
        foreach at [list [expr {($n + 0.5) * $period + $rise}] [expr {$n * $period + $fall}]] {
            if {$at > 0 && $at + $edge < $end} { lappend times $at [expr {$at + $edge}] }
        }
    }
    set times [lsort -real -unique $times]
    set rows {}
    set previous -1
    foreach t $times {
        if {$t - $previous < 1e-12} continue
        set previous $t
        set h [expr {$amp * cos($w * $t)}]
        set tap [expr {$h - $a3 * $h ** 3}]
        # the sine falls through zero at whole periods and rises at half periods
        set sn [expr {-$sine * sin($w * $t)}]
        set phase [expr {fmod($t, $period)}]
        set up [expr {$period / 2 + $rise}]
        set clk [expr {($phase >= $up || $phase < $fall) ? $vdd : 0.0}]
        if {$phase >= $up && $phase < $up + $edge} { set clk [expr {$vdd * ($phase - $up) / $edge}] }
        if {$phase >= $fall && $phase < $fall + $edge} { set clk [expr {$vdd * (1 - ($phase - $fall) / $edge)}] }
        lappend rows [list $t [expr {0.8 + $tap / 2}] [expr {0.8 - $tap / 2}] \
            [expr {0.8 + $sn / 2}] [expr {0.8 - $sn / 2}] $clk]
    }
    write $file {time v(tapp) v(tapn) v(sinp) v(sinn) v(clk)} $rows
}
