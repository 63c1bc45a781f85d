package require Tcl 8.6
package require tcltest 2.5

set here [file dirname [file normalize [info script]]]

# COUNTS

# runAllTests resets its counters in its closing cleanupTests, so they are
# copied from the hook that runs just before the reset.
set passed 0
set failed 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}

# A test file that dies before cleanupTests reports no counts at all, so
# the output is watched for the error line that runAllTests prints instead.
namespace eval watch {
    variable broken 0
    variable pending ""

    proc initialize {handle mode} {
        return {initialize finalize write}
    }

    proc finalize {handle} {}

    proc write {handle data} {
        variable broken
        variable pending
        append pending $data
        if {[string first "Test file error" $pending] >= 0} {
            set broken 1
        }
        set pending [string range $pending end-20 end]
        return $data
    }

    namespace export *
    namespace ensemble create
}
chan push stdout watch

# RUN

::tcltest::configure -testdir $here -file *.test
::tcltest::runAllTests

chan pop stdout
puts "$passed passed, $failed failed"
if {$failed > 0 || $watch::broken} {
    exit 1
}
