# Waveform table reader

namespace eval wave {}

# Read a wrdata table (header line, then one row per time point) into a dict of column lists
proc wave::read {path} {
    if {![file readable $path]} {
        error "wave: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [::read $channel]] "\n"]
    close $channel
    if {[llength $lines] < 2} {
        error "wave: $path holds no data rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "wave: $path does not start with a time column"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "wave: $path line $row has [llength $values] fields, expected [llength $names]"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                error "wave: $path line $row has a non-numeric field '$value'"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

# Return the value of column name at time t, interpolated linearly
proc wave::at {columns name t} {
    if {![dict exists $columns $name]} {
        error "wave: no column $name"
    }
    set times [dict get $columns time]
    set values [dict get $columns $name]
    set last [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times $last]} {
        error "wave: time $t lies outside the table"
    }

    # Bisect for the interval holding t
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Return the times at which column name crosses level in the given direction (rise or fall)
proc wave::crossings {columns name level direction} {
    if {$direction ni {rise fall}} {
        error "wave: direction must be rise or fall"
    }
    set times [dict get $columns time]
    set values [dict get $columns $name]
    set result {}
    set previous [lindex $values 0]
    set previous_time [lindex $times 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set up [expr {$previous < $level && $v >= $level}]
        set down [expr {$previous > $level && $v <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            lappend result [expr {$previous_time + ($level - $previous) * ($t - $previous_time) / ($v - $previous)}]
        }
        set previous $v
        set previous_time $t
    }
    return $result
}
