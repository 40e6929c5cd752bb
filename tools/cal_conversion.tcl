# Calibration against conversion over seeds

namespace eval calconv {}

# Read one run log; return a dict of mv, step_mv and code
proc calconv::read_log {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach {key name} {mv cal_conversion_mv step_mv cal_conversion_step_mv code cal_conversion_code} {
        set matches [regexp -all -inline -line "^$name = (\\S+)\\s*$" $text]
        if {[llength $matches] != 2} {
            error "$path: expected one line '$name = value', found [expr {[llength $matches] / 2}]"
        }
        set value [lindex $matches 1]
        if {![string is double -strict $value]} {
            error "$path: $name is '$value', not a number"
        }
        dict set figures $key $value
    }
    if {[dict get $figures step_mv] <= 0} {
        error "$path: step of [dict get $figures step_mv] mV, expected a positive step"
    }
    return $figures
}

# Split a run folder's name into corner, tap and sample
proc calconv::run_key {name} {
    if {[regexp {^(.+)_tap_([0-9]+)(?:\.0+)?_sample_([0-9]+)$} $name -> corner tap sample]} {
        return [list $corner $tap $sample]
    }
    if {[regexp {^(.+)_sample_([0-9]+)$} $name -> corner sample]} {
        return [list $corner 8 $sample]
    }
    error "run folder '$name' names no sample"
}

# Mean, sigma and sigma less one step's quantisation; return a dict
proc calconv::statistics {values steps} {
    set count [llength $values]
    if {$count < 2 || [llength $steps] != $count} {
        error "need two seeds or more with a step each, got $count values and [llength $steps] steps"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]

    # Sample variance, and the mean square step over twelve as the quantisation variance
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set variance [expr {$squares / ($count - 1)}]
    set step_squares 0.0
    foreach step $steps {
        set step_squares [expr {$step_squares + $step ** 2}]
    }
    set quantisation [expr {$step_squares / $count / 12.0}]
    set residual [expr {$variance - $quantisation}]
    set clamped [expr {$residual < 0}]
    if {$clamped} {
        set residual 0.0
    }
    return [dict create count $count mean $mean sigma [expr {sqrt($variance)}] \
        quantisation [expr {sqrt($quantisation)}] sigma_less_step [expr {sqrt($residual)}] \
        clamped $clamped mean_step [expr {sqrt($step_squares / $count)}]]
}

# Gather the run folders under a sim folder; return a dict {corner tap} -> {values steps}
proc calconv::gather {folder} {
    set paths [glob -nocomplain -directory $folder -type d *]
    set nested [file join $folder spec cal_conversion]
    if {[file isdirectory $nested]} {
        set paths [glob -nocomplain -directory $nested -type d *]
    }
    if {[llength $paths] == 0} {
        error "no run folders under $folder"
    }
    set groups [dict create]
    foreach path [lsort -dictionary $paths] {
        lassign [run_key [file tail $path]] corner tap sample
        set log [file join $path run.log]
        if {![file exists $log]} {
            error "$path holds no run.log"
        }
        set figures [read_log $log]
        dict lappend groups [list $corner $tap] [list $sample [dict get $figures mv] [dict get $figures step_mv]]
    }
    return $groups
}

# Print one line a corner and tap
proc calconv::report {groups} {
    puts [format "%-10s %4s %6s %9s %9s %9s %15s" corner tap seeds "mean mV" "sigma mV" "step mV" "sigma-step mV"]
    foreach key [lsort [dict keys $groups]] {
        lassign $key corner tap
        set runs [dict get $groups $key]
        set values [lmap run $runs {lindex $run 1}]
        set steps [lmap run $runs {lindex $run 2}]
        set result [statistics $values $steps]
        set note ""
        if {[dict get $result clamped]} {
            set note "  (clamped at zero: the spread is within one step's quantisation)"
        }
        puts [format "%-10s %4s %6d %9.3f %9.3f %9.3f %15.3f%s" $corner $tap [dict get $result count] \
            [dict get $result mean] [dict get $result sigma] [dict get $result mean_step] \
            [dict get $result sigma_less_step] $note]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1} {
        puts stderr "usage: tclsh tools/cal_conversion.tcl SIM_FOLDER ..."
        exit 2
    }
    if {[catch {
        foreach folder $argv {
            puts "reading $folder"
            calconv::report [calconv::gather $folder]
        }
    } message]} {
        puts stderr "cal_conversion: $message"
        exit 1
    }
}
