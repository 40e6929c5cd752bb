# Calibration sequence readings shared by the benches

namespace eval runs {}

# Count clock edges from the release of reset to the rise of ready; return {cycles ready_time}
proc runs::cal_cycles {wave threshold} {
    set releases [wave::crossings $wave v(rst_n) $threshold rise]
    set readies [wave::crossings $wave v(ready) $threshold rise]
    if {[llength $releases] != 1 || [llength $readies] < 1} {
        error "expected one release of rst_n and a rise of ready, found [llength $releases] and [llength $readies]"
    }
    set release [lindex $releases 0]
    set ready_rise [lindex $readies 0]
    set cycles 0
    foreach edge [wave::crossings $wave v(clk) $threshold rise] {
        if {$edge > $release && $edge <= $ready_rise} {
            incr cycles
        }
    }
    return [list $cycles $ready_rise]
}

# Read the trim words from lines 'slice level0 .. level4'; return a dict slice -> word
proc runs::trim_words {path threshold} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $lines] != 15} {
        error "$path holds [llength $lines] slices, expected 15"
    }
    set words [dict create]
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 6} {
            error "cannot parse trim line '$line'"
        }
        set word 0
        foreach bit {0 1 2 3 4} level [lrange $fields 1 end] {
            if {![string is double -strict $level]} {
                error "trim level '$level' is not a number"
            }
            if {$level > $threshold} {
                incr word [expr {1 << $bit}]
            }
        }
        dict set words [lindex $fields 0] $word
    }
    return $words
}

# Fail unless the first code that ready flags, with the input below the lowest tap, is 0
proc runs::check_first_code {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        error "first code that ready flags is '$code', not a 4-bit code"
    }
    if {$code != 0} {
        error "first code that ready flags is $code, expected 0 with the input below tap 1"
    }
    return $code
}
