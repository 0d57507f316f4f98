# reading ngspice wrdata records and measuring them

namespace eval wave {}

# nan and inf pass string is double, so test the value itself
proc wave::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs($value) < Inf}} ok]} {
        return 0
    }
    return $ok
}

# a record written by wrdata with wr_singlescale and wr_vecnames
proc wave::read {file} {
    if {![file exists $file]} {
        error "$file: no such record"
    }
    set fh [open $file]
    set lines [split [string trim [::read $fh]] \n]
    close $fh
    if {[llength $lines] < 3} {
        error "$file: record too short ([llength $lines] lines)"
    }
    set names [lindex $lines 0]
    set width [llength $names]
    if {$width < 2 || [string is double -strict [lindex $names 0]]} {
        error "$file: no header of vector names"
    }
    set columns [lrepeat $width {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != $width} {
            error "$file line $number: garbled, [llength $line] fields where $width are named"
        }
        set index 0
        foreach value $line {
            if {![finite $value]} {
                error "$file line $number: garbled, '$value' is no finite number"
            }
            lset columns $index end+1 $value
            incr index
        }
    }
    set time [lindex $columns 0]
    for {set i 1} {$i < [llength $time]} {incr i} {
        if {[lindex $time $i] <= [lindex $time $i-1]} {
            error "$file line [expr {$i + 2}]: time does not increase"
        }
    }
    set record [dict create]
    foreach name $names column $columns {
        dict set record [string tolower $name] $column
    }
    return $record
}

proc wave::column {record name} {
    set key [string tolower $name]
    if {![dict exists $record $key]} {
        error "record has no vector $name (it has [dict keys $record])"
    }
    return [dict get $record $key]
}

# the difference and the mean of two vectors of a record, point by point: a differential
# signal and its common mode
proc wave::differential {record p n} {
    set result {}
    foreach a [column $record $p] b [column $record $n] {
        lappend result [expr {$a - $b}]
    }
    return $result
}

proc wave::common_mode {record p n} {
    set result {}
    foreach a [column $record $p] b [column $record $n] {
        lappend result [expr {($a + $b) / 2}]
    }
    return $result
}

# the record must reach the end of the measured window
proc wave::covers {record tend} {
    set time [column $record time]
    set last [lindex $time end]
    if {$last < $tend * (1 - 1e-9)} {
        error "record ends at $last s, before $tend s: truncated"
    }
}

# times where y crosses level, linearly interpolated; direction rising or falling
proc wave::crossings {time y level direction {from -Inf} {to Inf}} {
    set result {}
    set previous_t [lindex $time 0]
    set previous_y [expr {[lindex $y 0] - $level}]
    foreach t [lrange $time 1 end] value [lrange $y 1 end] {
        set v [expr {$value - $level}]
        if {$t >= $from && $previous_t <= $to} {
            set rising [expr {$previous_y < 0 && $v >= 0}]
            set falling [expr {$previous_y > 0 && $v <= 0}]
            if {($direction eq "rising" && $rising) || ($direction eq "falling" && $falling)} {
                set tc [expr {$previous_t + ($t - $previous_t) * $previous_y / ($previous_y - $v)}]
                if {$tc >= $from && $tc < $to} {
                    lappend result $tc
                }
            }
        }
        set previous_t $t
        set previous_y $v
    }
    return $result
}

