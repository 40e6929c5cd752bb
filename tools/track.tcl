# Track-and-hold readings

namespace eval track {}

# Return {time held input} at each rise of the clock column through threshold, where held is
# the difference of the two held columns and input that of the drive column against the tap
proc track::samples {wave clock held_p held_n drive tap threshold} {
    if {![string is double -strict $tap]} {
        error "track: tap '$tap' is not a number"
    }
    set result {}
    foreach t [wave::crossings $wave $clock $threshold rise] {
        set held [expr {[wave::at $wave $held_p $t] - [wave::at $wave $held_n $t]}]
        set input [expr {[wave::at $wave $drive $t] - $tap}]
        lappend result [list $t $held $input]
    }
    return $result
}

# Fit offset + a cos(wt) + b sin(wt) to values at times by least squares; return {amplitude offset}
proc track::fit_sine {times values frequency} {
    if {[llength $times] != [llength $values]} {
        error "track: [llength $times] times against [llength $values] values"
    }
    if {[llength $times] < 4} {
        error "track: a sine fit needs at least four samples, got [llength $times]"
    }
    if {![string is double -strict $frequency] || $frequency <= 0} {
        error "track: frequency '$frequency' is not a positive number"
    }

    # Sum the normal equations
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set names {one c s}
    foreach row $names {
        set right($row) 0.0
        foreach column $names {
            set normal($row,$column) 0.0
        }
    }
    foreach t $times value $values {
        if {![string is double -strict $t] || ![string is double -strict $value]} {
            error "track: sample '$t $value' is not numeric"
        }
        set basis(one) 1.0
        set basis(c) [expr {cos($omega * $t)}]
        set basis(s) [expr {sin($omega * $t)}]
        foreach row $names {
            set right($row) [expr {$right($row) + $basis($row) * $value}]
            foreach column $names {
                set normal($row,$column) [expr {$normal($row,$column) + $basis($row) * $basis($column)}]
            }
        }
    }

    # Solve the 3 by 3 system by Cramer's rule
    set matrix [lmap row $names {lmap column $names {set normal($row,$column)}}]
    set vector [lmap row $names {set right($row)}]
    set determinant [track::det3 $matrix]
    if {abs($determinant) < 1e-12 * [llength $times] ** 3} {
        error "track: the samples do not determine a sine at $frequency Hz"
    }
    set solution {}
    foreach index {0 1 2} {
        set replaced [lmap row $matrix entry $vector {lreplace $row $index $index $entry}]
        lappend solution [expr {[track::det3 $replaced] / $determinant}]
    }
    lassign $solution offset a b
    return [list [expr {hypot($a, $b)}] $offset]
}

proc track::det3 {m} {
    lassign $m r0 r1 r2
    lassign $r0 a b c
    lassign $r1 d e f
    lassign $r2 g h i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
}
