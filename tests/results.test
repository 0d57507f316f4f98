package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. meas results.tcl]
set cases [file join [file dirname [info script]] cases]

test results-rows {each spec item becomes a row with its status and text} -body {
    lindex [results::rows [file join $cases report.json]] 0
} -result {gain_cf pass {-1.36 % (at least -2, at most 2) at ff_hot; 3 values from -1.36 to -0.75}}

test results-pipe {a pipe in the text cannot break the table} -body {
    string match {*a/b |*} [results::table [file join $cases report.json]]
} -result 1

test results-no-spec {a report without the spec check fails} -setup {
    set file [makeFile {{"verdict": "PASS", "checks": {}}} nospec.json]
} -body {
    results::rows $file
} -returnCodes error -match glob -result {*has no spec check}

test results-no-rows {a spec check with no rows fails} -setup {
    set file [makeFile {{"checks": {"spec": {"items": []}}}} norows.json]
} -body {
    results::rows $file
} -returnCodes error -match glob -result {*lists no rows}

test results-notes {the spec check's notes follow the table, each once} -setup {
    set file [makeFile {{"checks": {"spec": {"items": [{"name": "a", "status": "pass", "text": "1"}], "notes": ["x: from the netlist", "x: from the netlist", "stretch row b, missed"]}}}} notes.json]
} -body {
    string range [results::table $file] [string first "\n\nThe" [results::table $file]] end
} -result "\n\nThe sign-off's notes on these rows:\n\n- stretch row b, missed\n- x: from the netlist\n"

cleanupTests
