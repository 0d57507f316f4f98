# fits model/readout.va to the readout's blocks at the run's corner and compares the
# model with the transistor chain at 6 kHz. Each block is read at its own ports in the
# whole readout, where it has its real source and its next stage as load: the charge
# source (cs, cpad), the csa, the hpf with its virtual grounds, the integrator's buffer, the
# integrator with its virtual grounds, and the comparator's edges at full scale.
source [file join [file dirname [info script]] .. meas wave.tcl]

namespace eval fit {
    variable pi [expr {acos(-1)}]
    # the bench's charge source: q = cs (v(rotorp) - v(rotorn)), rotors driven 1 V apart
    variable cs 2e-12
    variable cpad 1e-12
    variable q [expr {2e-12}]
    # capacitors that only set a stage's scale: the fit gives ratios and products
    variable cf2 0.5e-12
    variable c_int 5e-12
    variable f0 6000.0
}

# complex numbers as {re im}
proc fit::c {re {im 0.0}} { list [expr {double($re)}] [expr {double($im)}] }
proc fit::add {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar + $br}] [expr {$ai + $bi}] }
proc fit::sub {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar - $br}] [expr {$ai - $bi}] }
proc fit::mul {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc fit::div {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error "division by a zero complex value"
    }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc fit::mag {a} { lassign $a ar ai; expr {hypot($ar, $ai)} }
proc fit::arg {a} { lassign $a ar ai; expr {atan2($ai, $ar)} }
proc fit::s {f} { variable pi; list 0.0 [expr {2 * $pi * $f}] }

# least squares of complex rows: sum_k x_k basis_k = rhs, x real, each row weighted
# by 1/|rhs| so that every frequency counts alike
proc fit::solve {rows} {
    set n [llength [lindex $rows 0 0]]
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j < $n} {incr j} { set m($i,$j) 0.0 }
        set v($i) 0.0
    }
    foreach row $rows {
        lassign $row basis rhs
        set w [mag $rhs]
        if {$w == 0} {
            error "a fit row has a zero right-hand side"
        }
        foreach part {0 1} {
            set r [expr {[lindex $rhs $part] / $w}]
            set b {}
            foreach term $basis { lappend b [expr {[lindex $term $part] / $w}] }
            for {set i 0} {$i < $n} {incr i} {
                for {set j 0} {$j < $n} {incr j} {
                    set m($i,$j) [expr {$m($i,$j) + [lindex $b $i] * [lindex $b $j]}]
                }
                set v($i) [expr {$v($i) + [lindex $b $i] * $r}]
            }
        }
    }
    # gauss-jordan with partial pivoting on a scaled copy
    for {set i 0} {$i < $n} {incr i} {
        set scale($i) [expr {sqrt(abs($m($i,$i)))}]
        if {$scale($i) == 0} {
            error "the fit's basis $i is zero at every frequency"
        }
    }
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j < $n} {incr j} { set a($i,$j) [expr {$m($i,$j) / ($scale($i) * $scale($j))}] }
        set a($i,$n) [expr {$v($i) / $scale($i)}]
    }
    for {set k 0} {$k < $n} {incr k} {
        set p $k
        for {set i $k} {$i < $n} {incr i} {
            if {abs($a($i,$k)) > abs($a($p,$k))} { set p $i }
        }
        if {abs($a($p,$k)) < 1e-12} {
            error "the fit is singular: its bases are not independent"
        }
        for {set j 0} {$j <= $n} {incr j} {
            set t $a($k,$j); set a($k,$j) $a($p,$j); set a($p,$j) $t
        }
        for {set i 0} {$i < $n} {incr i} {
            if {$i == $k} continue
            set r [expr {$a($i,$k) / $a($k,$k)}]
            for {set j $k} {$j <= $n} {incr j} { set a($i,$j) [expr {$a($i,$j) - $r * $a($k,$j)}] }
        }
    }
    set x {}
    for {set i 0} {$i < $n} {incr i} { lappend x [expr {$a($i,$n) / $a($i,$i) / $scale($i)}] }
    return $x
}

# the ac record: frequency, then real and imaginary parts of each named vector
proc fit::read_ac {file names} {
    set record [wave::read $file]
    set f [wave::column $record frequency]
    set data [dict create frequency $f]
    foreach name $names {
        set re [wave::column $record real($name)]
        set im [wave::column $record imag($name)]
        set values {}
        foreach x $re y $im { lappend values [list $x $y] }
        dict set data $name $values
    }
    return $data
}

