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

test trip-walk-up {a walk that rises from below ends half a step under its last sample} -body {
    trip::walk {-1 0 1 2} {0 0 0 1} 0.5
} -result 0.75

test trip-walk-down-then-up {a walk that steps down to a 0 and back up to a 1} -body {
    trip::walk {-3 -4 -5 -6 -5} {1 1 1 0 1} 0.5
} -result -2.75

test trip-walk-unfinished {a walk that ends on a 0 fails} -body {
    trip::walk {0 1 2} {0 0 0} 0.5
} -returnCodes error -match glob -result {*does not end on a 0 followed by a 1*}

test trip-walk-falling {a walk that ends on a 1 reached from above fails} -body {
    trip::walk {2 1} {0 1} 0.5
} -returnCodes error -match glob -result {*does not end on a 0 followed by a 1*}

test trip-walk-garbled {a step that is not a whole number fails} -body {
    trip::walk {0 0.5} {0 1} 0.5
} -returnCodes error -match glob -result {*not a whole number*}

cleanupTests
