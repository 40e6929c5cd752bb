# SNDR from a sine fit

namespace eval sndr {
    variable shortest 16
}

# Fit offset + a cos(2 pi f n) + b sin(2 pi f n) to values, f in cycles a sample.
# Return a dict of amplitude, offset and the residual's mean square.
proc sndr::fit {values cycles} {
    variable shortest
    if {![string is double -strict $cycles] || $cycles <= 0 || $cycles >= 0.5} {
        error "sndr: frequency '$cycles' is not between 0 and 0.5 cycles a sample"
    }
    if {[llength $values] < $shortest} {
        error "sndr: a record of [llength $values] samples is too short, at least $shortest are needed"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "sndr: sample '$value' is not a number"
        }
    }

    # Accumulate the normal equations of the columns cos, sin and 1
    set omega [expr {2.0 * acos(-1.0) * $cycles}]
    set matrix [lrepeat 3 [lrepeat 3 0.0]]
    set vector [lrepeat 3 0.0]
    set index 0
    foreach value $values {
        set basis [list [expr {cos($omega * $index)}] [expr {sin($omega * $index)}] 1.0]
        for {set row 0} {$row < 3} {incr row} {
            set left [lindex $basis $row]
            lset vector $row [expr {[lindex $vector $row] + $left * $value}]
            for {set column 0} {$column < 3} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] + $left * [lindex $basis $column]}]
            }
        }
        incr index
    }
    lassign [sndr::solve $matrix $vector] a b offset

    # Take the residual about the fitted sine
    set square 0.0
    set index 0
    foreach value $values {
        set residual [expr {$value - $offset - $a * cos($omega * $index) - $b * sin($omega * $index)}]
        set square [expr {$square + $residual * $residual}]
        incr index
    }
    return [dict create amplitude [expr {hypot($a, $b)}] offset $offset \
        residual [expr {$square / [llength $values]}]]
}

# Solve a 3 by 3 system by elimination with partial pivoting
proc sndr::solve {matrix vector} {
    set size [llength $vector]
    set scale 0.0
    foreach row $matrix {
        foreach entry $row {
            set scale [expr {max($scale, abs($entry))}]
        }
    }
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} {
                set best $row
            }
        }
        if {abs([lindex $matrix $best $pivot]) <= 1e-9 * $scale} {
            error "sndr: the fit is singular at this frequency and record length"
        }
        if {$best != $pivot} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $best]
            lset matrix $best $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $best]
            lset vector $best $swap
        }
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $pivot] / [lindex $matrix $pivot $pivot]}]
            for {set column $pivot} {$column < $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] - $factor * [lindex $matrix $pivot $column]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $pivot]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - [lindex $matrix $row $column] * [lindex $result $column]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Return the SNDR in dB of a record: fitted sine power over residual power
proc sndr::db {values cycles} {
    set fit [sndr::fit $values $cycles]
    set amplitude [dict get $fit amplitude]
    set residual [dict get $fit residual]
    set scale 0.0
    foreach value $values {
        set scale [expr {max($scale, abs($value))}]
    }
    if {$amplitude <= 1e-9 * $scale} {
        error "sndr: the record holds no sine at $cycles cycles a sample"
    }
    if {$residual <= 1e-12 * $amplitude * $amplitude} {
        error "sndr: the record leaves no residual, so it cannot be a converter's output"
    }
    return [expr {10.0 * log10($amplitude * $amplitude / 2.0 / $residual)}]
}

# Return the values of a list of 4-bit codes, each times lsb
proc sndr::code_values {outputs lsb} {
    if {![string is double -strict $lsb] || $lsb <= 0} {
        error "sndr: lsb '$lsb' must be a positive number"
    }
    set result {}
    foreach code $outputs {
        if {![string is integer -strict $code] || $code < 0 || $code > 15} {
            error "sndr: '$code' is not a 4-bit code"
        }
        lappend result [expr {$code * $lsb}]
    }
    return $result
}
