package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas jitter.tcl]

# records as benches/jitter.sp writes them, in a folder of their own: 1 Hz to 100 MHz at ten
# points a decade; the first stage has a gain of 100, flat to 100 kHz, then falling as 1/f^2;
# 1 uV/rtHz at its input, 0.6 of it at the sine; the high-pass passes 0.5, falling as f
# below 100 Hz; each source's share of the power is in shares
namespace eval synth {
    variable shares {
        onoise.m.xdut.xcomp.xm1.msky130_fd_pr__nfet_01v8 {id 0.3 1overf 0.2}
        onoise.m.xdut.xinteg.xloop.xint.xcore.xm1.msky130_fd_pr__pfet_01v8_lvt {id 0.1}
        onoise_r.xdut.xinteg.xloop.xrp1.rbody {_thermal 0.2 _1overf 0.0}
        onoise.m.xdut.xcsa.m12.msky130_fd_pr__pfet_01v8_lvt {id 0.1}
        onoise.m.xdut.xhpf.xloop.xota.xcore.xm3.msky130_fd_pr__nfet_01v8 {id 0.05}
        onoise.m.xdut.xbias.xmi.msky130_fd_pr__nfet_01v8 {id 0.05}
    }
}

proc synth::gain {f} {
    expr {$f <= 1e5 ? 100.0 : 100.0 * (1e5 / $f) ** 2}
}

proc synth::highpass {f} {
    expr {$f >= 100 ? 0.5 : 0.5 * $f / 100}
}

proc synth::leaf {device part} {
    expr {[string index $part 0] eq "_" ? "$device$part" : "$device.$part"}
}

proc synth::write {file names rows} {
    set fh [open $file w]
    puts $fh " [join $names { }]"
    foreach row $rows {
        puts $fh " [join [lmap v $row {format %.10e $v}] { }]"
    }
    close $fh
}

# options: gain6k (the first stage's gain at 6 kHz), flat (no roll-off above 100 kHz),
# shift (the ac grid off the noise grid), garble (a nan in the record), silent (the poly
# resistor without noise), drop (a source left out), no6k (no record at 6 kHz)
proc synth::run {folder args} {
    variable shares
    variable folders
    lappend folders $folder
    set opt [dict merge {gain6k 100.0 flat 0 shift 1.0 garble 0 silent 0 drop {} no6k 0} $args]
    file mkdir $folder
    if {![dict get $opt no6k]} {
        set rows {}
        foreach f {5990.0 6000.0 6010.0} {
            lappend rows [list $f 1.0 2.0 [dict get $opt gain6k] 0.6 1.8]
        }
        write [file join $folder jitter_6k.dat] {frequency ghp gsin gout out_v vdd_v} $rows
    }
    set rows {}
    set sources {}
    set names {frequency onoise_spectrum}
    dict for {device parts} $shares {
        lappend names $device
        foreach {part share} $parts {
            if {[leaf $device $part] ne [dict get $opt drop]} {
                lappend names [leaf $device $part]
            }
        }
    }
    for {set i 0} {$i <= 80} {incr i} {
        set f [expr {10 ** ($i / 10.0)}]
        set a1 [expr {[dict get $opt flat] ? 100.0 : [gain $f]}]
        set shape [expr {$a1 / 100.0}]
        set nout [expr {$a1 * 1e-6}]
        set nhp [expr {0.8e-6 * $shape}]
        set nsine [expr {0.6e-6 * $shape}]
        if {[dict get $opt garble] && $i == 40} {
            set nhp nan
        }
        lappend rows [list $f $nout $nhp $nsine $a1 [highpass $f] [expr {$f * [dict get $opt shift]}]]
        set row [list $f $f $nout]
        dict for {device parts} $shares {
            set total 0.0
            set values {}
            foreach {part share} $parts {
                if {[dict get $opt silent] && $part eq "_thermal"} {
                    set share 0.0
                }
                set total [expr {$total + $share}]
                if {[leaf $device $part] ne [dict get $opt drop]} {
                    lappend values [expr {sqrt($share) * $nout}]
                }
            }
            lappend row [expr {sqrt($total) * $nout}] {*}$values
        }
        lappend sources $row
    }
    if {[dict get $opt garble]} {
        # a nan is written as such, not through format
        set fh [open [file join $folder jitter.dat] w]
        puts $fh " frequency nout nhp nsine a1 hpf fac"
        foreach row $rows {
            puts $fh " [join $row { }]"
        }
        close $fh
    } else {
        write [file join $folder jitter.dat] {frequency nout nhp nsine a1 hpf fac} $rows
    }
    # wrdata writes the scale twice: as the scale and as the vector
    write [file join $folder jitter_sources.dat] [linsert $names 0 frequency] $sources
    return [file join $folder jitter.dat]
}

# the expected power at the first-stage input over 1 Hz to 100 MHz, per uV^2/Hz
set whole [expr {(1e5 - 1) + 1e5 / 3.0 * (1 - 1e-9)}]
set slope [expr {2 * acos(-1) * 6000 * 0.4 * 1e-3}]

test jitter-known-spectrum {white to 100 kHz, then 1/f^4: rms, slope and jitter} -setup {
    set file [synth::run [file join [temporaryDirectory] jitter-known]]
} -body {
    set figures [jitter::measure $file]
    lmap name {vn_uv slope_fs_mv_per_us jitter_fs_ns_estimate jitter_10pct_ns_estimate
        gain_first_stage band_low_hz band_high_hz} {format %.5g [dict get $figures $name]}
} -result [lmap v [list [expr {sqrt($whole)}] $slope [expr {sqrt($whole) / $slope}] \
    [expr {10 * sqrt($whole) / $slope}] 100 1 1e8] {format %.5g $v}]

