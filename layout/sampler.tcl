# rawtrack sampler layout (Cs array, top-plate switches, output short, hold load), drawn with the kit's Magic device generators

# MOS devices, one finger each, W and L in um; left and right are the diffusion stripes
#   name  type  W  L     left  gate  right
set devices {
    XM1   nfet  1  0.15  vcmi  p1e   xp
    XM3   nfet  2  0.15  xp    p1e   xn
    XM2   nfet  1  0.15  xn    p1e   vcmi
    XM4   nlvt  4  0.35  outp  p1    outn
    XM5   plvt  8  0.35  outp  p1_b  outn
}

# MIM units, top plate first
#   name  W      L      top   bottom
set units {
    A     27.24  27.24  xp    bp_p
    B     27.24  27.24  xn    bp_n
    XC9   22.3   22.3   outp  outn
    XC10  22.3   22.3   outn  outp
}

# Cs column from the top down, common centroid. B is A turned 180 degrees about
# the column centre, wiring included, so both halves see the same parasitics.
# A mirror can't map one half of a common-centroid array onto the other: each
# xp wire that crosses the axis would meet its own image there.
set column {A B B A B A A B}

# dummy ring, both plates on vss; a dummy is as long as the unit edge it faces
# and dummy_depth deep, which is enough to give the outer units inner neighbours
set dummy_depth 4.0

# switch row from left to right, output short from the top down
set switch_row {XM1 XM3 XM2}
set short_column {XM4 XM5}

# geometry in um
set unit_gap 1.2
set side_gap 2.0
set switch_pitch 4.0
set lane_width 1.6
set bus_width 0.6
set stub_reach 1.2
set ring_margin 1.0
set well_gap 1.5

set generators {
    nfet sky130_fd_pr__nfet_01v8
    nlvt sky130_fd_pr__nfet_01v8_lvt
    plvt sky130_fd_pr__pfet_01v8_lvt
}

namespace path ::tcl::mathop

proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }
proc um {v} { return "[format %.3f [grid $v]]um" }
proc place_box {x0 y0 x1 y1} { box values [um $x0] [um $y0] [um $x1] [um $y1] }
proc rect {layer x0 y0 x1 y1} {
    place_box [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}
proc hbar {layer x0 x1 y w} { rect $layer $x0 [- $y [/ $w 2.0]] $x1 [+ $y [/ $w 2.0]] }
proc vbar {layer x y0 y1 w} { rect $layer [- $x [/ $w 2.0]] $y0 [+ $x [/ $w 2.0]] $y1 }
proc to_um {values} {
    set out {}
    foreach v $values { lappend out [grid [magic::i2u $v]] }
    return $out
}
proc selected {layer} {
    select clear
    select top cell
    select area $layer
    set b [to_um [select bbox]]
    select clear
    return $b
}
proc place {cell x y {orientation 0}} {
    box values 0 0 0 0
    if {$orientation == 0} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orientation child 0 0 parent [um $x] [um $y]
    }
}

# vias at (x, y) from one metal up to another, each the kit's smallest cut box,
# with pads of minimum area on the metals between
array set cut {1 0.26 2 0.28 3 0.32 4 1.18}
set metals {li m1 m2 m3 m4 m5}
proc stack {x y from to} {
    global cut metals
    for {set level $from} {$level < $to} {incr level} {
        set h [/ $cut($level) 2.0]
        place_box [- $x $h] [- $y $h] [+ $x $h] [+ $y $h]
        sky130::via${level}_draw
        if {$level > $from} { rect [lindex $metals $level] [- $x 0.3] [- $y 0.3] [+ $x 0.3] [+ $y 0.3] }
    }
}
proc label_port {net layer x y} {
    place_box [- $x 0.1] [- $y 0.1] [+ $x 0.1] [+ $y 0.1]
    label $net center $layer
    port make
}

