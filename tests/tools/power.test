# Power tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. tools power.tcl]

test power-known {supply and ladder power add up} -body {
    format %.4f [power::total_mw {{vdd 1.2 2.0e-3} {vreft 1.0 0.25e-3} {vrefb 0.6 -0.25e-3}}]
} -result 2.5000

test power-sign {a source that sinks current lowers the total} -body {
    list [format %.3f [power::total_mw {{a 1.0 1e-3} {b 1.0 -0.5e-3}}]] \
         [format %.3f [power::total_mw {{b 1.0 -0.5e-3} {a 1.0 1e-3}}]]
} -result {0.500 0.500}

test power-factor {twice the current gives twice the power} -body {
    expr {[power::total_mw {{vdd 1.2 4e-3}}] / [power::total_mw {{vdd 1.2 2e-3}}]}
} -result 2.0

test power-empty {no readings fail} -body {
    power::total_mw {}
} -returnCodes error -match glob -result {*no readings*}

test power-garbled {a garbled current fails} -body {
    power::total_mw {{vdd 1.2 nan2}}
} -returnCodes error -match glob -result {*not a number*}

test power-file {a file of readings is read} -setup {
    set path [makeFile "vdd 1.2 1e-3\nvreft 1.0 2e-4\n" readings.txt]
} -body {
    format %.3f [power::total_mw [power::read $path]]
} -result 1.400 -cleanup {
    removeFile readings.txt
}

test power-file-garbled {a line with a missing field fails} -setup {
    set path [makeFile "vdd 1.2\n" short.txt]
} -body {
    power::read $path
} -returnCodes error -match glob -result {*cannot parse*} -cleanup {
    removeFile short.txt
}

test power-file-empty {an empty file fails} -setup {
    set path [makeFile "" empty.txt]
} -body {
    power::read $path
} -returnCodes error -match glob -result {*no readings*} -cleanup {
    removeFile empty.txt
}

cleanupTests
