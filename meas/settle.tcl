# the tap's and sine's amplitude and dc, 10 ms by 10 ms, over a long top-bench record
source [file join [file dirname [info script]] wave.tcl]

set f0 6000.0

proc measure_settle {file {step 10e-3}} {
    global f0
    set period [expr {1 / $f0}]
    set record [wave::read $file]
    set time [wave::column $record time]
    set tap [wave::differential $record v(tapp) v(tapn)]
    set sine [wave::differential $record v(sinp) v(sinn)]
    set rows {}
    for {set t $step} {$t <= [lindex $time end] + 1e-12} {set t [expr {$t + $step}]} {
        # the whole cycle that ends at t
        set window [list [list [expr {$t - $period}] $t]]
        lassign [lindex [wave::cycle_stats $time $tap $window] 0] tap_dc tap_amp
        lassign [lindex [wave::cycle_stats $time $sine $window] 0] sine_dc sine_amp
        lappend rows [list [expr {$t * 1e3}] $tap_amp [expr {$tap_dc * 1e3}] $sine_amp [expr {$sine_dc * 1e3}]]
    }
    if {[llength $rows] == 0} {
        error "$file: shorter than one step of [expr {$step * 1e3}] ms"
    }
    return $rows
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh meas/settle.tcl RECORD"
        exit 2
    }
    if {[catch {measure_settle [lindex $argv 0]} rows]} {
        puts stderr "settle: $rows"
        exit 1
    }
    puts [format "%8s %10s %10s %10s %10s" t_ms tap_pk_v tap_dc_mv sine_pk_v sine_dc_mv]
    foreach row $rows {
        puts [format "%8.1f %10.4f %10.2f %10.4f %10.2f" {*}$row]
    }
}
