# the csa drawn: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
# run in the output folder; writes csa.mag, its device cells and csa.gds there.
# devices come from the kit's generators in rows, each with its own guard ring
# (p taps for nmos, an n-well ring for pmos); every terminal leaves on a
# straight metal1 stub to a metal2 track in the channel beside its row, and
# metal3 trunks join a net's tracks across channels. the input pair and the
# mim units are common-centroid arrays with dummies.

source [file join [file dirname [info script]] place.tcl]
namespace eval lay {}

# lengths in magic's internal units, 5 nm: stubs 0.23 um (a contact
# column's metal1), tracks 0.38 um (over their via pads, so no notch
# between pads), trunks 0.3 um
set via1 52
set via2 56
set via3 64
set pitch 140       ;# metal2 tracks
set trunkp 160      ;# metal3 trunks
set margin 100      ;# ring edge to channel
set quiet {inp inn rp_g rn_g} ;# kept apart from other wires: inputs and bootstrapped gates

# ---------------------------------------------------------------- devices

set kinds {
    n  sky130_fd_pr__nfet_01v8
    nl sky130_fd_pr__nfet_01v8_lvt
    p  sky130_fd_pr__pfet_01v8
    pl sky130_fd_pr__pfet_01v8_lvt
    c  sky130_fd_pr__cap_mim_m3_1
}

proc lay::rects {file} {
    set f [open $file]
    set layer ""
    set out [dict create]
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend out $layer [list $a $b $c $d]
        }
        if {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict set out fixed [list $a $b $c $d]
        }
    }
    close $f
    return $out
}

proc lay::bbox {boxes} {
    set b [lindex $boxes 0]
    foreach r $boxes {
        lassign $r x1 y1 x2 y2
        if {$x1 < [lindex $b 0]} {lset b 0 $x1}
        if {$y1 < [lindex $b 1]} {lset b 1 $y1}
        if {$x2 > [lindex $b 2]} {lset b 2 $x2}
        if {$y2 > [lindex $b 3]} {lset b 3 $y2}
    }
    return $b
}

# one generator cell for each size; its terminals read back from its file:
# source and drain columns left to right (drain first), gate contacts on top,
# the ring's centre lines
set cells [dict create]
proc lay::devcell {kind w l nf guard} {
    global kinds cells
    set name [string map {. p} "csa_${kind}_${w}_${l}_${nf}_$guard"]
    if {[dict exists $cells $name]} {
        return $name
    }
    set type [dict get $kinds $kind]
    if {$kind eq "c"} {
        # the top plate's metal4 a narrow strip at its lane side: metal4 over
        # the plate is extracted as wiring to the bottom plate, on top of the
        # model's own capacitance
        set params [list w $w l $l ccov -3]
    } else {
        set params [list w $w l $l nf $nf guard $guard topc 1 botc 0 \
            viasrc 100 viadrn 100 viagate 100 full_metal 1]
    }
    load $name -silent
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
    save $name
    set r [lay::rects $name.mag]
    set g [dict create kind $kind]
    if {$kind eq "c"} {
        # and only its lower 1.8 um kept: the plate is contacted there
        lassign [lay::bbox [dict get $r mimcapcontact]] px1 py1 px2 py2
        box values [expr {$px1 - 10}] [expr {$py1 + 360}] [expr {$px2 + 10}] [expr {$py2 + 10}]
        erase m4
        erase mimcc
        # the bottom plate is wired on metal3: its metal4 end contact goes
        lassign [lay::bbox [dict get $r via3]] ex1 ey1 ex2 ey2
        box values [expr {$ex1 - 20}] [expr {$ey1 - 20}] [expr {$ex2 + 20}] [expr {$ey2 + 20}]
        erase m4
        erase via3
        save $name
        dict set g plate [list $px1 $py1 $px2 [expr {$py1 + 360}]]
        dict set g cap [lay::bbox [dict get $r mimcap]]
        dict set g m3 [lay::bbox [dict get $r metal3]]
    } else {
        set cuts [dict get $r viali]
        set top [lindex [lsort -integer -index 1 $cuts] end 1]
        set sd {}
        set gates {}
        foreach c $cuts {
            lassign $c x1 y1 x2 y2
            if {$y1 == $top} {
                lappend gates [list [expr {$x1 - 12}] [expr {$y1 - 6}] [expr {$x2 + 12}] [expr {$y2 + 6}]]
            } else {
                lappend sd [list [expr {($x1 + $x2) / 2}] [expr {$y1 - 12}]]
            }
        }
        dict set g sd [lsort -integer -index 0 $sd]
        dict set g gates $gates
        if {[llength $sd] != $nf + 1} {
            error "$name: [llength $sd] source and drain columns for $nf fingers"
        }
        set core {}
        foreach layer {ndiff pdiff poly locali metal1} {
            if {[dict exists $r $layer]} {
                lappend core {*}[dict get $r $layer]
            }
        }
        if {$guard} {
            dict set g ring [dict get $r fixed]
        } else {
            dict set g core [lay::bbox $core]
        }
    }
    dict set cells $name $g
    return $name
}

