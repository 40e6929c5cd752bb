# DNL tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. tools dnl.tcl]

# Build a ramp's codes from a list of sixteen code counts
proc ramp_codes {counts} {
    set result {}
    set code 0
    foreach count $counts {
        for {set sample 0} {$sample < $count} {incr sample} {
            lappend result $code
        }
        incr code
    }
    return $result
}

test dnl-ideal {equal widths give zero DNL} -body {
    dnl::worst [ramp_codes [lrepeat 16 16]]
} -result 0.0

test dnl-known {one wide and one narrow code} -body {
    set counts [lrepeat 16 10]
    lset counts 3 15
    lset counts 9 5
    set values [dnl::per_code [ramp_codes $counts] 1 14]
    list [format %.3f [lindex $values 2]] [format %.3f [lindex $values 8]] [format %.3f [dnl::worst [ramp_codes $counts]]]
} -result {0.500 -0.500 0.500}

test dnl-gain {a ramp steeper than full scale shows no DNL} -body {
    dnl::worst [ramp_codes [lrepeat 16 7]]
} -result 0.0

test dnl-missing {a missing code gives minus one} -body {
    set counts [lrepeat 16 12]
    lset counts 6 0
    set values [dnl::per_code [ramp_codes $counts] 1 14]
    format %.3f [lindex $values 5]
} -result -1.000

test dnl-worst-order {the worst magnitude wins in either order and sign} -body {
    set first [lrepeat 16 20]
    lset first 2 32
    lset first 11 12
    set second [lrepeat 16 20]
    lset second 2 12
    lset second 11 32
    set third [lrepeat 16 20]
    lset third 2 24
    lset third 11 6
    list [format %.3f [dnl::worst [ramp_codes $first]]] [format %.3f [dnl::worst [ramp_codes $second]]] \
        [format %.3f [dnl::worst [ramp_codes $third]]]
} -result {0.577 0.577 0.689}

test dnl-ends-ignored {codes 0 and 15 do not count} -body {
    set counts [lrepeat 16 10]
    lset counts 0 40
    lset counts 15 3
    dnl::worst [ramp_codes $counts]
} -result 0.0

test dnl-empty {no codes fail} -body {
    dnl::worst {}
} -returnCodes error -match glob -result {*no codes*}

test dnl-garbled {a garbled code fails} -body {
    dnl::worst {1 2 x 3}
} -returnCodes error -match glob -result {*not a 4-bit code*}

test dnl-only-ends {a ramp that never leaves the end codes fails} -body {
    dnl::worst {0 0 15 15}
} -returnCodes error -match glob -result {*no sample*}

cleanupTests
