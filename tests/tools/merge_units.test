# MIM unit merging tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. tools merge_units.tcl]

proc case {} {
    set file [open [file join [file dirname [info script]] .. cases merge_units.spice]]
    set text [read $file]
    close $file
    return $text
}

test merge-groups {units on the same nets and size become one instance at the first unit} -body {
    lassign [merge_units::netlist [case]] text groups dropped
    regexp -all -inline -line {^X.*$} $text
} -result {{X0 tb vss cap_cmim l=1.15u w=1.15u m=3} {X2 dp tb cap_cmim l=1.15u w=1.15u m=1} {X4 dp vss sg13_lv_nmos w=1u l=0.13u} {X7 tb vss cap_cmim l=4.5u w=4.5u m=1}}

test merge-counts {groups are counted and shorted units dropped} -body {
    lrange [merge_units::netlist [case]] 1 2
} -result {3 2}

test merge-keeps-parasitics {wiring capacitors and the subcircuit lines stay} -body {
    set text [lindex [merge_units::netlist [case]] 0]
    list [regexp -line {^C0 dp tb 1.5e-16$} $text] [regexp -line {^.ends slice$} $text]
} -result {1 1}

test merge-continuation {a continuation line fails} -body {
    merge_units::netlist "X0 a b cap_cmim l=1u\n+ w=1u"
} -returnCodes error -match glob -result {*continuation*}

test merge-unknown-parameter {a MIM parameter other than l or w fails} -body {
    merge_units::netlist "X0 a b cap_cmim l=1u w=1u m=2"
} -returnCodes error -match glob -result {*not a length or a width*}

cleanupTests
