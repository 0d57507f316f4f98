# the top bench's figures at a set amplitude (benches/clockamp.sp): the clock's edges and duty
source [file join [file dirname [info script]] top.tcl]

# scale_pct is the amplitude in percent of full scale: the charge is checked against it
proc measure_clockamp {file scale_pct} {
    if {![string is double -strict $scale_pct] || $scale_pct <= 0} {
        error "amplitude '$scale_pct' is no percentage of full scale"
    }
    set ::qpeak_nominal [expr {0.4 * $scale_pct / 100.0}]
    set figures [measure_top $file]
    return [dict merge [dict create scale_pct $scale_pct] $figures]
}

# the amplitude comes from the bench's parameter, which signoff passes on as SIGNOFF_SCALE_PCT
proc measure_clockamp_run {file} {
    global env
    if {![info exists env(SIGNOFF_SCALE_PCT)]} {
        error "SIGNOFF_SCALE_PCT is not set: the amplitude of the run is unknown"
    }
    measure_clockamp $file $env(SIGNOFF_SCALE_PCT)
}

if {[info script] eq $argv0} {
    wave::post clockamp measure_clockamp_run {delay_rise_us delay_fall_us duty_pct}
}
