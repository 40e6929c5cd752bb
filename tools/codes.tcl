# Code checks against the ideal quantizer

namespace eval codes {}

# Return the ideal code of input voltage vin for bottom reference vrefb and step lsb (0 to 15)
proc codes::ideal {vin vrefb lsb} {
    foreach value [list $vin $vrefb $lsb] {
        if {![string is double -strict $value]} {
            error "codes: '$value' is not a number"
        }
    }
    if {$lsb <= 0} {
        error "codes: lsb must be positive"
    }
    set code [expr {int(floor(($vin - $vrefb) / $lsb))}]
    return [expr {min(15, max(0, $code))}]
}

# Build a code from bit levels (d0 first) against threshold
proc codes::from_bits {levels threshold} {
    if {[llength $levels] != 4} {
        error "codes: expected four bit levels, got [llength $levels]"
    }
    set code 0
    set weight 1
    foreach level $levels {
        if {![string is double -strict $level]} {
            error "codes: bit level '$level' is not a number"
        }
        if {$level > $threshold} {
            incr code $weight
        }
        set weight [expr {$weight * 2}]
    }
    return $code
}

# Count samples whose code is more than one code from the ideal quantizer
proc codes::errors {inputs outputs vrefb lsb} {
    if {[llength $inputs] == 0 || [llength $inputs] != [llength $outputs]} {
        error "codes: need equal, non-empty input and code lists"
    }
    set count 0
    foreach vin $inputs code $outputs {
        if {![string is integer -strict $code] || $code < 0 || $code > 15} {
            error "codes: '$code' is not a 4-bit code"
        }
        if {abs($code - [codes::ideal $vin $vrefb $lsb]) > 1} {
            incr count
        }
    }
    return $count
}

# Count the distinct codes in a list
proc codes::hit {outputs} {
    if {[llength $outputs] == 0} {
        error "codes: no codes given"
    }
    foreach code $outputs {
        if {![string is integer -strict $code] || $code < 0 || $code > 15} {
            error "codes: '$code' is not a 4-bit code"
        }
    }
    return [llength [lsort -unique -integer $outputs]]
}

# Count the samples of each code 0 to 15; fail on anything that is not a 4-bit code
proc codes::histogram {outputs} {
    set counts [lrepeat 16 0]
    foreach code $outputs {
        if {![string is integer -strict $code] || $code < 0 || $code > 15} {
            error "codes: '$code' is not a 4-bit code"
        }
        lset counts $code [expr {[lindex $counts $code] + 1}]
    }
    return $counts
}

# Return the largest magnitude of a list of numbers
proc codes::largest {values} {
    if {[llength $values] == 0} {
        error "codes: no values given"
    }
    set result 0.0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "codes: '$value' is not a number"
        }
        set result [expr {max($result, abs($value))}]
    }
    return $result
}
