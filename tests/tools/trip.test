# Trip point tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. tools trip.tcl]

test trip-known {a trip falls half a step below the first rising decision} -body {
    trip::find {0 0 0 1 1 1} -4.5 0.5
} -result {-3.25 {}}

test trip-within-known {a trip inside the staircase is returned, half a step below 0 mV} -body {
    trip::within {0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1} -4.5 0.5
} -result -0.25

test trip-bubble {the first rising decision counts} -body {
    trip::find {0 0 1 0 1 1} -4.5 0.5
} -result {-3.75 {}}

test trip-find-above {a record that never rises is given at the staircase's top} -body {
    trip::find [lrepeat 9 0] -16.0 4.0
} -result {16.0 above}

test trip-find-below {a record that starts high is given at the staircase's bottom} -body {
    trip::find [lrepeat 9 1] -16.0 4.0
} -result {-16.0 below}

test trip-within-never-rises {decisions that stay low across the trimmed sweep fail} -body {
    trip::within [lrepeat 19 0] -4.5 0.5
} -returnCodes error -match glob -result {trips above the staircase (its end is 4.5 mV)}

test trip-within-never-falls {decisions that stay high across the trimmed sweep fail} -body {
    trip::within [lrepeat 19 1] -4.5 0.5
} -returnCodes error -match glob -result {trips below the staircase (its end is -4.5 mV)}

test trip-garbled {a decision other than 0 or 1 fails} -body {
    trip::find {0 0 x 1} -4.5 0.5
} -returnCodes error -match glob -result {*not 0 or 1*}

test trip-short {one decision fails} -body {
    trip::find {1} -4.5 0.5
} -returnCodes error -match glob -result {*at least two*}

cleanupTests
