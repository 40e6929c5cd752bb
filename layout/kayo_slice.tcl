# kayo_slice layout

set cell kayo_slice
load $cell
drc off
snap internal

# Paint helpers, lengths in nm on the 5 nm grid
proc nm {v} { return [expr {int(round($v * 200.0)) * 5}] }
proc um {v} { return [format "%.3fum" [expr {$v / 1000.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {type x y {size 200}} {
    set h [expr {$size / 2}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Devices: name, generator, parameters, pin nets
# Every size is the schematic's, whose comments give the reasons; each MOS has its own guard ring.
set devices {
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
    MT nmos {w 3.0 l 0.35}   {D tail G ckd S vss B vss}
    MPP pmos {w 1 l 0.13}    {D dp G ckd S vdd B vdd}
    MPN pmos {w 1 l 0.13}    {D dn G ckd S vdd B vdd}
    MLT pmos {w 2 l 0.13}    {D lt G ckdb S vdd B vdd}
    MLPP pmos {w 3 l 0.3}    {D outp G outn S lt B vdd}
    MLPN pmos {w 3 l 0.3}    {D outn G outp S lt B vdd}
    MLNP nmos {w 1.5 l 0.3}  {D outp G outn S vss B vss}
    MLNN nmos {w 1.5 l 0.3}  {D outn G outp S vss B vss}
    MRP nmos {w 4 l 0.3}     {D outp G dp S vss B vss}
    MRN nmos {w 4 l 0.3}     {D outn G dn S vss B vss}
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

set ports {vin tap cal trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 clk q vdd vss}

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

# Each device gets a spot of its own, or the generator may rename the wrong one
set spot -2000
proc generate {name kind params} {
    global spot ringed
    switch $kind {
        pmos { set gen sg13_lv_pmos; set extra $ringed }
        nmos { set gen sg13_lv_nmos; set extra $ringed }
        rppd { set gen rppd; set extra {bar 0 viagl 100} }
    }
    box ${spot}um -200um ${spot}um -200um
    incr spot 20
    eval [list magic::gencell sg13g2::$gen $name] $params $extra
}
foreach {name kind params nets} $devices { generate $name $kind $params }

# Prototypes of the trim switch finger and the MIM unit, placed many times
generate switchproto nmos {w 0.15 l 0.13}
set switchdef [instance list celldef switchproto]
box -300um -300um -300um -300um
magic::gencell sg13g2::cap_cmim unitproto w 1.15 l 1.15 wmin 1.15 lmin 1.15
set unitdef [instance list celldef unitproto]

# Hold, tap and input capacitors
set caps {CFV 3 vin CFC 3 trc CHP 4.5 hp CHN 4.5 hn CFN 3 trn}
foreach {name size net} $caps {
    box ${spot}um -300um ${spot}um -300um
    incr spot 20
    magic::gencell sg13g2::cap_cmim $name w $size l $size
    dict set capsize $name $size
}
writeall force

# Sizes and pins of each device
set info {}
foreach {name kind params nets} $devices {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    dict set info $name [list [expr {round(($x2 - $x1) * 1000)}] [expr {round(($y2 - $y1) * 1000)}] [devpins [instance list celldef $name]] $nets]
}
set switchpins [devpins $switchdef]

# getcell places a cell by its fixed box, which the generator draws inside the ring
lassign [readmag $switchdef] rects
set file [open $switchdef.mag]
regexp {FIXED_BBOX (-?\d+) (-?\d+)} [read $file] -> fx fy
close $file
set switchshift [list [expr {$fx * 5 - [tcl::mathfunc::min {*}[lmap r $rects {expr {[lindex $r 0] eq "checkpaint" ? 1e9 : [lindex $r 1]}}]]}] \
    [expr {$fy * 5 - [tcl::mathfunc::min {*}[lmap r $rects {expr {[lindex $r 0] eq "checkpaint" ? 1e9 : [lindex $r 2]}}]]}]]
select cell switchproto
delete
select cell unitproto
delete

# Place a device by its lower left corner (um); FX mirrors it left to right, FY upside down
set pos {}
proc place {name x y {orient N}} {
    global pos
    select cell $name
    if {$orient in {FX FXY}} { sideways }
    if {$orient in {FY FXY}} { upsidedown }
    select cell $name
    move to [um [nm $x]] [um [nm $y]]
    dict set pos $name [list [nm $x] [nm $y] $orient]
}

# Where a placed pin ends, and which way its stub leaves
proc pin {name label} {
    global info pos
    lassign [dict get $info $name] w h pins
    lassign [dict get $pos $name] x0 y0 orient
    lassign [lsearch -index 0 -inline $pins $label] - px py - dir
    if {$orient in {FX FXY}} { set px [expr {$w - $px}] }
    if {$orient in {FY FXY}} {
        set py [expr {$h - $py}]
        set dir [expr {$dir eq "up" ? "down" : "up"}]
    }
    return [list [expr {$x0 + $px}] [expr {$y0 + $py}] $dir]
}

# Draw one net's Metal3 wire at y (um) with a Metal2 stub from each listed pin;
# xs (um) are further points the wire must reach, where its risers land
proc wire {net y items {xs {}}} {
    global info
    set ty [nm $y]
    set all [lmap x $xs {nm $x}]
    foreach {name label} $items {
        set want [dict get [lindex [dict get $info $name] 3] $label]
        if {$want ne $net} { error "wire $net: $name $label is on $want" }
        lassign [pin $name $label] x py dir
        lappend all $x
        if {$label in {D S}} {
            # Widen the Metal1 under the pin's via, which is under M1.d on small devices
            rect metal1 [expr {$x - 100}] [expr {$py - 300}] [expr {$x + 100}] [expr {$py + 300}]
        }
        if {$label eq "B" && ($dir eq "up" ? $ty < $py + 200 : $ty > $py - 200)} {
            # The ring's Metal2 runs the device's height, so the via lands on it
            rect metal2 [expr {$x - 100}] [expr {$ty - 200}] [expr {$x + 100}] [expr {$ty + 200}]
        } elseif {$dir eq "up"} {
            if {$ty < $py + 200} { error "wire $net: $name $label rises to [expr {$y}] from [expr {$py / 1000.0}]" }
            rect metal2 [expr {$x - 100}] [expr {$py - 150}] [expr {$x + 100}] [expr {$ty + 200}]
        } else {
            if {$ty > $py - 200} { error "wire $net: $name $label falls to [expr {$y}] from [expr {$py / 1000.0}]" }
            rect metal2 [expr {$x - 100}] [expr {$ty - 200}] [expr {$x + 100}] [expr {$py + 150}]
        }
        via via2 $x $ty
    }
    set x1 [tcl::mathfunc::min {*}$all]
    set x2 [tcl::mathfunc::max {*}$all]
    rect metal3 [expr {$x1 - 150}] [expr {$ty - 150}] [expr {$x2 + 150}] [expr {$ty + 150}]
    lappend ::wires [list $net $ty $x1 $x2]
}

# A Metal4 line of one net at x from y1 to y2 (um), with a via to every wire of
# that net that it crosses
set wires {}
proc rail {net x y1 y2 {w 0.3}} {
    set x [nm $x]
    set h [expr {[nm $w] / 2}]
    set y1 [nm $y1]
    set y2 [nm $y2]
    rect metal4 [expr {$x - $h}] [expr {$y1 - 150}] [expr {$x + $h}] [expr {$y2 + 150}]
    foreach wire $::wires {
        lassign $wire wnet y wx1 wx2
        if {$wnet eq $net && $wx1 <= $x && $x <= $wx2 && $y1 <= $y && $y <= $y2} { via via3 $x $y }
    }
}

# A Metal4 riser at x from y1 to y2 (um), with a via to the wire at each listed height
proc riser {x y1 y2 {vias {}}} {
    set x [nm $x]
    rect metal4 [expr {$x - 150}] [expr {[nm $y1] - 150}] [expr {$x + 150}] [expr {[nm $y2] + 150}]
    foreach y $vias { via via3 $x [nm $y] }
}

# Label an internal net on Metal3 at a point of its wire (um)
proc tag {net x y} {
    box [um [nm $x]] [um [nm $y]] [um [nm $x]] [um [nm $y]]
    label $net c metal3
}

# Landing of a MIM: bottom plate down to Metal4 on one side, top plate through
# TopMetal1, TopVia1 and a Metal5 pad to Metal4 on the other; side -1 mirrors it
proc landing {cx cy size side} {
    set s [expr {round($size * 1000)}]
    via via4 [expr {$cx + $side * 800}] $cy
    rect metal4 [expr {$cx + $side * 650}] [expr {$cy - 150}] [expr {$cx + $side * 950}] [expr {$cy + 150}]
    set y [expr {$cy + $s / 2 + 1300}]
    set half [expr {max(820, $s / 2 + 250)}]
    rect metal6 [expr {$cx - $half}] [expr {$cy + $s / 2 - 400}] [expr {$cx + $half}] [expr {$y + 630}]
    rect metal5 [expr {$cx - $side * 1100}] [expr {$y - 310}] [expr {$cx + $side * 310}] [expr {$y + 310}]
    via via5 $cx $y 620
    via via4 [expr {$cx - $side * 800}] $y
    rect metal4 [expr {$cx - $side * 950}] [expr {$y - 150}] [expr {$cx - $side * 650}] [expr {$y + 150}]
}

# Place a capacitor by the lower left corner of its plate (um) and keep its pins:
# C1 (top plate, Metal4 above) and C2 (bottom plate, Metal4 at the middle)
set cappos {}
proc placecap {name x y side} {
    global capsize cappos
    set size [dict get $capsize $name]
    set plate [expr {round($size * 1000) + 1200}]
    select cell $name
    move to [um [nm $x]] [um [nm $y]]
    set cx [expr {[nm $x] + $plate / 2}]
    set cy [expr {[nm $y] + $plate / 2}]
    landing $cx $cy $size $side
    dict set cappos $name [list [expr {$cx - $side * 800}] [expr {$cy + round($size * 500) + 1300}] [expr {$cx + $side * 800}] $cy]
}

# Metal4 stubs from capacitor pins to a Metal3 wire at y (um)
proc capwire {net y items {xs {}}} {
    global cappos
    set ty [nm $y]
    set all [lmap x $xs {nm $x}]
    foreach {name label} $items {
        lassign [dict get $cappos $name] x1 y1 x2 y2
        if {$label eq "C1"} { set x $x1; set py $y1 } else { set x $x2; set py $y2 }
        rect metal4 [expr {$x - 150}] [expr {min($py, $ty) - 150}] [expr {$x + 150}] [expr {max($py, $ty) + 150}]
        via via3 $x $ty
        lappend all $x
    }
    set x1 [tcl::mathfunc::min {*}$all]
    set x2 [tcl::mathfunc::max {*}$all]
    rect metal3 [expr {$x1 - 150}] [expr {$ty - 150}] [expr {$x2 + 150}] [expr {$ty + 150}]
    lappend ::wires [list $net $ty $x1 $x2]
}

# Unit centre k (0 is T) of a bit cell at lower left x0, in nm; D1 stands d1pitch from D2
set d1pitch 2600
proc unitx {x0 mirror k} {
    set side [expr {$mirror ? -1 : 1}]
    return [expr {$x0 + 6600 + $side * ($k == 0 ? -4950 : $k == 1 ? 1650 - $::d1pitch : 3300 * $k - 4950)}]
}

# Trim bit cell at lower left x0 (nm), unit row centre cy (nm)
# Units in a 13.2 um cell: the top unit T on dp or dn, then the divider units D1 to D3;
# mirror puts T at the right. D2 and D3 keep a 3.3 um pitch at the far end, and D1
# stands d1pitch from D2, 4.0 um from T, so that the dividers' TopMetal1 keeps 2.36 um
# from dp's strap instead of 1.66 um (3.9 fF less on dp and dn, and less power). The
# divider node is T's Metal5 plate, carried up to a
# TopVia1 under D1's landing, where the dividers' TopMetal1 strap meets it, and down a
# via stack to the switch drain below. kind is switch (finger gated from slot),
# or vss for the centring unit on dn, whose bottom plate is tied to vss.
proc bitcell {x0 cy mirror kind slot} {
    global unitdef switchdef switchpins
    set side [expr {$mirror ? -1 : 1}]
    for {set k 0} {$k < 4} {incr k} {
        set cx($k) [unitx $x0 $mirror $k]
        box [um [expr {$cx($k) - 1175}]] [um [expr {$cy - 1175}]] [um [expr {$cx($k) - 1175}]] [um [expr {$cy - 1175}]]
        getcell $unitdef
        # The generator's top contact is too small for TopVia1 at 1.15 um, so cover the unit
        rect mimcc [expr {$cx($k) - 575}] [expr {$cy - 575}] [expr {$cx($k) + 575}] [expr {$cy + 575}]
    }

    # Divider top plates: TopMetal1 strap and landing above D1
    rect metal6 [expr {$cx(1) - $side * 820}] [expr {$cy - 820}] [expr {$cx(3) + $side * 820}] [expr {$cy + 820}]
    rect metal6 [expr {$cx(1) - 820}] $cy [expr {$cx(1) + 820}] [expr {$cy + 2505}]
    via via5 $cx(1) [expr {$cy + 1875}] 620

    # Divider node on Metal5, from T's plate to the TopVia1
    rect metal5 [expr {$cx(0) + $side * 900}] [expr {$cy + 900}] [expr {$cx(0) + $side * 1175}] [expr {$cy + 2185}]
    rect metal5 [expr {$cx(0) + $side * 900}] [expr {$cy + 1565}] [expr {$cx(1) + $side * 310}] [expr {$cy + 2185}]

    # Divider bottom plates each tied down to the vss wire; a Metal5 join between them
    # would lie under the strap's edges and couple the divider node to vss
    foreach k {1 2 3} {
        via via4 $cx($k) [expr {$cy + 975}]
        rect metal4 [expr {$cx($k) - 200}] [expr {$cy + 775}] [expr {$cx($k) + 200}] [expr {$cy + 1175}]
        via via3 $cx($k) [expr {$cy + 975}]
    }

    # Via stack from the divider node down to Metal2
    set xs [expr {$cx(0) + $side * 1800}]
    set ys [expr {$cy + 1875}]
    via via4 $xs $ys
    rect metal4 [expr {$xs - 200}] [expr {$ys - 200}] [expr {$xs + 200}] [expr {$ys + 200}]
    via via3 $xs $ys
    rect metal3 [expr {$xs - 200}] [expr {$ys - 200}] [expr {$xs + 200}] [expr {$ys + 200}]
    if {$kind eq "vss"} {
        rect metal3 [expr {$xs - 150}] [expr {$cy + 975}] [expr {$xs + 150}] $ys
        return
    }
    via via2 $xs $ys
    rect metal2 [expr {$xs - 150}] [expr {$ys - 200}] [expr {$xs + 150}] [expr {$ys + 200}]

    # Switch finger under T and D1, its drain under the stack
    set mx [expr {$xs - 1410}]
    set my [expr {$ys - 4050}]
    lassign $::switchshift sx sy
    box [um [expr {$mx + $sx}]] [um [expr {$my + $sy}]] [um [expr {$mx + $sx}]] [um [expr {$my + $sy}]]
    getcell $switchdef
    foreach p $switchpins {
        lassign $p label px py
        set pin($label) [list [expr {$mx + $px}] [expr {$my + $py}]]
    }
    lassign $pin(D) dx dy
    rect metal1 [expr {$dx - 100}] [expr {$dy - 300}] [expr {$dx + 100}] [expr {$dy + 300}]
    rect metal2 [expr {$dx - 100}] [expr {$dy - 150}] [expr {$dx + 100}] $ys
    lassign $pin(S) sx sy
    rect metal1 [expr {$sx - 100}] [expr {$sy - 300}] [expr {$sx + 100}] [expr {$sy + 300}]
    rect metal2 [expr {$sx - 100}] [expr {$sy - 150}] [expr {$sx + 100}] [expr {$cy + 1175}]
    via via2 $sx [expr {$cy + 975}]
    lassign $pin(B) bx by
    rect metal2 [expr {$bx - 100}] [expr {$cy + 775}] [expr {$bx + 100}] [expr {$cy + 1175}]
    via via2 $bx [expr {$cy + 975}]
    lassign $pin(G) gx gy
    set wy [expr {$cy - 1345}]
    rect metal2 [expr {$gx - 100}] [expr {$wy - 200}] [expr {$gx + 100}] [expr {$gy + 150}]
    via via2 $gx $wy
    rect metal3 [expr {min($gx, $slot) - 150}] [expr {$wy - 150}] [expr {max($gx, $slot) + 150}] [expr {$wy + 150}]
    via via3 $slot $wy
}


# Floorplan, in um: one column 96 um wide, mirrored about x = 48, dp's side on the left
set width 96.0

# Clock row: the chain alternates upright and upside-down inverters, so each output
# meets the next input in the same channel. Flip-flop row above it.
set x 4.0
foreach {name orient} {
    MI1N N MI1P N MTRN N MTRP N MI2N FY MI2P FY MI3N N MI3P N MI4N FY MI4P FY
    MI5N N MI5P N MLT FY
} {
    place $name $x 3.0 $orient
    set x [expr {$x + 4.2}]
}
set x 4.0
foreach name {MCKN MCKP MMGN MMGP MMFN MMFP MSIN MSIP MSGN MSGP MSAN MSAP MSFN MSFP MCALN MCALP} {
    place $name $x 14.7
    set x [expr {$x + 4.2}]
}

# Latch row, mirrored about the tail device; the flip-flop's input stage sits by outp,
# its drawn copy by outn
set k -8
foreach name {MMAP MMAN MMIP MMIN MLNP MLPP MRP MPP MT MPN MRN MLPN MLNN MBTN MBTP MBAN MBAP} {
    set w [expr {[lindex [dict get $info $name] 0] / 1000.0}]
    place $name [expr {48.0 + 4.2 * $k - $w / 2}] 23.6 [expr {$k > 0 ? "FX" : "N"}]
    incr k
}

# Input quad: dp's halves on one diagonal, a dummy at each row end; the lower row is
# upside down so that every gate meets hp and hn in the channel between the rows
foreach name {MDUM1 M1A M2A MDUM2} x {39.4 43.9 48.4 52.9} orient {FY FY FXY FXY} { place $name $x 35.6 $orient }
foreach name {MDUM3 M2B M1B MDUM4} x {39.4 43.9 48.4 52.9} orient {N N FX FX} { place $name $x 48.25 $orient }

# Channel 0, under the clock row
wire vss 1.7 {MI2N S MI2N B MI4N S MI4N B} {0.5 3.0 91.5}
wire vdd 2.4 {MI2P S MI2P B MI4P S MI4P B MLT S MLT B} {3.8}
wire clk 1.0 {MI1N G MI1P G MTRN G MTRP G} {4.6}
wire ck2 1.0 {MI2N D MI2P D MI3N G MI3P G}
wire ckd 1.0 {MI4N D MI4P D MI5N G MI5P G} {41.37}
wire lt 1.0 {MLT D} {55.5}

# Channel 1, between the clock and flip-flop rows. ckb, ck3, ckdb, trk and f_ckb fall as
# clk rises, so they lie side by side, and clk runs two tracks above them, beside data
# and static lines: a wire beside one that switches the other way costs the supply about
# twice its capacitance (clk beside f_ckb and trk held 7.3 fF, now 1.7 fF).
wire vss 10.6 {MI1N S MI1N B MTRN S MTRN B MI3N S MI3N B MI5N S MI5N B} {0.5 3.0 91.5}
wire vdd 11.3 {MI1P S MI1P B MTRP S MTRP B MI3P S MI3P B MI5P S MI5P B} {3.8}
wire ckb 12.0 {MI1N D MI1P D MI2N G MI2P G}
wire ck3 12.0 {MI3N D MI3P D MI4N G MI4P G}
wire ckdb 12.0 {MI5N D MI5P D MLT G}
wire trk 12.7 {MTRN D MTRP D} {95.6}
wire f_ckb 13.4 {MMGN G MSIN G MSGP G} {11.95}
wire f_mb 14.1 {MMFN G MMFP G} {28.75}
wire q 14.1 {MSFN G MSFP G} {53.95}
wire cal 14.1 {MCALN G MCALP G} {90.5}
wire clk 14.8 {MCKN G MCKP G MMGP G MSIP G MSGN G} {4.6}
wire f_s 15.5 {MSAN G MSAP G} {45.55}

# Channel 2, between the flip-flop and latch rows
wire vss 18.1 {MCKN S MCKN B MMGN B MMFN S MMFN B MSIN B MSGN B MSAN S MSAN B MSFN S MSFN B MCALN S MCALN B MBTP G} {0.5 3.0 91.5}
wire vdd 18.8 {MCKP S MCKP B MMGP B MMFP S MMFP B MSIP B MSGP B MSAP S MSAP B MSFP S MSFP B MCALP S MCALP B MBTN G} {3.8}
wire f_ckb 19.5 {MCKN D MCKP D} {11.95}
wire f_mf 19.5 {MMGN D MMGP D MMFN D MMFP D}
wire f_s 19.5 {MSIN S MSIP S MSGN S MSGP S} {45.55}
wire calb 19.5 {MCALN D MCALP D} {89.6}
wire f_m 20.2 {MMGN S MMGP S MMAP G MMAN G} {20.7}
wire f_mb 20.2 {MSIN D MSIP D} {28.75}
wire q 20.2 {MSAN D MSAP D} {53.95}
wire f_sf 20.9 {MSGN D MSGP D MSFN D MSFP D}
wire clk 21.6 {MMIN G} {4.6}
wire dp 21.6 {MRP G} {38.5}
wire dn 21.6 {MRN G} {57.5}
wire bm 21.6 {MBAN G MBAP G} {75.3}

wire ckd 21.6 {MPP G MT G MPN G} {41.37}
wire outp 23.0 {MLPN G MLNN G} {33.3}
wire outn 24.4 {MLNP G MLPP G} {62.7}
# f_ckb to the flip-flop's input stage two tracks above clk's, the track between left empty
wire f_ckb 23.0 {MMIP G} {11.95}

# Channel 3, between the latch and the quad
wire vss 29.95 {MMAN S MMAN B MMIN B MLNP S MLNP B MRP S MRP B MT S MT B MRN S MRN B MLNN S MLNN B MBTN B MBAN S MBAN B} {0.5 3.0 48.0 91.5}
wire vdd 30.65 {MMAP S MMAP B MMIP B MLPP B MPP S MPP B MPN S MPN B MLPN B MBTP B MBAP S MBAP B} {3.8}
wire f_mb 31.35 {MMAP D MMAN D} {28.75}
wire bmb 31.35 {MBAN D MBAP D}
wire f_m 32.05 {MMIP S MMIN S} {20.7}
wire bm 32.05 {MBTN S MBTP S} {75.3}
wire outp 33.45 {MMIP D MMIN D MLNP D MLPP D MRP D} {33.3}
wire outn 33.45 {MRN D MLPN D MLNN D MBTN D MBTP D} {62.7}
wire lt 32.75 {MLPP S MLPN S} {55.5}
wire vss 34.15 {MDUM1 B MDUM1 D MDUM1 S MDUM2 B MDUM2 D MDUM2 S M1A B M2A B} {48.0}
wire tail 34.85 {M1A S M2A S MT D} {43.3 52.7}
wire dp 35.55 {M1A D MPP D} {38.5}
wire dn 35.55 {M2A D MPN D} {57.5}

# Channel 4, the quad's gates with vss between hp and hn
wire vss 46.25 {MDUM1 G MDUM2 G} {48.0}
wire hp 46.95 {M1A G} {46.0}
wire hn 46.95 {M2A G} {50.0}
wire hn 47.65 {M2B G} {50.0}
wire vss 48.35 {MDUM3 G MDUM4 G} {48.0}
wire hp 49.05 {M1B G} {46.0}

# Channel 5, dp and dn leave the quad for the trim array on either side of a vss wire
wire vss 59.75 {MDUM3 B MDUM3 D MDUM3 S MDUM4 B MDUM4 D MDUM4 S M2B B M1B B} {48.0}
wire dp 60.45 {M1B D} {38.5 43.9}
wire tail 61.15 {M2B S M1B S} {43.3 52.7}
wire dn 61.85 {M2B D} {52.1 57.5}
wire vss 62.55 {} {39.0 57.0}

# Risers of the digital strip, latch and quad
riser 4.6 0 21.6 {1.0 14.8 21.6}
riser 11.95 13.4 23.0 {13.4 19.5 23.0}
riser 20.7 20.2 32.05 {20.2 32.05}
riser 28.75 14.1 31.35 {14.1 20.2 31.35}
riser 33.3 23.0 33.45 {23.0 33.45}
riser 62.7 24.4 33.45 {24.4 33.45}
riser 41.37 1.0 21.6 {1.0 21.6}
riser 45.55 15.5 19.5 {15.5 19.5}
riser 53.95 0 20.2 {14.1 20.2}
riser 55.5 1.0 32.75 {1.0 32.75}
riser 75.3 21.6 32.05 {21.6 32.05}
riser 38.5 21.6 60.45 {21.6 35.55 60.45}
riser 57.5 21.6 61.85 {21.6 35.55 61.85}
riser 43.3 34.85 61.15 {34.85 61.15}
riser 52.7 34.85 61.15 {34.85 61.15}
riser 43.9 60.45 63.2 {60.45}
riser 52.1 61.85 63.2 {61.85}

# Trim array: three columns of bit cells a side, eleven rows on a 5 um pitch
# Each column lists its x, whether T stands at its right, and each row's bit with
# the x of the riser that gates it (R and Q are the rounding and centring cells).
set row0 66.5
set trimcolumns {
    6.75  1 {3 7.8 3 7.8 3 7.8 3 7.8 3 7.8 3 7.8 3 7.8 3 7.8 1 9.0 1 9.0 0 10.2}
    19.95 0 {4 30.9 4 30.9 4 30.9 4 30.9 4 30.9 4 30.9 4 30.9 4 30.9 4 30.9 4 30.9 4 30.9}
    33.15 1 {4 35.4 4 35.4 4 35.4 4 35.4 4 35.4 2 37.5 2 37.5 2 37.5 2 37.5 R 38.7 Q 38.7}
    49.65 0 {4 60.6 4 60.6 4 60.6 4 60.6 4 60.6 2 58.5 2 58.5 2 58.5 2 58.5 R 57.3 N 0}
    62.85 1 {4 65.1 4 65.1 4 65.1 4 65.1 4 65.1 4 65.1 4 65.1 4 65.1 4 65.1 4 65.1 4 65.1}
    76.05 0 {3 88.2 3 88.2 3 88.2 3 88.2 3 88.2 3 88.2 3 88.2 3 88.2 1 87.0 1 87.0 0 85.8}
}
foreach {x0 mirror cells} $trimcolumns {
    set r 0
    set previous ""
    foreach {bit slot} $cells {
        set cy [expr {[nm $row0] + 5000 * $r}]
        bitcell [nm $x0] $cy $mirror [expr {$bit eq "N" ? "vss" : "switch"}] [nm $slot]

        # Cells of one bit in a column share their divider node through a TopMetal1 bridge at D3
        if {$bit eq $previous} {
            set x3 [unitx [nm $x0] $mirror 3]
            rect metal6 [expr {$x3 - 820}] [expr {$cy - 5000 + 820}] [expr {$x3 + 820}] [expr {$cy - 820}]
        }
        set previous $bit
        incr r
    }
}

# Bit 4 joins the inner column to the middle one in the bottom row, D3 to D3
set cy [nm $row0]
rect metal6 [expr {[unitx [nm 19.95] 0 3] - 820}] [expr {$cy - 820}] [expr {[unitx [nm 33.15] 1 3] + 820}] [expr {$cy + 820}]
rect metal6 [expr {[unitx [nm 49.65] 0 3] - 820}] [expr {$cy - 820}] [expr {[unitx [nm 62.85] 1 3] + 820}] [expr {$cy + 820}]

# Row vss wires, from the edge rails to the inner column's switches
for {set r 0} {$r < 11} {incr r} {
    set y [expr {$row0 + 5.0 * $r + 0.975}]
    wire vss $y {} {3.0 43.6}
    wire vss $y {} {52.0 91.5}
}

# dp and dn: a TopMetal1 strap of the least width over each column of T units, two
# columns' straps apart rather than one strap over both, joined under the bottom row
# and dropped to the quad through TopVia1 and Metal5 at the inner strap
set top [expr {[nm $row0] + 50000 + 820}]
set bar [expr {[nm $row0] - 3300}]
foreach {x1 x2} {17.48 19.12 20.78 22.42 43.88 45.52 50.48 52.12 73.58 75.22 76.88 78.52} {
    rect metal6 [nm $x1] [expr {$bar - 820}] [nm $x2] $top
}
rect metal6 [nm 17.48] [expr {$bar - 820}] [nm 45.52] [expr {$bar + 820}]
rect metal6 [nm 50.48] [expr {$bar - 820}] [nm 78.52] [expr {$bar + 820}]
foreach {cx side} {44.7 1 51.3 -1} {
    set cx [nm $cx]
    via via5 $cx $bar 620
    rect metal5 [expr {$cx - $side * 1100}] [expr {$bar - 310}] [expr {$cx + $side * 310}] [expr {$bar + 310}]
    via via4 [expr {$cx - $side * 800}] $bar
    rect metal4 [expr {$cx - $side * 950}] [expr {$bar - 150}] [expr {$cx - $side * 650}] [expr {$bar + 150}]
}

# Trim and trimb lines rise from their ports to their cells; the inner column's bit 4
# and bit 2 lines step in under the bottom row
set gate [expr {$row0 - 1.345}]
riser 7.8 0 [expr {$gate + 35}] [lmap r {0 1 2 3 4 5 6 7} {expr {$gate + 5 * $r}}]
riser 9.0 0 [expr {$gate + 45}] [list [expr {$gate + 40}] [expr {$gate + 45}]]
riser 10.2 0 [expr {$gate + 50}] [list [expr {$gate + 50}]]
riser 30.9 0 [expr {$gate + 50}] [concat [list 64.0] [lmap r {0 1 2 3 4 5 6 7 8 9 10} {expr {$gate + 5 * $r}}]]
riser 32.1 0 63.3 {63.3}
wire trim4 64.0 {} {30.9 35.4}
wire trim2 63.3 {} {32.1 37.5}
riser 35.4 64.0 [expr {$gate + 20}] [concat [list 64.0] [lmap r {0 1 2 3 4} {expr {$gate + 5 * $r}}]]
riser 37.5 63.3 [expr {$gate + 40}] [concat [list 63.3] [lmap r {5 6 7 8} {expr {$gate + 5 * $r}}]]
riser 38.7 [expr {$gate + 45}] [expr {$row0 + 50.975}] [list [expr {$gate + 45}] [expr {$row0 + 45.975}] [expr {$gate + 50}] [expr {$row0 + 50.975}]]
riser 88.2 0 [expr {$gate + 35}] [lmap r {0 1 2 3 4 5 6 7} {expr {$gate + 5 * $r}}]
riser 87.0 0 [expr {$gate + 45}] [list [expr {$gate + 40}] [expr {$gate + 45}]]
riser 85.8 0 [expr {$gate + 50}] [list [expr {$gate + 50}]]
riser 65.1 0 [expr {$gate + 50}] [concat [list 64.0] [lmap r {0 1 2 3 4 5 6 7 8 9 10} {expr {$gate + 5 * $r}}]]
riser 63.9 0 63.3 {63.3}
wire trimb4 64.0 {} {60.6 65.1}
wire trimb2 63.3 {} {58.5 63.9}
riser 60.6 64.0 [expr {$gate + 20}] [concat [list 64.0] [lmap r {0 1 2 3 4} {expr {$gate + 5 * $r}}]]
riser 58.5 63.3 [expr {$gate + 40}] [concat [list 63.3] [lmap r {5 6 7 8} {expr {$gate + 5 * $r}}]]

# The rounding switch on dn is gated by cal, which steps in from the edge under its row
set caljog [expr {$row0 + 45 - 2.5}]
wire cal $caljog {} {57.3 90.5}
riser 57.3 $caljog [expr {$gate + 45}] [list $caljog [expr {$gate + 45}]]

# Front end: its own origin fy, so that it can be redrawn alone
# Capacitors and tap resistors in the lower row, the switches above them upside down,
# so that their gates meet their gate lines above them and the held and switched nodes
# stay in the channel between the rows. The switch drivers sit in a row of their own
# at the top, over the gate lines.
set fy 121.0
proc fe {v} { return [expr {$::fy + $v}] }

place RC 23.86 [fe 0]
place RN 69.1 [fe 0]
placecap CFV 28.4 [fe 0] 1
placecap CFC 34.1 [fe 0] 1
placecap CHP 39.8 [fe 0] 1
placecap CHN 50.5 [fe 0] -1
placecap CFN 57.7 [fe 0] -1
foreach name {MXT MXV MSP MDP} x {30.08 34.21 39.54 43.67} { place $name $x [fe 18.6] FY }
foreach name {MDN MSN MXN MXD} x {49.0 53.13 58.46 62.59} { place $name $x [fe 18.6] FXY }

# Under the capacitors: their bottom plates and the resistors' far ends
capwire vss [fe -1.1] {CFV C2 CFC C2 CHP C2 CHN C2 CFN C2} {0.5 91.5}
wire trc [fe -0.4] {RC R2} {27.65}
wire trn [fe -0.4] {RN R2} {68.35}
riser 27.65 [fe -0.4] [fe 16.05] [list [fe -0.4] [fe 16.05]]
riser 68.35 [fe -0.4] [fe 15.35] [list [fe -0.4] [fe 15.35]]

# Between the rows: tap, vin and the selectors' far ends low, hp and hn high, vss between
wire tap [fe 13.95] {RC R1 RN R1} {2.2}
wire vss [fe 14.65] {RC B RN B} {0.5 91.5}
wire vin [fe 15.35] {MXV S} {1.4}
capwire vin [fe 15.35] {CFV C1}
wire trn [fe 15.35] {MXN S MXD S} {68.35}
capwire trn [fe 15.35] {CFN C1}
wire trc [fe 16.05] {MXT S} {27.65}
capwire trc [fe 16.05] {CFC C1} {32.0}
wire sp [fe 16.75] {MXT D MXT B MXV D MXV B MSP S}
wire sn [fe 16.75] {MSN S MXN D MXN B MXD D MXD B}
wire vss [fe 17.45] {} {0.5 91.5}
wire hp [fe 18.15] {MSP D MSP B MDP D MDP S MDP B} {46.0}
capwire hp [fe 18.15] {CHP C1}
wire hn [fe 18.15] {MDN D MDN S MDN B MSN D MSN B} {50.0}
capwire hn [fe 18.15] {CHN C1}

# Above the switches: their gate lines, gv, gn and gd only as far as their risers
wire vdd [fe 31.25] {MXD G} {3.8}
wire vss [fe 32.65] {MXN G} {91.5}
wire gn [fe 34.05] {MSN G} {52.73}
wire gd [fe 35.45] {MDP G MDN G} {48.0}
wire gv [fe 36.85] {MSP G} {43.27}
wire cal [fe 38.25] {MXV G} {90.5}
wire calb [fe 39.65] {MXT G} {89.6}

# Driver row over the switches, the gn pair mirroring the gv pair and MDG in the middle;
# gates down to trk and gn, drains and sources up to the top channel
foreach name {MGVN MGVP MDGP} x {35.34 39.54 43.67} { place $name $x [fe 41.45] }
foreach name {MDGN MGNP MGNN} x {49.0 53.13 57.33} { place $name $x [fe 41.45] FX }

# Under the drivers: trk in from the right edge, and gn across to MDG. A vss wire
# runs between them, because gv has no such wire beside trk and the two must load alike.
wire trk [fe 41.05] {MGVN G MGVP G MGNP G MGNN G} {95.6}
wire vss [fe 41.75] {} {44.3 53.2}
wire gn [fe 42.45] {MDGP G MDGN G} {52.73}

# Over the drivers: vss, then the three outputs at one height, then vdd
wire vss [fe 44.65] {MGVN S MGVN B MDGN S MDGN B MGNN S MGNN B} {91.5}
wire gv [fe 47.4] {MGVN D MGVP D} {43.27}
wire gd [fe 47.4] {MDGP D MDGN D} {48.0}
wire gn [fe 47.4] {MGNP D MGNN D} {52.73}
wire vdd [fe 48.1] {MGVP S MGVP B MDGP S MDGP B MGNP S MGNP B} {3.8}
set cellheight [fe 49.25]

# Drops from the drivers to the gate lines, gv and gn mirrored
riser 43.27 [fe 36.85] [fe 47.4] [list [fe 36.85] [fe 47.4]]
riser 48.0 [fe 35.45] [fe 47.4] [list [fe 35.45] [fe 47.4]]
riser 52.73 [fe 34.05] [fe 47.4] [list [fe 34.05] [fe 42.45] [fe 47.4]]
riser 44.3 [fe 41.75] [fe 44.65] [list [fe 41.75] [fe 44.65]]

# Edge lines: vin and tap between vss lines at the left, vdd beside them; cal, calb
# and trk at the right; hp and hn down the middle either side of vss
rail vss 0.5 0 $cellheight 0.6
rail vin 1.4 0 [fe 15.35]
rail tap 2.2 0 [fe 13.95]
rail vss 3.0 0 $cellheight
rail vdd 3.8 0 $cellheight
rail calb 89.6 19.5 [fe 39.65]
rail cal 90.5 0 [fe 38.25]
rail vss 91.5 0 $cellheight
rail trk 95.6 12.7 [fe 41.05]
rail vss 48.0 29.95 [fe 17.45]
rail hp 46.0 46.95 [fe 18.15]
rail hn 50.0 46.95 [fe 18.15]

# Ports on the bottom edge
set portx {vin 1.4 tap 2.2 cal 90.5 trim0 10.2 trim1 9.0 trim2 32.1 trim3 7.8 trim4 30.9
    trimb0 85.8 trimb1 87.0 trimb2 63.9 trimb3 88.2 trimb4 65.1 clk 4.6 q 53.95 vdd 3.8 vss 0.5}
set index 0
foreach net $ports {
    set x [nm [dict get $portx $net]]
    box [um [expr {$x - 150}]] 0um [um [expr {$x + 150}]] 0.5um
    label $net c metal4
    port make [incr index]
}

# Names of the nodes that the benches probe
foreach {net x y} [list outp 30.0 32.75 outn 66.0 32.75 dp 40.0 35.55 dn 56.0 35.55 \
        hp 44.0 [fe 18.15] hn 52.0 [fe 18.15] sp 38.0 [fe 16.75] sn 58.0 [fe 16.75] \
        gv 38.0 [fe 47.4] gn 58.0 [fe 47.4] trk 40.0 [fe 41.05] ckd 45.0 1.0] {
    tag $net $x $y
}
tag clk 10.0 1.0
tag q 57.0 14.1

# Save the cell and its GDS
select top cell
puts "kayo_slice: width $width um, height [format %.2f $cellheight] um"
writeall force
gds write $cell.gds
quit -noprompt
