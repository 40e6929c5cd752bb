# Ramp transition tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. tools transitions.tcl]

# Quantize a ramp of count samples from first at step against taps shifted by shift
proc ramp_codes {first step count shift} {
    set result {}
    for {set sample 0} {$sample < $count} {incr sample} {
        set vin [expr {$first + $sample * $step}]
        set code [expr {int(floor(($vin - 0.6 - $shift) / 0.025))}]
        lappend result [expr {min(15, max(0, $code))}]
    }
    return $result
}

# Format a list of voltages or millivolts
proc rounded {values} {
    set result {}
    foreach value $values {
        lappend result [format %.5f $value]
    }
    return $result
}

# Ideal taps of the test ramps
set taps {}
for {set tap 1} {$tap <= 15} {incr tap} {
    lappend taps [expr {0.6 + $tap * 0.025}]
}

test transitions-ideal {each transition of an ideal ramp lands on its tap} -body {
    set transitions [transitions::from_ramp [ramp_codes 0.59125 0.0025 170 0.0] 0.59125 0.0025]
    expr {[rounded $transitions] eq [rounded $taps]}
} -result 1

test transitions-ideal-errors {an ideal ramp has no transition error} -body {
    set transitions [transitions::from_ramp [ramp_codes 0.59125 0.0025 170 0.0] 0.59125 0.0025]
    format %.3f [codes::largest [transitions::errors_mv $transitions $taps]]
} -result 0.000

test transitions-common {an error common to every tap shows in full} -body {
    set transitions [transitions::from_ramp [ramp_codes 0.59125 0.0025 170 0.005] 0.59125 0.0025]
    set errors [transitions::errors_mv $transitions $taps]
    list [lsort -unique [rounded $errors]] [format %.3f [codes::largest $errors]]
} -result {5.00000 5.000}

test transitions-bubble-pair {a swapped pair about a transition moves nothing} -body {
    set codes [ramp_codes 0.59125 0.0025 170 0.0]
    set first [lsearch $codes 5]
    lset codes [expr {$first - 1}] 5
    lset codes $first 4
    set transitions [transitions::from_ramp $codes 0.59125 0.0025]
    expr {[rounded $transitions] eq [rounded $taps]}
} -result 1

test transitions-bubble-single {a lone code high by one moves its transition one step} -body {
    set codes [ramp_codes 0.59125 0.0025 170 0.0]
    lset codes [expr {[lsearch $codes 7] + 3}] 8
    set errors [transitions::errors_mv [transitions::from_ramp $codes 0.59125 0.0025] $taps]
    list [format %.3f [lindex $errors 7]] [format %.3f [codes::largest [lreplace $errors 7 7]]]
} -result {-2.500 0.000}

test transitions-outside {a ramp that never reaches code 15 fails} -body {
    transitions::from_ramp [ramp_codes 0.59125 0.0025 150 0.0] 0.59125 0.0025
} -returnCodes error -match glob -result {*transition 15 lies outside the ramp*}

test transitions-start {a ramp that starts above tap 1 fails} -body {
    transitions::from_ramp [ramp_codes 0.63 0.0025 170 0.0] 0.63 0.0025
} -returnCodes error -match glob -result {*transition 1 lies outside the ramp*}

test transitions-garbled {a garbled code fails} -body {
    transitions::from_ramp {0 1 x 2} 0.59 0.0025
} -returnCodes error -match glob -result {*not a 4-bit code*}

test transitions-step {a step of zero fails} -body {
    transitions::from_ramp [ramp_codes 0.59125 0.0025 170 0.0] 0.59125 0.0
} -returnCodes error -match glob -result {*must be positive*}

test transitions-count {fourteen taps fail} -body {
    transitions::errors_mv [lrange $taps 1 end] [lrange $taps 1 end]
} -returnCodes error -match glob -result {*fifteen*}

test taps-file {a tap file with its leading blank line is read in tap order} -setup {
    set text "\n"
    for {set tap 15} {$tap >= 1} {incr tap -1} {
        append text "$tap [expr {0.6 + $tap * 0.025}]\n"
    }
    set path [makeFile $text taps.txt]
} -body {
    expr {[rounded [transitions::read_taps $path]] eq [rounded $taps]}
} -result 1 -cleanup {
    removeFile taps.txt
}

test taps-short {a file of fourteen taps fails} -setup {
    set text ""
    for {set tap 1} {$tap <= 14} {incr tap} {
        append text "$tap 0.7\n"
    }
    set path [makeFile $text short.txt]
} -body {
    transitions::read_taps $path
} -returnCodes error -match glob -result {*14 taps, expected 15*} -cleanup {
    removeFile short.txt
}

test taps-garbled {a tap line without a number fails} -setup {
    set path [makeFile "1 0.625\n2 nan0.65\n" garbled.txt]
} -body {
    transitions::read_taps $path
} -returnCodes error -match glob -result {*cannot parse*} -cleanup {
    removeFile garbled.txt
}

test taps-missing {a missing file fails} -body {
    transitions::read_taps [file join [temporaryDirectory] absent.txt]
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
