# Code transitions of a ramp

source [file join [file dirname [info script]] codes.tcl]

namespace eval transitions {}

# Return the input voltages of transitions 1 to 15 from the codes of a linear ramp whose
# sample j is at first_input + j step. Transition k is taken from the histogram, so a bubble
# moves it by no more than its own samples: with n samples of code below k it lies half a step
# below sample n, midway between the last input below it and the first at or above it on an
# ideal ramp.
proc transitions::from_ramp {outputs first_input step} {
    foreach value [list $first_input $step] {
        if {![string is double -strict $value]} {
            error "transitions: '$value' is not a number"
        }
    }
    if {$step <= 0} {
        error "transitions: the ramp step must be positive"
    }
    if {[llength $outputs] < 2} {
        error "transitions: a ramp needs at least two codes"
    }

    # Count the codes
    set counts [codes::histogram $outputs]

    # Place each transition at its count of lower codes
    set result {}
    set below 0
    for {set code 1} {$code <= 15} {incr code} {
        incr below [lindex $counts [expr {$code - 1}]]
        if {$below == 0 || $below == [llength $outputs]} {
            error "transitions: transition $code lies outside the ramp"
        }
        lappend result [expr {$first_input + ($below - 0.5) * $step}]
    }
    return $result
}

# Read lines 'tap volts' for taps 1 to 15; return the fifteen voltages in tap order
proc transitions::read_taps {path} {
    if {![file readable $path]} {
        error "transitions: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set taps [dict create]
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields tap volts
        if {[llength $fields] != 2 || ![string is integer -strict $tap] || ![string is double -strict $volts]} {
            error "transitions: cannot parse tap line '$line'"
        }
        if {$tap < 1 || $tap > 15 || [dict exists $taps $tap]} {
            error "transitions: tap $tap is out of range or given twice"
        }
        dict set taps $tap $volts
    }
    if {[dict size $taps] != 15} {
        error "transitions: $path holds [dict size $taps] taps, expected 15"
    }
    set result {}
    for {set tap 1} {$tap <= 15} {incr tap} {
        lappend result [dict get $taps $tap]
    }
    return $result
}

# Return each transition less its tap in mV, given both lists in volts
proc transitions::errors_mv {transitions taps} {
    if {[llength $transitions] != 15 || [llength $taps] != 15} {
        error "transitions: need fifteen transitions and fifteen taps"
    }
    set result {}
    foreach transition $transitions tap $taps {
        lappend result [expr {1e3 * ($transition - $tap)}]
    }
    return $result
}
