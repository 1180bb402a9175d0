# all.tcl: runs every tests/*.test with tcltest, each file in its own tclsh.
# Exit 0 only when at least one test ran and none failed, was skipped or broke
# its file (a file that stops with an error counts as a failure).
#   tclsh tests/all.tcl            every test
#   tclsh tests/all.tcl -verbose bpe

package require tcltest 2.5
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] {*}$argv

# cleanupTests calls this hook before it resets the totals of all the files.
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals [array get numTests]
}

set broken [runAllTests]
array set count $::totals
if {$broken || $count(Total) == 0 || $count(Failed) > 0 || $count(Skipped) > 0} {
    puts stderr "tests: FAIL ($count(Total) run, $count(Failed) failed, $count(Skipped) skipped;\
        runAllTests [expr {$broken ? "reported a failed or broken file" : "reported no failed file"}])"
    exit 1
}
puts "tests: PASS ($count(Total) run)"
exit 0
