# rawtrack bias and vcmi buffer, two cells drawn with the kit's Magic device generators
#
# Both cells share the drawing below and differ only in their tables. The vcmi buffer is a
# cell of its own, so that the vcmi bench can open its loop between its cs and cs_in pins.

# ---- the bias ------------------------------------------------------------

# device sizes
# W is the whole device in um, split into units of equal fingers; drain goes on the inner stripes.
# Every mirror finger is as wide as in the schematic (M1 18.67 um, the sinks 14, the sources
# 10 and 15), because the models' width terms move a copy with its finger: halves of M1 raise
# the OTA's sink copy by 1.2 % at ss_cold, and halves of the 14 um sinks lower the vbp copy by
# 1.6 %.
#   name  type  W      L     units fingers  drain  gate   source
set block(bias,devices) {
    M1    nfet  18.67  7     1  1    yn     iref   vss
    M3    nfet  14     7     1  1    vbp    iref   vss
    M6    nfet  14     7     1  1    vbpc   iref   vss
    M18   nfet  14     7     1  1    rf     vbn    vss
    M19   nfet  14     7     1  1    rf     vbcm   vss
    DN    nfet  28     7     2  1    vss    vss    vss
    M12   nfet  3.2    7     1  1    zn     vbnc   vss
    M2    nfet  26.67  3     1  5    iref   vbnc   yn
    M11   nfet  20     3     1  4    vbnc   vbnc   zn
    M17   nfet  20     3     1  2    vbcm   vbnc   rf
    M40   nfet  1      2     1  1    iref   iref   yn
    M21   nfet  0.42   0.15  1  1    en     pd     vss
    M24   nfet  1      0.5   1  1    iref   pd     vss
    M25   nfet  1      0.5   1  1    vbnc   pd     vss
    M26   nfet  1      0.5   1  1    vbcm   pd     vss
    M4    pfet  30     6     3  1    pu     vbp    vdd
    M9    pfet  30     6     3  1    nu     vbp    vdd
    M15   pfet  30     6     3  1    rs     vbp    vdd
    M13   pfet  30     6     2  1    ct     vbp    vdd
    M7    pfet  16     6     1  1    pw     vbpc   vdd
    DP    pfet  20     6     2  1    vdd    vdd    vdd
    M14   pfet  500    0.5   4  25   rf     vcmi   ct
    M5    pfet  25     1     1  5    vbp    vbpc   pu
    M8    pfet  25     1     1  5    vbpc   vbpc   pw
    M10   pfet  25     1     1  5    vbnc   vbpc   nu
    M16   pfet  25     1     1  5    vbcm   vbpc   rs
    M20   pfet  0.84   0.15  1  1    en     pd     vdd
    M22   pfet  2      0.5   1  1    vbp    en     vdd
    M23   pfet  1      0.5   1  1    vbpc   en     vdd
}

# poly resistors from the bottom up, with the nets at their left and right ends
#   name  L    left   right
set block(bias,resistors) {
    R1    5    iref   vbn
}

set block(bias,capacitor) {}

# tiers from the bottom up; "|" leaves room for a well between units. The sinks stand
# symmetric about M1, the vbp sources share one centroid, and the vbcm replica's pair
# M14 lies beside its tail M13.
set block(bias,tiers) {
    res      {}
    sinks    {DN M18 M3 M1 M6 M19 DN}
    nsmall   {M21 M24 M25 M26 M40 M12 M2 M11 M17}
    wells    {M5 | M8 | M10 | M16 | M7 M20 M22 M23}
    sources  {DP M9 M4 M15 M15 M13 M4 M13 M9 M9 M4 M15 DP}
    replica  {M14 M14 M14 M14}
}

# guard rings: net, tier, first and last unit (end = last); one a tier keeps every
# diffusion within 15 um of a tap
set block(bias,rings) {
    vss   res       0 end
    vss   sinks     0 end
    vss   nsmall    0 end
    pu    wells     0 0
    pw    wells     1 1
    nu    wells     2 2
    rs    wells     3 3
    vdd   wells     4 end
    vdd   sources   0 end
    ct    replica   0 end
}

