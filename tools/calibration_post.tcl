# Calibration bench measurements

set tools [file dirname [file normalize [info script]]]
source [file join $tools wave.tcl]
source [file join $tools runs.tcl]
source [file join $tools trip.tcl]

source [file join $tools corner.tcl]

# Sweep timing of the deck: sample j at the clock edge 2.55 ns + 5 ns j, decision read
# 0.15 ns before the next edge. Each sweep is {first last start_mv step_mv}.
set period 5e-9
set read_delay [expr {$period - 0.15e-9}]
set coarse {2 10 -16.0 4.0}
set fine {66 84 -4.5 0.5}
set walk_step_mv 0.5

puts "reading $run/wave.txt"
set wave [wave::read [file join $run wave.txt]]

# Check the staircase ends against the deck's offset source
foreach sweep [list $coarse $fine] {
    lassign $sweep first last start step
    foreach sample [list $first $last] {
        set expected [expr {$start + ($sample - $first) * $step}]
        set applied [expr {1e3 * [wave::at $wave v(offset) [expr {2.55e-9 + $sample * $period}]]}]
        if {abs($applied - $expected) > 0.05 * $step} {
            error "offset at sample $sample is $applied mV, expected $expected mV: the deck's staircase has moved"
        }
    }
}

# Read one slice's decisions over a sweep
proc sweep_decisions {wave slice sweep period read_delay threshold} {
    lassign $sweep first last
    set decisions {}
    for {set sample $first} {$sample <= $last} {incr sample} {
        set t [expr {2.55e-9 + $sample * $period + $read_delay}]
        lappend decisions [expr {[wave::at $wave v(i$slice) $t] > $threshold}]
    }
    return $decisions
}

# Read the mean tap voltages
set channel [open [file join $run taps.txt] r]
set tap_lines [split [string trim [read $channel]] "\n"]
close $channel
if {[llength $tap_lines] != 15} {
    error "taps.txt holds [llength $tap_lines] slices, expected 15"
}
set tap_means [dict create]
foreach line $tap_lines {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != 4} {
        error "cannot parse tap line '$line'"
    }
    foreach value [lrange $fields 1 3] {
        if {![string is double -strict $value]} {
            error "cannot parse tap line '$line'"
        }
    }
    dict set tap_means [lindex $fields 0] [lrange $fields 1 3]
}

# Check the sequence
lassign [runs::cal_cycles $wave $threshold] cycles ready_rise
puts "cal_cycles = $cycles"
if {$ready_rise > 2.55e-9 + ([lindex $fine 0] - 1) * $period} {
    error "ready rose after the trimmed sweep had begun"
}
set words [runs::trim_words [file join $run trims.txt] $threshold]

# Read the walk: a line 'ready LEVEL', then 'SLICE settle|step STEP DECISION_LEVEL' a sample
set channel [open [file join $run walk.txt] r]
set walk_lines [split [string trim [read $channel]] "\n"]
close $channel
if {[lindex $walk_lines end] ne "walk done"} {
    error "walk.txt does not end with 'walk done': the walk was cut short"
}
set ready_fields [regexp -all -inline {\S+} [lindex $walk_lines 0]]
if {[llength $ready_fields] != 2 || [lindex $ready_fields 0] ne "ready" || ![string is double -strict [lindex $ready_fields 1]]} {
    error "cannot parse walk line '[lindex $walk_lines 0]'"
}
if {[lindex $ready_fields 1] < $threshold} {
    error "ready was low when the walk began"
}
set walks [dict create]
foreach line [lrange $walk_lines 1 end-1] {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] == 2 && [lindex $fields 1] eq "unfinished"} {
        error "slice [lindex $fields 0] found no trip point within the walk's limit of samples"
    }
    lassign $fields slice kind step level
    if {[llength $fields] != 4 || $kind ni {settle step} || ![string is integer -strict $slice]
            || ![string is integer -strict $step] || ![string is double -strict $level]} {
        error "cannot parse walk line '$line'"
    }
    if {$kind eq "step"} {
        dict lappend walks $slice [list $step [expr {$level > $threshold}]]
    }
}
if {[dict size $walks] != 15} {
    error "the walk placed [dict size $walks] slices, expected 15"
}

# Offset of one slice after trim from a trip finder, or "none" with the finder's reason kept
# in failures; the worst and the sum go to worst_NAME and sum_NAME
proc after_trim {name finder nominal mean slice} {
    upvar 1 worst_$name worst sum_$name sum failures failures
    if {[catch {uplevel 1 $finder} trip]} {
        lappend failures "slice $slice: $trip"
        return none
    }
    set offset [expr {$trip + 1e3 * ($nominal - $mean)}]
    set worst [expr {max($worst, abs($offset))}]
    set sum [expr {$sum + $offset}]
    return [format %.3f $offset]
}

# Offsets of every slice, offset = vin at the trip point less the tap's mean voltage
# A trip outside the untrimmed sweep is printed at the sweep's end, because that figure is
# printed only. A trip outside the trimmed sweep fails the run once the table is printed.
# The connected offset is the walk's trip on the host's input through the row wire, with the
# other fourteen slices converting, against the tap's mean over that slice's walk.
set worst_before 0.0
set worst_after 0.0
set sum_after 0.0
set worst_connected 0.0
set sum_connected 0.0
set outside {}
set failures {}
puts "signed offsets: before trim and after trim on each slice's own source, after trim connected"
puts "slice  tap_v     before_mv  after_mv  connected_mv  trim"
for {set slice 1} {$slice <= 15} {incr slice} {
    set nominal [expr {$vrefb + $slice * $lsb}]
    lassign [dict get $tap_means $slice] before_mean after_mean walk_mean
    lassign [lrange $coarse 2 3] start step
    set decisions [sweep_decisions $wave $slice $coarse $period $read_delay $threshold]
    lassign [trip::find $decisions $start $step] before_trip before_where
    set before [expr {$before_trip + 1e3 * ($nominal - $before_mean)}]
    set worst_before [expr {max($worst_before, abs($before))}]
    if {$before_where ne ""} {
        lappend outside "slice $slice trips $before_where the before-trim sweep, so its end is printed"
    }

    lassign [lrange $fine 2 3] start step
    set decisions [sweep_decisions $wave $slice $fine $period $read_delay $threshold]
    set after [after_trim after {trip::within $decisions $start $step} $nominal $after_mean $slice]

    set steps {}
    set decisions {}
    foreach sample [dict get $walks $slice] {
        lappend steps [lindex $sample 0]
        lappend decisions [lindex $sample 1]
    }
    set connected [after_trim connected {trip::walk $steps $decisions $walk_step_mv} $nominal $walk_mean $slice]
    puts [format "%5d  %.5f  %9.3f  %8s  %12s  %4d" $slice $after_mean $before $after $connected [dict get $words $slice]]
}
foreach line $outside {
    puts $line
}
if {[llength $failures] > 0} {
    error "no trip point after trim: [join $failures {; }]"
}
puts [format "offset before trim: read on a %.0f mV staircase, so each trip is placed only to within %.0f mV and reads about +-2 or +-6 mV" [lindex $coarse 3] [expr {[lindex $coarse 3] / 2.0}]]
puts [format "offset_before_mv = %.3f" $worst_before]
puts [format "offset_after_mv = %.3f" $worst_after]
puts [format "offset_after_mean_mv = %.3f" [expr {$sum_after / 15.0}]]
puts [format "offset_connected_mv = %.3f" $worst_connected]
puts [format "offset_connected_mean_mv = %.3f" [expr {$sum_connected / 15.0}]]
dict for {slice word} $words {
    puts "trim_$slice = $word"
}
