package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model fit.tcl]
source [file join $root tests cases synth.tcl]

set known [dict create cf 1.0e-12 rpr_csa 50e9 cpar_csa 0.25e-12 a0_csa 1700 gbw_csa 2.3e6 \
    ratio_hpf 2.0 rpr_hpf 55e9 cpar_hpf 0.17e-12 a0_hpf 1700 gbw_hpf 1.6e6 \
    gain_buf 0.97 fc_buf 56 r_int 5.3e6 c_mid 0.4e-12 a0_int 1550 gbw_int 0.39e6 \
    servo_lead 0.07 servo_g 2.0 servo_ts 24e-3]

proc near {value expected share} {
    expr {abs($value / $expected - 1) < $share}
}

test model-solve {least squares returns the exact solution of consistent rows} -body {
    set rows {}
    foreach f {1 10 100} {
        set s [fit::s $f]
        lappend rows [list [list $s [fit::c 1]] [fit::add [fit::mul $s [fit::c 3.0]] [fit::c -2.0]]]
    }
    lassign [fit::solve $rows] x y
    expr {abs($x - 3) < 1e-9 && abs($y + 2) < 1e-9}
} -result 1

test model-solve-singular {rows whose bases are equal fail} -body {
    fit::solve [list [list [list {1 0} {1 0}] {2 0}] [list [list {1 0} {1 0}] {3 0}]]
} -returnCodes error -match glob -result {*singular*}

test model-blocks {each block's parameters come back from a record made with them} -setup {
    set file [makeFile {} blocks.dat]
    synth::ac $file $known
} -body {
    set ac [fit::read_ac $file {vin vcsa vghpf vtap vbuf vgint vsine}]
    set fitted [dict merge [fit::csa $ac 1 30 600 60000] [fit::hpf $ac 1 30 600 60000] \
        [fit::buffer $ac 1 60000] [fit::integ $ac 1 60000]]
    set wrong {}
    foreach name {cf rpr_csa cpar_csa ratio_hpf rpr_hpf cpar_hpf gain_buf fc_buf r_int c_mid
                  servo_lead servo_g servo_ts} {
        if {![near [dict get $fitted $name] [dict get $known $name] 0.005]} {
            lappend wrong $name [dict get $fitted $name]
        }
    }
    set wrong
} -result {}

test model-ota {an ota's single pole comes back from its gain} -setup {
    set file [makeFile {} ota.dat]
    synth::ac $file $known
} -body {
    set ac [fit::read_ac $file {vin vcsa vghpf vtap vbuf vgint vsine}]
    set ota [fit::ota $ac vcsa vin 600 60000]
    list [near [dict get $ota a0] 1700 0.01] [near [dict get $ota gbw] 2.3e6 0.01]
} -result {1 1}

test model-factor-two {a feedback capacitor twice as large reads twice as large} -setup {
    set file [makeFile {} double.dat]
    synth::ac $file [dict replace $known cf 2.0e-12]
} -body {
    set ac [fit::read_ac $file {vin vcsa vghpf vtap vbuf vgint vsine}]
    near [dict get [fit::csa $ac 1 30 600 60000] cf] 2.0e-12 0.005
} -result 1

test model-missing-vector {a record without the integrator's virtual ground fails} -setup {
    set file [makeFile {} short.dat]
    synth::ac $file $known
} -body {
    fit::read_ac $file {vin vcsa vghpf vtap vbuf vgint vsine vother}
} -returnCodes error -match glob -result {*no vector*}

test model-garbled {a garbled record fails} -body {
    fit::read_ac [file join $root tests cases garbled.dat] {vin}
} -returnCodes error -match glob -result {*garbled*}

test model-cubic {the cubic's size and sign come back from the tap's third harmonic} -setup {
    set plus [makeFile {} plus.dat]
    set minus [makeFile {} minus.dat]
    synth::fullscale $plus 0.8 1e-3 0.76 0.1e-6 0.1e-6
    synth::fullscale $minus 0.8 -2e-3 0.76 0.1e-6 0.1e-6
} -body {
    set t0 [expr {12 / 6000.0}]
    set t1 [expr {16 / 6000.0}]
    list [near [dict get [fit::cubic [wave::read $plus] $t0 $t1] a3] 1e-3 0.01] \
        [near [dict get [fit::cubic [wave::read $minus] $t0 $t1] a3] -2e-3 0.01]
} -result {1 1}

test model-comparator {unequal edge delays give the lag and an offset of the right sign} -setup {
    set late [makeFile {} late.dat]
    set early [makeFile {} early.dat]
    synth::fullscale $late 0.8 0 0.76 0.3e-6 0.1e-6
    synth::fullscale $early 0.8 0 0.76 0.1e-6 0.3e-6
} -body {
    set t0 [expr {12 / 6000.0}]
    set t1 [expr {16 / 6000.0}]
    set a [fit::comp [wave::read $late] $t0 $t1 1.8 5.0]
    set b [fit::comp [wave::read $early] $t0 $t1 1.8 5.0]
    set offset [expr {0.76 * sin(2 * acos(-1) * 6000 * 0.1e-6)}]
    list [expr {abs([dict get $a delay_rise] - 0.3e-6) < 5e-9}] \
        [expr {abs([dict get $a delay_fall] - 0.1e-6) < 5e-9}] \
        [near [dict get $a voff_cmp] $offset 0.02] [near [dict get $b voff_cmp] [expr {-$offset}] 0.02]
} -result {1 1 1 1}

test model-comparator-no-clock {a clock that never moves fails} -setup {
    set file [makeFile {} still.dat]
    synth::fullscale $file 0.8 0 0.76 0.3e-6 0.1e-6
    set record [wave::read $file]
    dict set record v(clk) [lrepeat [llength [dict get $record v(clk)]] 0.0]
} -body {
    fit::comp $record [expr {12 / 6000.0}] [expr {16 / 6000.0}] 1.8 5.0
} -returnCodes error -match glob -result {*no rising clock edge*}

test model-truncated {a full-scale record that stops before the window's end fails} -setup {
    set file [makeFile {} cut.dat]
    synth::fullscale $file 0.8 1e-3 0.76 0.1e-6 0.1e-6 1.8 14
} -body {
    fit::cubic [wave::read $file] [expr {12 / 6000.0}] [expr {16 / 6000.0}]
} -returnCodes error -match glob -result {*truncated*}

source [file join $root model hd3sweep.tcl]

test model-sweep-table {the sweep's table has a row a share and a column a source that has data} -setup {
    set file [makeFile "scale_pct,source,hd3_dbc\n50,model,-94.2\n50,extracted,-78.4\n10,model,-122.1" sweep.csv]
} -body {
    sweep::table $file
} -result "| share of full scale | model (dBc) | extracted (dBc) | model less extracted (dB) |\n|---|---|---|---|\n| 10 % | -122.1 |  | |\n| 50 % | -94.2 | -78.4 | -15.80 |"

test model-sweep-garbled {a sweep table with a garbled line fails} -setup {
    set file [makeFile "scale_pct,source,hd3_dbc\n50,model,x" bad.csv]
} -body {
    sweep::table $file
} -returnCodes error -match glob -result {*garbled*}

cleanupTests
