# placement and wiring arithmetic of the csa layout, plain tcl (no magic)

namespace eval place {}

# a matched array: rows bottom up, each a list of letters, "d" a dummy;
# every unit gets its column, row and centre
proc place::units {pattern pitchx pitchy} {
    set units {}
    set row 0
    foreach letters $pattern {
        set col 0
        foreach letter $letters {
            lappend units [list $letter $col $row [expr {$col * $pitchx}] [expr {$row * $pitchy}]]
            incr col
        }
        incr row
    }
    return $units
}

proc place::count {units letter} {
    set n 0
    foreach u $units {
        if {[lindex $u 0] eq $letter} {
            incr n
        }
    }
    return $n
}

proc place::centroid {units {letter *}} {
    set n 0
    set sx 0.0
    set sy 0.0
    foreach u $units {
        if {[string match $letter [lindex $u 0]]} {
            incr n
            set sx [expr {$sx + [lindex $u 3]}]
            set sy [expr {$sy + [lindex $u 4]}]
        }
    }
    if {$n == 0} {
        error "no unit $letter in the array"
    }
    return [list [expr {$sx / $n}] [expr {$sy / $n}]]
}

# a row of n units each of a and b, mirrored about its middle: a b b a ...
# starts with b on odd rows, so two rows also balance along y
proc place::abba {a b n row} {
    if {$n % 2} {
        error "abba needs an even count of units a side"
    }
    set half {}
    for {set i 0} {$i < $n} {incr i} {
        if {($i + $row) % 2 == 0} {
            lappend half $a $b
        } else {
            lappend half $b $a
        }
    }
    set first [lrange $half 0 [expr {$n - 1}]]
    return [concat $first [lreverse $first]]
}

# a ring of dummies around a core pattern
proc place::ring {core} {
    set width [expr {[llength [lindex $core 0]] + 2}]
    set edge [lrepeat $width d]
    set rows [list $edge]
    foreach letters $core {
        if {[llength $letters] != $width - 2} {
            error "rows of the core differ in length"
        }
        lappend rows [concat d $letters d]
    }
    lappend rows $edge
    return $rows
}

# dummies at both ends of each row
proc place::ends {core} {
    set rows {}
    foreach letters $core {
        lappend rows [concat d $letters d]
    }
    return $rows
}

# the input pair: units a (xinp) and b (xinn), a b b a over b a a b, and a
# dummy at each end of each row
proc place::pair_pattern {} {
    return [place::ends [list [place::abba a b 2 0] [place::abba a b 2 1]]]
}

# cf: a (outp to inp) and b (outn to inn), 4 units each, sharing the array's
# centre; c and e, the two bootstrap units, symmetric about it; a ring of
# dummies round them. a column holds one side only, so no lane between
# columns carries both inputs
proc place::mim_pattern {} {
    return [place::ring {{a b c b a} {a b e b a}}]
}

# pairs must share a centroid; mirrors sit symmetric about the array's centre;
# a failure names the letters
proc place::check {units pairs {mirrors {}} {eps 1e-6}} {
    lassign [place::centroid $units] cx cy
    foreach {a b} $pairs {
        lassign [place::centroid $units $a] ax ay
        lassign [place::centroid $units $b] bx by
        if {abs($ax - $bx) > $eps || abs($ay - $by) > $eps} {
            error "centroids of $a and $b differ: ($ax, $ay) against ($bx, $by)"
        }
    }
    foreach {a b} $mirrors {
        lassign [place::centroid $units $a] ax ay
        lassign [place::centroid $units $b] bx by
        if {abs($ax + $bx - 2 * $cx) > $eps || abs($ay + $by - 2 * $cy) > $eps} {
            error "$a and $b are not symmetric about the centre ($cx, $cy)"
        }
    }
    return 1
}

# left-edge packing: intervals {net x1 x2} onto the fewest tracks, keeping
# space between neighbours on a track; gives a dict net -> track
proc place::tracks {intervals space} {
    set tracks {}
    set ends {}
    foreach iv [lsort -integer -index 1 $intervals] {
        lassign $iv net x1 x2
        set t 0
        while {$t < [llength $ends] && [lindex $ends $t] + $space > $x1} {
            incr t
        }
        if {$t == [llength $ends]} {
            lappend ends $x2
        } else {
            lset ends $t $x2
        }
        dict set tracks $net $t
    }
    return $tracks
}

# vertical trunks: each {net from to x ?space?} spans channels from..to near
# x; a trunk keeps the larger of its own and the other's space (default:
# pitch) from the blocked {x from to} and from every other trunk whose
# channels overlap its own; gives a dict net -> x
proc place::trunks {wanted blocked pitch {grid 10}} {
    set taken {}
    foreach b $blocked {
        lappend taken [concat [lrange $b 0 2] $pitch]
    }
    set placed {}
    foreach w $wanted {
        lassign $w net c1 c2 x space
        if {$space eq {}} {
            set space $pitch
        }
        set x [expr {round(double($x) / $grid) * $grid}]
        for {set k 0} {$k < 2000} {incr k} {
            set step [expr {($k + 1) / 2 * ($k % 2 ? 1 : -1)}]
            set try [expr {$x + $step * $pitch / 2}]
            set free 1
            foreach b $taken {
                lassign $b bx b1 b2 bs
                if {$b1 <= $c2 && $c1 <= $b2 && abs($bx - $try) < max($space, $bs)} {
                    set free 0
                    break
                }
            }
            if {$free} {
                break
            }
        }
        if {!$free} {
            error "no room for the trunk of $net"
        }
        dict set placed $net $try
        lappend taken [list $try $c1 $c2 $space]
    }
    return $placed
}
