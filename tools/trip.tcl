# Trip points of a comparator on an offset staircase

namespace eval trip {}

# Find the trip point of a decision record (0 or 1 a step of the staircase, step 0 at start_mv),
# half a step below the first decision that rises; return {mv where}, where "below" or "above"
# marks a trip outside the staircase, which is then given as the staircase's end
proc trip::find {decisions start_mv step_mv} {
    foreach value [list $start_mv $step_mv] {
        if {![string is double -strict $value]} {
            error "trip: '$value' is not a number"
        }
    }
    if {[llength $decisions] < 2} {
        error "trip: a staircase needs at least two decisions"
    }
    set previous 0
    set index 0
    foreach decision $decisions {
        if {$decision ne "0" && $decision ne "1"} {
            error "trip: decision '$decision' is not 0 or 1"
        }
        if {$decision && !$previous} {
            if {$index == 0} {
                return [list $start_mv below]
            }
            return [list [expr {$start_mv + ($index - 0.5) * $step_mv}] {}]
        }
        set previous $decision
        incr index
    }
    return [list [expr {$start_mv + ($index - 1) * $step_mv}] above]
}

# Return the trip point of a decision record in mV, and fail on a trip outside the staircase
proc trip::within {decisions start_mv step_mv} {
    lassign [trip::find $decisions $start_mv $step_mv] mv where
    if {$where ne ""} {
        set end [expr {$where eq "below" ? $start_mv : $start_mv + ([llength $decisions] - 1) * $step_mv}]
        error "trips $where the staircase (its end is $end mV)"
    }
    return $mv
}