# points of the record within [lo, hi]
proc fit::points {data lo hi} {
    set idx {}
    set i 0
    foreach f [dict get $data frequency] {
        if {$f >= $lo && $f <= $hi} { lappend idx $i }
        incr i
    }
    if {[llength $idx] < 3} {
        error "fewer than 3 points between $lo and $hi Hz"
    }
    return $idx
}

proc fit::at {data name i} { lindex [dict get $data $name] $i }

# an ota as a single pole from its measured gain a = -vout/vin near f0:
# 1/a = 1/a0 + s/(2 pi gbw)
proc fit::ota {data out in lo hi} {
    variable pi
    set rows {}
    foreach i [points $data $lo $hi] {
        set f [lindex [dict get $data frequency] $i]
        set inva [div [c -1] [div [at $data $out $i] [at $data $in $i]]]
        lappend rows [list [list [c 1] [s $f]] $inva]
    }
    lassign [solve $rows] u0 u1
    if {$u1 <= 0} {
        error "ota $out/$in: no gain-bandwidth (1/wt = $u1)"
    }
    # an ota whose real part of 1/a is negative or nil near f0 is taken as of
    # very high dc gain: the single pole can't hold excess phase
    set a0 [expr {$u0 > 1e-6 ? 1.0 / $u0 : 1e6}]
    return [dict create a0 $a0 gbw [expr {1.0 / ($u1 * 2 * $pi)}]]
}

# a stage whose equation is sum_k x_k b_k + g c = r at each point {f b c r}: the x_k (its
# capacitors) from the band [lo, hi], g (its pseudo-resistor's conductance) from the points
# at or below corner with the x_k held, alternated three times from g = 0
proc fit::band_and_corner {name points lo hi corner} {
    set g 0.0
    foreach pass {1 2 3} {
        set band {}
        set end {}
        foreach point $points {
            lassign $point f basis cg rhs
            if {$f >= $lo && $f <= $hi} {
                lappend band [list $basis [sub $rhs [mul [c $g] $cg]]]
            }
            if {$f <= $corner} {
                lappend end $point
            }
        }
        if {[llength $band] < 3 || [llength $end] < 3} {
            error "$name fit: fewer than 3 points in the band or at the low end"
        }
        set x [solve $band]
        set rows {}
        foreach point $end {
            lassign $point f basis cg rhs
            set rest $rhs
            foreach term $basis value $x { set rest [sub $rest [mul $term [c $value]]] }
            lappend rows [list [list $cg] $rest]
        }
        set g [lindex [solve $rows] 0]
    }
    return [list {*}$x $g]
}

# csa: s q / vin = s ct + s cf (1 + a) + (1 + a)/rpr, a = -vcsa/vin
proc fit::csa {data low corner lo hi} {
    variable q
    variable cs
    variable cpad
    set points {}
    foreach i [points $data $low $hi] {
        set f [lindex [dict get $data frequency] $i]
        set vin [at $data vin $i]
        set a1 [add [c 1] [div [c -1] [div $vin [at $data vcsa $i]]]]
        lappend points [list $f [list [s $f] [mul [s $f] $a1]] $a1 [div [mul [s $f] [c $q]] $vin]]
    }
    lassign [band_and_corner csa $points $lo $hi $corner] ct cf g
    if {$cf <= 0 || $g <= 0} {
        error "csa fit out of range: cf $cf, 1/rpr $g"
    }
    return [dict create cf $cf rpr_csa [expr {1.0 / $g}] cpar_csa [expr {max(0.0, $ct - $cs - $cpad)}] \
        ct $ct]
}

# hpf: cin (s vcsa/vg - s) - s cpar - (1 + a)/rpr = s cf2 (1 + a), a = -vtap/vg
proc fit::hpf {data low corner lo hi} {
    variable cf2
    set points {}
    foreach i [points $data $low $hi] {
        set f [lindex [dict get $data frequency] $i]
        set vg [at $data vghpf $i]
        set a1 [add [c 1] [div [c -1] [div $vg [at $data vtap $i]]]]
        set sf [s $f]
        set b1 [mul $sf [sub [div [at $data vcsa $i] $vg] [c 1]]]
        set b2 [mul [c -1] $sf]
        lappend points [list $f [list $b1 $b2] [mul [c -1] $a1] [mul [mul $sf [c $cf2]] $a1]]
    }
    lassign [band_and_corner hpf $points $lo $hi $corner] cin cpar g
    if {$cin <= 0 || $g <= 0} {
        error "hpf fit out of range: cin $cin, 1/rpr $g"
    }
    return [dict create ratio_hpf [expr {$cin / $cf2}] cpar_hpf [expr {max(0.0, $cpar)}] \
        rpr_hpf [expr {1.0 / $g}]]
}

