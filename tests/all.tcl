package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
# records made by the tests go to build/, which git ignores
file mkdir [file join $root build tcltest]
configure -testdir [file join $root tests] -tmpdir [file join $root build tcltest] -singleproc 1 {*}$argv
# a failed test must fail the run
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failed $numTests(Failed)
}
runAllTests
if {$::failed > 0} {
    exit 1
}
