# Track-and-hold reading tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. tools wave.tcl]
source [file join [file dirname [info script]] .. .. tools track.tcl]

# Sample offset + amplitude sin(2 pi f t + phase) at 32 edges 5 ns apart, starting at start
proc sine_samples {offset amplitude phase frequency {start 2.6e-9}} {
    set times {}
    set values {}
    for {set k 0} {$k < 32} {incr k} {
        set t [expr {$start + 5e-9 * $k}]
        lappend times $t
        lappend values [expr {$offset + $amplitude * sin(2.0 * acos(-1) * $frequency * $t + $phase)}]
    }
    return [list $times $values]
}

test fit-known {amplitude and offset of a coherent sine} -body {
    lassign [sine_samples 0.1 0.15 0.3 93.75e6] times values
    lmap value [track::fit_sine $times $values 93.75e6] {format %.6f $value}
} -result {0.150000 0.100000}

test fit-phase {the amplitude does not depend on the phase} -body {
    set result {}
    foreach phase {0 1.2 2.9} {
        lassign [sine_samples 0.0 0.2 $phase 93.75e6 0.0] times values
        lappend result [format %.6f [lindex [track::fit_sine $times $values 93.75e6] 0]]
    }
    set result
} -result {0.200000 0.200000 0.200000}

test fit-frequency {a sine at another frequency leaves little at the fitted one} -body {
    lassign [sine_samples 0.0 0.2 0.4 31.25e6] times values
    expr {[lindex [track::fit_sine $times $values 93.75e6] 0] < 0.01}
} -result 1

test fit-lengths {unequal lists fail} -body {
    track::fit_sine {0 1e-9 2e-9 3e-9} {0 1 2} 93.75e6
} -returnCodes error -match glob -result {*4 times against 3 values*}

test fit-short {three samples fail} -body {
    track::fit_sine {0 1e-9 2e-9} {0 1 2} 93.75e6
} -returnCodes error -match glob -result {*at least four*}

test fit-garbled {a non-numeric sample fails} -body {
    track::fit_sine {0 1e-9 2e-9 3e-9} {0 1 x 2} 93.75e6
} -returnCodes error -match glob -result {*not numeric*}

test fit-degenerate {samples at one phase of the sine fail} -body {
    track::fit_sine {0 1e-8 2e-8 3e-8} {0 1 2 3} 1e8
} -returnCodes error -match glob -result {*do not determine*}

# Clock rising through 0.6 V at 1.5 ns and 3.5 ns; hp - hn is 20 mV, then 5 mV
set table " time drive x.ckd x.hp x.hn
 0 0.80 0.0 0.70 0.68
 1e-9 0.80 0.0 0.70 0.68
 2e-9 0.83 1.2 0.70 0.68
 3e-9 0.83 0.0 0.705 0.70
 4e-9 0.83 1.2 0.705 0.70
"

test samples-known {held and input differences at each rise, with their signs} -setup {
    set path [makeFile $table track.txt]
} -body {
    set wave [wave::read $path]
    lmap sample [track::samples $wave x.ckd x.hp x.hn drive 0.81 0.6] {
        lmap value $sample {format %.4g $value}
    }
} -result {{1.5e-09 0.02 0.005} {3.5e-09 0.005 0.02}} -cleanup {
    removeFile track.txt
}

test samples-tap {a garbled tap fails} -setup {
    set path [makeFile $table track.txt]
} -body {
    track::samples [wave::read $path] x.ckd x.hp x.hn drive 0.81V 0.6
} -returnCodes error -match glob -result {*not a number*} -cleanup {
    removeFile track.txt
}

test samples-column {a missing column fails} -setup {
    set path [makeFile $table track.txt]
} -body {
    track::samples [wave::read $path] x.ckd x.hp y.hn drive 0.81 0.6
} -returnCodes error -match glob -result {*no column*} -cleanup {
    removeFile track.txt
}

cleanupTests