# a ring alone, centre lines gx by gy about the origin: n taps in an n-well
# for a pmos group
proc lay::ringcell {gx gy} {
    global cells
    set name "csa_ring_${gx}_$gy"
    if {[dict exists $cells $name]} {
        return $name
    }
    load $name -silent
    box values 0 0 0 0
    set params [dict merge $sky130::ruleset [dict create \
        plus_diff_type nsd plus_contact_type nsc sub_type nwell full_metal 1]]
    set sx [expr {$gx * 0.005}]
    set sy [expr {$gy * 0.005}]
    snap internal
    sky130::guard_ring $sx $sy $params
    property FIXED_BBOX [list [expr {-$gx / 2}] [expr {-$gy / 2}] [expr {$gx / 2}] [expr {$gy / 2}]]
    save $name
    dict set cells $name [dict create ring [list [expr {-$gx / 2}] [expr {-$gy / 2}] [expr {$gx / 2}] [expr {$gy / 2}]]]
    return $name
}

# ---------------------------------------------------------------- rows

# what is drawn, relative to its row: cells, paint, vias; pins wait for
# their channel (2k below row k, 2k+1 above it)
set places {}
set paints {}
set vias {}
set pins {}
set rowtop {}

proc lay::paint {k layer x1 y1 x2 y2} {
    lappend ::paints [list $k $layer $x1 $y1 $x2 $y2]
}