# guard ring on a box; "vdd" draws an n-tap ring in an n-well
proc ring {net x0 y0 x1 y1} {
    set pfet [expr {$net eq "vdd"}]
    set parameters [dict merge $sky130::ruleset [expr {$pfet ?
        {plus_diff_type nsd plus_contact_type nsc sub_type nwell} :
        {plus_diff_type psd plus_contact_type psc sub_type psub}}] \
        {full_metal 1 glc 1 grc 1 gtc 1 gbc 1 rlcov 100 tbcov 100 viagb 0 viagt 0 viagl 0 viagr 0}]
    place_box [/ [+ $x0 $x1] 2] [/ [+ $y0 $y1] 2] [/ [+ $x0 $x1] 2] [/ [+ $y0 $y1] 2]
    sky130::guard_ring [- $x1 $x0] [- $y1 $y0] $parameters
    # the ring is li; m1 pads on mcons at the middle of each side
    foreach {x y} [list $x0 [/ [+ $y0 $y1] 2] $x1 [/ [+ $y0 $y1] 2] [/ [+ $x0 $x1] 2] $y0 [/ [+ $x0 $x1] 2] $y1] {
        place_box [- $x 0.085] [- $y 0.085] [+ $x 0.085] [+ $y 0.085]
        sky130::mcon_draw
        rect m1 [- $x 0.2] [- $y 0.2] [+ $x 0.2] [+ $y 0.2]
    }
    if {$pfet} { rect nwell [- $x0 0.6] [- $y0 0.6] [+ $x1 0.6] [+ $y1 0.6] }
}

# the generator's gate pads are short of the m1 minimum area; grow them away from the device
proc gate_pads {x y gy0 gy1} {
    rect m1 [- $x 0.115] [+ $y $gy1 -0.2] [+ $x 0.115] [+ $y $gy1 0.25]
    rect m1 [- $x 0.115] [+ $y $gy0 0.2] [+ $x 0.115] [+ $y $gy0 -0.25]
}

# one cell for each MOS size, with its stripes and gate pads
proc mos_cell {type w l} {
    global generators geometry
    set name [string map {. p} "${type}_w${w}_l${l}"]
    if {[info exists geometry($name)]} { return $name }
    set device [dict get $generators $type]
    load $name
    box values 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] \
        [list w $w l $l nf 1 m 1 guard 0 topc 1 botc 1 full_metal 1]]
    select top cell
    set diffcont [expr {$type eq "plvt" ? "pdiffc" : "ndiffc"}]
    set geometry($name) [list bbox [to_um [box values]] contacts [selected $diffcont] gates [selected polycont]]
    save $name
    return $name
}

