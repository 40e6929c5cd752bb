# Plots of a converter run's codes

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tools/plot_codes.tcl RUN_FOLDER OUTPUT_FOLDER"
    exit 2
}
lassign $argv run output
file mkdir $output

# Split the codes into one data file a record
set channel [open [file join $run codes.txt] r]
set lines [split [string trim [read $channel]] "\n"]
close $channel
set files [dict create]
foreach record {ramp sine} {
    dict set files $record [open [file join $output $record.dat] w]
}
set count 0
foreach line $lines {
    if {[string match "#*" $line]} {
        continue
    }
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != 4 || ![dict exists $files [lindex $fields 0]]} {
        error "cannot parse code line '$line'"
    }
    puts [dict get $files [lindex $fields 0]] [join [lrange $fields 1 end] " "]
    incr count
}
dict for {record channel} $files {
    close $channel
}
if {$count != 288} {
    error "expected 288 codes (256 ramp, 32 sine), found $count"
}

# Draw each record with gnuplot
set script [open [file join $output codes.gp] w]
puts $script "set terminal pngcairo size 640,400 font ',10'"
puts $script "set grid"
puts $script "set ytics 0,1,15"
puts $script "set yrange \[-0.5:15.5\]"
puts $script "set output '[file join $output ramp.png]'"
puts $script "set xlabel 'vin (V)'"
puts $script "set ylabel 'code'"
puts $script "set title 'Ramp, 256 samples at 200 MS/s after calibration'"
puts $script "plot '[file join $output ramp.dat]' using 2:3 with steps title 'code', (x - 0.6) / 0.025 - 0.5 title 'ideal' lc rgb 'gray'"
puts $script "set output '[file join $output sine.png]'"
puts $script "set xlabel 'sample'"
puts $script "set title 'Sine at 99.2 MHz (127/256 of the sample rate), 32 samples after two lead-in samples'"
puts $script "set y2tics"
puts $script "set y2label 'vin (V)'"
puts $script "plot '[file join $output sine.dat]' using 1:3 with linespoints title 'code', '' using 1:2 axes x1y2 with lines title 'vin' lc rgb 'gray'"
close $script
puts "plotting into $output"
exec gnuplot [file join $output codes.gp]
puts "wrote [file join $output ramp.png] and [file join $output sine.png]"