# integrator: (vg - vbuf)/vsine = s tau (1 + 1/a) + s^2 tau tmid + servo_lead
# + servo_g / (1 + s servo_ts), a = -vsine/vg; tmid = r c_mid / 4 is the lag of r's
# midpoint capacitance, servo_ts the sense's time constant: linear but for servo_ts,
# which is scanned and then refined by golden section
proc fit::integ {data lo hi} {
    variable c_int
    set points {}
    foreach i [points $data $lo $hi] {
        set f [lindex [dict get $data frequency] $i]
        set vsine [at $data vsine $i]
        set vg [at $data vgint $i]
        set inva [div [mul [c -1] $vg] $vsine]
        set sf [s $f]
        lappend points [list $sf [mul $sf [add [c 1] $inva]] [div [sub $vg [at $data vbuf $i]] $vsine]]
    }
    set best {}
    for {set k 0} {$k <= 40} {incr k} {
        set ts [expr {1e-5 * 10 ** ($k / 8.0)}]
        set error [integ_residual $points $ts]
        if {$best eq {} || $error < [lindex $best 1]} { set best [list $ts $error] }
    }
    set a [expr {[lindex $best 0] / 10 ** (1 / 8.0)}]
    set b [expr {[lindex $best 0] * 10 ** (1 / 8.0)}]
    set ratio [expr {(sqrt(5) - 1) / 2}]
    for {set k 0} {$k < 40} {incr k} {
        set x1 [expr {$b - $ratio * ($b - $a)}]
        set x2 [expr {$a + $ratio * ($b - $a)}]
        if {[integ_residual $points $x1] < [integ_residual $points $x2]} { set b $x2 } else { set a $x1 }
    }
    set ts [expr {($a + $b) / 2}]
    lassign [solve [integ_rows $points $ts]] tau tau2 lead g
    if {$tau <= 0 || $g <= 0} {
        error "integrator fit out of range: r c $tau, servo gain $g"
    }
    set r [expr {$tau / $c_int}]
    return [dict create r_int $r c_mid [expr {max(0.0, 4 * $tau2 / $tau / $r)}] \
        servo_lead [expr {max(0.0, $lead)}] servo_g $g servo_ts $ts]
}

proc fit::integ_rows {points ts} {
    set rows {}
    foreach point $points {
        lassign $point sf loop rhs
        set sense [div [c 1] [add [c 1] [mul $sf [c $ts]]]]
        lappend rows [list [list $loop [mul $sf $sf] [c 1] $sense] $rhs]
    }
    return $rows
}

# the weighted squared residual of the integrator's fit at one sense time constant
proc fit::integ_residual {points ts} {
    set rows [integ_rows $points $ts]
    set x [solve $rows]
    set sum 0.0
    foreach row $rows {
        lassign $row basis rhs
        set model [c 0]
        foreach term $basis value $x { set model [add $model [mul $term [c $value]]] }
        set sum [expr {$sum + ([mag [sub $model $rhs]] / [mag $rhs]) ** 2}]
    }
    return $sum
}

# integrator's input buffer: vtap/vbuf = (1 + 1/(s tau_buf)) / gain_buf, its bleed's
# high-pass and its capacitor ratio
proc fit::buffer {data lo hi} {
    variable pi
    set rows {}
    foreach i [points $data $lo $hi] {
        set f [lindex [dict get $data frequency] $i]
        set rhs [div [at $data vtap $i] [at $data vbuf $i]]
        lappend rows [list [list [c 1] [div [c 1] [s $f]]] $rhs]
    }
    lassign [solve $rows] k kt
    if {$k <= 0 || $kt <= 0} {
        error "buffer fit out of range: $k, $kt"
    }
    return [dict create gain_buf [expr {1.0 / $k}] fc_buf [expr {$kt / $k / (2 * $pi)}]]
}