proc cap_cell {w l} {
    global geometry
    set name [string map {. p} "mim_w${w}_l${l}"]
    if {[info exists geometry($name)]} { return $name }
    load $name
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge \
        [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
    select top cell
    set geometry($name) [list bbox [to_um [box values]] plate [selected mimcc] strip [selected via3]]
    save $name
    return $name
}

# a placed MIM's bounding box, top-plate contact and bottom-plate strip, in the parent
proc cap_shapes {cell x y orientation} {
    global geometry
    set out {}
    foreach key {bbox plate strip} {
        lassign [dict get $geometry($cell) $key] x0 y0 x1 y1
        if {$orientation == 180} { lassign [list [- $x1] [- $y1] [- $x0] [- $y0]] x0 y0 x1 y1 }
        dict set out $key [list [+ $x $x0] [+ $y $y0] [+ $x $x1] [+ $y $y1]]
    }
    return $out
}

# ---- cells ----------------------------------------------------------------

foreach {name type W L left gate right} $devices {
    set device($name) [list cell [mos_cell $type $W $L] left $left gate $gate right $right]
}
foreach {name W L top bottom} $units {
    set unit($name) [list cell [cap_cell $W $L] top $top bottom $bottom W $W L $L]
}
set cs_cell [dict get $unit(A) cell]
lassign [dict get $geometry($cs_cell) bbox] ux0 uy0 ux1 uy1
set side_cell [cap_cell $dummy_depth [dict get $unit(A) L]]
set end_cell [cap_cell [dict get $unit(A) W] $dummy_depth]
set corner_cell [cap_cell $dummy_depth $dummy_depth]
lassign [dict get $geometry($side_cell) bbox] sx0 sy0 sx1 sy1
lassign [dict get $geometry($end_cell) bbox] ex0 ey0 ex1 ey1

load sampler
box values 0 0 0 0

# ---- Cs column and dummy ring ---------------------------------------------

set rows [llength $column]
set pitch [+ [- $uy1 $uy0] $unit_gap]
set column_top [- [* [/ $rows 2.0] $pitch] [/ $unit_gap 2.0]]
set lane_x [+ $ux1 $side_gap $sx1]
set end_y [+ $column_top $unit_gap $ey1]
set array_x [+ $lane_x $sx1]
set array_y [+ $end_y $ey1]

# the left column of the ring keeps orientation 0 and the right one 180, so the
# ring is as point-symmetric as the units
for {set i 0} {$i < $rows} {incr i} {
    set y [* [- [/ [- $rows 1] 2.0] $i] $pitch]
    set half [lindex $column $i]
    set orientation [expr {$half eq "A" ? 0 : 180}]
    place $cs_cell 0 $y $orientation
    set row($i) [list $half $y $orientation]
    place $side_cell [- $lane_x] $y 0
    place $side_cell $lane_x $y 180
}
place $end_cell 0 $end_y 0
place $end_cell 0 [- $end_y] 180
foreach {x y orientation} [list [- $lane_x] $end_y 0 [- $lane_x] [- $end_y] 0 \
        $lane_x $end_y 180 $lane_x [- $end_y] 180] {
    place $corner_cell $x $y $orientation
}

# dummy plates joined on m4 into one vss ring that also shields the lanes
rect m4 [- $array_x] [- $array_y] [+ [- $lane_x] $sx1] $array_y
rect m4 [+ $lane_x $sx0] [- $array_y] $array_x $array_y
rect m4 [- $array_x] [- $end_y $ey1] $array_x [+ $end_y $ey1]
rect m4 [- $array_x] [- [- $end_y] $ey1] $array_x [+ [- $end_y] $ey1]

# ---- lanes over the ring ---------------------------------------------------

# each half's top plates join an m5 lane over the ring on the side of its plate
# contact, its bottom plates an m2 lane under the ring on the other side
set bus_y [- [- $array_y] 2.0]
set port_y [+ $array_y 1.5]
foreach {side top bottom} {-1 xp bp_n 1 xn bp_p} {
    set x [* $side $lane_x]
    vbar m5 $x [- $bus_y 0.8] $array_y $lane_width
    vbar m2 $x [- $end_y] $port_y $bus_width
    label_port $bottom metal2 $x [- $port_y 0.3]
}
for {set i 0} {$i < $rows} {incr i} {
    lassign $row($i) half y orientation
    set side [expr {$orientation == 0 ? -1 : 1}]
    set shapes [cap_shapes $cs_cell 0 $y $orientation]
    lassign [dict get $shapes plate] px0 py0 px1 py1
    lassign [dict get $shapes strip] tx0 ty0 tx1 ty1
    # Magic breaks a MiM contact under a via4, so the via sits on an m4 tab beside the plate
    set edge [expr {$side < 0 ? $px0 : $px1}]
    set via_x [+ $edge [* $side 0.94]]
    rect m4 $edge [- $y 0.75] [+ $edge [* $side 1.6]] [+ $y 0.75]
    hbar m5 [* $side $lane_x] [- $via_x [* $side 0.8]] $y $lane_width
    place_box [- $via_x 0.59] [- $y 0.59] [+ $via_x 0.59] [+ $y 0.59]
    sky130::via4_draw
    set via_x [expr {$side < 0 ? $tx0 - 0.55 : $tx1 + 0.55}]
    hbar m2 [* [- $side] $lane_x] [+ $via_x [* $side 0.25]] $y $bus_width
    stack $via_x $y 2 3
}

# ---- top-plate switches ----------------------------------------------------

# mirrored about x = 0: xp on the left, xn on the right, vcmi outside
set switch_y [- $bus_y 4.0]
set x [* -0.5 [- [llength $switch_row] 1] $switch_pitch]
set gates_y $switch_y
foreach name $switch_row {
    set d $device($name)
    set g $geometry([dict get $d cell])
    place [dict get $d cell] $x $switch_y
    lassign [dict get $g contacts] cx0 cy0 cx1 cy1
    lassign [dict get $g gates] gx0 gy0 gx1 gy1
    dict set device($name) x $x
    dict set device($name) stripes [list [+ $x $cx0 0.085] [+ $x $cx1 -0.085]]
    dict set device($name) pad [+ $switch_y $gy0 0.085]
    gate_pads $x $switch_y $gy0 $gy1
    set gates_y [expr {min($gates_y, $switch_y + $gy0)}]
    set x [+ $x $switch_pitch]
}
set gate_y [- $gates_y 0.6]
set vcmi_y [- $gate_y 1.4]

foreach net {xp xn} side {-1 1} {
    set stripes {}
    foreach name $switch_row {
        foreach which {left right} stripe [dict get $device($name) stripes] {
            if {[dict get $device($name) $which] eq $net} { lappend stripes $stripe }
        }
    }
    set x0 [tcl::mathfunc::min {*}$stripes]
    set x1 [tcl::mathfunc::max {*}$stripes]
    set mid [/ [+ $x0 $x1] 2.0]
    hbar m1 $x0 $x1 $switch_y 0.3
    stack $mid $switch_y 1 2
    vbar m2 $mid $switch_y $bus_y $bus_width
    hbar m2 [* $side $lane_x] $mid $bus_y $bus_width
    stack [* $side $lane_x] $bus_y 2 5
    label_port $net metal2 [* $side [- $lane_x 1.5]] $bus_y
}

foreach name $switch_row {
    set d $device($name)
    foreach which {left right} stripe [dict get $d stripes] side {-1 1} {
        if {[dict get $d $which] ne "vcmi"} { continue }
        set x [+ $stripe [* $side $stub_reach]]
        hbar m1 $stripe $x $switch_y 0.3
        stack $x $switch_y 1 2
        vbar m2 $x $switch_y $vcmi_y $bus_width
    }
    vbar m1 [dict get $d x] [dict get $d pad] $gate_y 0.3
}
set first [dict get $device([lindex $switch_row 0]) x]
set last [dict get $device([lindex $switch_row end]) x]
hbar m1 $first $last $gate_y 0.3
stack 0 $gate_y 1 3
hbar m3 [- $array_x] $array_x $gate_y $bus_width
hbar m2 [- $array_x] $array_x $vcmi_y $bus_width
label_port p1e metal3 [- 1.0 $array_x] $gate_y
label_port vcmi metal2 [- 1.0 $array_x] $vcmi_y

set ring_x [+ $last [lindex [dict get $geometry([dict get $device([lindex $switch_row end]) cell]) bbox] 2] $stub_reach $ring_margin 0.5]
set ring_top [+ $switch_y [- $switch_y $gates_y] 0.6]
ring vss [- $ring_x] $vcmi_y $ring_x $ring_top
label_port vss metal1 [- $ring_x] [/ [+ $ring_top $vcmi_y] 2.0]

# the vss ring of the array reaches the taps between the two top-plate buses
vbar m4 0 $ring_top [- $array_y] 1.2
stack 0 $ring_top 1 4

# ---- output short ------------------------------------------------------------

set y [- $vcmi_y 0.8]
set outputs_y {}
foreach name $short_column {
    set d $device($name)
    set g $geometry([dict get $d cell])
    lassign [dict get $g bbox] bx0 by0 bx1 by1
    lassign [dict get $g contacts] cx0 cy0 cx1 cy1
    lassign [dict get $g gates] gx0 gy0 gx1 gy1
    set first [expr {$name eq [lindex $short_column 0]}]
    if {$first} {
        set gate_y [- $y 0.6]
        set cy [- $gate_y 0.6 $gy1]
    } else {
        set well_top [- $y $well_gap]
        set cy [- $well_top $ring_margin 0.6 $by1]
    }
    place [dict get $d cell] 0 $cy
    gate_pads 0 $cy $gy0 $gy1
    foreach which {left right} stripe [list [+ $cx0 0.085] [- $cx1 0.085]] side {-1 1} {
        set x [+ $stripe [* $side $stub_reach]]
        hbar m1 $stripe $x $cy 0.3
        stack $x $cy 1 3
        lappend outputs_y $cy
    }
    if {$first} {
        vbar m1 0 [+ $cy $gy1 -0.085] $gate_y 0.3
        set ring_bottom [- $cy $by1 $ring_margin]
        ring vss [- $ring_x] $ring_bottom $ring_x $vcmi_y
        set y $ring_bottom
    } else {
        set gate_y [+ $cy $gy0 -0.6]
        vbar m1 0 [+ $cy $gy0 0.085] $gate_y 0.3
        set well_bottom [- $gate_y 0.8]
        set well_x [+ [- $cx1 $cx0] $stub_reach $ring_margin 0.8]
        ring vdd [- $well_x] $well_bottom $well_x $well_top
        label_port vdd metal1 [- $well_x] [/ [+ $well_top $well_bottom] 2.0]
        set y [- $well_bottom 0.6]
    }
    stack 0 $gate_y 1 2
    hbar m2 [- $array_x] $array_x $gate_y $bus_width
    label_port [dict get $d gate] metal2 [- 1.0 $array_x] $gate_y
}
set output_x [+ [lindex [dict get $g contacts] 2] -0.085 $stub_reach]

# ---- hold load -------------------------------------------------------------

# XC10 is XC9 turned 180 degrees: each output has one top and one bottom plate,
# and joins them down its own side of the pair
set cell [dict get $unit(XC9) cell]
lassign [dict get $geometry($cell) bbox] hx0 hy0 hx1 hy1
set join_y [- $y 1.5]
set upper [- $join_y 1.5 $hy1]
set lower [- $upper [- $hy1 $hy0] $unit_gap]
place $cell 0 $upper 0
place $cell 0 $lower 180
set column_x [+ $hx1 1.0]
foreach net {outp outn} side {-1 1} {
    set x [* $side $column_x]
    vbar m4 $x [- $lower 8.0] $join_y 1.0
    foreach centre [list $upper $lower] orientation {0 180} name {XC9 XC10} {
        set shapes [cap_shapes $cell 0 $centre $orientation]
        lassign [dict get $shapes plate] px0 py0 px1 py1
        set reach [expr {$side < 0 ? $px0 + 0.6 : $px1 - 0.6}]
        if {[dict get $unit($name) top] ne $net} {
            lassign [dict get $shapes strip] tx0 ty0 tx1 ty1
            set reach [expr {$side < 0 ? $tx1 + 0.08 : $tx0 - 0.08}]
        }
        rect m4 $x [- $centre 8.0] $reach [+ $centre 8.0]
    }
    stack $x $join_y 3 4
    hbar m3 $x [* $side $output_x] $join_y $bus_width
    vbar m3 [* $side $output_x] $join_y [tcl::mathfunc::max {*}$outputs_y] $bus_width
    label_port $net metal3 [* $side $output_x] [+ $join_y 1.0]
}

# p1e_b drives no device here; a labelled stub keeps the pins equal to the schematic's
hbar m2 [- $array_x] [- 2.0 $array_x] [- $lower $hy1 1.0] $bus_width
label_port p1e_b metal2 [- 1.0 $array_x] [- $lower $hy1 1.0]

# ---- output ---------------------------------------------------------------

select top cell
puts "sampler bbox [to_um [box values]]"
writeall force
gds write sampler.gds
quit -noprompt
