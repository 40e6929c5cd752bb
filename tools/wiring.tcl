# Wiring capacitance of an extracted netlist

namespace eval wiring {}

proc wiring::get {d key} { return [expr {[dict exists $d $key] ? [dict get $d $key] : 0.0}] }

# Sum the capacitors of a netlist by net and by pair of nets. The schematic holds no
# capacitor element, so every C element of the extraction is wiring; device
# capacitance stays inside the device models.
proc wiring::read {text} {
    set total {}
    set pairs {}
    set lines [split $text \n]
    foreach line $lines {
        if {[string match +* $line]} { error "wiring: continuation lines are not read: '$line'" }
    }
    foreach line $lines {
        if {![regexp -nocase {^C} $line]} continue
        if {![regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b value]} {
            error "wiring: capacitor line '$line' is not 'Cname net net value'"
        }
        if {![string is double -strict $value]} { error "wiring: capacitor value '$value' is not a number" }
        dict set total $a [expr {[wiring::get $total $a] + $value}]
        dict set total $b [expr {[wiring::get $total $b] + $value}]
        set key [lsort [list $a $b]]
        dict set pairs $key [expr {[wiring::get $pairs $key] + $value}]
    }
    return [list $total $pairs]
}

# Capacitance in fF of net, or between net and any of others
proc wiring::of {total net} { return [expr {[wiring::get $total $net] * 1e15}] }
proc wiring::between {pairs net others} {
    set sum 0.0
    foreach other $others {
        set sum [expr {$sum + [wiring::get $pairs [lsort [list $net $other]]]}]
    }
    return [expr {$sum * 1e15}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tools/wiring.tcl EXTRACTED.spice"
        exit 2
    }
    if {[catch {
        set file [open [lindex $argv 0]]
        lassign [wiring::read [read $file]] total pairs
        close $file
        if {![dict size $total]} { error "no capacitor in [lindex $argv 0]" }
        set names [dict keys $total]
        proc net {name} {
            upvar names names
            foreach candidate [list $name x1_$name x2_$name] {
                if {$candidate in $names} { return $candidate }
            }
            error "net $name is not in the netlist"
        }

        puts "Wiring of each budgeted node, fF"
        foreach name {dp dn outp outn hp hn sp sn clk ckb ck2 ck3 ckd ckdb trk gv gn gd} {
            puts [format "  %-5s %7.2f" $name [wiring::of $total [net $name]]]
        }

        puts "Divider wiring a bit cell, fF"
        foreach {name cells} {tb0 1 tb1 2 tb2 4 tb3 8 tb4 16 ub0 1 ub1 2 ub2 4 ub3 8 ub4 16 rn 1} {
            set c [wiring::of $total [net $name]]
            puts [format "  %-5s %7.2f over %2d cells, %5.3f a cell" $name $c $cells [expr {$c / $cells}]]
        }

        # Clock and logic nets: the clock chain, gate lines, trim lines, flip-flop and latch outputs
        set loud {}
        foreach name $names {
            if {[regexp {^(clk|q|cal|trim\d|trimb\d|bm|bmb|outp|outn|x2_.*|x1_(ck.*|trk|gv|gn|gd|calb|lt))$} $name]} {
                lappend loud $name
            }
        }
        puts "Largest coupling from a quiet node to a clock or logic net, fF"
        foreach name {vin tap sp sn hp hn} {
            set worst 0.0
            set with -
            foreach other $loud {
                set c [wiring::between $pairs [net $name] [list $other]]
                if {$c > $worst} { set worst $c; set with $other }
            }
            puts [format "  %-5s %7.4f to %s, %7.4f to all of them" $name $worst $with [wiring::between $pairs [net $name] $loud]]
        }
    } message]} {
        puts stderr "wiring: $message"
        exit 1
    }
}
