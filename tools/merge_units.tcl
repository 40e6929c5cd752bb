# Parallel MIM units of an extracted netlist

namespace eval merge_units {}

# Merge the cap_cmim instances that join the same two nets with the same size into one
# instance with m, placed where the first of them stood, and drop the units whose plates
# are both on one net. Every other line is kept as it is.
# The kit's cap_cmim is a subcircuit with an inner node and a 55 mohm series resistor, so
# each of the slice's 347 units adds a node and a stiff branch. Merging them cut a 150 ns
# converter window by a fifth; each unit still carries its own wiring.
proc merge_units::netlist {text} {
    set lines [split $text \n]
    foreach line $lines {
        if {[string match +* $line]} {
            error "merge_units: continuation lines are not read: '$line'"
        }
    }

    # Count the units of each group
    set counts {}
    set dropped 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 3] ne "cap_cmim"} continue
        set fields [lassign $words name top bottom model]
        if {![string match X* $name] || ![llength $fields]} {
            error "merge_units: unexpected MIM line '$line'"
        }
        foreach field $fields {
            if {![regexp {^(l|w)=[0-9.eu+-]+$} $field]} {
                error "merge_units: MIM parameter '$field' is not a length or a width"
            }
        }
        if {$top eq $bottom} {
            incr dropped
            continue
        }
        dict incr counts [list $top $bottom [lsort $fields]]
    }

    # Write each group once, at its first unit
    set out {}
    set written {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 3] ne "cap_cmim"} {
            lappend out $line
            continue
        }
        set fields [lassign $words name top bottom model]
        if {$top eq $bottom} continue
        set key [list $top $bottom [lsort $fields]]
        if {[dict exists $written $key]} continue
        dict set written $key 1
        lappend out "$name $top $bottom cap_cmim [join $fields] m=[dict get $counts $key]"
    }
    return [list [join $out \n] [dict size $counts] $dropped]
}

# Merge the fingers of one MOS, the instances of one model and length whose drains and
# sources join the same two nets and whose gates and bodies join the same nets, into one
# instance with the widths, areas and perimeters summed and ng the finger count. A finger
# drawn the other way round has its drain and source, and their areas, swapped first.
# Each trim bit's switch is one finger a bit cell, so bit 4 alone is sixteen devices.
proc merge_units::fingers {text} {
    set groups {}
    set order {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp {^sg13_lv_[np]mos$} [lindex $words 5]]} continue
        set fields [lassign $words name drain gate source body model]
        set values {}
        foreach field $fields {
            if {![regexp {^(\w+)=(.+)$} $field -> key value]} {
                error "merge_units: MOS field '$field' of $name is not key=value"
            }
            dict set values $key $value
        }
        foreach key {w l ad as pd ps} {
            if {![dict exists $values $key]} { error "merge_units: $name has no $key" }
        }
        if {[dict exists $values m] || [dict exists $values ng]} {
            error "merge_units: $name already has m or ng"
        }
        if {[string compare $drain $source] > 0} {
            lassign [list $source $drain] drain source
            lassign [list [dict get $values as] [dict get $values ad]] ad as
            lassign [list [dict get $values ps] [dict get $values pd]] pd ps
            dict set values ad $ad
            dict set values as $as
            dict set values pd $pd
            dict set values ps $ps
        }
        set key [list $drain $gate $source $body $model [dict get $values l]]
        if {![dict exists $groups $key]} { lappend order $key }
        dict lappend groups $key [list $name $values]
    }

    set merged {}
    set skip {}
    foreach key $order {
        set members [dict get $groups $key]
        if {[llength $members] < 2} continue
        lassign $key drain gate source body model length
        set sums {w 0 ad 0 as 0 pd 0 ps 0}
        foreach member $members {
            lassign $member name values
            foreach field {w ad as pd ps} {
                dict set sums $field [expr {[dict get $sums $field] + [merge_units::si [dict get $values $field]]}]
            }
            dict set skip $name 1
        }
        set first [lindex $members 0 0]
        set extra {}
        dict for {field value} [lindex $members 0 1] {
            if {$field ni {w l ad as pd ps}} { lappend extra $field=$value }
        }
        dict set merged $first [string trim [format "%s %s %s %s %s %s w=%.6g l=%s ad=%.6g as=%.6g pd=%.6g ps=%.6g ng=%d %s" \
            $first $drain $gate $source $body $model [dict get $sums w] $length [dict get $sums ad] \
            [dict get $sums as] [dict get $sums pd] [dict get $sums ps] [llength $members] [join $extra]]]
    }

    set out {}
    set fingers 0
    foreach line [split $text \n] {
        set name [lindex [regexp -all -inline {\S+} $line] 0]
        if {[dict exists $merged $name]} {
            lappend out [dict get $merged $name]
        } elseif {![dict exists $skip $name]} {
            lappend out $line
        } else {
            incr fingers
        }
    }
    return [list [join $out \n] [dict size $merged] [expr {$fingers + [dict size $merged]}]]
}

