package require tcltest
namespace import tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv
# a failed test must fail the run
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failed $numTests(Failed)
}
runAllTests
if {$::failed > 0} {
    exit 1
}