# the tap's cubic from its third harmonic: t = h - a3 h^3 gives -a3 A^3/4 at 3 f0,
# in phase with three times the fundamental's phase
proc fit::cubic {record t0 t1} {
    variable f0
    set time [wave::column $record time]
    set tap {}
    foreach p [wave::column $record v(tapp)] n [wave::column $record v(tapn)] {
        lappend tap [expr {$p - $n}]
    }
    wave::covers $record $t1
    lassign [wave::fourier $time $tap $f0 $t0 $t1] a1 p1
    lassign [wave::fourier $time $tap [expr {3 * $f0}] $t0 $t1] a3 p3
    if {$a1 <= 0} {
        error "no fundamental at the tap"
    }
    set projected [expr {$a3 * cos(($p3 - 3 * $p1) * acos(-1) / 180)}]
    return [dict create a3 [expr {-4 * $projected / ($a1 ** 3)}] tap_pk $a1 \
        hd3_dbc [expr {$a3 > 0 ? 20 * log10($a3 / $a1) : -300.0}]]
}

# the comparator's edges against its own input's zero crossings: the mean of the rising
# and falling delays is its lag less its input high-pass's lead, half their difference
# its offset over the crossing slope; the width from the clock's 10 to 90 % rise
proc fit::comp {record t0 t1 vdd fc} {
    variable f0
    variable pi
    set time [wave::column $record time]
    set sine {}
    foreach p [wave::column $record v(sinp)] n [wave::column $record v(sinn)] {
        lappend sine [expr {$p - $n}]
    }
    set clk [wave::column $record v(clk)]
    wave::covers $record $t1
    set delays {}
    foreach direction {rising falling} {
        set zeros [wave::crossings $time $sine 0.0 $direction $t0 $t1]
        set edges [wave::crossings $time $clk [expr {$vdd / 2}] $direction $t0 [expr {$t1 + 0.25 / $f0}]]
        if {[llength $zeros] < 3} {
            error "fewer than 3 $direction zero crossings of the sine"
        }
        set sum 0.0
        foreach z $zeros {
            set best Inf
            foreach e $edges {
                if {abs($e - $z) < abs($best)} { set best [expr {$e - $z}] }
            }
            if {abs($best) > 0.25 / $f0} {
                error "no $direction clock edge within a quarter period of the sine's crossing at $z s"
            }
            set sum [expr {$sum + $best}]
        }
        lappend delays [expr {$sum / [llength $zeros]}]
    }
    lassign $delays rise fall
    lassign [cycle_peak $time $sine $t0 $t1] amplitude
    set w [expr {2 * $pi * $f0}]
    set offset [expr {$amplitude * sin($w * ($rise - $fall) / 2)}]
    set net [expr {($rise + $fall) / 2}]
    # a net lead beyond the default corner's is carried by a higher corner, not a negative lag
    set lead [expr {atan($fc / $f0) / $w}]
    if {$net + $lead >= 0} {
        set td [expr {tan($w * ($net + $lead)) / $w}]
    } else {
        set td 0.0
        set fc [expr {$f0 * tan(-$w * $net)}]
    }
    set lo [wave::crossings $time $clk [expr {0.1 * $vdd}] rising $t0 $t1]
    set hi [wave::crossings $time $clk [expr {0.9 * $vdd}] rising $t0 $t1]
    if {[llength $lo] == 0 || [llength $lo] != [llength $hi]} {
        error "clock rise times unreadable ([llength $lo] and [llength $hi] crossings)"
    }
    set rise_time 0.0
    foreach a $lo b $hi { set rise_time [expr {$rise_time + ($b - $a) / [llength $lo]}] }
    set slope [expr {$w * $amplitude}]
    set width [expr {max($slope * $rise_time / log(9.0), 1e-4)}]
    return [dict create td_cmp $td fc_cmp $fc voff_cmp $offset w_cmp $width \
        delay_rise $rise delay_fall $fall sine_pk $amplitude]
}

# half the peak-to-peak of y over [t0, t1]
proc fit::cycle_peak {time y t0 t1} {
    lindex [wave::cycle_stats $time $y [list [list $t0 $t1]]] 0 1
}

