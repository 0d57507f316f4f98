# the tap's third harmonic against amplitude: the fitted model from 10 to 150 % of full
# scale, against the hd3 bench's transistor points
#   tclsh model/hd3sweep.tcl CARD OSDI VDD VIEW=RUNS... > CSV
# CARD is the model card that model/fit.tcl wrote at the corner, RUNS the folder of the hd3
# bench's runs in one view (extracted, schematic), each run with its post.log and hd3.dat
set here [file dirname [file normalize [info script]]]
source [file join $here fit.tcl]
source [file join $here .. meas hd3.tcl]

namespace eval sweep {}

proc sweep::deck {root card osdi vdd share} {
    string map [list @ROOT@ $root @CARD@ $card @OSDI@ $osdi @VDD@ $vdd @SHARE@ $share] {hd3 of the fitted model at a share of full scale
.option gmin=1e-15 reltol=1e-4
.include @ROOT@/benches/lib/mems.spice
.param x0fs = 5u
.csparam tapshare = @SHARE@

vsup vdd 0 @VDD@
vbench vbench 0 @VDD@
iref vbench iref 1u
vrp rotorp 0 dc 0 ac 0.5
vrn rotorn 0 dc 0 ac 0.5 180
xmems inp inn rotorp rotorn 0 q mems x0={x0fs}
n1 vdd 0 iref inp inn tapp tapn sinp sinn clk readout_fit
@CARD@

.control
pre_osdi @OSDI@
set wr_singlescale
set wr_vecnames
option numdgt=9
ac lin 1 6k 6k
let gain_vpc = mag(v(tapp) - v(tapn))/2
let x0 = tapshare*0.8/gain_vpc*1e-12/8e-8
alterparam x0fs = $&x0
reset
* as the hd3 bench: 0.2 us steps, cycles 15 to 31
tran 0.2u 5.2m 0 0.2u
linearize v(tapp) v(tapn)
let share = 0*v(tapp) + tapshare
wrdata hd3.dat v(tapp) v(tapn) share
echo "done = 1"
.endc
.end
}
}

proc sweep::main {argv} {
    if {[llength $argv] < 3} {
        error "usage: tclsh model/hd3sweep.tcl CARD OSDI VDD VIEW=RUNS..."
    }
    set runs [lassign $argv cardfile osdi vdd]
    set root [file dirname [file dirname [file normalize [info script]]]]
    set fh [open $cardfile]
    set card [string trim [regsub -all -line {^\*.*$} [read $fh] {}]]
    close $fh
    if {![string match ".model readout_fit readout*" $card]} {
        error "$cardfile holds no readout_fit model card"
    }
    set work [file join [file dirname $cardfile] sweep]
    file mkdir $work
    set rows {}
    for {set pct 10} {$pct <= 150} {incr pct 10} {
        set dir [file join $work $pct]
        file mkdir $dir
        set fh [open [file join $dir hd3.sp] w]
        puts $fh [deck $root $card [file normalize $osdi] $vdd [expr {$pct / 100.0}]]
        close $fh
        fit::ngspice $dir hd3.sp {done}
        lappend rows [list $pct model [dict get [measure_hd3 [file join $dir hd3.dat]] hd3_dbc]]
    }
    foreach pair $runs {
        if {![regexp {^(\w+)=(.+)$} $pair -> view run]} {
            error "'$pair' is not VIEW=RUNS"
        }
        set logs [glob -nocomplain [file join $run * post.log]]
        if {[llength $logs] == 0} {
            error "$run holds no run of the hd3 bench"
        }
        foreach log $logs {
            set record [wave::read [file join [file dirname $log] hd3.dat]]
            set pct [expr {round(100 * [lindex [wave::column $record share] 0])}]
            set fh [open $log]
            set text [read $fh]
            close $fh
            if {![regexp -line {^hd3_dbc = (\S+)$} $text -> value]} {
                error "$log: no hd3_dbc (the run was refused: [string trim $text])"
            }
            lappend rows [list $pct $view $value]
        }
    }
    puts "scale_pct,source,hd3_dbc"
    foreach row [lsort -index 0 -integer $rows] {
        puts [join [list [lindex $row 0] [lindex $row 1] [format %.2f [lindex $row 2]]] ,]
    }
}

# the csv as a markdown table: a row a share, a column a source
proc sweep::table {file} {
    set fh [open $file]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    if {[lindex $lines 0] ne "scale_pct,source,hd3_dbc"} {
        error "$file: no hd3 sweep table"
    }
    set sources {model extracted schematic}
    foreach line [lrange $lines 1 end] {
        lassign [split $line ,] pct source value
        if {![string is integer -strict $pct] || $source ni $sources || ![string is double -strict $value]} {
            error "$file: garbled line '$line'"
        }
        set cell($pct,$source) $value
        set shares($pct) 1
    }
    set present {}
    foreach source $sources {
        if {[llength [array names cell *,$source]] > 0} { lappend present $source }
    }
    set sources $present
    set compared [lrange $sources 1 end]
    set out "| share of full scale |"
    foreach source $sources { append out " $source (dBc) |" }
    foreach source $compared { append out " model less $source (dB) |" }
    append out "\n|---|[string repeat ---| [expr {[llength $sources] + [llength $compared]}]]"
    foreach pct [lsort -integer [array names shares]] {
        set row "| $pct % |"
        foreach source $sources {
            append row " [expr {[info exists cell($pct,$source)] ? $cell($pct,$source) : {}}] |"
        }
        foreach source $compared {
            if {[info exists cell($pct,model)] && [info exists cell($pct,$source)]} {
                append row " [format %.2f [expr {$cell($pct,model) - $cell($pct,$source)}]] |"
            } else {
                append row " |"
            }
        }
        append out \n $row
    }
    return $out
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[lindex $argv 0] eq "table"} {
        if {[catch {puts [sweep::table [lindex $argv 1]]} message]} {
            puts stderr "hd3sweep: $message"
            exit 1
        }
        exit 0
    }
    if {[catch {sweep::main $argv} message]} {
        puts stderr "hd3sweep: $message"
        exit 1
    }
}