# spine columns from the array outward on each side
set block(bias,left_columns) {vss vdd iref yn vbp vbpc pu pw en pd}
set block(bias,right_columns) {vss vdd vbn vbnc zn vbcm rf ct rs nu vcmi}

# track order in a channel from the bottom up
set block(bias,track_order) {vss vdd iref yn vbp vbpc pu pw vbn vbnc zn vbcm rf ct rs nu vcmi en pd}
set block(bias,ports) {iref vbp vbpc vbn vbnc vbcm vcmi vdd vss pd}
set block(bias,column_space) 0.3

# ---- the vcmi buffer ------------------------------------------------------

# device sizes
# W is the whole device in um, split into units of equal fingers; drain goes on the inner stripes.
# The iref sinks keep the schematic's 14 um fingers, as the bias's M1 copies into them.
#   name  type  W      L     units fingers  drain  gate   source
set block(vcmibuf,devices) {
    M5    nfet  14     7     1  1    ta     iref   vss
    M9    nfet  70     7     5  1    vcmi   iref   vss
    DN    nfet  28     7     2  1    vss    vss    vss
    M3    nfet  5      4     2  1    o1     cs_in  ta
    M4    nfet  5      4     2  1    d1     rref   ta
    DB    nfet  5      4     2  1    vss    vss    vss
    M8    nfet  60     0.5   1  6    vdd    o1     vcmi
    M11   nfet  1      0.5   1  1    o1     pd     vss
    M12   nfet  1      0.5   1  1    vcmi   pd     vss
    M2    pfet  248    0.5   2  31   vcmi   vcmi   cs
    M1    pfet  15     6     1  1    cs     vbp    vdd
    M6    plvt  8      1     1  1    d1     d1     vdd
    M7    plvt  8      1     1  1    o1     d1     vdd
    M10   pfet  4      0.5   1  1    net1   pd     vdd
}

# poly resistors from the bottom up, with the nets at their left and right ends; the
# divider is one string of equal segments between dummies
#   name  L    left   right
set block(vcmibuf,resistors) {
    DR1   100  vss    vss
    R1    100  vss    r1
    R2    100  r2     r1
    R3    100  r2     r3
    R4    100  r4     r3
    R5    100  r4     r5
    R6    100  r6     r5
    R7    100  r6     rref
    R8    100  r8     rref
    R9    100  r8     net1
    DR2   100  vss    vss
}

# the MIM lies over the divider and the sinks, top plate first
set block(vcmibuf,capacitor) {C1 30 30 o1 vss}

# tiers from the bottom up; "|" leaves room for a well between units. The error pair is
# common-centroid between dummies, and the pair replica M2 lies beside its source M1.
set block(vcmibuf,tiers) {
    res      {}
    sinks    {DN M9 M9 M5 M9 M9 M9 DN DB M4 M3 M3 M4 DB M8 M11 M12}
    wells    {M2 M2 | M1 M6 M7 M10}
}

# guard rings: net, tier, first and last unit (end = last); one a tier keeps every
# diffusion within 15 um of a tap
set block(vcmibuf,rings) {
    vss   res       0 end
    vss   sinks     0 end
    cs    wells     0 1
    vdd   wells     2 end
}

# spine columns from the array outward on each side
set block(vcmibuf,left_columns) {vss vdd iref vbp ta d1 o1 pd}
set block(vcmibuf,right_columns) {vss vdd vcmi cs cs_in rref net1}

# track order in a channel from the bottom up
set block(vcmibuf,track_order) {vss vdd iref vbp cs cs_in vcmi ta d1 o1 rref net1 pd}
set block(vcmibuf,ports) {iref vbp vcmi cs cs_in vdd vss pd}

# columns 0.35 um apart, to clear the MIM's via3
set block(vcmibuf,column_space) 0.35

