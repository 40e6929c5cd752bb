# Calibration against conversion tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. tools cal_conversion.tcl]

# Write a run folder whose log prints the three figures
proc write_run {root name mv step} {
    set folder [file join $root $name]
    file mkdir $folder
    set channel [open [file join $folder run.log] w]
    puts $channel "conversion trip points, mV: 0.1 at code 15, 1.2 at code 16"
    puts $channel "cal_conversion_code = 15"
    puts $channel "cal_conversion_step_mv = $step"
    puts $channel "cal_conversion_mv = $mv"
    close $channel
}

test statistics-known {mean, sigma and sigma less a 1.2 mV step} -body {
    set result [calconv::statistics {1.0 2.0 3.0} {1.2 1.2 1.2}]
    format "%.4f %.4f %.4f %d" [dict get $result mean] [dict get $result sigma] \
        [dict get $result sigma_less_step] [dict get $result clamped]
} -result {2.0000 1.0000 0.9381 0}

test statistics-clamped {a spread below the quantisation clamps at zero} -body {
    set result [calconv::statistics {0.1 0.2 0.1 0.2} {2.0 2.0 2.0 2.0}]
    format "%.4f %d" [dict get $result sigma_less_step] [dict get $result clamped]
} -result {0.0000 1}

test statistics-one-seed {one seed gives no sigma} -body {
    calconv::statistics {0.5} {1.0}
} -returnCodes error -match glob -result {need two seeds*}

test run-key-tap {a folder with a tap} -body {
    calconv::run_key slow_cold_tap_15.0_sample_2
} -result {slow_cold 15 2}

test run-key-plain {a folder without a tap takes the deck's tap 8} -body {
    calconv::run_key typical_sample_30
} -result {typical 8 30}

test read-log-missing {a log without the figure fails} -setup {
    set path [makeFile "no cal_conversion figures: a search failed\n" broken.log]
} -body {
    calconv::read_log $path
} -returnCodes error -match glob -result {*expected one line 'cal_conversion_mv = value', found 0} -cleanup {
    removeFile broken.log
}

test gather-groups {runs group by corner and tap} -setup {
    set root [file join [temporaryDirectory] calconv]
    file delete -force $root
    write_run $root typical_tap_1.0_sample_1 -0.5 1.0
    write_run $root typical_tap_1.0_sample_2 0.5 1.0
    write_run $root typical_tap_15.0_sample_1 2.0 1.5
    write_run $root typical_tap_15.0_sample_2 3.0 1.5
} -body {
    set groups [calconv::gather $root]
    set result {}
    foreach key [lsort [dict keys $groups]] {
        set runs [dict get $groups $key]
        set stats [calconv::statistics [lmap run $runs {lindex $run 1}] [lmap run $runs {lindex $run 2}]]
        lappend result $key [format %.3f [dict get $stats mean]] [format %.3f [dict get $stats sigma]]
    }
    set result
} -result {{typical 1} 0.000 0.707 {typical 15} 2.500 0.707} -cleanup {
    file delete -force $root
}

test gather-missing-log {a run folder without a log fails} -setup {
    set root [file join [temporaryDirectory] calconv]
    file delete -force $root
    write_run $root typical_sample_1 0.2 1.0
    file mkdir [file join $root typical_sample_2]
} -body {
    calconv::gather $root
} -returnCodes error -match glob -result {*holds no run.log} -cleanup {
    file delete -force $root
}

cleanupTests
