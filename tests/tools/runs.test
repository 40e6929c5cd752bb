# Calibration sequence tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. tools runs.tcl]

test first-code-zero {a first code of 0 passes} -body {
    runs::check_first_code 0
} -result 0

test first-code-one {a first code of 1 fails} -body {
    runs::check_first_code 1
} -returnCodes error -match glob -result {*first code that ready flags is 1, expected 0*}

test first-code-high {a first code of 7 fails} -body {
    runs::check_first_code 7
} -returnCodes error -match glob -result {*is 7, expected 0*}

test first-code-garbled {a code that is not 4 bits fails} -body {
    runs::check_first_code 16
} -returnCodes error -match glob -result {*not a 4-bit code*}

test trim-words-known {trim levels give words, bit 0 first} -setup {
    set text "\n"
    for {set slice 1} {$slice <= 15} {incr slice} {
        append text "$slice 1.2 0 0 0 [expr {$slice == 15 ? 1.2 : 0}]\n"
    }
    set path [makeFile $text trims.txt]
} -body {
    set words [runs::trim_words $path 0.6]
    list [dict get $words 1] [dict get $words 15]
} -result {1 17} -cleanup {
    removeFile trims.txt
}

cleanupTests
