package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. meas crossings.tcl]

set log [makeFile {signoff sim signoff/outside/outside.toml top --corner ss_cold_rc_low
top ss_cold_rc_low temp=0 sample 3: cycles_ok=20, duty_pct=50.1
top ss_cold_rc_low temp=0 sample 4: the post of bench top exited with 1: top: not settled
row duty_mm, missed on the schematic: 47 % (at least 48.5) at ss_cold_rc_low
pm_csa ff_hot_1v62_rc_low temp=70: dm_deg=83.1, cm_deg=71.0
Not a sign-off.} crossings.log]

test crossings-runs {each run line is kept with its figures or its error, rows are not} -body {
    crossings::runs $log
} -result {{top {ss_cold_rc_low temp=0 sample 3} {cycles_ok=20, duty_pct=50.1}} {top {ss_cold_rc_low temp=0 sample 4} {the post of bench top exited with 1: top: not settled}} {pm_csa {ff_hot_1v62_rc_low temp=70} {dm_deg=83.1, cm_deg=71.0}}}

test crossings-empty {a log with no run fails} -setup {
    set empty [makeFile {nothing here} empty.log]
} -body {
    crossings::runs $empty
} -returnCodes error -match glob -result {*holds no run}

cleanupTests