# the readout on the bench's charge source: ac for the blocks, 6 kHz for the chain,
# then full scale for the cubic and the comparator
proc fit::blocks_deck {header netlist root} {
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root] {model: the readout's blocks in place, small signal and full scale
.include @HEADER@
.include @NETLIST@
.include @ROOT@/build/readout.spice
.include @ROOT@/benches/lib/mems.spice
.include @ROOT@/benches/lib/loads.spice
.option num_threads=1

vsup vsup 0 {vdd}
rsup vsup vdd 1
vbench vbench 0 {vdd}
iref vbench iref 1u

* rotor sides in antiphase for ac, q = cs (vp - vn) = 2 pC per volt; at rest in the
* transient, where the resonator's orbit carries the full-scale charge
vrp rotorp 0 dc 0 ac 0.5
vrn rotorn 0 dc 0 ac 0.5 180
xmems inp inn rotorp rotorn 0 q mems x0=5u
xdut vdd 0 iref inp inn tapp tapn sinp sinn clk readout
xtap tapp tapn 0 tapload
xclk clk vdd 0 clkload

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save inp inn xdut.qp xdut.qn xdut.xhpf.xloop.vgp xdut.xhpf.xloop.vgn tapp tapn
+ xdut.xinteg.bufp xdut.xinteg.bufn xdut.xinteg.vgp xdut.xinteg.vgn sinp sinn clk vsup#branch

op
let idd_ua = -1e6*vsup#branch
let vcm = (v(tapp) + v(tapn))/2
echo "idd_ua = $&idd_ua"
echo "vcm = $&vcm"

ac dec 10 1 100k
let vin = v(inp) - v(inn)
let vcsa = v(xdut.qp) - v(xdut.qn)
let vghpf = v(xdut.xhpf.xloop.vgp) - v(xdut.xhpf.xloop.vgn)
let vtap = v(tapp) - v(tapn)
let vbuf = v(xdut.xinteg.bufp) - v(xdut.xinteg.bufn)
let vgint = v(xdut.xinteg.vgp) - v(xdut.xinteg.vgn)
let vsine = v(sinp) - v(sinn)
wrdata ac.dat real(vin) imag(vin) real(vcsa) imag(vcsa) real(vghpf) imag(vghpf)
+ real(vtap) imag(vtap) real(vbuf) imag(vbuf) real(vgint) imag(vgint) real(vsine) imag(vsine)

ac lin 1 6k 6k
let tap_vpc = mag(v(tapp) - v(tapn))/2
let sine_vpc = mag(v(sinp) - v(sinn))/2
let sine_deg = 180/pi*cph(v(sinp) - v(sinn))
echo "chain_tap_vpc = $&tap_vpc"
echo "chain_sine_vpc = $&sine_vpc"
echo "chain_sine_deg = $&sine_deg"

* 0.2 us steps, as the hd3 bench, for a third harmonic near -80 dBc
tran 0.2u 2.7m 0 0.2u
wrdata tran.dat v(tapp) v(tapn) v(sinp) v(sinn) v(clk)
.endc
.end
}]
}

proc fit::card {params} {
    set card ".model readout_fit readout"
    dict for {name value} $params { append card "\n+ $name=[format %.9g $value]" }
    return $card
}

proc fit::model_deck {osdi vdd params} {
    return [string map [list @OSDI@ $osdi @VDD@ $vdd @CARD@ [card $params]] {model: the fitted readout on the bench's charge source
.option gmin=1e-15 reltol=1e-4
vsup vdd 0 @VDD@
vbench vbench 0 @VDD@
iref vbench iref 1u
vrp rotorp 0 dc 0 ac 0.5
vrn rotorn 0 dc 0 ac 0.5 180
csp inp rotorp 2p
csn inn rotorn 2p
cpp inp 0 1p
cpn inn 0 1p
n1 vdd 0 iref inp inn tapp tapn sinp sinn clk readout_fit
@CARD@

.control
pre_osdi @OSDI@
op
ac lin 1 6k 6k
let tap_vpc = mag(v(tapp) - v(tapn))/2
let sine_vpc = mag(v(sinp) - v(sinn))/2
let sine_deg = 180/pi*cph(v(sinp) - v(sinn))
echo "model_tap_vpc = $&tap_vpc"
echo "model_sine_vpc = $&sine_vpc"
echo "model_sine_deg = $&sine_deg"
.endc
.end
}]
}

# ngspice in batch on a deck of the run's folder; its echoed "name = number" lines
proc fit::ngspice {dir deck names} {
    set log [file rootname $deck].log
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice on $deck failed: $message (see $log)"
    }
    set fh [open [file join $dir $log]]
    set text [read $fh]
    close $fh
    if {[regexp -line {^(Error|error).*$} $text line]} {
        error "ngspice on $deck: $line"
    }
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![wave::finite $value]} {
                error "ngspice on $deck: $name is '$value'"
            }
            dict set values $name $value
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "ngspice on $deck printed no $name"
        }
    }
    return $values
}

