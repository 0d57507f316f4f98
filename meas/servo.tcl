# the integrator's dc servo: its differential margin, and its common-mode loop gain, which
# has no unity crossing by design (the servo's common-mode output current is fixed)
source [file join [file dirname [info script]] loop.tcl]

if {[info script] eq $argv0} {
    wave::post loop measure_loop {dm_deg cm_peak_db}
}
