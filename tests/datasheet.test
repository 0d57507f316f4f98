package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas datasheet.tcl]
set cases [file join $root tests cases]

test datasheet-rows {a limits file's rows come in order with their bounds} -body {
    set rows [datasheet::rows [file join $cases datasheet.limits.toml]]
    list [llength $rows] [dict get [lindex $rows 0] name] [datasheet::limit [lindex $rows 1]]
} -result {2 gain_cf {>= 48.5, <= 51.5}}

test datasheet-views {a deck with the readout is extracted, one without it schematic} -body {
    set views [datasheet::views [file join $cases datasheet.toml] $root]
    list [dict get $views chain] [dict get $views top] [dict get $views model]
} -result {extracted schematic model}

test datasheet-table {a met row gives its least, typical and greatest run, a refused row its reason} -body {
    set table [datasheet::table [file join $cases report.json] [file join $cases datasheet_values.csv] \
        [file join $cases datasheet.limits.toml] [file join $cases datasheet.toml] $root abc1234]
    list [string match {*| gain_cf | >= -2.0, <= 2.0 | -1.36 | -0.88 | -0.75 | % | CSA extracted | pass |*} $table] \
        [string match {*| duty_mm | >= 48.5, <= 51.5 |  |  |  | % | schematic | error: 3 of 20 runs gave no value |*} $table] \
        [string match {*commit*abc1234*} $table]
} -result {1 1 1}

test datasheet-values-garbled {a values table with a garbled line fails} -setup {
    set file [makeFile "row,where,value,unit,netlist\ngain_cf,tt,abc,%,schematic" bad.csv]
} -body {
    datasheet::values $file
} -returnCodes error -match glob -result {*garbled*}

test datasheet-missing-row {a row that the report lacks fails} -setup {
    set limits [makeFile "\[\[spec\]\]\nname = \"phase\"\nfigure = \"top.phase_deg\"\nmin = 87\n" extra.toml]
} -body {
    datasheet::table [file join $cases report.json] [file join $cases datasheet_values.csv] $limits \
        [file join $cases datasheet.toml] $root x
} -returnCodes error -match glob -result {*has no row phase*}

test datasheet-splice {the table replaces what stands between the markers and nothing else} -setup {
    set file [makeFile "before\n<!-- spec table -->\nold\n<!-- end spec table -->\nafter" page.md]
} -body {
    datasheet::splice $file "new\n"
    set fh [open $file]
    set text [read $fh]
    close $fh
    set text
} -result "before\n<!-- spec table -->\nnew\n<!-- end spec table -->\nafter\n"

test datasheet-no-markers {a file without markers fails} -setup {
    set file [makeFile "no markers here" plain.md]
} -body {
    datasheet::splice $file "new\n"
} -returnCodes error -match glob -result {*no*markers*}

test datasheet-model-table {the model cards of each corner give a column each} -setup {
    set spec [makeDirectory spec]
    foreach corner {tt ff_hot} cf {1.0e-12 0.9e-12} {
        file mkdir [file join $spec model $corner]
        set fh [open [file join $spec model $corner readout_fit.model] w]
        puts $fh "* generated\n.model readout_fit readout"
        foreach {name value} [list cf $cf rpr_csa 50e9 gbw_csa 2e6 ratio_hpf 2.0 rpr_hpf 50e9 \
                gain_buf 0.97 fc_buf 50 r_int 5.3e6 servo_g 2 servo_lead 0.07 servo_ts 0.02 a3 0 \
                td_cmp 1e-7 voff_cmp 0 idd 15e-6] {
            puts $fh "+ $name=$value"
        }
        close $fh
    }
} -body {
    set table [datasheet::model_table $spec {tt ff_hot} abc]
    string match {*| cf | csa feedback capacitor | pF | 1 | 0.9 |*} $table
} -result 1

test datasheet-model-table-missing {a corner without its model card fails} -body {
    datasheet::model_table [makeDirectory empty] {tt} abc
} -returnCodes error -match glob -result {*no such file*}

cleanupTests
