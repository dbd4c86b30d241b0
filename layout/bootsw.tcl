# rawtrack bootstrapped switch, drawn with the kit's Magic device generators

# device sizes; W is the whole device in um, split into equal units
#   name  type  W     L     units  drain  gate   source
set devices {
    M1    nfet  6     0.15  2      out    gate   in
    M2    nfet  1     0.15  1      bot    gate   in
    M3    nfet  2     0.15  1      bot    en_b   vss
    M6    nfet  0.5   0.15  1      pgate  en     bot
    M7    nfet  0.42  1     1      pgate  gate   bot
    M9    nfet  1     0.15  1      gate   vdd    mid
    M10   nfet  1     0.5   1      mid    en_b   vss
    M14   nfet  0.42  0.15  1      en_pu  en_b   vss
    M4    pfet  1     0.5   1      vdd    gate   top
    M5    pfet  2     0.15  1      gate   pgate  top
    M8    pfet  1     0.5   1      pgate  en_pu  vdd
    M11   pfet  1     0.15  1      mid    en_b   vdd
    M13   pfet  0.5   0.15  1      mid    en     mid
}

# tiers from the bottom up, each with the track order of its body and gate
# channels from the bottom up; "|" leaves room for a well between units.
# The main switch sits at the right end, next to the gate column. Its in and
# out tracks lie next to the devices, so their stripes are short, and the
# gate track lies at the far side of the channel, where nothing of in or out
# crosses it.
set tiers {
    nfets {M14 M10 M3 M6 M7 M9 M2 M1 M1}
          {gate pgate vss en_pu mid bot in out}
          {gate vdd en_b en}
    pfets {M13 | M8 M11 | M4 M5}
          {vdd mid pgate top gate}
          {gate pgate en_pu en_b en}
}

# guard rings: net, tier, first and last unit; M4 and M5 have their bulk on
# top and the dummy M13 on mid, so each gets a well of its own
set rings {
    vss  nfets 0 end
    mid  pfets 0 0
    vdd  pfets 1 2
    top  pfets 3 4
}

# R8 stands left of the tiers between its two tracks; the boost capacitor
# stands right of the columns, bottom plate on bot, top plate on top
set resistor {R8 18 en_pu nfets body en pfets gate}
set capacitor {C1 15.66 15.66 top bot}

# columns from the tiers outward; gate first, so its tracks stay short
set columns {gate pgate mid vdd en_b en en_pu}
set ports {in out en en_b vdd vss}

# geometry in um
set track_width 0.5
set track_space 0.3
set column_width 0.5
set column_space 0.4
set unit_gap 0.6
set well_gap 5.0
set ring_gap 4.0
set ring_margin 1.2
set side_gap 1.5

set generators {
    pfet sky130_fd_pr__pfet_01v8
    nfet sky130_fd_pr__nfet_01v8
}

namespace path ::tcl::mathop

proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }
proc um {v} { return "[format %.3f [grid $v]]um" }
proc place_box {x0 y0 x1 y1} { box values [um $x0] [um $y0] [um $x1] [um $y1] }
proc rect {layer x0 y0 x1 y1} { place_box $x0 $y0 $x1 $y1; paint $layer }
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
proc via1 {x y} { place_box [- $x 0.13] [- $y 0.2] [+ $x 0.13] [+ $y 0.2]; sky130::via1_draw }
proc via2 {x y} { place_box [- $x 0.2] [- $y 0.2] [+ $x 0.2] [+ $y 0.2]; sky130::via2_draw }
proc via3 {x y} { place_box [- $x 0.2] [- $y 0.2] [+ $x 0.2] [+ $y 0.2]; sky130::via3_draw }

# one cell for each unit size
proc unit_cell {type w l} {
    global generators geometry
    set name [string map {. p} "bootsw_${type}_w${w}_l${l}"]
    if {[info exists geometry($name)]} { return $name }
    set device [dict get $generators $type]
    load $name
    box values 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] \
        [list w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1]]
    select top cell
    set bbox [to_um [box values]]
    set diffcont [expr {$type eq "pfet" ? "pdiffc" : "ndiffc"}]
    set geometry($name) [list bbox $bbox contacts [selected $diffcont] gates [selected polycont]]
    save $name
    return $name
}

