#!/usr/bin/env tclsh
# kayo_cal testbench

set root [file normalize [file join [file dirname [info script]] .. ..]]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set cells [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set build [file join $root build logic]
set image [file join $build kayo_cal_tb.vvp]

# The two figures of the logic rows, in the "name = number" form that the sign-off reads.
# A run that printed no count of unknown outputs gives none, so the row fails as unread.
set unknown ""
proc finish {passed failed} {
    global unknown
    puts "$passed passed, $failed failed"
    if {$passed == 0 && $failed == 0} { set failed 1 }
    puts "failures = $failed"
    if {$unknown ne ""} { puts "unknown_outputs = $unknown" }
    exit [expr {$failed > 0}]
}

# Compile the testbench, the RTL and the kit's cell models
file mkdir $build
puts "compiling kayo_cal_tb"
set sources [list \
    [file join $root tests logic kayo_cal_tb.sv] \
    [file join $root rtl kayo_cal.sv] \
    [file join $cells sg13g2_stdcell.v] \
    [file join $cells sg13g2_udp.v]]
set status [catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} messages]

# Drop the kit model's notices about specify paths that Icarus does not time
set skipped 0
foreach line [split $messages \n] {
    if {[string match "*sorry: ifnone with an edge-sensitive path*" $line]} {
        incr skipped
    } elseif {$line ne "" && ![string match "child process exited*" $line]} {
        puts $line
    }
}
puts "compiled, $skipped specify-path notices from the kit's cell models ignored"
if {$status != 0 || ![file exists $image]} {
    puts "compilation failed"
    finish 0 1
}

# Run it and pass its progress through
puts "running kayo_cal_tb"
set summary ""
set channel [open |[list vvp -n $image 2>@1] r]
while {[gets $channel line] >= 0} {
    puts $line
    flush stdout
    if {[regexp {^(\d+) passed, (\d+) failed$} $line -> passed failed]} {
        set summary [list $passed $failed]
    }
    regexp {^unknown output events after reset: (\d+)$} $line -> unknown
}
if {[catch {close $channel}]} {
    puts "vvp exited with an error"
    if {$summary eq ""} { finish 0 1 }
    finish [lindex $summary 0] [expr {[lindex $summary 1] + 1}]
}
if {$summary eq ""} {
    puts "the testbench printed no summary"
    finish 0 1
}
finish {*}$summary
