package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout place.tcl]

test layout-pair-counts {the input pair has 4 units a side and a dummy at each end of its 2 rows} -body {
    set units [place::units [place::pair_pattern] 1 1]
    list [place::count $units a] [place::count $units b] [place::count $units d] \
        [lindex [place::pair_pattern] 0 0] [lindex [place::pair_pattern] 1 end]
} -result {4 4 4 d d}

test layout-pair-centroid {the two halves of the pair share their centroid, on uneven pitches too} -body {
    set units [place::units [place::pair_pattern] 2.9 13.1]
    expr {[place::centroid $units a] eq [place::centroid $units b]
        && [place::check $units {a b}]}
} -result 1

test layout-mim-counts {cf has 4 units a side, one unit each bootstrap, 18 dummies round them} -body {
    set pattern [place::mim_pattern]
    set units [place::units $pattern 1 1]
    list [llength $pattern] [llength [lindex $pattern 0]] [place::count $units a] [place::count $units b] \
        [place::count $units c] [place::count $units e] [place::count $units d]
} -result {4 7 4 4 1 1 18}

test layout-mim-ring {every edge unit of the mim array is a dummy and none inside} -body {
    set inside 0
    set edge 0
    foreach u [place::units [place::mim_pattern] 1 1] {
        lassign $u letter col row
        set border [expr {$row == 0 || $row == 3 || $col == 0 || $col == 6}]
        if {$border && $letter ne "d"} {incr edge}
        if {!$border && $letter eq "d"} {incr inside}
    }
    list $edge $inside
} -result {0 0}

test layout-mim-centroid {cf's halves share the centre; the bootstrap units mirror about it} -body {
    set units [place::units [place::mim_pattern] 16.0 12.9]
    lassign [place::centroid $units a] ax ay
    lassign [place::centroid $units *] cx cy
    list [place::check $units {a b} {c e}] [expr {abs($ax - $cx) < 1e-9 && abs($ay - $cy) < 1e-9}] $ax
} -result {1 1 48.0}

test layout-unbalanced {an unbalanced array is refused} -body {
    place::check [place::units {{a a b b} {a a b b}} 1 1] {a b}
} -returnCodes error -match glob -result {centroids of a and b differ*}

test layout-one-unit-moved {a dummy wired as a cf unit moves its centroid and is refused} -body {
    set pattern [place::mim_pattern]
    lset pattern 0 0 a
    place::check [place::units $pattern 1 1] {a b} {c e}
} -returnCodes error -match glob -result {centroids of a and b differ*}

test layout-not-mirrored {bootstrap units on one side of the centre are refused} -body {
    place::check [place::units [place::ring {{a b c e a} {b a b a b}}] 1 1] {} {c e}
} -returnCodes error -match glob -result {c and e are not symmetric*}

test layout-abba-odd {an odd count a side has no mirrored row} -body {
    place::abba a b 3 0
} -returnCodes error -match glob -result {*even*}

test layout-tracks {overlapping wires take separate tracks; wires far apart share one} -body {
    set t [place::tracks {{x 0 100} {y 50 300} {z 200 400} {w 600 700}} 160]
    list [dict get $t x] [dict get $t y] [dict get $t z] [dict get $t w]
} -result {0 1 2 0}

test layout-trunks {trunks keep their pitch from blocked wires and from each other where channels overlap} -body {
    set t [place::trunks {{p 0 4 1000} {q 2 6 1000} {r 5 8 1000}} {{1000 3 3}} 160]
    set ok 1
    foreach {a b} {p q} {
        if {abs([dict get $t $a] - [dict get $t $b]) < 160} {set ok 0}
    }
    foreach n {p q} {
        if {abs([dict get $t $n] - 1000) < 160} {set ok 0}
    }
    list $ok [dict get $t r]
} -result {1 1000}

test layout-trunk-space {a trunk with its own space keeps it from its neighbours} -body {
    set t [place::trunks {{p 0 4 1000 320} {q 2 6 1000}} {} 160]
    expr {abs([dict get $t p] - [dict get $t q]) >= 320}
} -result 1

cleanupTests