# record a connection on a track
proc connect {key net x} {
    global reach
    if {![info exists reach($key,$net)]} { set reach($key,$net) [list $x $x]; return }
    lassign $reach($key,$net) lo hi
    set reach($key,$net) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
}

# stack a channel's tracks upward from y
proc channel {key order y} {
    global track_y track_width track_space
    foreach net $order {
        set track_y($key,$net) [+ $y [/ $track_width 2.0]]
        set y [expr {$y + $track_width + $track_space}]
    }
    return $y
}

proc track {key net} {
    global track_y
    if {![info exists track_y($key,$net)]} { error "no track for $net in $key" }
    return $track_y($key,$net)
}

# ---- devices -------------------------------------------------------------

foreach {name type W L units drain gate source} $devices {
    set w [grid [expr {double($W) / $units}]]
    set device($name) [list cell [unit_cell $type $w $L] drain $drain gate $gate source $source units $units]
    set used($name) 0
}

load bootsw
box values 0 0 0 0

# ---- tiers ---------------------------------------------------------------

set y 0.0
foreach {tier pattern body_order gate_order} $tiers {
    if {$y > 0} { set y [+ $y $ring_gap] }
    set tier_bottom($tier) $y
    set y [channel $tier,body $body_order $y]
    set base [+ $y 1.0]

    # tiers end flush at x = 0, so every tier's tracks reach the columns short
    set x 0.0
    foreach token $pattern {
        if {$token eq "|"} { set x [- $x $well_gap]; continue }
        lassign [dict get $geometry([dict get $device($token) cell]) bbox] bx0 by0 bx1 by1
        set x [expr {$x - ($bx1 - $bx0) - $unit_gap}]
    }
    set x [+ $x $unit_gap]
    set placed {}
    foreach token $pattern {
        if {$token eq "|"} { set x [+ $x $well_gap]; continue }
        set cell [dict get $device($token) cell]
        lassign [dict get $geometry($cell) bbox] bx0 by0 bx1 by1
        lassign [dict get $geometry($cell) contacts] cx0 cy0 cx1 cy1
        set ox [- $x $bx0]
        set oy [+ [- $base $cy0] 0.06]
        box values 0 0 0 0
        getcell $cell child 0 0 parent [um $ox] [um $oy]
        lappend placed [list $token $ox $oy]
        set unit_box($tier,[expr {[llength $placed] - 1}]) [list [+ $ox $bx0] [+ $oy $by0] [+ $ox $bx1] [+ $oy $by1]]
        set x [expr {$x + $bx1 - $bx0 + $unit_gap}]
    }
    set tier_units($tier) [llength $placed]

    # gate channel above the tallest unit
    set pads $base
    foreach unit $placed {
        lassign $unit token ox oy
        lassign [dict get $geometry([dict get $device($token) cell]) gates] gx0 gy0 gx1 gy1
        set pads [expr {max($pads, $oy + $gy1 + 0.03)}]
    }
    set y [channel $tier,gate $gate_order [+ $pads 0.8]]
    set tier_top($tier) [- $y $track_space]

    # source and drain down to the body channel, gate up to the gate channel;
    # the second unit of a device is mirrored so that its drains meet
    foreach unit $placed {
        lassign $unit token ox oy
        set d $device($token)
        set g $geometry([dict get $d cell])
        lassign [dict get $g contacts] cx0 cy0 cx1 cy1
        lassign [dict get $g gates] gx0 gy0 gx1 gy1
        set nets [list [dict get $d source] [dict get $d drain]]
        if {$used($token) % 2 == 1} { set nets [lreverse $nets] }
        incr used($token)
        set stripes [list [+ $ox $cx0 0.085] [- [+ $ox $cx1] 0.085]]
        foreach net $nets sx $stripes {
            set ty [track $tier,body $net]
            rect m1 [- $sx 0.115] [- $ty 0.2] [+ $sx 0.115] [+ $oy $cy0]
            via1 $sx $ty
            connect $tier,body $net $sx
        }

        # a dummy's two vias sit closer than metal1 spacing: join them
        if {[lindex $nets 0] eq [lindex $nets 1]} {
            set ty [track $tier,body [lindex $nets 0]]
            rect m1 [lindex $stripes 0] [- $ty 0.2] [lindex $stripes 1] [+ $ty 0.2]
        }
        set net [dict get $d gate]
        set ty [track $tier,gate $net]
        set centre [+ $ox [/ [+ $gx0 $gx1] 2]]
        rect m1 [+ $ox [- $gx0 0.06]] [+ $oy [- $gy0 0.03]] [+ $ox [+ $gx1 0.06]] [+ $oy [+ $gy1 0.03]]
        rect m1 [- $centre 0.13] [+ $oy $gy0] [+ $centre 0.13] [+ $ty 0.25]
        via1 $centre $ty
        connect $tier,gate $net $centre
    }
}

