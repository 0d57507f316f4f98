# headroom of every ota device, vds - vdsat, at the crest and the trough of its own ota's
# differential output, from the record of benches/headroom.sp
source [file join [file dirname [info script]] wave.tcl]

# each ota: its instance path and the two nets of its differential output
set otas {
    csa {xdut.xcsa.xota v(xdut.qp) v(xdut.qn)}
    hpf {xdut.xhpf.xloop.xota.xcore v(tapp) v(tapn)}
    follower {xdut.xinteg.xloop.xbuf.xcore v(xdut.xinteg.bufp) v(xdut.xinteg.bufn)}
    integrator {xdut.xinteg.xloop.xint.xcore v(sinp) v(sinn)}
}

# rows {ota device crest_mv trough_mv}, devices in the order the record names them
proc measure_headroom {file} {
    global otas
    set record [wave::read $file]
    set time [wave::column $record time]
    set rows {}
    dict for {ota spec} $otas {
        lassign $spec path plus minus
        set out [wave::differential $record $plus $minus]
        set crest [lsearch -exact $out [tcl::mathfunc::max {*}$out]]
        set trough [lsearch -exact $out [tcl::mathfunc::min {*}$out]]
        set found 0
        foreach name [dict keys $record] {
            if {![regexp "^@m\\.[string map {. \\.} $path]\\.(\[a-z0-9\]+)\\.m\[a-z0-9_\]+\\\[vds\\\]\$" $name -> device]} {
                continue
            }
            set vds [wave::column $record $name]
            set vdsat [wave::column $record [string map {[vds] [vdsat]} $name]]
            set values {}
            foreach index [list $crest $trough] {
                lappend values [expr {1e3 * (abs([lindex $vds $index]) - abs([lindex $vdsat $index]))}]
            }
            lappend rows [list $ota $device {*}$values]
            incr found
        }
        if {$found == 0} {
            error "$file: no device of the $ota ota ($path) in the record"
        }
    }
    return $rows
}

proc least_headroom {file} {
    set least Inf
    foreach row [measure_headroom $file] {
        set least [expr {min($least, [lindex $row 2], [lindex $row 3])}]
    }
    return [dict create least_mv $least]
}

# as the bench's post, the least headroom; given a record, the whole table in markdown
if {[info script] eq $argv0} {
    if {[llength $argv] != 1} {
        wave::post headroom least_headroom {least_mv}
        exit 0
    }
    if {[catch {measure_headroom [lindex $argv 0]} rows]} {
        puts stderr "headroom: $rows"
        exit 1
    }
    puts "| ota | device | at the crest (mV) | at the trough (mV) |"
    puts "|---|---|---|---|"
    foreach row $rows {
        puts [format "| %s | %s | %.0f | %.0f |" {*}$row]
    }
    puts ""
    puts [format "Least headroom: %.0f mV." [dict get [least_headroom [lindex $argv 0]] least_mv]]
}
