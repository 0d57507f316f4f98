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

test crossings-posts {each run folder gives its figures, or its error when it has none} -setup {
    set dir [makeDirectory top]
    makeDirectory [file join top ss_sample_1]
    makeDirectory [file join top ss_sample_2]
    makeFile "note: cycle 3: sine mean 0.0081 v\ncycles_ok = 19\nduty_pct = 50.2" [file join top ss_sample_1 post.log]
    makeFile "top: not settled" [file join top ss_sample_2 post.log]
} -body {
    crossings::posts $dir
} -result {{ss_sample_1 {cycles_ok=19, duty_pct=50.2}} {ss_sample_2 {top: not settled}}}

test crossings-posts-missing {a run folder without its post.log fails} -setup {
    set dir [makeDirectory bare]
    makeDirectory [file join bare run_1]
} -body {
    crossings::posts $dir
} -returnCodes error -match glob -result {*has no post.log}

cleanupTests