# geometry in um
set wide_nets {vdd vss}
set track_width 0.4
set wide_track 1.0
set track_space 0.25
set column_width 0.4
set wide_column 1.0
set unit_gap 0.4
set well_gap 5.0
set ring_gap 3.0
set same_well_gap 2.5
set mixed_ring_gap 3.5
set well_ring_gap 4.6
set ring_margin 0.9
set resistor_pitch 1.0

set generators {
    pfet sky130_fd_pr__pfet_01v8
    plvt sky130_fd_pr__pfet_01v8_lvt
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
proc via1 {x y h} { place_box [- $x 0.13] [- $y $h] [+ $x 0.13] [+ $y $h]; sky130::via1_draw }

# one cell for each unit size, with the geometry routing needs; the names carry the block's
# prefix, since the macro reads every block's cells into one library
proc unit_cell {type w l fingers} {
    global generators geometry drawn
    set name [string map {. p} "${drawn}_${type}_w${w}_l${l}_f${fingers}"]
    if {[info exists geometry($name)]} { return $name }
    set device [dict get $generators $type]
    load $name
    box values 0 0 0 0
    set parameters [dict merge [sky130::${device}_defaults] \
        [list w $w l $l nf $fingers m 1 guard 0 topc 1 botc 0 full_metal 1]]
    sky130::${device}_draw $parameters
    select top cell
    set bbox [to_um [box values]]
    set diffcont [expr {$type eq "nfet" ? "ndiffc" : "pdiffc"}]
    set geometry($name) [list bbox $bbox contacts [selected $diffcont] gates [selected polycont] fingers $fingers]
    save $name
    return $name
}

proc resistor_cell {l} {
    global geometry drawn
    set name [string map {. p} "${drawn}_rhigh_l${l}"]
    if {[info exists geometry($name)]} { return $name }
    load $name
    box values 0 0 0 0
    sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge \
        [sky130::sky130_fd_pr__res_high_po_0p35_defaults] [list l $l nx 1 guard 0 full_metal 1]]
    select top cell
    set geometry($name) [list bbox [to_um [box values]] metal [selected metal1]]
    save $name
    return $name
}

