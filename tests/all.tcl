package require tcltest 2.5

tcltest::configure -testdir [file dirname [file normalize [info script]]] {*}$argv

# runAllTests clears its counts once it has printed them, so keep a copy
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}

set broken [tcltest::runAllTests]
puts "$passed passed, $failed failed"
exit [expr {$broken || $failed > 0 ? 1 : 0}]
