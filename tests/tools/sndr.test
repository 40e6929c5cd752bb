# SNDR tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. tools codes.tcl]
source [file join [file dirname [info script]] .. .. tools sndr.tcl]

set pi [expr {acos(-1.0)}]

# Build samples of offset + amplitude sin(2 pi cycles n + phase), plus a spur at another frequency
proc tone {count cycles amplitude phase offset {spur 0.0} {spur_cycles 0.15625}} {
    set result {}
    for {set n 0} {$n < $count} {incr n} {
        lappend result [expr {$offset + $amplitude * sin(2 * $::pi * $cycles * $n + $phase)
            + $spur * sin(2 * $::pi * $spur_cycles * $n)}]
    }
    return $result
}

# Quantize with the ideal 4-bit quantizer on 0.6 to 1.0 V and return the code values
proc quantized {inputs} {
    set outputs {}
    foreach vin $inputs {
        lappend outputs [codes::ideal $vin 0.6 0.025]
    }
    return [sndr::code_values $outputs 0.025]
}

test sndr-converter-source {the converter's 32 sine source samples through an ideal quantizer give 24.56 dB} -body {
    set inputs {}
    for {set n 0} {$n < 32} {incr n} {
        set t [expr {2.55e-9 + 5e-9 * $n}]
        lappend inputs [expr {0.8 + 0.2 * sin(2 * $::pi * 93.75e6 * $t)}]
    }
    set value [sndr::db [quantized $inputs] [expr {15.0 / 32}]]
    expr {abs($value - 24.564) < 0.1 ? "ok" : $value}
} -result ok

test sndr-other-phase {a smaller sine at another phase gives 27.14 dB} -body {
    set value [sndr::db [quantized [tone 32 [expr {15.0 / 32}] 0.19 0.3 0.8]] [expr {15.0 / 32}]]
    expr {abs($value - 27.136) < 0.1 ? "ok" : $value}
} -result ok

test sndr-amplitude {a sine over a fixed spur gains 6.02 dB when its amplitude doubles} -body {
    set cycles [expr {15.0 / 32}]
    list [format %.3f [sndr::db [tone 32 $cycles 0.1 0.7 0.8 0.01] $cycles]] \
        [format %.3f [sndr::db [tone 32 $cycles 0.2 0.7 0.8 0.01] $cycles]]
} -result {20.000 26.021}

test sndr-fit {the fit returns the amplitude and offset, not their doubles or halves} -body {
    set fit [sndr::fit [tone 32 [expr {15.0 / 32}] 0.2 1.1 0.75 0.01] [expr {15.0 / 32}]]
    list [format %.4f [dict get $fit amplitude]] [format %.4f [dict get $fit offset]] \
        [format %.3e [dict get $fit residual]]
} -result {0.2000 0.7500 5.000e-05}

test sndr-offset-free {an offset does not change the figure} -body {
    set cycles [expr {15.0 / 32}]
    expr {abs([sndr::db [tone 32 $cycles 0.1 0.7 0.8 0.01] $cycles] - [sndr::db [tone 32 $cycles 0.1 0.7 -0.3 0.01] $cycles]) < 1e-9}
} -result 1

test sndr-short {a record shorter than 16 samples fails} -body {
    sndr::db [lrange [tone 32 [expr {15.0 / 32}] 0.1 0.7 0.8 0.01] 0 14] [expr {15.0 / 32}]
} -returnCodes error -match glob -result {*too short*}

test sndr-garbled {a garbled sample fails} -body {
    set values [tone 32 [expr {15.0 / 32}] 0.1 0.7 0.8 0.01]
    lset values 9 0.8V
    sndr::db $values [expr {15.0 / 32}]
} -returnCodes error -match glob -result {*not a number*}

test sndr-garbled-code {a code outside 0 to 15 fails} -body {
    sndr::code_values {3 7 16 2} 0.025
} -returnCodes error -match glob -result {*not a 4-bit code*}

test sndr-flat {a record with no sine fails} -body {
    sndr::db [lrepeat 32 0.2] [expr {15.0 / 32}]
} -returnCodes error -match glob -result {*no sine*}

test sndr-frequency {a frequency at Nyquist fails} -body {
    sndr::db [tone 32 [expr {15.0 / 32}] 0.1 0.7 0.8 0.01] 0.5
} -returnCodes error -match glob -result {*not between*}

cleanupTests
