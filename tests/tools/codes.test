# Code check tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. tools codes.tcl]

test ideal-known {ideal codes at and between the taps} -body {
    list [codes::ideal 0.59 0.6 0.025] [codes::ideal 0.6125 0.6 0.025] \
        [codes::ideal 0.6375 0.6 0.025] [codes::ideal 0.9875 0.6 0.025] [codes::ideal 1.01 0.6 0.025]
} -result {0 0 1 15 15}

test ideal-garbled {a garbled voltage fails} -body {
    codes::ideal 0.7V 0.6 0.025
} -returnCodes error -match glob -result {*not a number*}

test bits-weights {bit weights run from d0 up} -body {
    list [codes::from_bits {1.2 0 0 0} 0.6] [codes::from_bits {0 0 0 1.2} 0.6] [codes::from_bits {1.2 1.2 0 1.2} 0.6]
} -result {1 8 11}

test bits-missing {three bits fail} -body {
    codes::from_bits {1.2 0 0} 0.6
} -returnCodes error -match glob -result {*four bit levels*}

test errors-known {one code off passes, two codes off counts} -body {
    codes::errors {0.61 0.66 0.71 0.76} {0 3 7 9} 0.6 0.025
} -result 2

test errors-sign {a code low by two counts like one high by two} -body {
    list [codes::errors {0.71} {2} 0.6 0.025] [codes::errors {0.71} {6} 0.6 0.025]
} -result {1 1}

test errors-empty {empty lists fail} -body {
    codes::errors {} {} 0.6 0.025
} -returnCodes error -match glob -result {*non-empty*}

test errors-unequal {lists of unequal length fail} -body {
    codes::errors {0.61 0.62} {0} 0.6 0.025
} -returnCodes error -match glob -result {*equal*}

test errors-garbled {a code outside 0 to 15 fails} -body {
    codes::errors {0.61} {16} 0.6 0.025
} -returnCodes error -match glob -result {*not a 4-bit code*}

test hit-known {distinct codes are counted once} -body {
    codes::hit {0 0 1 2 2 15}
} -result 4

test hit-missing {a missing code lowers the count} -body {
    set all {}
    for {set code 0} {$code < 16} {incr code} {
        if {$code != 7} { lappend all $code $code }
    }
    codes::hit $all
} -result 15

test hit-empty {no codes fail} -body {
    codes::hit {}
} -returnCodes error -match glob -result {*no codes*}

test largest-orders {the largest magnitude wins in either order} -body {
    list [codes::largest {-3.0 2.0}] [codes::largest {2.0 -3.0}] [codes::largest {0.5 1.5}] [codes::largest {1.5 0.5}]
} -result {3.0 3.0 1.5 1.5}

test largest-empty {no values fail} -body {
    codes::largest {}
} -returnCodes error -match glob -result {*no values*}

test largest-garbled {a non-numeric value fails} -body {
    codes::largest {1.0 nan?}
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
