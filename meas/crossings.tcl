# the crossing runs' table, as markdown, from the console logs of `make crossings`
# (each run prints "bench corner[ temp=T][ sample N]: name=value, ..." or its error)

namespace eval crossings {}

# one run a line: bench, where, and the figures or the error, in the order printed
proc crossings::runs {file} {
    set f [open $file r]
    set runs {}
    while {[gets $f line] >= 0} {
        if {[regexp {^(\S+) (\S+(?: temp=\S+)?(?: sample \d+)?): (.*)$} $line -> bench where rest]} {
            if {[string match {row *} $line]} {
                continue
            }
            lappend runs [list $bench $where $rest]
        }
    }
    close $f
    if {[llength $runs] == 0} {
        error "crossings: $file holds no run"
    }
    return $runs
}

proc crossings::table {files} {
    set out "| bench | corner | figures (or why the run gave none) |\n|---|---|---|\n"
    foreach file $files {
        foreach run [runs $file] {
            lassign $run bench where rest
            append out "| $bench | $where | [string map {| /} $rest] |\n"
        }
    }
    return $out
}

if {[info script] eq $argv0} {
    if {[llength $argv] < 1} {
        puts stderr "usage: tclsh meas/crossings.tcl LOG ..."
        exit 2
    }
    if {[catch {puts -nonewline [crossings::table $argv]} message]} {
        puts stderr $message
        exit 1
    }
}