test jitter-shares {each block's share, the poly resistor's, and the jitter without the corner} -setup {
    set file [synth::run [file join [temporaryDirectory] jitter-shares]]
} -body {
    set figures [jitter::measure $file]
    lmap name {vn_comp_uv vn_integ_uv vn_poly_uv vn_csa_uv vn_hpf_uv vn_bias_uv jitter_fs_nohpf_ns_estimate} {
        format %.4g [dict get $figures $name]
    }
} -result [list {*}[lmap share {0.5 0.3 0.2 0.1 0.05 0.05} {format %.4g [expr {sqrt($share * $whole)}]}] \
    [format %.4g [expr {sqrt($whole + 0.36 * 0.25 * (99 - (1e6 - 1) / 3e4)) / $slope}]]]

test jitter-corners {the first stage's bandwidth and the high-pass's corner, log-interpolated} -setup {
    set file [synth::run [file join [temporaryDirectory] jitter-corners]]
} -body {
    set figures [jitter::measure $file]
    list [format %.4g [dict get $figures first_stage_bw_khz]] [format %.4g [dict get $figures hpf_corner_op_hz]]
} -result [list [format %.4g [expr {100 * 2 ** 0.25}]] [format %.4g [expr {100 / sqrt(2)}]]]

test jitter-table {the table names the corners and gives each its figures} -setup {
    synth::run [file join [temporaryDirectory] table tt]
    synth::run [file join [temporaryDirectory] table ss_cold] gain6k 50.0
} -body {
    set table [split [jitter::table [list [file join [temporaryDirectory] table tt] \
        [file join [temporaryDirectory] table ss_cold]]] \n]
    list [lindex $table 0] [lsearch -inline -glob $table {| jitter estimate, full scale*}]
} -result [list {| figure | tt | ss_cold |} [format {| jitter estimate, full scale (ns rms) | %.1f | %.1f |} \
    [expr {sqrt($whole) / $slope}] [expr {2 * sqrt($whole) / $slope}]]]

test jitter-missing-record {a missing record fails} -body {
    jitter::measure [file join [temporaryDirectory] no-such-run jitter.dat]
} -returnCodes error -match glob -result {*no such record*}

test jitter-missing-6k {a run without its 6 kHz record fails} -setup {
    set file [synth::run [file join [temporaryDirectory] jitter-no6k] no6k 1]
} -body {
    jitter::measure $file
} -returnCodes error -match glob -result {*jitter_6k.dat: no such record*}

test jitter-garbled {a nan in the spectra fails and names the line} -setup {
    set file [synth::run [file join [temporaryDirectory] jitter-garbled] garble 1]
} -body {
    jitter::measure $file
} -returnCodes error -match glob -result {*line 42: garbled*}

test jitter-railed {a first stage without gain at the operating point is refused} -setup {
    set file [synth::run [file join [temporaryDirectory] jitter-railed] gain6k 2.0]
} -body {
    jitter::measure $file
} -returnCodes error -match glob -result {*first stage railed*gain 2*}

test jitter-not-converged {noise still flat at 100 MHz is refused} -setup {
    set file [synth::run [file join [temporaryDirectory] jitter-flat] flat 1]
} -body {
    jitter::measure $file
} -returnCodes error -match glob -result {*not converged*}

test jitter-grids {ac and noise on different grids fail} -setup {
    set file [synth::run [file join [temporaryDirectory] jitter-grids] shift 1.001]
} -body {
    jitter::measure $file
} -returnCodes error -match glob -result {*grids differ*}

test jitter-silent-poly {a poly resistor without noise fails} -setup {
    set file [synth::run [file join [temporaryDirectory] jitter-silent] silent 1]
} -body {
    jitter::measure $file
} -returnCodes error -match glob -result {*rbody_thermal makes no noise*}

test jitter-sources-short {sources that do not add up to the whole fail} -setup {
    set file [synth::run [file join [temporaryDirectory] jitter-short] \
        drop onoise.m.xdut.xcomp.xm1.msky130_fd_pr__nfet_01v8.id]
} -body {
    jitter::measure $file
} -returnCodes error -match glob -result {*add up to 0.7*}

test jitter-integrate-power-laws {white, 1/f and 1/f^2 over a coarse grid, exactly} -body {
    set freq {1.0 10.0 100.0 1000.0}
    list [format %.6g [jitter::integrate $freq {2.0 2.0 2.0 2.0} 1.0 1000.0]] \
        [format %.6g [jitter::integrate $freq {1.0 0.1 0.01 0.001} 1.0 1000.0]] \
        [format %.6g [jitter::integrate $freq {1.0 0.01 1e-4 1e-6} 1.0 1000.0]] \
        [format %.6g [jitter::integrate $freq {2.0 2.0 2.0 2.0} 5.0 50.0]]
} -result [list [format %.6g 1998.0] [format %.6g [expr {log(1000.0)}]] [format %.6g 0.999] 90]

test jitter-integrate-outside {a band outside the record fails} -body {
    jitter::integrate {1.0 10.0} {1.0 1.0} 0.1 10.0
} -returnCodes error -match glob -result {*outside the record*}

foreach folder $synth::folders {
    file delete -force $folder
}
file delete -force [file join [temporaryDirectory] table]
cleanupTests
