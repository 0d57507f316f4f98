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

# one run a folder: the folder's name and its post's figures (name = value lines) or its error
proc crossings::posts {dir} {
    set runs {}
    foreach run [lsort -dictionary [glob -nocomplain -type d -directory $dir *]] {
        set log [file join $run post.log]
        if {![file exists $log]} {
            error "crossings: $run has no post.log"
        }
        set f [open $log r]
        set figures {}
        set other {}
        while {[gets $f line] >= 0} {
            if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
                lappend figures "$name=$value"
            } elseif {[string trim $line] ne {} && ![string match {note:*} $line]} {
                lappend other [string trim $line]
            }
        }
        close $f
        if {[llength $figures] > 0} {
            lappend runs [list [file tail $run] [join $figures {, }]]
        } elseif {[llength $other] > 0} {
            lappend runs [list [file tail $run] [join $other { }]]
        } else {
            error "crossings: $log is empty"
        }
    }
    if {[llength $runs] == 0} {
        error "crossings: $dir holds no run"
    }
    return $runs
}

proc crossings::table {files} {
    set out "| bench | corner | figures (or why the run gave none) |\n|---|---|---|\n"
    foreach file $files {
        if {[file isdirectory $file]} {
            # a bench's run folders: each sample's own figures
            foreach run [posts $file] {
                lassign $run where rest
                append out "| [file tail $file] | $where | [string map {| /} $rest] |\n"
            }
            continue
        }
        foreach run [runs $file] {
            lassign $run bench where rest
            append out "| $bench | $where | [string map {| /} $rest] |\n"
        }
    }
    return $out
}

if {[info script] eq $argv0} {
    if {[llength $argv] < 1} {
        puts stderr "usage: tclsh meas/crossings.tcl LOG|RUNS_FOLDER ..."
        exit 2
    }
    if {[catch {puts -nonewline [crossings::table $argv]} message]} {
        puts stderr $message
        exit 1
    }
}