foreach name [array names used] {
    if {$used($name) != [dict get $device($name) units]} {
        error "$name has [dict get $device($name) units] units but $used($name) are placed"
    }
}

# ---- guard rings and wells -----------------------------------------------

set left_edge 1e9
set right_edge -1e9
foreach {net tier first last} $rings {
    set x0 1e9; set x1 -1e9
    set b [expr {$last eq "end" ? $tier_units($tier) - 1 : $last}]
    for {set i $first} {$i <= $b} {incr i} {
        lassign $unit_box($tier,$i) ux0 uy0 ux1 uy1
        set x0 [expr {min($x0, $ux0)}]; set x1 [expr {max($x1, $ux1)}]
    }
    set x0 [- $x0 $ring_margin]; set x1 [+ $x1 $ring_margin]
    set y0 [- $tier_bottom($tier) $ring_margin]; set y1 [+ $tier_top($tier) $ring_margin]
    set pfet [expr {$net ne "vss"}]
    set parameters [dict merge $sky130::ruleset [expr {$pfet ?
        {plus_diff_type nsd plus_contact_type nsc sub_type nwell} :
        {plus_diff_type psd plus_contact_type psc sub_type psub}}] \
        {full_metal 1 glc 1 grc 1 gtc 1 gbc 1 rlcov 100 tbcov 100 viagb 0 viagt 0 viagl 0 viagr 0}]
    place_box [/ [+ $x0 $x1] 2] [/ [+ $y0 $y1] 2] [/ [+ $x0 $x1] 2] [/ [+ $y0 $y1] 2]
    sky130::guard_ring [- $x1 $x0] [- $y1 $y0] $parameters
    if {$pfet} { rect nwell [- $x0 0.6] [- $y0 0.6] [+ $x1 0.6] [+ $y1 0.6] }

    # ring joins its net's track on both sides
    set ty [track $tier,body $net]
    foreach rx [list $x0 $x1] {
        place_box [- $rx 0.085] [- $ty 0.085] [+ $rx 0.085] [+ $ty 0.085]
        sky130::mcon_draw
        via1 $rx $ty
        connect $tier,body $net $rx
    }
    set left_edge [expr {min($left_edge, $x0 - 0.6)}]
    set right_edge [expr {max($right_edge, $x1 + 0.6)}]
}

# ---- precharge resistor --------------------------------------------------

lassign $resistor name length low_net low_tier low_channel high_net high_tier high_channel
load bootsw_res_l$length
box values 0 0 0 0
sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge \
    [sky130::sky130_fd_pr__res_high_po_0p35_defaults] [list l $length guard 0]]
select top cell
lassign [to_um [box values]] rx0 ry0 rx1 ry1
save bootsw_res_l$length
load bootsw

set low_y [track $low_tier,$low_channel $low_net]
set high_y [track $high_tier,$high_channel $high_net]
set rx [- $left_edge $side_gap $rx1]
set ry [/ [+ $low_y $high_y] 2]
box values 0 0 0 0
getcell bootsw_res_l$length child 0 0 parent [um $rx] [um $ry]
foreach net [list $low_net $high_net] ty [list $low_y $high_y] end [list [+ $ry $ry0 1.0] [- [+ $ry $ry1] 1.0]] {
    rect m1 [- $rx 0.13] [expr {min($ty, $end) - 0.25}] [+ $rx 0.13] [expr {max($ty, $end) + 0.25}]
    via1 $rx $ty
}
connect $low_tier,$low_channel $low_net $rx
connect $high_tier,$high_channel $high_net $rx