proc cap_cell {w l} {
    global geometry drawn
    set name "${drawn}_mim_w${w}_l${l}"
    load $name
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge \
        [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
    select top cell
    set geometry($name) [list bbox [to_um [box values]] plate [selected mimcap] \
        bottom [selected via3] m3 [selected metal3]]
    save $name
    return $name
}

proc width_of {net kind} {
    global wide_nets track_width wide_track column_width wide_column
    set wide [expr {[lsearch $wide_nets $net] >= 0}]
    if {$kind eq "track"} { return [expr {$wide ? $wide_track : $track_width}] }
    return [expr {$wide ? $wide_column : $column_width}]
}

# stack tracks upward from y
proc channel {nets y} {
    global track_order track_space
    set placed {}
    foreach net $track_order {
        if {[lsearch $nets $net] < 0} { continue }
        set w [width_of $net track]
        dict set placed $net [+ $y [/ $w 2.0]]
        set y [expr {$y + $w + $track_space}]
    }
    foreach net $nets {
        if {![dict exists $placed $net]} { error "no track for net $net" }
    }
    return [list $placed $y]
}

# sides of the spine a net uses
proc sides {net} {
    global left_columns right_columns
    set left [expr {[lsearch $left_columns $net] >= 0}]
    set right [expr {[lsearch $right_columns $net] >= 0}]
    if {$left && $right} { return both }
    if {$left} { return left }
    if {$right} { return right }
    error "net $net has no column"
}

# record a connection on a track
proc connect {channel net x} {
    global reach
    set key "$channel,$net"
    if {![info exists reach($key)]} { set reach($key) [list $x $x]; return }
    lassign $reach($key) lo hi
    set reach($key) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
}

proc ring_nets {tier} {
    global rings
    set nets {}
    foreach {net member first last} $rings {
        if {$member eq $tier} { lappend nets $net }
    }
    return $nets
}

# ---- the two cells ----------------------------------------------------------

foreach drawn {bias vcmibuf} {
    foreach key {devices resistors capacitor tiers rings left_columns right_columns track_order ports column_space} { set $key $block($drawn,$key) }
    foreach table {device used unit_box tier_bottom tier_top tracks reach ring_box column_x span labelled} {
        array unset $table
    }

    # ---- unit cells and device lookup ----------------------------------------

    foreach {name type W L units fingers drain gate source} $devices {
        set w [grid [expr {double($W) / ($units * $fingers)}]]
        set cell [unit_cell $type $w $L $fingers]
        set device($name) [list cell $cell drain $drain gate $gate source $source units $units]
        set used($name) 0
    }
    # the resistors' right ends line up
    set resistor_extent 0.0
    foreach {name L left right} $resistors {
        set cell [resistor_cell $L]
        set device($name) [list cell $cell left $left right $right]
        set resistor_extent [expr {max($resistor_extent, [lindex [dict get $geometry($cell) bbox] 3])}]
    }
    if {$capacitor ne ""} {
        lassign $capacitor cap_name cap_w cap_l cap_top cap_bottom
        set cap [cap_cell $cap_w $cap_l]
    }

    load $drawn
    box values 0 0 0 0

    set y 0.0
    set previous_nets {}
    foreach {tier pattern} $tiers {
        # two tiers with wells of different nets keep their wells apart
        set ring_of_tier [ring_nets $tier]
        set below [lsearch -all -inline -not $previous_nets vss]
        set above [lsearch -all -inline -not $ring_of_tier vss]
        set gap $ring_gap
        if {[llength $below] != [llength $above]} { set gap $mixed_ring_gap }
        if {[llength $below] && [llength $above]} {
            set gap [expr {[lsort -unique [concat $below $above]] eq "vdd" ? $same_well_gap : $well_ring_gap}]
        }
        if {$previous_nets ne "" || $ring_of_tier ne ""} { set y [+ $y $gap] }
        set previous_nets $ring_of_tier
        set tier_bottom($tier) $y

        if {$tier eq "res"} {
            # resistor segments lie along x; the ring's net gets the only track
            lassign [channel $ring_of_tier $y] body_tracks y
            set tracks($tier,body) $body_tracks
            set row_y [+ $y 0.8]
            set index 0
            set rows {}
            foreach {name L left right} $resistors {
                set cell [dict get $device($name) cell]
                lassign [dict get $geometry($cell) metal] mx0 my0 mx1 my1
                set outer $my1
                set cx [- $resistor_extent [lindex [dict get $geometry($cell) bbox] 3]]
                box values 0 0 0 0
                getcell $cell 90 child 0 0 parent [um $cx] [um $row_y]
                set unit_box($tier,$index) [list [- $cx $outer] [- $row_y 0.175] [+ $cx $outer] [+ $row_y 0.175]]
                lappend rows [list $name $row_y [- $cx $outer] [+ $cx $outer] $left $right]
                incr index
                set row_y [+ $row_y $resistor_pitch]
            }
            set tier_top($tier) [- $row_y $resistor_pitch]
            set y $tier_top($tier)
            continue
        }

        # tier width and the nets of its channels
        set width 0.0
        set count 0
        set body_nets {}
        set gate_nets {}
        foreach token $pattern {
            if {$token eq "|"} { set width [+ $width $well_gap]; continue }
            lassign [dict get $geometry([dict get $device($token) cell]) bbox] bx0 by0 bx1 by1
            set width [expr {$width + $bx1 - $bx0 + ($count > 0 ? $unit_gap : 0)}]
            incr count
            lappend body_nets [dict get $device($token) drain] [dict get $device($token) source]
            lappend gate_nets [dict get $device($token) gate]
        }
        set body_nets [concat $body_nets $ring_of_tier]
        lassign [channel [lsort -unique $body_nets] $y] body_tracks y
        set tracks($tier,body) $body_tracks
        set base [+ $y 1.0]

        set x [expr {-$width / 2.0}]
        set placed {}
        foreach token $pattern {
            if {$token eq "|"} { set x [+ $x $well_gap]; continue }
            set cell [dict get $device($token) cell]
            set g $geometry($cell)
            lassign [dict get $g bbox] bx0 by0 bx1 by1
            set ox [- $x $bx0]
            lassign [dict get $g contacts] cx0 cy0 cx1 cy1
            set oy [+ [- $base $cy0] 0.06]
            box values 0 0 0 0
            getcell $cell child 0 0 parent [um $ox] [um $oy]
            lappend placed [list $token $ox $oy]
            set unit_box($tier,[expr {[llength $placed] - 1}]) [list [+ $ox $bx0] [+ $oy $by0] [+ $ox $bx1] [+ $oy $by1]]
            set x [expr {$x + $bx1 - $bx0 + $unit_gap}]
        }

        # gate channel above the tallest unit
        set pads $base
        foreach unit $placed {
            lassign $unit token ox oy
            lassign [dict get $geometry([dict get $device($token) cell]) gates] gx0 gy0 gx1 gy1
            set pads [expr {max($pads, $oy + $gy1 + 0.03)}]
        }
        lassign [channel [lsort -unique $gate_nets] [+ $pads 0.5]] gate_tracks y
        set tracks($tier,gate) $gate_tracks
        set tier_top($tier) [- $y $track_space]

        # stripes down to the body channel, gate bar and riser up to the gate channel
        foreach unit $placed {
            lassign $unit token ox oy
            set d $device($token)
            incr used($token)
            set g $geometry([dict get $d cell])
            lassign [dict get $g contacts] cx0 cy0 cx1 cy1
            lassign [dict get $g gates] gx0 gy0 gx1 gy1
            set fingers [dict get $g fingers]
            set pitch [expr {($cx1 - $cx0 - 0.17) / $fingers}]
            set centre [+ $ox [/ [+ $cx0 $cx1] 2]]
            set even [dict get $d source]
            set odd [dict get $d drain]
            for {set i 0} {$i <= $fingers} {incr i} {
                set net [expr {$i % 2 == 0 ? $even : $odd}]
                set sx [expr {$ox + $cx0 + 0.085 + $i * $pitch}]
                set ty [dict get $body_tracks $net]
                set th [- [/ [width_of $net track] 2] 0.05]
                rect m1 [- $sx 0.115] [- $ty [+ $th 0.05]] [+ $sx 0.115] [+ $oy $cy0]
                via1 $sx $ty $th
                connect $tier,body $net $sx
            }
            set net [dict get $d gate]
            set ty [dict get $gate_tracks $net]
            set th [- [/ [width_of $net track] 2] 0.05]
            rect m1 [+ $ox [- $gx0 0.06]] [+ $oy [- $gy0 0.03]] [+ $ox [+ $gx1 0.06]] [+ $oy [+ $gy1 0.03]]
            rect m1 [- $centre 0.2] [+ $oy [- $gy0 0.03]] [+ $centre 0.2] [+ $ty [+ $th 0.05]]
            via1 $centre $ty $th
            connect $tier,gate $net $centre
        }
    }

    foreach name [array names used] {
        if {$used($name) != [dict get $device($name) units]} {
            error "$name has [dict get $device($name) units] units but $used($name) are placed"
        }
    }

    # ---- guard rings and wells -----------------------------------------------

    set left_edge 0.0
    set right_edge 0.0
    foreach {net tier first last} $rings {
        set x0 1e9; set x1 -1e9
        set n [llength [array names unit_box "$tier,*"]]
        set b [expr {$last eq "end" ? $n - 1 : $last}]
        for {set i $first} {$i <= $b} {incr i} {
            lassign $unit_box($tier,$i) ux0 uy0 ux1 uy1
            set x0 [expr {min($x0, $ux0)}]; set x1 [expr {max($x1, $ux1)}]
        }
        set x0 [- $x0 $ring_margin]; set x1 [+ $x1 $ring_margin]
        set y0 [- $tier_bottom($tier) $ring_margin]; set y1 [+ $tier_top($tier) $ring_margin]
        set ring_box($net,$tier) [list $x0 $y0 $x1 $y1]
        set pfet [expr {$net ne "vss"}]
        set parameters [dict merge $sky130::ruleset [expr {$pfet ?
            {plus_diff_type nsd plus_contact_type nsc sub_type nwell} :
            {plus_diff_type psd plus_contact_type psc sub_type psub}}] \
            {full_metal 1 glc 1 grc 1 gtc 1 gbc 1 rlcov 100 tbcov 100 viagb 0 viagt 0 viagl 0 viagr 0}]
        place_box [/ [+ $x0 $x1] 2] [/ [+ $y0 $y1] 2] [/ [+ $x0 $x1] 2] [/ [+ $y0 $y1] 2]
        sky130::guard_ring [- $x1 $x0] [- $y1 $y0] $parameters
        if {$pfet} { rect nwell [- $x0 0.6] [- $y0 0.6] [+ $x1 0.6] [+ $y1 0.6] }

        # ring joins its net's track on both sides
        set ty [dict get $tracks($tier,body) $net]
        set th [- [/ [width_of $net track] 2] 0.05]
        foreach rx [list $x0 $x1] {
            place_box [- $rx 0.085] [- $ty 0.085] [+ $rx 0.085] [+ $ty 0.085]
            sky130::mcon_draw
            via1 $rx $ty $th
            connect $tier,body $net $rx
        }
        set left_edge [expr {min($left_edge, $x0 - 1.0)}]
        set right_edge [expr {max($right_edge, $x1 + 1.0)}]
    }

    # ---- resistor ends -------------------------------------------------------

    # Ends on vss run to the ring in metal1 and need a contact there, since the ring is local
    # interconnect. Neighbours on one net are joined in metal1 over their 2.1 um heads, and an end
    # that leaves the string takes a track of its own along its row to the spine.
    lassign $ring_box(vss,res) ring_x0 ring_y0 ring_x1 ring_y1
    set count [llength $rows]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $rows $k] name row_y x0 x1 left right
        foreach side {left right} net [list $left $right] {
            set outer [expr {$side eq "left" ? $x0 : $x1}]
            set inner [expr {$side eq "left" ? $x0 + 2.1 : $x1 - 2.1}]
            if {$net eq "vss"} {
                set ring_x [expr {$side eq "left" ? $ring_x0 : $ring_x1}]
                rect m1 [expr {min($outer, $ring_x)}] [- $row_y 0.125] [expr {max($outer, $ring_x)}] [+ $row_y 0.125]
                place_box [- $ring_x 0.085] [- $row_y 0.085] [+ $ring_x 0.085] [+ $row_y 0.085]
                sky130::mcon_draw
                continue
            }
            if {$k + 1 < $count} {
                lassign [lindex $rows [+ $k 1]] next_name next_y
                set next_net [lindex [lindex $rows [+ $k 1]] [expr {$side eq "left" ? 4 : 5}]]
                if {$next_net eq $net} {
                    rect m1 [expr {min($outer, $inner)}] [- $row_y 0.125] [expr {max($outer, $inner)}] [+ $next_y 0.125]
                }
            }
            if {$k > 0 && [lindex [lindex $rows [- $k 1]] [expr {$side eq "left" ? 4 : 5}]] eq $net} { continue }
            if {[catch {sides $net}]} { continue }
            set sx [/ [+ $outer $inner] 2]
            rect m1 [- $sx 0.3] [- $row_y 0.2] [+ $sx 0.3] [+ $row_y 0.2]
            via1 $sx $row_y 0.13
            set tracks(res,row$k$side) [dict create $net $row_y]
            connect res,row$k$side $net $sx
        }
    }

    # ---- spine columns and tracks ---------------------------------------------

    set x [- $left_edge 1.0]
    foreach net $left_columns {
        set w [width_of $net column]
        set column_x(left,$net) [- $x [/ $w 2]]
        set x [expr {$x - $w - $column_space}]
    }
    set x [+ $right_edge 1.0]
    foreach net $right_columns {
        set w [width_of $net column]
        set column_x(right,$net) [+ $x [/ $w 2]]
        set x [expr {$x + $w + $column_space}]
    }

    # MIM over the divider and the sinks: plates reach their columns on metal4 straps
    if {$capacitor ne ""} {
        lassign [dict get $geometry($cap) bbox] kx0 ky0 kx1 ky1
        lassign [dict get $geometry($cap) plate] px0 py0 px1 py1
        lassign [dict get $geometry($cap) bottom] vx0 vy0 vx1 vy1
        set cap_x [- [/ [+ $kx0 $kx1] 2]]
        set cap_y [- [/ [+ $tier_bottom(res) $tier_top(sinks)] 2] [/ [+ $ky0 $ky1] 2]]
        box values 0 0 0 0
        getcell $cap child 0 0 parent [um $cap_x] [um $cap_y]
        foreach {net sx sy} [list $cap_top [+ $cap_x $px0] [+ $cap_y [/ [+ $py0 $py1] 2]] \
                                  $cap_bottom [+ $cap_x $vx1] [+ $cap_y [/ [+ $vy0 $vy1] 2] 8.0]] {
            set side [expr {$net eq $cap_top ? "left" : "right"}]
            set cx $column_x($side,$net)
            rect m4 [expr {min($sx, $cx) - 0.3}] [- $sy 0.5] [expr {max($sx, $cx) + 0.3}] [+ $sy 0.5]
            place_box [- $cx 0.2] [- $sy 0.2] [+ $cx 0.2] [+ $sy 0.2]
            sky130::via3_draw
            lappend span($side,$net) [- $sy 0.5] [+ $sy 0.5]
        }
    }

    foreach key [array names reach] {
        lassign [split $key ,] tier channel net
        lassign $reach($key) lo hi
        set ty [dict get $tracks($tier,$channel) $net]
        set tw [width_of $net track]
        set cw [width_of $net column]
        set side [sides $net]
        set ends {}
        if {$side ne "right"} { lappend ends left }
        if {$side ne "left"} { lappend ends right }
        foreach which $ends {
            set cx $column_x($which,$net)
            set lo [expr {min($lo, $cx - $cw / 2.0)}]
            set hi [expr {max($hi, $cx + $cw / 2.0)}]
            place_box [+ [- $cx [/ $cw 2]] 0.05] [+ [- $ty [/ $tw 2]] 0.05] [- [+ $cx [/ $cw 2]] 0.05] [- [+ $ty [/ $tw 2]] 0.05]
            sky130::via2_draw
            lappend span($which,$net) [- $ty [/ $tw 2]] [+ $ty [/ $tw 2]]
        }
        rect m2 [- $lo 0.2] [- $ty [/ $tw 2]] [+ $hi 0.2] [+ $ty [/ $tw 2]]
    }

    foreach key [array names span] {
        lassign [split $key ,] which net
        set cx $column_x($which,$net)
        set cw [width_of $net column]
        set ys [lsort -real $span($key)]
        # a column that meets one track alone is stretched to the metal3 minimum area
        set mid [/ [+ [lindex $ys 0] [lindex $ys end]] 2]
        set ys [list [expr {min([lindex $ys 0], $mid - 0.4)}] [expr {max([lindex $ys end], $mid + 0.4)}]]
        rect m3 [- $cx [/ $cw 2]] [lindex $ys 0] [+ $cx [/ $cw 2]] [lindex $ys end]
        if {[lsearch $ports $net] >= 0 && ![info exists labelled($net)]} {
            set labelled($net) 1
            place_box [- $cx [/ $cw 2]] [lindex $ys 0] [+ $cx [/ $cw 2]] [+ [lindex $ys 0] 0.4]
            label $net center metal3
            port make
        }
    }
    foreach net $ports {
        if {![info exists labelled($net)]} { error "port $net has no column" }
    }

    # ---- output ---------------------------------------------------------------

    select top cell
    puts "$drawn bbox [to_um [box values]]"
    writeall force
    gds write $drawn.gds
}

quit -noprompt
