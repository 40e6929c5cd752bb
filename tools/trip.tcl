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

# Return the trip point in mV of a walk (step indices and their 0 or 1 decisions, in the order
# sampled), half a step below its last sample: the walk must end on a 0 followed by a 1 one
# step higher
proc trip::walk {steps decisions step_mv} {
    if {![string is double -strict $step_mv]} {
        error "trip: '$step_mv' is not a number"
    }
    if {[llength $steps] != [llength $decisions]} {
        error "trip: the walk has [llength $steps] steps and [llength $decisions] decisions"
    }
    if {[llength $steps] < 2} {
        error "trip: a walk needs at least two decisions"
    }
    foreach step $steps decision $decisions {
        if {![string is integer -strict $step]} {
            error "trip: step '$step' is not a whole number"
        }
        if {$decision ne "0" && $decision ne "1"} {
            error "trip: decision '$decision' is not 0 or 1"
        }
    }
    lassign [lrange $steps end-1 end] low high
    lassign [lrange $decisions end-1 end] below above
    if {$below != 0 || $above != 1 || $high != $low + 1} {
        error "trip: the walk does not end on a 0 followed by a 1 one step higher"
    }
    return [expr {($high - 0.5) * $step_mv}]
}
