# Tracking bench measurements

set tools [file dirname [file normalize [info script]]]
source [file join $tools wave.tcl]
source [file join $tools track.tcl]
source [file join $tools codes.tcl]

source [file join $tools corner.tcl]

# Stimulus of the deck, by sampling edge (first edge 1): the tap at edge 2, after a step
# to the top reference at edge 4 and after a step to the bottom one at edge 6, then the
# 93.75 MHz sine, of which edges 9 to 40 are fitted
set edges 40
set step_edges {4 6}
set static_edge 2
set sine_first 9
set frequency 93.75e6

puts "reading $run/wave.txt"
set wave [wave::read [file join $run wave.txt]]

set worst_error [dict create ideal {} source {}]
set worst_loss [dict create ideal {} source {}]
foreach tap {1 8 15} {
    set nominal [expr {$vrefb + $tap * $lsb}]
    foreach kind {ideal source} {
        set slice x$kind$tap.x1
        set samples [track::samples $wave $slice.ckd $slice.hp $slice.hn drive$tap $nominal $threshold]
        if {[llength $samples] != $edges} {
            error "$slice: [llength $samples] rises of ckd, expected $edges"
        }

        # Held error after each step, against the input difference
        set errors {}
        foreach edge [list $static_edge {*}$step_edges] {
            lassign [lindex $samples [expr {$edge - 1}]] t held input
            lappend errors [expr {1e3 * ($held - $input)}]
        }
        lassign $errors static after_high after_low
        puts [format "tap %2d %-6s held error %8.3f mV static, %8.3f mV after the top, %8.3f mV after the bottom" \
            $tap $kind $static $after_high $after_low]
        set error_mv [codes::largest [list $after_high $after_low]]
        puts [format "track_error_mv_%s_tap%d = %.4f" $kind $tap $error_mv]
        dict lappend worst_error $kind $error_mv

        # Sine fit at the sampling instants, held difference against the source
        set sine [lrange $samples [expr {$sine_first - 1}] end]
        set times [lmap sample $sine {lindex $sample 0}]
        lassign [track::fit_sine $times [lmap sample $sine {lindex $sample 1}] $frequency] held_amplitude
        lassign [track::fit_sine $times [lmap sample $sine {lindex $sample 2}] $frequency] input_amplitude
        set loss [expr {20.0 * log10($input_amplitude / $held_amplitude)}]
        puts [format "tap %2d %-6s sine amplitude %.5f V held, %.5f V at the source" $tap $kind $held_amplitude $input_amplitude]
        if {$kind eq "source"} {
            puts [format "attenuation_db_tap%d = %.4f" $tap $loss]
        } else {
            puts [format "attenuation_db_ideal_tap%d = %.4f" $tap $loss]
        }
        dict lappend worst_loss $kind $loss
    }
}

puts [format "track_error_mv_ideal = %.4f" [codes::largest [dict get $worst_error ideal]]]
puts [format "track_error_mv_source = %.4f" [codes::largest [dict get $worst_error source]]]
puts [format "attenuation_db = %.4f" [codes::largest [dict get $worst_loss source]]]
puts [format "attenuation_db_ideal = %.4f" [codes::largest [dict get $worst_loss ideal]]]