proc lay::via {k type x y size} {
    set h [expr {$size / 2}]
    lappend ::vias [list $k $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
}

proc lay::pin {ch net x layer yend} {
    set p [list $ch $net $x $layer $yend]
    if {$p ni $::pins} {
        lappend ::pins $p
    }
}

# a device alone in its ring: {name kind w l nf d g s b}, w a finger
proc lay::device {spec} {
    lassign $spec name kind w l nf d g s b
    set cell [lay::devcell $kind $w $l $nf 1]
    return [dict create type [string index $kind 0] body $b \
        ring [dict get $::cells $cell ring] parts [list [list $cell 0 0 [list $d $g $s]]]]
}

# units side by side in one well and one ring, body on the ring: 0.3 um
# between units' diffusions, 0.6 um from them to the ring's centre line
proc lay::group {body specs} {
    set parts {}
    set x 0
    foreach spec $specs {
        lassign $spec name kind w l nf d g s b
        set cell [lay::devcell $kind $w $l $nf 0]
        lassign [dict get $::cells $cell core] cx1 cy1 cx2 cy2
        lappend parts [list $cell [expr {$x - $cx1}] [expr {-$cy1}] [list $d $g $s]]
        set x [expr {$x + $cx2 - $cx1 + 60}]
        set top [expr {$cy2 - $cy1}]
    }
    set d 120
    set gx [expr {($x - 60 + 2 * $d + 1) / 2 * 2}]
    set gy [expr {($top + 2 * $d + 1) / 2 * 2}]
    set ring [lay::ringcell $gx $gy]
    set x1 [expr {-$d}]
    set y1 [expr {-$d}]
    lappend parts [list $ring [expr {$x1 + $gx / 2}] [expr {$y1 + $gy / 2}] {}]
    return [dict create type p body $body \
        ring [list $x1 $y1 [expr {$x1 + $gx}] [expr {$y1 + $gy}]] parts $parts]
}

# between two rings' taps: 1 um from an nmos ring to an n-well ring; 1.8 um
# between n-wells of two bodies (1.27 um of well spacing, 0.18 um of well
# past each tap); else 0.3 um, where the wells of one body merge
proc lay::gap {a b} {
    if {[dict get $a type] ne [dict get $b type]} {
        return 200
    }
    if {[dict get $a type] eq "p" && [dict get $a body] ne [dict get $b body]} {
        return 360
    }
    return 60
}

# place an item with its ring's outer edge at x; its pins go to the channels
proc lay::put {k item x} {
    global cells margin
    lassign [dict get $item ring] rx1 ry1 rx2 ry2
    set px [expr {$x - $rx1 + 17}]
    set py [expr {$margin - $ry1 + 17}]
    foreach part [dict get $item parts] {
        lassign $part cell dx dy nets
        set cx [expr {$px + $dx}]
        set cy [expr {$py + $dy}]
        lappend ::places [list $k $cell $cx $cy]
        if {$nets eq {}} {
            continue
        }
        lassign $nets d g s
        set i 0
        foreach col [dict get $cells $cell sd] {
            lassign $col xc yb
            lay::pin [expr {2 * $k}] [expr {$i % 2 ? $s : $d}] [expr {$cx + $xc}] m1 [expr {$cy + $yb}]
            incr i
        }
        set gates [dict get $cells $cell gates]
        lassign [lay::bbox $gates] gx1 gy1 gx2 gy2
        if {[llength $gates] > 1} {
            lay::paint $k metal1 [expr {$cx + $gx1}] [expr {$cy + $gy1}] [expr {$cx + $gx2}] [expr {$cy + $gy2}]
        }
        lay::pin [expr {2 * $k + 1}] $g [expr {$cx + ($gx1 + $gx2) / 2}] m1 [expr {$cy + $gy2}]
    }
    # body: a contact on the ring's lower left corner
    set bx [expr {$px + $rx1}]
    set by [expr {$py + $ry1}]
    lay::via $k mcon $bx $by 34
    lay::pin [expr {2 * $k}] [dict get $item body] $bx m1 [expr {$by - 29}]
    set ::top [expr {max($::top, $py + $ry2 + 17 + $margin)}]
    return [expr {$px + $rx2 + 17}]
}

# a row from x, or with its first item centred on a given x
proc lay::row {specs {centre {}}} {
    global rowtop
    set k [llength $rowtop]
    set ::top 0
    set items {}
    foreach spec $specs {
        if {[lindex $spec 0] eq "group"} {
            lappend items [lay::group [lindex $spec 1] [lindex $spec 2]]
        } else {
            lappend items [lay::device $spec]
        }
    }
    set x 0
    if {$centre ne {}} {
        lassign [dict get [lindex $items 0] ring] rx1 ry1 rx2 ry2
        set x [expr {$centre - ($rx2 - $rx1) / 2 - 17}]
    }
    set prev {}
    foreach item $items {
        if {$prev ne {}} {
            set x [expr {$x + [lay::gap $prev $item]}]
        }
        set x [lay::put $k $item $x]
        set prev $item
    }
    lappend rowtop $::top
}

# ---------------------------------------------------------------- mim arrays

# a slot: the largest unit's bottom plate and a lane of 5.7 um, whose
# metal3 keeps 1.4 um from any plate; rows 1.5 um apart
proc lay::slots {letters} {
    set w3 0
    set h3 0
    dict for {letter spec} $letters {
        lassign [dict get $::cells [lindex $spec 0] m3] a b c d
        set w3 [expr {max($w3, $c - $a)}]
        set h3 [expr {max($h3, $d - $b)}]
    }
    return [list $w3 $h3 [expr {$w3 + 1140}] [expr {$h3 + 300}]]
}

# units in slots, each slot a unit (right-aligned) and a lane on its right;
# every active unit takes its bottom plate down the lane on metal3 and its
# top plate down on metal4 (through the gap below its row), both to the
# array's foot; dummies have their plates shorted and sit on a metal2 ring
# to their net. letters: letter -> {cell top bottom}
proc lay::caparray {k x0 pattern letters} {
    global cells
    lassign [lay::slots $letters] w3 h3 sx sy
    set y0 450
    set rows [llength $pattern]
    set cols [llength [lindex $pattern 0]]
    # a unit with both plates on one net is a dummy. in each column's lane,
    # one metal4 line for each top net near the units and one metal3 line for
    # each bottom net at the lane's far side, 1.4 um from any plate and away
    # from the metal4; a higher unit's line lies further out, so no jog or
    # bridge crosses a line that passes its unit
    set lanes [dict create]
    for {set c 0} {$c < $cols} {incr c} {
        set tops {}
        set bots {}
        for {set r 0} {$r < $rows} {incr r} {
            lassign [dict get $letters [lindex $pattern $r $c]] cell tnet bnet
            if {$tnet ne $bnet} {
                if {$tnet ni $tops} {lappend tops $tnet}
                if {$bnet ni $bots} {lappend bots $bnet}
            }
        }
        if {[llength $tops] > 2 || [llength $bots] > 2} {
            error "column $c needs more than two lines a layer"
        }
        set i 0
        foreach n $tops {
            dict set lanes $c t $n [expr {250 + 160 * $i}]
            incr i
        }
        set i [expr {2 - [llength $bots]}]
        foreach n $bots {
            dict set lanes $c b $n [expr {660 + 160 * $i}]
            incr i
        }
    }
    set ring {}
    for {set r 0} {$r < $rows} {incr r} {
        set yc [expr {$y0 + $h3 / 2 + $r * $sy}]
        set ygap [expr {$yc - $h3 / 2 - 150}]
        for {set c 0} {$c < $cols} {incr c} {
            set letter [lindex $pattern $r $c]
            set edge [expr {$x0 + $c * $sx + $w3}]
            lassign [dict get $letters $letter] cell tnet bnet
            set g [dict get $cells $cell]
            lassign [dict get $g m3] mx1 my1 mx2 my2
            lassign [dict get $g plate] px1 py1 px2 py2
            lassign [dict get $g cap] cx1 cy1 cx2 cy2
            set ox [expr {$edge - $mx2}]
            set oy [expr {$yc - ($my1 + $my2) / 2}]
            lappend ::places [list $k $cell $ox $oy]
            if {$tnet eq $bnet} {
                # a dummy: top plate to bottom beside the plate, bottom to the ring
                set vx [expr {$ox + ($cx2 + $mx2) / 2}]
                set vy [expr {$oy + ($py1 + $py2) / 2}]
                lay::paint $k metal4 [expr {$ox + $px2 - 10}] [expr {$oy + $py1}] [expr {$vx + 32}] [expr {$oy + $py2}]
                lay::via $k via3 $vx $vy $::via3
                lay::via $k via2 $vx $yc $::via2
                lappend ring [list $r $c $vx $yc]
                set dnet $tnet
                continue
            }
            set lt [expr {$edge + [dict get $lanes $c t $tnet]}]
            set lb [expr {$edge + [dict get $lanes $c b $bnet]}]
            # bottom plate
            lay::paint $k metal3 [expr {$edge - 20}] [expr {$yc - 100}] [expr {$lb + 30}] [expr {$yc + 100}]
            lay::paint $k metal3 [expr {$lb - 30}] 0 [expr {$lb + 30}] [expr {$yc + 100}]
            lay::pin [expr {2 * $k}] $bnet $lb m3 0
            # top plate
            set pcx [expr {$ox + ($px1 + $px2) / 2}]
            lay::paint $k metal4 [expr {$pcx - 30}] [expr {$ygap - 30}] [expr {$pcx + 30}] [expr {$oy + $py1 + 20}]
            lay::paint $k metal4 [expr {$pcx - 30}] [expr {$ygap - 30}] [expr {$lt + 30}] [expr {$ygap + 30}]
            lay::paint $k metal4 [expr {$lt - 30}] 100 [expr {$lt + 30}] [expr {$ygap + 30}]
            lay::via $k via3 $lt 100 $::via3
            lay::paint $k metal3 [expr {$lt - 30}] 0 [expr {$lt + 30}] 100
            lay::pin [expr {2 * $k}] $tnet $lt m3 0
        }
    }
    if {$ring ne {}} {
        # metal2 under the dummy rows and columns, and one way down to vss
        set last [expr {$cols - 1}]
        set byrow [dict create]
        set bycol [dict create]
        foreach d $ring {
            lassign $d r c vx yc
            dict lappend byrow $r [list $vx $yc]
            dict lappend bycol $c [list $vx $yc]
        }
        foreach r [list 0 [expr {$rows - 1}]] {
            set pts [lsort -integer -index 0 [dict get $byrow $r]]
            lassign [lindex $pts 0] xa ya
            lassign [lindex $pts end] xb yb
            lay::paint $k metal2 [expr {$xa - 40}] [expr {$ya - 30}] [expr {$xb + 40}] [expr {$ya + 30}]
        }
        foreach c [list 0 $last] {
            set pts [lsort -integer -index 1 [dict get $bycol $c]]
            lassign [lindex $pts 0] xa ya
            lassign [lindex $pts end] xb yb
            lay::paint $k metal2 [expr {$xa - 30}] [expr {$ya - 40}] [expr {$xa + 30}] [expr {$yb + 40}]
        }
        set lv [expr {$x0 + $w3 + 820}]
        set yv [expr {$y0 + $h3 / 2}]
        lay::via $k via2 $lv $yv $::via2
        lay::paint $k metal3 [expr {$lv - 30}] 0 [expr {$lv + 30}] [expr {$yv + 30}]
        lay::pin [expr {2 * $k}] $dnet $lv m3 0
    }
    set ::top [expr {max($::top, $y0 + $rows * $sy)}]
    return [expr {$x0 + $cols * $sx}]
}

# ---------------------------------------------------------------- channels

# nets joined across channels by trunks, then tracks packed in each channel
proc lay::wire {} {
    global pins trunkp pitch
    set bynet [dict create]
    set blocked {}
    foreach p $pins {
        lassign $p ch net x layer
        dict lappend bynet $net [list $ch $x]
        if {$layer eq "m3"} {
            lappend blocked [list $x $ch $ch]
        }
    }
    set wanted {}
    dict for {net list} $bynet {
        set chs [lsort -integer -unique [lmap p $list {lindex $p 0}]]
        if {[llength $chs] > 1} {
            set xs [lsort -integer [lmap p $list {lindex $p 1}]]
            set w [list $net [lindex $chs 0] [lindex $chs end] [lindex $xs [expr {[llength $xs] / 2}]]]
            if {$net in $::quiet} {
                lappend w [expr {2 * $trunkp}]
            }
            lappend wanted $w
        }
    }
    # longest first: they have the fewest places to go
    set wanted [lsort -decreasing -command {apply {{a b} {
        expr {([lindex $a 2] - [lindex $a 1]) - ([lindex $b 2] - [lindex $b 1])}}}} $wanted]
    set ::trunks [place::trunks $wanted $blocked $trunkp]
    # intervals of each net in each channel
    set ::channels [dict create]
    set span [dict create]
    foreach p $pins {
        lassign $p ch net x
        dict lappend span $ch,$net $x
    }
    dict for {key xs} $span {
        lassign [split $key ,] ch net
        if {[dict exists $::trunks $net]} {
            lappend xs [dict get $::trunks $net]
        }
        set xs [lsort -integer $xs]
        set x1 [lindex $xs 0]
        set x2 [lindex $xs end]
        if {$x2 - $x1 < 200} {
            set x2 [expr {$x1 + 200}]
        }
        dict lappend ::channels $ch [list $net $x1 $x2]
    }
    foreach net $::quiet {
        set where {}
        dict for {ch ivs} $::channels {
            set iv [lsearch -exact -index 0 -inline $ivs $net]
            if {$iv ne {}} {
                lappend where "$ch:[expr {([lindex $iv 2] - [lindex $iv 1]) / 200}]um"
            }
        }
        puts "wires of $net: [lsort -dictionary $where], trunk at [expr {[dict get $::trunks $net] / 200.0}] um"
    }
    set ::track [dict create]
    set ::height [dict create]
    dict for {ch ivs} $::channels {
        set t [place::tracks $ivs 160]
        # an empty track each side of every track where an input runs
        foreach iv $ivs {
            if {[lindex $iv 0] in $::quiet} {
                dict for {net i} $t {
                    dict set t $net [expr {2 * $i}]
                }
                break
            }
        }
        dict set ::track $ch $t
        set n [expr {[tcl::mathfunc::max {*}[dict values $t]] + 1}]
        dict set ::height $ch [expr {($n + 1) * $pitch}]
    }
}

# ---------------------------------------------------------------- drawing

proc lay::tracky {ch net} {
    expr {[dict get $::chy $ch] + ([dict get $::track $ch $net] + 1) * $::pitch}
}

proc lay::draw {ports} {
    global rowtop places paints vias pins pitch
    load csa
    snap internal
    # rows and channels stacked bottom up
    set y 0
    set base {}
    set chy [dict create]
    set nrows [llength $rowtop]
    for {set k 0} {$k < $nrows} {incr k} {
        set ch [expr {2 * $k}]
        dict set chy $ch $y
        set y [expr {$y + ([dict exists $::height $ch] ? [dict get $::height $ch] : $pitch)}]
        lappend base $y
        set y [expr {$y + [lindex $rowtop $k]}]
        set ch [expr {2 * $k + 1}]
        if {$k < $nrows - 1 || [dict exists $::height $ch]} {
            dict set chy $ch $y
            set y [expr {$y + ([dict exists $::height $ch] ? [dict get $::height $ch] : $pitch)}]
        }
    }
    set ::chy $chy
    foreach p $places {
        lassign $p k cell x y
        box values 0 0 0 0
        getcell $cell child 0 0 parent $x [expr {$y + [lindex $base $k]}]
    }
    foreach p $paints {
        lassign $p k layer x1 y1 x2 y2
        set b [lindex $base $k]
        box values $x1 [expr {$y1 + $b}] $x2 [expr {$y2 + $b}]
        magic::paint $layer
    }
    foreach v $vias {
        lassign $v k type x1 y1 x2 y2
        set b [lindex $base $k]
        box values $x1 [expr {$y1 + $b}] $x2 [expr {$y2 + $b}]
        if {$type eq "mcon"} {
            sky130::mcon_draw vert
        } else {
            sky130::${type}_draw
        }
    }
    # stubs
    foreach p $pins {
        lassign $p ch net x layer yend
        set k [expr {$ch / 2}]
        set yend [expr {$yend + [lindex $base $k]}]
        set yt [lay::tracky $ch $net]
        if {$layer eq "m1"} {
            if {$yt < $yend} {
                box values [expr {$x - 23}] $yt [expr {$x + 23}] [expr {$yend + 10}]
            } else {
                box values [expr {$x - 23}] [expr {$yend - 10}] [expr {$x + 23}] $yt
            }
            magic::paint metal1
            box values [expr {$x - $::via1 / 2}] [expr {$yt - $::via1 / 2}] [expr {$x + $::via1 / 2}] [expr {$yt + $::via1 / 2}]
            sky130::via1_draw
        } else {
            box values [expr {$x - 30}] $yt [expr {$x + 30}] [expr {$yend + 10}]
            magic::paint metal3
            box values [expr {$x - 28}] [expr {$yt - 28}] [expr {$x + 28}] [expr {$yt + 28}]
            sky130::via2_draw
        }
    }
    # tracks
    dict for {ch ivs} $::channels {
        foreach iv $ivs {
            lassign $iv net x1 x2
            set yt [lay::tracky $ch $net]
            box values [expr {$x1 - 40}] [expr {$yt - 38}] [expr {$x2 + 40}] [expr {$yt + 38}]
            magic::paint metal2
        }
    }
    # trunks
    dict for {net x} $::trunks {
        set ys {}
        dict for {ch ivs} $::channels {
            if {[lsearch -exact -index 0 $ivs $net] >= 0} {
                lappend ys [lay::tracky $ch $net]
            }
        }
        set ys [lsort -integer $ys]
        box values [expr {$x - 30}] [expr {[lindex $ys 0] - 30}] [expr {$x + 30}] [expr {[lindex $ys end] + 30}]
        magic::paint metal3
        foreach yt $ys {
            box values [expr {$x - 28}] [expr {$yt - 28}] [expr {$x + 28}] [expr {$yt + 28}]
            sky130::via2_draw
        }
    }
    # ports: a label on each port's track, in the lowest channel it has one
    set i 1
    foreach net $ports {
        set where {}
        foreach ch [lsort -integer [dict keys $::channels]] {
            set iv [lsearch -exact -index 0 -inline [dict get $::channels $ch] $net]
            if {$iv ne {}} {
                set where [list $ch [lindex $iv 1]]
                break
            }
        }
        if {$where eq {}} {
            error "port $net has no wire"
        }
        lassign $where ch x1
        set yt [lay::tracky $ch $net]
        box values $x1 [expr {$yt - 30}] [expr {$x1 + 60}] [expr {$yt + 30}]
        label $net FreeSans 0 0 0 0 c metal2
        port make $i
        incr i
    }
}

# ---------------------------------------------------------------- the cell

# {name kind w l nf d g s b}: w is a finger's; the schematic's w is w nf.
# the ota's own inputs are crossed: csa inp drives its inn side
proc lay::cmavg {x a} {
    return [list \
        [list ${x}sera pl 2 2 1 $a ${x}g ${x}m $a] \
        [list ${x}repa pl 5 0.5 4 $a ${x}g ${x}g $a] \
        [list ${x}serb pl 2 2 1 cms ${x}h ${x}m cms] \
        [list ${x}fol pl 4 4 1 vss cms ${x}s ${x}s] \
        [list ${x}dfol pl 4.3 4 1 ${x}t ${x}t ${x}s ${x}s] \
        [list ${x}repb pl 5 0.5 4 ${x}t ${x}h ${x}h ${x}t] \
        [list ${x}pd p 1 8 1 ${x}pn ${x}pn vdd vdd] \
        [list ${x}ps1 p 1 8 1 ${x}s ${x}pn vdd vdd] \
        [list ${x}ps2 p 1 8 1 ${x}s ${x}pn vdd vdd] \
        [list ${x}sinka n 1 8 1 ${x}g nbc vss vss] \
        [list ${x}sinkb n 1 8 1 ${x}h nbc vss vss] \
        [list ${x}ref n 1 8 1 ${x}pn nbc vss vss]]
}

proc lay::pres_series {x a b} {
    return [list \
        [list ${x}sera1 nl 0.42 20 1 $a ${x}g ${x}ma vss] \
        [list ${x}sera2 nl 0.42 20 1 ${x}ma ${x}g ${x}m vss] \
        [list ${x}serb2 nl 0.42 20 1 ${x}m ${x}h ${x}mb vss] \
        [list ${x}serb1 nl 0.42 20 1 ${x}mb ${x}h $b vss] \
        [list ${x}snk1 n 1 8 1 ${x}s nb vss vss] \
        [list ${x}snk2 n 1 8 1 ${x}s nb vss vss] \
        [list ${x}ref n 1 8 1 ${x}pn nb vss vss]]
}

proc lay::pres_rest {x a b} {
    return [list \
        [list ${x}repa nl 5 0.5 8 ${x}g ${x}g $a vss] \
        [list ${x}repb nl 5 0.5 8 ${x}h ${x}h ${x}t vss] \
        [list ${x}fol nl 0.5 2 1 vdd $b ${x}s vss] \
        [list ${x}dfol nl 0.5 2 1 ${x}t ${x}t ${x}s vss] \
        [list ${x}srca p 1 8 1 ${x}g ${x}pn vdd vdd] \
        [list ${x}srcb p 1 8 1 ${x}h ${x}pn vdd vdd] \
        [list ${x}pd p 1 8 1 ${x}pn ${x}pn vdd vdd] \
        [list ${x}snka n 1 8 1 $a nb vss vss]]
}

# the input pair: 4 units of 10 um x 4 fingers a side (160 um) in the tail's well
set pair [place::pair_pattern]
place::check [place::units $pair 1 1] {a b}
set unit {a {xinp pl 10 0.35 4 fn inn tail tail} b {xinn pl 10 0.35 4 fp inp tail tail}
    d {dummy pl 10 0.35 2 tail tail tail tail}}
proc lay::pairrow {r} {
    set specs {}
    foreach letter [lindex $::pair $r] {
        lappend specs [dict get $::unit $letter]
    }
    return [list group tail $specs]
}

# cf and the bootstrap units
set mim [place::mim_pattern]
place::check [place::units $mim 1 1] {a b} {c e}

load csa -silent
snap internal
box values 0 0 0 0

set cf [lay::devcell c 11.03 11.03 1 0]
set cb [lay::devcell c 7 7 1 0]
set c10 [lay::devcell c 10 10 1 0]
set c5 [lay::devcell c 5 5 1 0]
set cfunits [dict create \
    a [list $cf inp outp] b [list $cf inn outn] \
    c [list $cb outp rp_g] e [list $cb outn rn_g] d [list $cf vss vss]]
# the array's middle column, over which the input pair is centred
lassign [lay::slots $cfunits] w3 h3 sx sy
set middle [expr {3 * $sx + $w3 / 2}]

# bottom up: the cmfb average, the fold, the bias and tail, the
# pseudo-resistors, the input pair and the capacitors, so the inputs'
# wires stay short
lay::row [lay::cmavg avn_ outn]
lay::row [lay::cmavg avp_ outp]
lay::row {
    {sinkp1 n 3.575 20 1 fp nbias vss vss}
    {sinkn1 n 3.575 20 1 fn nbias vss vss}
    {sinkp2 n 3.575 20 1 fp nbias vss vss}
    {sinkn2 n 3.575 20 1 fn nbias vss vss}
    {bn n 1.78 20 1 nbias nbias vss vss}
}
lay::row {
    {sinkn3 n 3.575 20 1 fn nbias vss vss}
    {sinkp3 n 3.575 20 1 fp nbias vss vss}
    {sinkn4 n 3.575 20 1 fn nbias vss vss}
    {sinkp4 n 3.575 20 1 fp nbias vss vss}
    {pcn n 0.5 16 1 pcas nbias vss vss}
}
lay::row {
    {trimp1 n 1.5 12 1 fp cmd vss vss}
    {trimn1 n 1.5 12 1 fn cmd vss vss}
    {trimn2 n 1.5 12 1 fn cmd vss vss}
    {trimp2 n 1.5 12 1 fp cmd vss vss}
    {cmd n 1.5 12 1 cmd cmd vss vss}
    {casnp nl 4 2 2 oop ncas fp vss}
    {casnn nl 4 2 2 oon ncas fn vss}
    {ncn n 0.42 8 1 ncas ncas vss vss}
    {nbn n 1 8 1 nbc nbc vss vss}
    {nbd n 1 8 1 nb nb vss vss}
}
lay::row {
    {tail pl 14 4 8 tail ib vdd vdd}
    {ref pl 7 4 1 ib ib vdd vdd}
    {bp pl 7 4 1 nbias ib vdd vdd}
    {ncp pl 1.68 4 1 ncas ib vdd vdd}
    {cmt pl 7 4 1 ct ib vdd vdd}
    {topp pl 5.6 4 2 tp ib vdd vdd}
    {topn pl 5.6 4 2 tn ib vdd vdd}
    {caspp pl 4 2 1 oop pcas tp vdd}
    {caspn pl 4 2 1 oon pcas tn vdd}
    {pcp pl 0.42 8 1 pcas pcas vdd vdd}
    {nbp pl 0.42 20 1 nbc ib vdd vdd}
}
lay::row [concat [lay::pres_rest rn_ outn inn] {{rstn nl 0.42 0.5 1 outn rst inn vss}}]
lay::row [lay::pres_series rn_ outn inn]
lay::row [concat [lay::pres_rest rp_ outp inp] {{rstp nl 0.42 0.5 1 outp rst inp vss}}]
lay::row [lay::pres_series rp_ outp inp]
lay::row [list [lay::pairrow 0] {cms pl 2 2 1 vss cms ct ct} {cmr pl 2 2 1 cmd vcm ct ct}] $middle
lay::row [list [lay::pairrow 1]] $middle

# the mim row: cf and the bootstrap units, then the cmfb sense and the
# averages' carriers
set k [llength $rowtop]
set ::top 0
set x [lay::caparray $k 0 $mim $cfunits]
lay::caparray $k [expr {$x + 400}] {{s t} {u v}} [dict create \
    s [list $c5 outp cms] t [list $c5 outn cms] \
    u [list $c10 outp avp_g] v [list $c10 outn avn_g]]
lappend rowtop $::top

lay::wire
lay::draw {vdd vss inp inn oop oon outp outn vcm ib nb rst}
select top cell
puts "csa: [expr {[box width] * 0.005}] um by [expr {[box height] * 0.005}] um"
save csa
gds write csa.gds
quit -noprompt