# complex fourier coefficient of y at frequency f over [t0, t1], trapezoidal on the
# record's own (uneven) time points with both ends interpolated; returns the peak
# amplitude and phase in degrees
proc wave::fourier {time y f t0 t1} {
    set w [expr {2 * acos(-1) * $f}]
    set re 0.0
    set im 0.0
    set points [list [list $t0 [at $time $y $t0]]]
    foreach t $time value $y {
        if {$t > $t0 && $t < $t1} {
            lappend points [list $t $value]
        }
    }
    lappend points [list $t1 [at $time $y $t1]]
    set previous {}
    foreach point $points {
        lassign $point t value
        if {$previous ne {}} {
            lassign $previous tp vp
            set dt [expr {$t - $tp}]
            set re [expr {$re + 0.5 * $dt * ($vp * cos($w * $tp) + $value * cos($w * $t))}]
            set im [expr {$im - 0.5 * $dt * ($vp * sin($w * $tp) + $value * sin($w * $t))}]
        }
        set previous $point
    }
    set span [expr {$t1 - $t0}]
    set re [expr {2 * $re / $span}]
    set im [expr {2 * $im / $span}]
    return [list [expr {hypot($re, $im)}] [expr {atan2($im, $re) * 180 / acos(-1)}]]
}

# the value farthest from ref, keeping its sign
proc wave::worst {values {ref 0.0}} {
    if {[llength $values] == 0} {
        error "no values to pick a worst from"
    }
    set result [lindex $values 0]
    foreach value $values {
        if {abs($value - $ref) > abs($result - $ref)} {
            set result $value
        }
    }
    return $result
}

# y linearly interpolated at time t
proc wave::at {time y t} {
    set previous_t [lindex $time 0]
    set previous_y [lindex $y 0]
    foreach ti $time yi $y {
        if {$ti >= $t} {
            if {$ti == $previous_t} {
                return $yi
            }
            return [expr {$previous_y + ($yi - $previous_y) * ($t - $previous_t) / ($ti - $previous_t)}]
        }
        set previous_t $ti
        set previous_y $yi
    }
    error "time $t lies beyond the record"
}

# mean and half the peak-to-peak of y over each window {t0 t1}, the ends interpolated
proc wave::cycle_stats {time y windows} {
    set result {}
    foreach window $windows {
        lassign $window t0 t1
        set first [at $time $y $t0]
        set last [at $time $y $t1]
        set points [list [list $t0 $first]]
        foreach t $time value $y {
            if {$t > $t0 && $t < $t1} {
                lappend points [list $t $value]
            }
        }
        lappend points [list $t1 $last]
        set sum 0.0
        set high -Inf
        set low Inf
        set previous {}
        foreach point $points {
            lassign $point t value
            if {$previous ne {}} {
                lassign $previous tp vp
                set sum [expr {$sum + 0.5 * ($t - $tp) * ($value + $vp)}]
            }
            set high [expr {max($high, $value)}]
            set low [expr {min($low, $value)}]
            set previous $point
        }
        if {$t1 <= $t0} {
            error "empty cycle $t0 to $t1"
        }
        lappend result [list [expr {$sum / ($t1 - $t0)}] [expr {($high - $low) / 2}]]
    }
    return $result
}

# a cycle has settled when its mean is within 1% of its amplitude
proc wave::settled {stats} {
    lassign $stats mean amplitude
    expr {abs($mean) <= 0.01 * $amplitude}
}

# entry point of a bench's post: measure the record named on the command line or the bench's
# record in SIGNOFF_DIR, print notes and "name = value" lines, and fail where a figure that
# must be there is missing
proc wave::post {bench measure {required {}}} {
    global argv env
    if {[llength $argv] == 1} {
        set file [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set file [file join $env(SIGNOFF_DIR) $bench.dat]
    } else {
        puts stderr "usage: tclsh meas/$bench.tcl RECORD (or SIGNOFF_DIR set)"
        exit 2
    }
    if {[catch {$measure $file} figures]} {
        puts stderr "$bench: $figures"
        exit 1
    }
    if {[dict exists $figures notes]} {
        foreach note [dict get $figures notes] {
            puts "note: $note"
        }
        dict unset figures notes
    }
    dict for {name value} $figures {
        puts "$name = [format %.6g $value]"
    }
    foreach name $required {
        if {![dict exists $figures $name]} {
            puts stderr "$bench: no $name was measured"
            exit 1
        }
    }
}
