# Converter bench measurements

set tools [file dirname [file normalize [info script]]]
source [file join $tools wave.tcl]
source [file join $tools codes.tcl]
source [file join $tools dnl.tcl]
source [file join $tools power.tcl]
source [file join $tools runs.tcl]
source [file join $tools sndr.tcl]
source [file join $tools transitions.tcl]

source [file join $tools corner.tcl]

# Sample timing of the deck: ramp sample j at the clock edge 282.55 ns + 5 ns j, sine sample j
# at 1582.55 ns + 5 ns j (after the two lead-in samples at 1572.55 and 1577.55 ns), each code
# read 0.15 ns before the next edge
set period 5e-9
set ramp_start 282.55e-9
set sine_start 1582.55e-9
set read_delay [expr {$period - 0.15e-9}]
set sine_frequency 99.21875e6

puts "reading $run/wave.txt"
set wave [wave::read [file join $run wave.txt]]

# Read the code that the host captures at time t
proc code_at {wave t threshold} {
    set levels {}
    foreach bit {0 1 2 3} {
        lappend levels [wave::at $wave v(d$bit) $t]
    }
    return [codes::from_bits $levels $threshold]
}

# Count clock edges from the release of reset to the rise of ready
lassign [runs::cal_cycles $wave $threshold] cycles ready_rise
puts "cal_cycles = $cycles"
set edges [wave::crossings $wave v(clk) $threshold rise]

# Check the first code that ready flags, with vin still at 0.59 V
set first_edge ""
foreach edge $edges {
    if {$edge > $ready_rise} {
        set first_edge $edge
        break
    }
}
if {$first_edge eq "" || $first_edge > $ramp_start - 1e-9} {
    error "ready rose too late to flag a code before the ramp"
}
set first_code [code_at $wave [expr {$first_edge - 0.15e-9}] $threshold]
puts "first_ready_code = $first_code"

# Sample the ramp
set ramp_inputs {}
set ramp_codes {}
for {set sample 0} {$sample < 256} {incr sample} {
    set t [expr {$ramp_start + $sample * $period}]
    lappend ramp_inputs [wave::at $wave v(vin_source) $t]
    lappend ramp_codes [code_at $wave [expr {$t + $read_delay}] $threshold]
}

# Sample the sine
set sine_inputs {}
set sine_codes {}
for {set sample 0} {$sample < 32} {incr sample} {
    set t [expr {$sine_start + $sample * $period}]
    lappend sine_inputs [wave::at $wave v(vin_source) $t]
    lappend sine_codes [code_at $wave [expr {$t + $read_delay}] $threshold]
}

# Write the codes beside the run
set channel [open [file join $run codes.txt] w]
puts $channel "# record sample vin_v code"
foreach record {ramp sine} {
    set sample 0
    foreach vin [set ${record}_inputs] code [set ${record}_codes] {
        puts $channel [format "%s %d %.6f %d" $record $sample $vin $code]
        incr sample
    }
}
close $channel
puts "codes written to $run/codes.txt"

puts "code_errors = [codes::errors $ramp_inputs $ramp_codes $vrefb $lsb]"
puts "codes_hit = [codes::hit $ramp_codes]"
puts [format "dnl_lsb = %.4f" [dnl::worst $ramp_codes]]
puts "sine_code_errors = [codes::errors $sine_inputs $sine_codes $vrefb $lsb]"

# Place each ramp transition against its tap's mean voltage over the ramp
set ramp_step [expr {([lindex $ramp_inputs end] - [lindex $ramp_inputs 0]) / ([llength $ramp_inputs] - 1)}]
set transitions [transitions::from_ramp $ramp_codes [lindex $ramp_inputs 0] $ramp_step]
set taps [transitions::read_taps [file join $run taps.txt]]
set transition_errors [transitions::errors_mv $transitions $taps]
puts [format "ramp transitions, %.3f mV a sample, each half a step below its first sample at or above the code" [expr {1e3 * $ramp_step}]]
puts "tap  tap_v     transition_v  error_mv"
set sum 0.0
foreach tap {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} volts $taps transition $transitions error $transition_errors {
    puts [format "%3d  %.5f  %.5f       %8.3f" $tap $volts $transition $error]
    set sum [expr {$sum + $error}]
}
puts [format "transition_error_mv = %.3f" [codes::largest $transition_errors]]
puts [format "transition_error_mean_mv = %.3f" [expr {$sum / 15.0}]]

# Estimate SNDR from the sine codes, beside the ideal quantizer's codes of the same inputs
set cycles [expr {$sine_frequency * $period}]
set ideal_codes {}
foreach vin $sine_inputs {
    lappend ideal_codes [codes::ideal $vin $vrefb $lsb]
}
puts "sine SNDR: a 32-sample estimate on transistors, beside an ideal quantizer of the same inputs (the model judges the sndr row)"
puts "the estimate fits the sine's amplitude and phase to the codes, so it cannot see attenuation or sampling-instant spread"
puts [format "sine_sndr_db = %.2f" [sndr::db [sndr::code_values $sine_codes $lsb] $cycles]]
puts [format "sine_ideal_sndr_db = %.2f" [sndr::db [sndr::code_values $ideal_codes $lsb] $cycles]]

# Power from the supply and both references, over the ramp and over the sine; the power row
# reads the larger
set volts [dict create vdd $vdd vreft $vreft vrefb $vrefb]
set powers {}
set records {}
foreach record {ramp sine} {
    set readings {}
    foreach reading [power::read [file join $run supplies_$record.txt] 2] {
        lassign $reading name amps
        if {![dict exists $volts $name]} {
            error "unknown source '$name' in supplies_$record.txt"
        }
        lappend readings [list $name [dict get $volts $name] $amps]
        puts [format "%s_%s_mw = %.4f" $record $name [expr {[dict get $volts $name] * $amps * 1e3}]]
    }
    set power [power::total_mw $readings]
    puts [format "power_%s_mw = %.4f" $record $power]
    lappend powers $power
    dict set records $record $readings
}
puts [format "power_mw = %.4f" [tcl::mathfunc::max {*}$powers]]
foreach reading [dict get $records ramp] {
    if {[lindex $reading 0] eq "vreft"} {
        puts [format "reference_current_ma = %.4f" [expr {[lindex $reading 2] * 1e3}]]
    }
}

# Trim words
dict for {slice word} [runs::trim_words [file join $run trims.txt] $threshold] {
    puts "trim_$slice = $word"
}

# Judge the first code that ready flags last, so a failing run still prints every figure
runs::check_first_code $first_code
