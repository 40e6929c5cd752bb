# Wiring report tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. tools wiring.tcl]

proc case {} {
    set file [open [file join [file dirname [info script]] .. cases wiring.spice]]
    set text [read $file]
    close $file
    return $text
}

test wiring-total {each net sums its capacitors to ground and to other nets} -body {
    lassign [wiring::read [case]] total pairs
    lmap net {dp dn clk} {format %.3f [wiring::of $total $net]}
} -result {3.530 2.000 0.030}

test wiring-between {a coupling sums over the nets asked for} -body {
    lassign [wiring::read [case]] total pairs
    list [format %.3f [wiring::between $pairs dp {dn}]] [format %.3f [wiring::between $pairs dp {dn clk}]] [format %.3f [wiring::between $pairs dn {clk}]]
} -result {0.500 0.530 0.000}

test wiring-continuation {a continuation line fails} -body {
    wiring::read "Cw0 a b\n+ 1e-15"
} -returnCodes error -match glob -result {*continuation*}

test wiring-value {a value that is not a number fails} -body {
    wiring::read "Cw0 a b 1f"
} -returnCodes error -match glob -result {*not a number*}

test wiring-fields {a capacitor line with more fields fails} -body {
    wiring::read "Cw0 a b 1e-15 m=2"
} -returnCodes error -match glob -result {*not 'Cname net net value'*}

cleanupTests
