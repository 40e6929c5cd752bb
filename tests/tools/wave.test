# Waveform reader tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. tools wave.tcl]

set table " time  v(a)  v(b)\n 0 0 1\n 1e-9 1 1\n 2e-9 0 1\n 3e-9 1 0\n"

test wave-at {linear interpolation between points} -setup {
    set path [makeFile $table wave.txt]
} -body {
    set columns [wave::read $path]
    list [wave::at $columns v(a) 0.5e-9] [wave::at $columns v(b) 2.5e-9]
} -result {0.5 0.5} -cleanup {
    removeFile wave.txt
}

test wave-crossings {rising and falling crossings are told apart} -setup {
    set path [makeFile $table wave.txt]
} -body {
    set columns [wave::read $path]
    set rises [lmap t [wave::crossings $columns v(a) 0.5 rise] {format %.2e $t}]
    set falls [lmap t [wave::crossings $columns v(a) 0.5 fall] {format %.2e $t}]
    list $rises $falls
} -result {{5.00e-10 2.50e-09} 1.50e-09} -cleanup {
    removeFile wave.txt
}

test wave-outside {a time outside the table fails} -setup {
    set path [makeFile $table wave.txt]
} -body {
    wave::at [wave::read $path] v(a) 4e-9
} -returnCodes error -match glob -result {*outside*} -cleanup {
    removeFile wave.txt
}

test wave-garbled {a non-numeric field fails} -setup {
    set path [makeFile " time v(a)\n 0 0\n 1e-9 x\n" bad.txt]
} -body {
    wave::read $path
} -returnCodes error -match glob -result {*non-numeric*} -cleanup {
    removeFile bad.txt
}

test wave-short {a row with a missing field fails} -setup {
    set path [makeFile " time v(a)\n 0 0\n 1e-9\n" short.txt]
} -body {
    wave::read $path
} -returnCodes error -match glob -result {*fields*} -cleanup {
    removeFile short.txt
}

test wave-empty {a header alone fails} -setup {
    set path [makeFile " time v(a)\n" empty.txt]
} -body {
    wave::read $path
} -returnCodes error -match glob -result {*no data*} -cleanup {
    removeFile empty.txt
}

test wave-missing {a missing file fails} -body {
    wave::read /nonexistent/wave.txt
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
