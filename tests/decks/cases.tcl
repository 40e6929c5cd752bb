# Known cases of the comparator decks

# Each case is a patch applied to a copy of the project, the bench that it breaks, the pattern
# of the figures that the bench must then leave out, and the pattern of the line that says why
set cases {
    unresolved_offset offset {^offset_mv = } {^no offset: }
    unresolved_cal_conversion cal_conversion {^cal_conversion_[a-z_]+ = } {^no cal_conversion figures: }
    unresolved_sampling sampling {^sampling_[a-z_0-9]+ = } {^no sampling spread: }
    unresolved_trim trim {^trim_[a-z_0-9]+ = } {^no trim figures over all taps: }
    unresolved_decision decision {^delay_ns = } {^trip point search failed at tap }
    capture_before_decision decision {^delay_ns = } {^trip point search failed at tap }
}

set root [file normalize [file join [file dirname [info script]] .. ..]]
set work [file join $root build deck-cases]
set failures 0

# Copy what signoff sim reads: configurations, benches, netlists, the built cells and the layout
proc copy_project {root copy} {
    file delete -force $copy
    file mkdir [file join $copy build]
    foreach folder {signoff benches netlist tests tools} {
        file copy [file join $root $folder] [file join $copy $folder]
    }
    file mkdir [file join $copy build layout]
    foreach built {cells extracted rtl layout/kayo_slice.gds} {
        set path [file join $root build $built]
        if {![file exists $path]} {
            error "$path is missing: run make all first"
        }
        file copy $path [file join $copy build $built]
    }
}

# Run the cases named on the command line, or every case
foreach {name bench figures reason} $cases {
    if {[llength $argv] && $name ni $argv} {
        continue
    }
    puts "== $name: $bench at typical"
    set copy [file join $work $name]
    copy_project $root $copy
    set patch [file join $root tests faults $name.patch]
    if {[catch {exec patch -p1 -d $copy -i $patch} message]} {
        puts "FAIL $name: the patch does not apply: $message"
        incr failures
        continue
    }

    # Run the bench; a crash or a missing log is a failure, never a pass
    cd $copy
    catch {exec signoff sim signoff/kayo.toml $bench --corner typical >@stdout 2>@stderr} message
    cd $root
    set logs [glob -nocomplain [file join $copy build signoff kayo.sim.$bench spec $bench * run.log]]
    if {![llength $logs]} {
        puts "FAIL $name: no run log ($message)"
        incr failures
        continue
    }
    foreach log $logs {
        set channel [open $log r]
        set text [read $channel]
        close $channel
        set run [file tail [file dirname $log]]
        if {[regexp -line -- $figures $text line]} {
            puts "FAIL $name $run: the deck printed '$line'"
            incr failures
        } elseif {![regexp -line -- "$reason.*" $text line]} {
            puts "FAIL $name $run: the deck did not say why it printed no figure"
            incr failures
        } elseif {![regexp -line {^Total elapsed time} $text]} {
            puts "FAIL $name $run: the simulation did not run to its end"
            incr failures
        } else {
            puts "pass $name $run: $line"
        }
    }
}
puts "deck cases: $failures failed"
exit [expr {$failures > 0}]
