# Differential nonlinearity from a ramp histogram

source [file join [file dirname [info script]] codes.tcl]

namespace eval dnl {}

# Return the DNL in LSB of codes first..last from the codes of a linear ramp.
# Each code's width is its share of the samples, normalised to the mean width of
# codes first..last, so a gain error of the ramp does not show as DNL.
proc dnl::per_code {outputs first last} {
    if {[llength $outputs] == 0} {
        error "dnl: no codes given"
    }
    if {$first < 1 || $last > 14 || $first > $last} {
        error "dnl: codes $first to $last are not inner codes"
    }
    set counts [codes::histogram $outputs]

    # Normalise to the mean inner width
    set total 0
    for {set code $first} {$code <= $last} {incr code} {
        incr total [lindex $counts $code]
    }
    if {$total == 0} {
        error "dnl: no sample falls in codes $first to $last"
    }
    set mean [expr {double($total) / ($last - $first + 1)}]
    set result {}
    for {set code $first} {$code <= $last} {incr code} {
        lappend result [expr {[lindex $counts $code] / $mean - 1.0}]
    }
    return $result
}

# Return the largest DNL magnitude in LSB over codes 1 to 14
proc dnl::worst {outputs} {
    return [codes::largest [dnl::per_code $outputs 1 14]]
}
