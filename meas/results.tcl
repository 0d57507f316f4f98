# the results table of a sign-off run, as markdown, from its report.json
package require json

namespace eval results {}

# a sign-off report, parsed once
proc results::load {file} {
    set f [open $file r]
    set report [json::json2dict [read $f]]
    close $f
    if {![dict exists $report checks spec items]} {
        error "results: $file has no spec check"
    }
    return $report
}

# rows of the spec check: name, status, the sign-off's own text
proc results::rows {file {report {}}} {
    if {$report eq {}} {
        set report [load $file]
    }
    set rows {}
    foreach item [dict get $report checks spec items] {
        foreach key {name status text} {
            if {![dict exists $item $key]} {
                error "results: an item of $file has no $key"
            }
        }
        lappend rows [list [dict get $item name] [dict get $item status] [dict get $item text]]
    }
    if {[llength $rows] == 0} {
        error "results: $file lists no rows"
    }
    return $rows
}

# the spec check's notes (stretch rows, which cells were simulated from their netlists)
proc results::notes {report} {
    if {![dict exists $report checks spec notes]} {
        return {}
    }
    return [lsort -unique [dict get $report checks spec notes]]
}

proc results::table {file} {
    set report [load $file]
    set out "| row | status | figure, limit, where and range (the sign-off's words) |\n|---|---|---|\n"
    foreach row [rows $file $report] {
        lassign $row name status text
        # a pipe would break the table; the report's paths are the run's own folders
        set text [string map {| /} $text]
        append out "| $name | $status | $text |\n"
    }
    set notes [notes $report]
    if {[llength $notes] > 0} {
        append out "\nThe sign-off's notes on these rows:\n\n"
        foreach note $notes {
            append out "- $note\n"
        }
    }
    return $out
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh meas/results.tcl build/signoff/NAME/report.json"
        exit 2
    }
    if {[catch {puts -nonewline [results::table [lindex $argv 0]]} message]} {
        puts stderr $message
        exit 1
    }
}
