# kayo_slice layout
#
# Run from an empty folder: magic -dnull -noconsole -rcfile <kit magicrc> kayo_slice.tcl
# Every device comes from the kit's generators. Nets are joined by one scheme:
# a pin rises or falls on a stub (Metal2 under the transistors, Metal4 under the
# MIM array) to its net's Metal3 track in the channel beside its row. A net's tracks
# meet on one Metal4 lane near its stubs; ports and supplies have Metal4 spines at the
# right edge instead.
# Lengths are in nm on the 5 nm grid.

set cell kayo_slice
load $cell
drc off
snap internal

set ports {vin tap cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 clk q vdd vss}

# Paint helpers
proc um {v} { return [format "%.3fum" [expr {$v / 1000.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {type x y {size 200}} {
    set h [expr {$size / 2}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Devices: name, generator, parameters, pin nets
# Pair and second stage keep the schematic's sizes, every MOS has its own guard ring.
set mos {
    MCALP pmos {w 0.3 l 0.13}  {D calb G cal S vdd B vdd}
    MCALN nmos {w 0.15 l 0.13} {D calb G cal S vss B vss}
    MI1P pmos {w 0.6 l 0.13} {D ckb G clk S vdd B vdd}
    MI1N nmos {w 0.3 l 0.13} {D ckb G clk S vss B vss}
    MI2P pmos {w 0.6 l 0.13} {D ck2 G ckb S vdd B vdd}
    MI2N nmos {w 0.3 l 0.13} {D ck2 G ckb S vss B vss}
    MI3P pmos {w 1 l 0.13}   {D ck3 G ck2 S vdd B vdd}
    MI3N nmos {w 0.5 l 0.13} {D ck3 G ck2 S vss B vss}
    MI4P pmos {w 2 l 0.13}   {D ckd G ck3 S vdd B vdd}
    MI4N nmos {w 1 l 0.13}   {D ckd G ck3 S vss B vss}
    MI5P pmos {w 0.6 l 0.13} {D ckdb G ckd S vdd B vdd}
    MI5N nmos {w 0.3 l 0.13} {D ckdb G ckd S vss B vss}
    MTRP pmos {w 1 l 0.13}   {D trk G clk S vdd B vdd}
    MTRN nmos {w 5.2 l 0.13} {D trk G clk S vss B vss}
    MGVP pmos {w 4 l 0.13}   {D gv G trk S vdd B vdd}
    MGVN nmos {w 1 l 0.13}   {D gv G trk S vss B vss}
    MGNP pmos {w 4 l 0.13}   {D gn G trk S vdd B vdd}
    MGNN nmos {w 1 l 0.13}   {D gn G trk S vss B vss}
    MDGP pmos {w 2 l 0.13}   {D gd G gn S vdd B vdd}
    MDGN nmos {w 1 l 0.13}   {D gd G gn S vss B vss}
    MXV pmos {w 10 l 0.13}   {D sp G cal S vin B sp}
    MXT pmos {w 10 l 0.13}   {D sp G calb S trc B sp}
    MXN pmos {w 10 l 0.13}   {D sn G vss S trn B sn}
    MXD pmos {w 10 l 0.13}   {D sn G vdd S trn B sn}
    MSP pmos {w 5 l 0.13}    {D hp G gv S sp B hp}
    MSN pmos {w 5 l 0.13}    {D hn G gn S sn B hn}
    MDP pmos {w 2.5 l 0.13}  {D hp G gd S hp B hp}
    MDN pmos {w 2.5 l 0.13}  {D hn G gd S hn B hn}
    M1A nmos {w 8 l 0.5}     {D dp G hp S tail B vss}
    M1B nmos {w 8 l 0.5}     {D dp G hp S tail B vss}
    M2A nmos {w 8 l 0.5}     {D dn G hn S tail B vss}
    M2B nmos {w 8 l 0.5}     {D dn G hn S tail B vss}
    MDUM1 nmos {w 8 l 0.5}   {D vss G vss S vss B vss}
    MDUM2 nmos {w 8 l 0.5}   {D vss G vss S vss B vss}
    MDUM3 nmos {w 8 l 0.5}   {D vss G vss S vss B vss}
    MDUM4 nmos {w 8 l 0.5}   {D vss G vss S vss B vss}
    MT nmos {w 2 l 0.5}      {D tail G ckd S vss B vss}
    MPP pmos {w 1 l 0.13}    {D dp G ckd S vdd B vdd}
    MPN pmos {w 1 l 0.13}    {D dn G ckd S vdd B vdd}
    MLT pmos {w 2 l 0.13}    {D lt G ckdb S vdd B vdd}
    MLPP pmos {w 3 l 0.3}    {D outp G outn S lt B vdd}
    MLPN pmos {w 3 l 0.3}    {D outn G outp S lt B vdd}
    MLNP nmos {w 1.5 l 0.3}  {D outp G outn S vss B vss}
    MLNN nmos {w 1.5 l 0.3}  {D outn G outp S vss B vss}
    MRP nmos {w 4 l 0.3}     {D outp G dp S vss B vss}
    MRN nmos {w 4 l 0.3}     {D outn G dn S vss B vss}
    MS0 nmos {w 0.15 l 0.13} {D tb0 G trim0 S vss B vss}
    MS1 nmos {w 0.3 l 0.13}  {D tb1 G trim1 S vss B vss}
    MS2 nmos {w 0.6 l 0.13}  {D tb2 G trim2 S vss B vss}
    MS3 nmos {w 1.2 l 0.13}  {D tb3 G trim3 S vss B vss}
    MS4 nmos {w 2.4 l 0.13}  {D tb4 G trim4 S vss B vss}
    MU0 nmos {w 0.15 l 0.13} {D ub0 G trimb0 S vss B vss}
    MU1 nmos {w 0.3 l 0.13}  {D ub1 G trimb1 S vss B vss}
    MU2 nmos {w 0.6 l 0.13}  {D ub2 G trimb2 S vss B vss}
    MU3 nmos {w 1.2 l 0.13}  {D ub3 G trimb3 S vss B vss}
    MU4 nmos {w 2.4 l 0.13}  {D ub4 G trimb4 S vss B vss}
    MRDP nmos {w 0.15 l 0.13} {D rp G vss S vss B vss}
    MRDN nmos {w 0.15 l 0.13} {D rn G cal S vss B vss}
    MQP nmos {w 0.15 l 0.13}  {D qp G vss S vss B vss}
    MBTN nmos {w 0.3 l 0.13}  {D outn G vdd S bm B vss}
    MBTP pmos {w 0.6 l 0.13}  {D outn G vss S bm B vdd}
    MBAN nmos {w 0.3 l 0.13}  {D bmb G bm S vss B vss}
    MBAP pmos {w 0.6 l 0.13}  {D bmb G bm S vdd B vdd}
    MCKN nmos {w 0.3 l 0.13}  {D f_ckb G clk S vss B vss}
    MCKP pmos {w 0.6 l 0.13}  {D f_ckb G clk S vdd B vdd}
    MMIN nmos {w 0.3 l 0.13}  {D outp G clk S f_m B vss}
    MMIP pmos {w 0.6 l 0.13}  {D outp G f_ckb S f_m B vdd}
    MMAN nmos {w 0.3 l 0.13}  {D f_mb G f_m S vss B vss}
    MMAP pmos {w 0.6 l 0.13}  {D f_mb G f_m S vdd B vdd}
    MMFN nmos {w 0.15 l 0.13} {D f_mf G f_mb S vss B vss}
    MMFP pmos {w 0.15 l 0.13} {D f_mf G f_mb S vdd B vdd}
    MMGN nmos {w 0.15 l 0.13} {D f_mf G f_ckb S f_m B vss}
    MMGP pmos {w 0.15 l 0.13} {D f_mf G clk S f_m B vdd}
    MSIN nmos {w 0.3 l 0.13}  {D f_mb G f_ckb S f_s B vss}
    MSIP pmos {w 0.6 l 0.13}  {D f_mb G clk S f_s B vdd}
    MSAN nmos {w 0.5 l 0.13}  {D q G f_s S vss B vss}
    MSAP pmos {w 1 l 0.13}    {D q G f_s S vdd B vdd}
    MSFN nmos {w 0.15 l 0.13} {D f_sf G q S vss B vss}
    MSFP pmos {w 0.15 l 0.13} {D f_sf G q S vdd B vdd}
    MSGN nmos {w 0.15 l 0.13} {D f_sf G clk S f_s B vss}
    MSGP pmos {w 0.15 l 0.13} {D f_sf G f_ckb S f_s B vdd}
    RC rppd {w 1 l 11}        {R1 tap R2 trc B vss}
    RN rppd {w 1 l 11}        {R1 tap R2 trn B vss}
}

# Transistor rows, bottom to top
# The pair is a quad: dp's halves on one diagonal, dn's on the other, a dummy at each row end.
set rows {
    {MCKN MCKP MMIN MMIP MMAN MMAP MMFN MMFP MMGN MMGP MSIN MSIP MSAN MSAP MSFN MSFP MSGN MSGP}
    {MI1N MI1P MI2N MI2P MI3N MI3P MI4N MI4P MI5N MI5P MCALN MCALP MBTN MBTP MBAN MBAP}
    {MTRN MTRP MGVN MGVP MGNN MGNP MDGN MDGP MT MLT MPP MPN}
    {MS0 MS1 MS2 MS3 MS4 MRDP MQP MLNP MLPP MRP MRN MLPN MLNN MRDN MU0 MU1 MU2 MU3 MU4}
    {MDUM1 M1A M2A MDUM2}
    {MDUM3 M2B M1B MDUM4}
    {RC MXT MXV MSP MDP MDN MSN MXN MXD RN}
}

# Large capacitors, hold capacitors side by side in the middle
set bigcaps {
    CFC 3 trc
    CFV 3 vin
    CHP 4.5 hp
    CHN 4.5 hn
    CFN 3 trn
}

# Trim array
# Columns 0-16 and rows 0-15 hold the units, a ring of dummies surrounds them.
# Rows 0-3, nearest the pair, carry the units on dp and dn in the order dp, dn,
# dn, dp, each with the same column pattern, so both nodes share one centroid for
# every bit. The dividers fill rows 4-9 and, turned by 180 degrees, rows 10-15.
set columns 17
set slotbits {{0 x} {1 4} {2 4} {3 4} {4 4} {5 3} {6 3} {7 2} {8 1} {9 2} {10 3} {11 3} {12 4} {13 4} {14 4} {15 4} {16 y}}

proc trimrow {side extra0 extra16} {
    set units {}
    foreach slot $::slotbits {
        lassign $slot column bit
        switch $bit {
            x { lappend units $extra0 }
            y { lappend units $extra16 }
            default {
                if {$side eq "dp"} { lappend units [list dp tb$bit] } else { lappend units [list dn ub$bit] }
            }
        }
    }
    return $units
}

proc buildarray {} {
    set dummy {vss vss}
    set middle [list \
        [trimrow dp {dp tb0} {dp rp}] \
        [trimrow dn {dn ub0} {dn rn}] \
        [trimrow dn {dn vss} $dummy] \
        [trimrow dp {dp qp} $dummy]]

    # Dividers: half of each group below, the same turned above, odd units last
    set half {}
    set odd {}
    foreach {tnet unet count} {tb4 ub4 48 tb3 ub3 24 tb2 ub2 12 tb1 ub1 6 tb0 ub0 3} {
        for {set i 0} {$i < $count / 2} {incr i} { lappend half [list $tnet vss] }
        for {set i 0} {$i < $count / 2} {incr i} { lappend half [list $unet vss] }
        if {$count % 2} { lappend odd [list $tnet vss] [list $unet vss] }
    }
    foreach net {rp qp rn} {
        lappend half [list $net vss]
        lappend odd [list $net vss]
    }
    set slots [expr {6 * $::columns}]
    set lower [concat $half $odd]
    set upper $half
    while {[llength $lower] < $slots} { lappend lower $dummy }
    while {[llength $upper] < $slots} { lappend upper $dummy }
    set upper [lreverse $upper]

    set grid $middle
    for {set r 0} {$r < 6} {incr r} {
        lappend grid [lrange $lower [expr {$r * $::columns}] [expr {($r + 1) * $::columns - 1}]]
    }
    for {set r 0} {$r < 6} {incr r} {
        lappend grid [lrange $upper [expr {$r * $::columns}] [expr {($r + 1) * $::columns - 1}]]
    }

    # Dummy ring
    set ring {}
    set full [lrepeat [expr {$::columns + 2}] $dummy]
    lappend ring $full
    foreach row $grid { lappend ring [concat [list $dummy] $row [list $dummy]] }
    lappend ring $full
    return $ring
}

# Read a generated cell's rectangles and labels, in nm about its own origin
proc readmag {def} {
    set scale 10
    set layer ""
    set rects {}
    set labels {}
    set file [open $def.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^magscale 1 2} $line]} { set scale 5 }
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend rects [list $layer $x1 $y1 $x2 $y2]
        }
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)} $line -> x y name]} {
            dict set labels $name [list $x $y]
        }
    }
    close $file
    set out {}
    foreach r $rects {
        lassign $r layer x1 y1 x2 y2
        lappend out [list $layer [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
    }
    dict for {name xy} $labels {
        dict set labels $name [list [expr {[lindex $xy 0] * $scale}] [expr {[lindex $xy 1] * $scale}]]
    }
    return [list $out $labels]
}

# Pins of a MOS or resistor: {label x y width dir} about the cell's lower left
proc devpins {def} {
    lassign [readmag $def] rects labels
    set xmin 1e9
    set ymin 1e9
    set vias {}
    foreach r $rects {
        lassign $r layer x1 y1 x2 y2
        if {$layer eq "checkpaint"} continue
        set xmin [expr {min($xmin, $x1)}]
        set ymin [expr {min($ymin, $y1)}]
        if {$layer eq "via1"} { lappend vias [list $x1 $y1 $x2 $y2] }
    }
    set ringx [tcl::mathfunc::min {*}[lmap v $vias {lindex $v 0}]]
    set pins {}
    dict for {name xy} $labels {
        lassign $xy lx ly
        set lo 1e9
        set hi -1e9
        set left 1e9
        set right -1e9
        foreach v $vias {
            lassign $v x1 y1 x2 y2
            if {$name eq "B"} {
                if {$x1 != $ringx} continue
            } elseif {$name in {G R1 R2}} {
                if {$x1 > $lx || $x2 < $lx || abs(($y1 + $y2) / 2 - $ly) > 300} continue
            } else {
                if {$x1 > $lx || $x2 < $lx || $x1 == $ringx} continue
            }
            set lo [expr {min($lo, $y1)}]
            set hi [expr {max($hi, $y2)}]
            set left [expr {min($left, $x1)}]
            set right [expr {max($right, $x2)}]
        }
        if {$hi < $lo} { error "$def: no via under pin $name" }
        set dir [expr {$name in {G R2} ? "down" : "up"}]
        set y [expr {$dir eq "up" ? $hi : $lo}]
        lappend pins [list $name [expr {($left + $right) / 2 - $xmin}] [expr {$y - $ymin}] 200 $dir]
    }
    return $pins
}

# Generate every device aside
# The ring sits 0.8 um and 0.9 um from the device and the gate contact 0.4 um from
# the gate, further than the generator's own values, to meet pSD.i, pSD.j and V1.b
set ringed {nf 1 guard 1 topc 0 viagl 100 set_x_to_guard 0.8 set_y_to_guard 0.9 gate_to_polycont 0.40}

set mos_kind {}
foreach {name kind params nets} $mos { dict set mos_kind $name $kind }

# Each device gets a spot of its own, or the generator may rename the wrong one
set made {}
set spot -2000
foreach {name kind params nets} $mos {
    switch $kind {
        pmos { set gen sg13_lv_pmos; set extra $ringed }
        nmos { set gen sg13_lv_nmos; set extra $ringed }
        rppd { set gen rppd; set extra {bar 0 viagl 100} }
    }
    box ${spot}um -200um ${spot}um -200um
    incr spot 20
    eval [list magic::gencell sg13g2::$gen $name] $params $extra
    dict set made $name [list [instance list celldef $name] $nets]
}
box -300um -300um -300um -300um
magic::gencell sg13g2::cap_cmim unitproto w 1.15 l 1.15 wmin 1.15 lmin 1.15
set unitdef [instance list celldef unitproto]
select cell unitproto
delete
foreach {name size net} $bigcaps {
    box ${spot}um -300um ${spot}um -300um
    incr spot 20
    magic::gencell sg13g2::cap_cmim $name w $size l $size
}
writeall force

# Sizes and pins of each device
set info {}
foreach name [dict keys $made] {
    lassign [dict get $made $name] def nets
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set w [expr {round(($x2 - $x1) * 1000)}]
    set h [expr {round(($y2 - $y1) * 1000)}]
    dict set info $name [list $w $h [devpins $def] $nets]
}

# Pins of a capacitor: bottom plate below, top plate through a landing above
# The landing takes TopMetal1 up past the plate, down through TopVia1 to a Metal5
# pad clear of the plate, and through Via4 to Metal4.
proc cappins {size} {
    set s [expr {round($size * 1000)}]
    set plate [expr {$s + 1200}]
    set c [expr {$plate / 2}]
    set top [expr {$c + $s / 2 + 1300}]
    return [list [list C1 [expr {$c - 800}] $top 300 up] [list C2 [expr {$c + 800}] $c 300 down]]
}

proc landing {cx cy size {top 1} {bottom 1}} {
    set s [expr {round($size * 1000)}]

    # Cover the whole of a unit MIM with the top contact, which the generator
    # draws too small at 1.15 um for a TopVia1 to fit
    if {$s < 2000} {
        rect mimcc [expr {$cx - $s / 2}] [expr {$cy - $s / 2}] [expr {$cx + $s / 2}] [expr {$cy + $s / 2}]
    }

    # Bottom plate down to Metal4
    if {$bottom} {
        via via4 [expr {$cx + 800}] $cy
        rect metal4 [expr {$cx + 650}] [expr {$cy - 150}] [expr {$cx + 950}] [expr {$cy + 150}]
    }
    if {!$top} return

    # Landing of the top plate
    set y [expr {$cy + $s / 2 + 1300}]
    set half [expr {max(820, $s / 2 + 250)}]
    rect metal6 [expr {$cx - $half}] [expr {$cy + $s / 2 - 400}] [expr {$cx + $half}] [expr {$y + 630}]
    rect metal5 [expr {$cx - 1100}] [expr {$y - 310}] [expr {$cx + 310}] [expr {$y + 310}]
    via via5 $cx $y 620
    via via4 [expr {$cx - 800}] $y
    rect metal4 [expr {$cx - 950}] [expr {$y - 150}] [expr {$cx - 650}] [expr {$y + 150}]
}

# Row contents as {name width height pins kind extent-low extent-high}
# Extents are about the row's base; caps keep TopMetal1 1.64 um apart between rows.
set layoutrows {}
foreach row $rows {
    set items {}
    foreach name $row {
        lassign [dict get $info $name] w h pins nets
        set named {}
        foreach p $pins {
            lassign $p label x y width dir
            lappend named [list [dict get $nets $label] $x $y $width $dir metal2 $label]
        }
        set well [expr {[dict get $mos_kind $name] eq "pmos" ? [dict get $nets B] : ""}]
        lappend items [list $name $w $h $named mos 0 $h 800 $well]
    }
    lappend layoutrows $items
}
set items {}
foreach {name size net} $bigcaps {
    set s [expr {round($size * 1000)}]
    set plate [expr {$s + 1200}]
    set c [expr {$plate / 2}]
    set pins {}
    foreach p [cappins $size] {
        lassign $p label x y width dir
        lappend pins [list [expr {$label eq "C1" ? $net : "vss"}] $x $y $width $dir metal4]
    }
    lappend items [list $name $plate $plate $pins cap [expr {$c - $s / 2 - 250}] [expr {$c + $s / 2 + 1930}] 1700 $size]
}
lappend layoutrows $items
set array [buildarray]
# Runs of units with the same top net share one TopMetal1 strap, and runs with the
# same bottom net one Metal5 plate; each run has a pin at its middle unit only
proc runs {nets} {
    set out {}
    set start 0
    for {set i 1} {$i <= [llength $nets]} {incr i} {
        if {$i == [llength $nets] || [lindex $nets $i] ne [lindex $nets $start]} {
            for {set j $start} {$j < $i} {incr j} {
                lappend out [list [expr {$j + 1 < $i}] [expr {$j == ($start + $i - 1) / 2}]]
            }
            set start $i
        }
    }
    return $out
}
set unitnumber 0
foreach arow $array {
    set topruns [runs [lmap unit $arow {lindex $unit 0}]]
    set bottomruns [runs [lmap unit $arow {lindex $unit 1}]]
    set items {}
    foreach unit $arow toprun $topruns bottomrun $bottomruns {
        lassign $unit topnet botnet
        lassign $toprun topstrap toppin
        lassign $bottomrun bottomstrap bottompin
        set pins {}
        foreach p [cappins 1.15] {
            lassign $p label x y width dir
            if {$label eq "C1" && !$toppin || $label eq "C2" && !$bottompin} continue
            lappend pins [list [expr {$label eq "C1" ? $topnet : $botnet}] $x $y $width $dir metal4]
        }
        lappend items [list U[incr unitnumber] 2350 2350 $pins unit [expr {1175 - 575 - 250}] [expr {1175 + 575 + 1930}] 1700 1.15 $topstrap $toppin $bottomstrap $bottompin]
    }
    lappend layoutrows $items
}

# Horizontal placement: rows centred on the array, units on a 3.3 um pitch
set arraywidth [expr {($columns + 2) * 3300 - 950}]
set centre [expr {$arraywidth / 2}]
set placed {}
foreach items $layoutrows {
    set xs {}
    if {[lindex $items 0 4] eq "unit"} {
        set x 0
        foreach item $items { lappend xs $x; incr x 3300 }
    } else {
        # Wells on different nets keep 1.8 um of substrate between them (NW.b1)
        set gaps {}
        set previous ""
        foreach item $items {
            set well [lindex $item 8]
            if {[lindex $item 4] eq "cap"} {
                lappend gaps 1500
            } elseif {$well ne "" && $previous ne "" && $well ne $previous} {
                lappend gaps 2000
            } else {
                lappend gaps 800
            }
            set previous $well
        }
        set total 0
        foreach item $items gap $gaps { incr total [expr {[lindex $item 1] + $gap}] }
        set total [expr {$total - [lindex $gaps 0]}]
        set x [expr {$centre - $total / 2}]
        set x [expr {$x - $x % 5}]
        foreach item $items gap $gaps {
            if {$item ne [lindex $items 0]} { incr x $gap }
            lappend xs $x
            incr x [lindex $item 1]
        }
    }
    lappend placed $xs
}

# Vertical placement and channel tracks
# Channel k lies between row k and row k+1: first the tracks of row k's rising
# stubs, then those of row k+1's falling stubs, so no two stubs overlap.
set count [llength $layoutrows]
proc rowpins {items dir} {
    set nets {}
    set ys {}
    foreach item $items {
        foreach p [lindex $item 3] {
            lassign $p net x y w pdir
            if {$pdir eq $dir} {
                lappend ys $y
                if {$net ni $nets} { lappend nets $net }
            }
        }
    }
    return [list [lsort $nets] $ys]
}

# Quiet nodes of the front end and the trim array, kept apart from switching nets
set quiet {dp dn hp hn sp sn trc trn vin tap tb0 tb1 tb2 tb3 tb4 ub0 ub1 ub2 ub3 ub4 rp rn qp}

# Lay one section of tracks upwards from y and return the next free y
# A vss track always parts the quiet nets from the others; the quiet ones lie on
# the side of the section away from the other section of the channel.
proc section {row dir nets y quietfirst} {
    global tracks quiet
    set calm [lmap net $nets {expr {$net in $quiet ? $net : [continue]}}]
    set loud [lmap net $nets {expr {$net ni $quiet && $net ne "vss" ? $net : [continue]}}]
    set order [expr {$quietfirst ? [concat $calm vss $loud] : [concat $loud vss $calm]}]
    set previous ""
    foreach net $order {
        if {$previous ne ""} {
            incr y [expr {$net in $quiet || $previous in $quiet ? 1100 : 700}]
        }
        lappend tracks [list $row $dir $net $y]
        set previous $net
    }
    return $y
}

# Tracks of row 0's falling stubs lie below it
set tracks {}
lassign [rowpins [lindex $layoutrows 0] down] nets ys
set y [section 0 down $nets 0 0]
set shift [expr {[tcl::mathfunc::min {*}$ys] - 600 - $y}]
set shift [expr {$shift - $shift % 5}]
set tracks [lmap t $tracks {lreplace $t 3 3 [expr {[lindex $t 3] + $shift}]}]

set base 0
set bases {}
for {set k 0} {$k < $count} {incr k} {
    lappend bases $base
    set items [lindex $layoutrows $k]
    lassign [rowpins $items up] upnets ys
    set top [expr {$base + [tcl::mathfunc::max {*}$ys]}]
    set extent -1e9
    foreach item $items { set extent [expr {max($extent, $base + [lindex $item 6])}] }
    set y [expr {$top + 600}]
    set y [expr {$y - $y % 5}]
    set y [section $k up $upnets $y 1]
    if {$k == $count - 1} break
    set next [lindex $layoutrows [expr {$k + 1}]]
    lassign [rowpins $next down] downnets ys
    set lowpin [tcl::mathfunc::min {*}$ys]
    set lowext 1e9
    set gap 0
    foreach item $next {
        set lowext [expr {min($lowext, [lindex $item 5])}]
        set gap [expr {max($gap, [lindex $item 7])}]
    }
    set y [section [expr {$k + 1}] down $downnets [expr {$y + 1100}] 0]
    set y [expr {$y + 600}]
    set base [expr {max($y - $lowpin, $extent + $gap - $lowext)}]
    set base [expr {$base + (5 - $base % 5) % 5}]
}

# Place the devices
for {set k 0} {$k < $count} {incr k} {
    set items [lindex $layoutrows $k]
    set xs [lindex $placed $k]
    set base [lindex $bases $k]
    foreach item $items x $xs {
        set name [lindex $item 0]
        switch [lindex $item 4] {
            mos {
                select cell $name
                move to [um $x] [um $base]
            }
            cap {
                select cell $name
                move to [um $x] [um $base]
                set c [expr {[lindex $item 1] / 2}]
                landing [expr {$x + $c}] [expr {$base + $c}] [lindex $item 8]
            }
            unit {
                box [um $x] [um $base] [um $x] [um $base]
                getcell $unitdef
                lassign [lrange $item 9 12] topstrap toppin bottomstrap bottompin
                landing [expr {$x + 1175}] [expr {$base + 1175}] 1.15 $toppin $bottompin
                if {$topstrap} {
                    rect metal6 [expr {$x + 1175 + 800}] [expr {$base + 1175 - 820}] [expr {$x + 1175 + 2500}] [expr {$base + 1175 + 820}]
                }
                if {$bottomstrap} {
                    rect metal5 [expr {$x + 2300}] $base [expr {$x + 3400}] [expr {$base + 2350}]
                }
            }
        }
    }
}

# Stubs from each pin to its track
set trackx {}
set metal4stubs {}
for {set k 0} {$k < $count} {incr k} {
    set items [lindex $layoutrows $k]
    set xs [lindex $placed $k]
    set base [lindex $bases $k]
    foreach item $items x0 $xs {
        foreach p [lindex $item 3] {
            lassign $p net x y w dir layer
            set x [expr {$x0 + $x}]
            set y [expr {$base + $y}]
            set found ""
            foreach t $tracks {
                lassign $t row tdir tnet ty
                if {$row == $k && $tdir eq $dir && $tnet eq $net} { set found $ty }
            }
            if {$found eq ""} { error "no track for $net of [lindex $item 0]" }
            set h [expr {$w / 2}]

            # Widen the Metal1 under a source or drain via, which is under M1.d on small devices
            if {$layer eq "metal2" && [lindex $p 6] in {D S}} {
                rect metal1 [expr {$x - $h}] [expr {$y - 300}] [expr {$x + $h}] [expr {$y + 300}]
            }
            if {$dir eq "up"} {
                rect $layer [expr {$x - $h}] [expr {$y - 150}] [expr {$x + $h}] [expr {$found + 200}]
            } else {
                rect $layer [expr {$x - $h}] [expr {$found - 200}] [expr {$x + $h}] [expr {$y + 150}]
            }
            via [expr {$layer eq "metal2" ? "via2" : "via3"}] $x $found
            if {$layer eq "metal4"} { lappend metal4stubs [list $x [expr {min($y, $found) - 200}] [expr {max($y, $found) + 200}]] }
            dict lappend trackx "$k $dir $net" $x
        }
    }
}

# Spines: one Metal4 line a net at the right edge for every net that has two
# tracks or more, or is a port
set right -1e9
for {set k 0} {$k < $count} {incr k} {
    set items [lindex $layoutrows $k]
    set last [lindex $items end]
    set right [expr {max($right, [lindex $placed $k end] + [lindex $last 1])}]
}
set trackcount {}
foreach t $tracks { dict incr trackcount [lindex $t 2] }

# Lanes: every net but the ports and supplies joins its tracks on one Metal4 lane
# near its own stubs, clear of the MIM array's Metal4 stubs and of other lanes
set lanenets {}
dict for {net n} $trackcount {
    if {$n < 2 || $net in $ports || $net in {vss vdd}} continue
    set xs {}
    set ys {}
    foreach t $tracks {
        lassign $t row dir tnet y
        if {$tnet ne $net} continue
        lappend ys $y
        lappend xs {*}[dict get $trackx "$row $dir $net"]
    }
    dict set lanenets $net [list [lindex [lsort -integer $xs] [expr {[llength $xs] / 2}]] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}
set lanes {}
set leftmost [tcl::mathfunc::min {*}[lmap xs $placed {lindex $xs 0}]]
set order [lsort -command {apply {{a b} {
    expr {[lindex [dict get $::lanenets $a] 2] - [lindex [dict get $::lanenets $a] 1] < [lindex [dict get $::lanenets $b] 2] - [lindex [dict get $::lanenets $b] 1] ? 1 : -1}
}}} [dict keys $lanenets]]

# Lanes of the two sides of the comparator lie mirrored about the array's centre line, so
# each pair sees the same neighbours at the same distance. The first-stage and hold nodes
# keep 2.5 um from every other lane, because a lane beside them runs for up to 160 um.
set mirrored {dp dn hp hn tb0 ub0 tb1 ub1 tb2 ub2 tb3 ub3 tb4 ub4 rp rn trc trn gv gn outp outn}
set partner {}
foreach {a b} $mirrored { dict set partner $a $b; dict set partner $b $a }
proc clearance {net} {
    if {$net in {dp dn hp hn outp outn}} { return 2500 }
    return [expr {$net in $::quiet ? 1100 : 800}]
}
proc lanefree {net x y1 y2} {
    if {$x < $::leftmost || $x > $::right} { return 0 }
    foreach lane $::lanes {
        lassign $lane lnet lx ly1 ly2
        set gap [expr {max([clearance $net], [clearance $lnet])}]
        if {abs($lx - $x) < $gap && $ly1 < $y2 + 600 && $ly2 > $y1 - 600} { return 0 }
    }
    foreach stub $::metal4stubs {
        lassign $stub sx sy1 sy2
        if {abs($sx - $x) < 650 && $sy1 < $y2 + 500 && $sy2 > $y1 - 500} { return 0 }
    }
    return 1
}
proc drawlane {net x} {
    lassign [dict get $::lanenets $net] want y1 y2
    lappend ::lanes [list $net $x $y1 $y2]
    rect metal4 [expr {$x - 150}] [expr {$y1 - 150}] [expr {$x + 150}] [expr {$y2 + 150}]
}
foreach net $order {
    if {[lsearch -index 0 $lanes $net] >= 0} continue
    lassign [dict get $lanenets $net] want y1 y2
    set other ""
    if {[dict exists $partner $net] && [dict exists $lanenets [dict get $partner $net]]} {
        set other [dict get $partner $net]
        lassign [dict get $lanenets $other] otherwant oy1 oy2
        set want [expr {($want + 2 * $centre - $otherwant) / 2}]
    }
    set want [expr {$want - $want % 5}]
    set found 0
    for {set step 0} {$step < 1000} {incr step} {
        set x [expr {$want + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 100}]
        if {![lanefree $net $x $y1 $y2]} continue
        if {$other ne ""} {
            set mirror [expr {2 * $centre - $x}]
            if {abs($mirror - $x) < max([clearance $net], 1100) || ![lanefree $other $mirror $oy1 $oy2]} continue
        }
        set found 1
        break
    }
    if {!$found} { error "no lane for $net" }
    drawlane $net $x
    if {$other ne ""} { drawlane $other [expr {2 * $centre - $x}] }
}

proc needs {net} {
    global ports trackcount lanenets
    return [expr {$net in $ports || [dict exists $trackcount $net] && [dict get $trackcount $net] > 1 && ![dict exists $lanenets $net]}]
}

# Spine order: the quiet nets first, each pair or group between vss shields,
# then vdd and the switching nets
set spinenets {vss}
foreach group {{dp dn} hp hn sp sn trc trn tap vin {tb0 tb1 tb2 tb3 tb4 ub0 ub1 ub2 ub3 ub4 rp rn qp}} {
    set members [lmap net $group {expr {[needs $net] ? $net : [continue]}}]
    if {[llength $members]} { lappend spinenets {*}$members vss }
}
lappend spinenets vdd
foreach net [lsort [dict keys $trackcount]] {
    if {$net ni $spinenets && [needs $net]} { lappend spinenets $net }
}
foreach net $ports {
    if {$net ni $spinenets} { lappend spinenets $net }
}
set x [expr {$right + 2000}]
set spines {}
set previous ""
foreach net $spinenets {
    set w [expr {($net eq "vss" && ![llength $spines]) || $net eq "vdd" ? 1000 : 300}]
    if {$previous ne ""} { incr x [expr {$net in $quiet || $previous in $quiet ? 700 : 500}] }
    lappend spines [list $net [expr {$x + $w / 2}] $w]
    incr x $w
    set previous $net
}
set cellright [expr {$x + 1000}]
proc spinesof {net} {
    set xs [lmap spine $::spines {expr {[lindex $spine 0] eq $net ? [lindex $spine 1] : [continue]}}]
    lappend xs {*}[lmap lane $::lanes {expr {[lindex $lane 0] eq $net ? [lindex $lane 1] : [continue]}}]
    return $xs
}

# Tracks, joined to their spines; a vss track reaches every vss spine
set sections {}
dict for {key xs} $trackx {
    dict lappend sections [lrange $key 0 1] {*}$xs
}
foreach t $tracks {
    lassign $t row dir net y
    if {[dict exists $trackx "$row $dir $net"]} {
        set xs [dict get $trackx "$row $dir $net"]
    } else {
        set xs [dict get $sections [list $row $dir]]
    }
    set joins [spinesof $net]
    set x1 [tcl::mathfunc::min {*}$xs {*}$joins]
    set x2 [expr {max([tcl::mathfunc::max {*}$xs {*}$joins], $x1 + 400)}]
    rect metal3 [expr {$x1 - 150}] [expr {$y - 150}] [expr {$x2 + 150}] [expr {$y + 150}]
    foreach x $joins { via via3 $x $y }
}

# Spines run from the bottom edge to their highest track; ports are labelled at the bottom
set bottom [expr {[lindex $tracks 0 3] - 2000}]
set topy 0
foreach t $tracks {
    set bottom [expr {min($bottom, [lindex $t 3] - 2000)}]
    set topy [expr {max($topy, [lindex $t 3])}]
}
set bottom [expr {$bottom - $bottom % 5}]
foreach spine $spines {
    lassign $spine net x w
    set ys [lmap t $tracks {expr {[lindex $t 2] eq $net ? [lindex $t 3] : [continue]}}]
    set y2 [expr {[llength $ys] ? [tcl::mathfunc::max {*}$ys] + 150 : $bottom + 1000}]
    set y1 [expr {$net in $ports ? $bottom : [tcl::mathfunc::min {*}$ys] - 150}]
    if {$net in {vss vdd}} { set y2 [expr {$topy + 150}] }
    rect metal4 [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}
set index 0
foreach net $ports {
    lassign [lsearch -index 0 -inline $spines $net] net x w
    box [um [expr {$x - $w / 2}]] [um $bottom] [um [expr {$x + $w / 2}]] [um [expr {$bottom + 500}]]
    label $net c metal4
    port make [incr index]
}

# Save the cell and its GDS
select top cell
puts "kayo_slice: [llength $tracks] tracks, [llength $lanes] lanes, [llength $spines] spines, width [expr {$cellright / 1000.0}] um, height [expr {($topy - $bottom) / 1000.0}] um"
writeall force
gds write $cell.gds
quit -noprompt