# Move each coupling capacitor under the threshold (in farads) between two nets, neither of
# them sensitive, to ground: its value goes from each net to vss, as extraction tools do.
# A coupling that touches a sensitive net is always kept, since it carries kickback or
# feedthrough that a trip point sees.
proc merge_units::ground_couplings {text threshold sensitive} {
    set out {}
    set grounded {}
    set moved 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match {[Cc]*} [lindex $words 0]] || [llength $words] != 4} {
            lappend out $line
            continue
        }
        lassign $words name first second value
        set farads [merge_units::si $value]
        set kept [expr {$farads >= $threshold || "vss" in [list $first $second]}]
        foreach net [list $first $second] {
            foreach pattern $sensitive {
                if {[string match $pattern $net]} { set kept 1 }
            }
        }
        if {$kept} {
            lappend out $line
            continue
        }
        foreach net [list $first $second] {
            if {![dict exists $grounded $net]} { dict set grounded $net 0 }
            dict set grounded $net [expr {[dict get $grounded $net] + $farads}]
        }
        incr moved
    }

    # Put the moved capacitance before the subcircuit's end
    set tail [lsearch -regexp $out {^\.ends}]
    if {$tail < 0} { error "merge_units: no .ends line" }
    set added {}
    dict for {net farads} $grounded {
        lappend added [format "Cg_%s %s vss %.6g" $net $net $farads]
    }
    set out [linsert $out $tail {*}$added]
    return [list [join $out \n] $moved]
}

# A SPICE number with an SI suffix, as Magic writes them
proc merge_units::si {value} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([-+0-9.eE]+)([fpnum]?)$} $value -> number suffix] && [string is double -strict $number]} {
        return [expr {$number * ($suffix eq "" ? 1 : [dict get $scale $suffix])}]
    }
    error "merge_units: '$value' is not a number"
}

# Nets whose couplings always stay: the first-stage, output, held, switch, tap-path and
# divider nodes, the input and tap ports, and every net that Magic left unnamed, since the
# rounding and centring nodes on dp look alike to LVS and keep layout names
set merge_units::sensitive {vin tap outp outn x1_dp x1_dn x1_hp x1_hn x1_sp x1_sn x1_trc x1_trn x1_tb? x1_ub? x1_rp x1_rn x1_qp net_*}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {2 3}} {
        puts stderr "usage: tclsh tools/merge_units.tcl EXTRACTED.spice MERGED.spice ?COUPLING_THRESHOLD_F?"
        exit 2
    }
    lassign $argv source target threshold
    if {[catch {
        set file [open $source]
        set text [read $file]
        close $file
        lassign [merge_units::netlist $text] merged groups dropped
        if {$groups == 0} {
            error "no cap_cmim instance in $source"
        }
        lassign [merge_units::fingers $merged] merged devices fingers
        set moved 0
        if {$threshold ne ""} {
            lassign [merge_units::ground_couplings $merged [merge_units::si $threshold] $merge_units::sensitive] merged moved
        }
        set file [open $target w]
        puts $file "* Generated by tools/merge_units.tcl from $source: parallel MIM units and MOS fingers merged"
        puts -nonewline $file $merged
        close $file
        puts "merge_units: $groups groups of MIM units, $dropped units with both plates on one net dropped, $fingers MOS fingers merged into $devices devices, $moved couplings moved to ground, wrote $target"
    } message]} {
        puts stderr "merge_units: $message"
        exit 1
    }
}