# ---- columns -------------------------------------------------------------

set x [+ $right_edge $side_gap]
foreach net $columns {
    set column_x($net) [+ $x [/ $column_width 2]]
    set x [expr {$x + $column_width + $column_space}]
}
set pad_x [+ $x 0.6]

# ---- boost capacitor -----------------------------------------------------

# The bottom plate takes its track on metal3 near the plate's lower edge; the
# top plate comes in on metal4 from a via stack where its track ends, then
# drops onto the plate's centre.
lassign $capacitor name cw cl top_net bottom_net
load bootsw_mim
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge \
    [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $cw l $cl]]
lassign [selected metal3] mx0 my0 mx1 my1
lassign [selected mimcap] cx0 cy0 cx1 cy1
save bootsw_mim
load bootsw

set top_y [track pfets,body $top_net]
set bottom_y [track nfets,body $bottom_net]
set ox [- [+ $pad_x 1.2] $mx0]
set oy [- $bottom_y 0.6 $my0]
box values 0 0 0 0
getcell bootsw_mim child 0 0 parent [um $ox] [um $oy]
set plate_x [+ $ox [/ [+ $cx0 $cx1] 2]]
set plate_y [+ $oy [/ [+ $cy0 $cy1] 2]]

via2 $pad_x $top_y
via3 $pad_x $top_y
rect m3 [- $pad_x 0.3] [- $top_y 0.3] [+ $pad_x 0.3] [+ $top_y 0.3]
rect m4 [- $pad_x 0.3] [- $top_y 0.3] [+ $plate_x 0.3] [+ $top_y 0.3]
rect m4 [- $plate_x 0.3] [expr {min($top_y, $plate_y) - 0.3}] [+ $plate_x 0.3] [expr {max($top_y, $plate_y) + 0.3}]
connect pfets,body $top_net $pad_x
via2 $pad_x $bottom_y
rect m3 [- $pad_x 0.2] [- $bottom_y 0.3] [+ $ox $mx0 0.5] [+ $bottom_y 0.3]
connect nfets,body $bottom_net $pad_x

# ---- tracks and columns ----------------------------------------------------

foreach key [array names reach] {
    lassign [split $key ,] tier channel net
    lassign $reach($key) lo hi
    set ty [track $tier,$channel $net]
    if {[info exists column_x($net)]} {
        set cx $column_x($net)
        set hi [expr {max($hi, $cx)}]
        via2 $cx $ty
        lappend span($net) $ty
    }
    rect m2 [- $lo 0.25] [- $ty [/ $track_width 2]] [+ $hi 0.25] [+ $ty [/ $track_width 2]]
}

foreach net $columns {
    if {![info exists span($net)] || [llength $span($net)] < 2} { error "column $net joins no two tracks" }
    set ys [lsort -real $span($net)]
    set cx $column_x($net)
    rect m3 [- $cx [/ $column_width 2]] [- [lindex $ys 0] 0.25] [+ $cx [/ $column_width 2]] [+ [lindex $ys end] 0.25]
}

# ports on their columns, or else on their one track
foreach net $ports {
    if {[info exists column_x($net)]} {
        set ys [lsort -real $span($net)]
        set cx $column_x($net)
        place_box [- $cx [/ $column_width 2]] [- [lindex $ys 0] 0.25] [+ $cx [/ $column_width 2]] [+ [lindex $ys 0] 0.25]
        label $net center metal3
    } else {
        set keys [array names reach "*,$net"]
        if {[llength $keys] != 1} { error "port $net needs a column" }
        lassign [split [lindex $keys 0] ,] tier channel
        lassign $reach([lindex $keys 0]) lo hi
        set ty [track $tier,$channel $net]
        place_box $lo [- $ty 0.25] [+ $lo 0.5] [+ $ty 0.25]
        label $net center metal2
    }
    port make
}

# ---- output ---------------------------------------------------------------

select top cell
puts "bootsw bbox [to_um [box values]]"
writeall force
gds write bootsw.gds
quit -noprompt