proc fit::db {a b} { expr {20 * log10($a / $b)} }

proc fit::main {} {
    global env
    variable f0
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            error "$name is not set: the fit runs as a sign-off command"
        }
    }
    set dir $env(SIGNOFF_DIR)
    set vdd $env(SIGNOFF_VDD)
    set root [pwd]
    set osdi [file join $root build model readout.osdi]
    if {![file exists $osdi]} {
        error "$osdi is missing: make builds it from model/readout.va"
    }

    set fh [open [file join $dir blocks.sp] w]
    puts $fh [blocks_deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root]
    close $fh
    set chain [ngspice $dir blocks.sp {idd_ua vcm chain_tap_vpc chain_sine_vpc chain_sine_deg}]

    # small signal: each block over 1 Hz to 100 kHz, its ota from a decade either side of f0
    set ac [read_ac [file join $dir ac.dat] {vin vcsa vghpf vtap vbuf vgint vsine}]
    set params [dict create vcm_share [expr {[dict get $chain vcm] / $vdd}] \
        idd [expr {1e-6 * [dict get $chain idd_ua]}]]
    set params [dict merge $params [csa $ac 1 30 [expr {$f0 / 10}] [expr {$f0 * 10}]]]
    dict unset params ct
    foreach {block out in} {csa vcsa vin hpf vtap vghpf int vsine vgint} {
        set ota [ota $ac $out $in [expr {$f0 / 10}] [expr {$f0 * 10}]]
        dict set params a0_$block [dict get $ota a0]
        dict set params gbw_$block [dict get $ota gbw]
    }
    set params [dict merge $params [hpf $ac 1 30 [expr {$f0 / 10}] [expr {$f0 * 10}]] \
        [buffer $ac 1 [expr {$f0 * 10}]] [integ $ac 1 [expr {$f0 * 10}]]]

    # full scale: the tap's cubic and the comparator over cycles 12 to 16
    set tran [wave::read [file join $dir tran.dat]]
    set t0 [expr {12 / $f0}]
    set t1 [expr {16 / $f0}]
    set cubic [cubic $tran $t0 $t1]
    dict set params a3 [dict get $cubic a3]
    set comp [comp $tran $t0 $t1 $vdd 5.0]
    foreach name {td_cmp fc_cmp voff_cmp w_cmp} { dict set params $name [dict get $comp $name] }

    # the model on the same source, against the chain at f0
    set fh [open [file join $dir model.sp] w]
    puts $fh [model_deck $osdi $vdd $params]
    close $fh
    set model [ngspice $dir model.sp {model_tap_vpc model_sine_vpc model_sine_deg}]
    set card [open [file join $dir readout_fit.model] w]
    puts $card "* generated by model/fit.tcl at corner $env(SIGNOFF_CORNER): the fitted model card"
    puts $card [card $params]
    close $card

    set tap_err [db [dict get $model model_tap_vpc] [dict get $chain chain_tap_vpc]]
    set sine_err [db [dict get $model model_sine_vpc] [dict get $chain chain_sine_vpc]]
    set gain_err [expr {abs($tap_err) >= abs($sine_err) ? $tap_err : $sine_err}]
    set phase_err [expr {[dict get $model model_sine_deg] - [dict get $chain chain_sine_deg]}]
    set phase_err [expr {$phase_err - 360 * round($phase_err / 360)}]

    puts "note: each block fitted from its ports in the whole readout at this corner; the model"
    puts "note: is compared at 6 kHz, a frequency that the fit's grid (10 a decade) does not hold"
    dict for {name value} $params { puts "note: $name = [format %.6g $value]" }
    puts "gain_err_db = [format %.6g $gain_err]"
    puts "tap_err_db = [format %.6g $tap_err]"
    puts "sine_err_db = [format %.6g $sine_err]"
    puts "phase_err_deg = [format %.6g $phase_err]"
    puts "gain_vpc = [format %.6g [dict get $model model_tap_vpc]]"
    puts "chain_gain_vpc = [format %.6g [dict get $chain chain_tap_vpc]]"
    puts "hd3_dbc = [format %.6g [dict get $cubic hd3_dbc]]"
    puts "ratio_hpf = [format %.6g [dict get $params ratio_hpf]]"
    puts "cf_pf = [format %.6g [expr {1e12 * [dict get $params cf]}]]"
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {fit::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
