# Tcl measurement tests

package require tcltest
namespace import ::tcltest::*

# Run every test file in one interpreter and total the results
set directory [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0
foreach path [lsort [glob -directory $directory *.test]] {
    puts "running [file tail $path]"
    set child [interp create]
    $child eval [list set argv {}]
    $child eval {package require tcltest; tcltest::configure -verbose e}
    $child eval [list tcltest::configure -testdir $directory -tmpdir [file join $directory .. .. build tests]]
    file mkdir [file join $directory .. .. build tests]
    $child eval {proc tcltest::cleanupTestsHook {} {
        variable numTests
        set ::totals [list $numTests(Passed) $numTests(Failed) $numTests(Skipped)]
    }}
    if {[catch {$child eval [list source $path]} message]} {
        puts "error in [file tail $path]: $message"
        incr failed
    } elseif {[catch {$child eval {set ::totals}} totals]} {
        puts "[file tail $path] reported no totals"
        incr failed
    } else {
        lassign $totals file_passed file_failed file_skipped
        incr passed $file_passed
        incr failed $file_failed
        incr skipped $file_skipped
    }
    interp delete $child
}
puts "tools: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
