# Power from supply and reference readings

namespace eval power {}

# Read lines of fields (by default 'name volts amps', mean current delivered by each source) into a list
proc power::read {path {count 3}} {
    if {![file readable $path]} {
        error "power: cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set readings {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "power: cannot parse '$line'"
        }
        lappend readings $fields
    }
    if {[llength $readings] == 0} {
        error "power: $path holds no readings"
    }
    return $readings
}

# Return the total power in mW of readings {name volts amps}, amps delivered by the source
proc power::total_mw {readings} {
    if {[llength $readings] == 0} {
        error "power: no readings"
    }
    set total 0.0
    foreach reading $readings {
        lassign $reading name volts amps
        foreach value [list $volts $amps] {
            if {![string is double -strict $value]} {
                error "power: '$value' of $name is not a number"
            }
        }
        set total [expr {$total + $volts * $amps}]
    }
    return [expr {$total * 1e3}]
}
