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

proc fingers {} {
    set file [open [file join [file dirname [info script]] .. cases merge_fingers.spice]]
    set text [read $file]
    close $file
    return $text
}

test fingers-merge {fingers on the same nets become one device, widths and areas summed} -body {
    lassign [merge_units::fingers [fingers]] text devices count
    list [regexp -all -inline -line {^X.*$} $text] $devices $count
} -result {{{X0 tb trim vss vss sg13_lv_nmos w=4.5e-07 l=0.13u ad=3e-13 as=6e-13 pd=4.8e-06 ps=6e-06 ng=3 pre_layout=0} {X3 tb trim vss vss sg13_lv_nmos ad=0.1p pd=1.6u as=0.2p ps=2.0u w=0.15u l=0.5u pre_layout=0} {X4 tb vdd vss vdd sg13_lv_pmos ad=0.1p pd=1.6u as=0.2p ps=2.0u w=0.15u l=0.13u pre_layout=0}} 1 3}

test fingers-garbled {a MOS field that is not key=value fails} -body {
    merge_units::fingers "X0 a b c d sg13_lv_nmos w=1u l=0.13u ad=1p as=1p pd=1u ps=1u junk"
} -returnCodes error -match glob -result {*not key=value*}

test fingers-missing-area {a MOS without its drain area fails} -body {
    merge_units::fingers "X0 a b c d sg13_lv_nmos w=1u l=0.13u as=1p pd=1u ps=1u"
} -returnCodes error -match glob -result {*has no ad*}

test couplings-ground {a small coupling between quiet nets goes to ground on both nets} -body {
    set text "* case\n.subckt s ckb trk x1_dp\nC1 ckb trk 2e-17\nC2 ckb trk 3e-16\nC3 ckb vss 1e-17\n.ends s"
    lassign [merge_units::ground_couplings $text 5e-17 {x1_dp}] out moved
    list $moved [regexp -all -inline -line {^C.*$} $out]
} -result {1 {{C2 ckb trk 3e-16} {C3 ckb vss 1e-17} {Cg_ckb ckb vss 2e-17} {Cg_trk trk vss 2e-17}}}

test couplings-sensitive {a small coupling on a sensitive net stays, in either order} -body {
    set text "* case\n.subckt s clk x1_tb3\nC1 clk x1_tb3 1e-18\nC2 x1_tb3 clk 1e-18\n.ends s"
    lindex [merge_units::ground_couplings $text 5e-17 {x1_tb?}] 1
} -result 0

test couplings-no-ends {a netlist without .ends fails} -body {
    merge_units::ground_couplings "C1 a b 1e-18" 5e-17 {}
} -returnCodes error -match glob -result {*no .ends*}

test couplings-garbled-value {a coupling value that is not a number fails} -body {
    merge_units::ground_couplings "C1 a b 1x\n.ends" 5e-17 {}
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
