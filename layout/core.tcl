# rawtrack core layout (ota + cmfb), drawn with the kit's Magic device generators

# device sizes
# W is the whole device in um, split into units of equal fingers; drain goes on the inner stripes
#   name  type  W     L     units fingers  drain  gate     source
set devices {
    MP1a  pfet  1000  0.5   4  20   fn     inp      tail
    MP1b  pfet  1000  0.5   4  20   fn     inp      tail
    MP2a  pfet  1000  0.5   4  20   fp     inn      tail
    MP2b  pfet  1000  0.5   4  20   fp     inn      tail
    DP    pfet  200   0.5   8  2    tail   tail     tail
    MT    pfet  240   6     8  3    tail   vbp      vdd
    MS1   pfet  120   6     4  3    sn     vbp      vdd
    MS2   pfet  120   6     4  3    sp     vbp      vdd
    DS    pfet  40    6     4  1    vdd    vdd      vdd
    MC1   pfet  100   1     1  20   outn   vbpc     sn
    MC2   pfet  100   1     1  20   outp   vbpc     sp
    MK1   nfet  80    3     4  4    outn   vbnc     fn
    MK2   nfet  80    3     4  4    outp   vbnc     fp
    DK    nfet  20    3     4  1    vss    vss      vss
    MN1a  nfet  56    7     2  2    fn     vbn      vss
    MN2a  nfet  56    7     2  2    fp     vbn      vss
    MN1b  nfet  56    7     2  2    fn     cmfb_in  vss
    MN2b  nfet  56    7     2  2    fp     cmfb_in  vss
    DN    nfet  56    7     4  1    vss    vss      vss
    S1    nlvt  1     0.35  1  1    outp   p1       rap
    S2    nlvt  1     0.35  1  1    outn   p1       ran
    S3    nlvt  1     0.35  1  1    cmfb   p1       rbp
    S4    nlvt  1     0.35  1  1    cmfb   p1       rbn
    D1    nlvt  1     0.35  1  1    cmfb   p1_b     cmfb
    S5    nlvt  1     0.35  1  1    vcmo   p2       rap
    S6    nlvt  1     0.35  1  1    vcmo   p2       ran
    S7    nlvt  1     0.35  1  1    vbcm   p2       rbp
    S8    nlvt  1     0.35  1  1    vbcm   p2       rbn
    D2    nlvt  0.5   0.35  1  1    rap    p2_b     rap
    D3    nlvt  0.5   0.35  1  1    ran    p2_b     ran
    D4    nlvt  0.5   0.35  1  1    rbp    p2_b     rbp
    D5    nlvt  0.5   0.35  1  1    rbn    p2_b     rbn
    I1    nlvt  4     0.35  1  2    outp   init     vcmo
    I2    nlvt  4     0.35  1  2    outn   init     vcmo
    I3    nlvt  4     0.35  1  2    cmfb   init     vbcm
}

# MIM capacitors, top plate first
#   name  W   L   top   bottom
set capacitors {
    Cc1   12  12  cmfb  outp
    Cc2   12  12  cmfb  outn
    Cr1   12  12  rbp   rap
    Cr2   12  12  rbn   ran
}

# unit rows of each tier; "|" leaves room for a well between units
set tiers {
    sinks    {DN MN1b MN2a MN2b MN1a DN DN MN1a MN2b MN2a MN1b DN}
    pair4    {DP MP2b MP1b MP1a MP2a DP}
    pair3    {DP MP1b MP2b MP2a MP1a DP}
    pair2    {DP MP2a MP1a MP1b MP2b DP}
    pair1    {DP MP1a MP2a MP2b MP1b DP}
    caps     {Cc2 Cr2 Cr1 Cc1}
    switches {I2 S6 S2 D3 S8 S4 D5 D1 I3 D4 S3 S7 D2 S1 S5 I1}
    casn2    {DK MK2 MK1 MK1 MK2 DK}
    casn1    {DK MK1 MK2 MK2 MK1 DK}
    casp     {MC1 | MC2}
    sources2 {DS MS2 MS1 MT MT MT MT MS1 MS2 DS}
    sources1 {DS MS1 MS2 MT MT MT MT MS2 MS1 DS}
}

# floorplan: rows from the bottom up, each a list of stacks side by side and a
# stack's tiers from the bottom up
set floorplan {
    {sinks   {sinks}}
    {pair    {pair4 pair3 pair2 pair1}  output {caps switches casn2 casn1 casp}}
    {sources {sources2 sources1}}
}

# guard rings: net, tier, first and last unit (end = last); one a tier keeps every
# diffusion within 15 um of a tap, and rings of one net and width stacked in a
# stack share their edge
set rings {
    vss   sinks     0 end
    vss   switches  0 end
    vss   casn2     0 end
    vss   casn1     0 end
    sn    casp      0 0
    sp    casp      1 1
    vdd   sources2  0 end
    vdd   sources1  0 end
    tail  pair4     0 end
    tail  pair3     0 end
    tail  pair2     0 end
    tail  pair1     0 end
}

# metal3 lanes beside each stack, from the stack outward, with the tiers whose
# tracks each one joins; the right side mirrors the left. The inputs keep next to
# the pair, and the outputs next to their own stack, well apart from them.
set lanes {
    pair {
        inp   pair*
        fn    {pair* sinks}
        tail  {pair* sources*}
    }
    output {
        outn  {caps switches casn* casp}
        ran   {caps switches}
        rbn   {caps switches}
        cmfb  {caps switches}
        vbnc  casn*
        fn    {casn* sinks}
        sn    {casp sources*}
        vss   {switches casn* sinks}
    }
    sources {
        vdd   sources*
        vbp   sources*
    }
}
set mirror {inp inn fn fp sn sp outn outp ran rap rbn rbp}

# track order in a tier from the bottom up; swapped tiers exchange each
# differential pair, so the inputs see the same neighbours over the pair array
set track_order {vss vdd fn inp outn sn ran rbn vbp vbpc vbn vbnc cmfb_in cmfb
    vcmo vbcm init p1 p1_b p2 p2_b rbp rap sp outp inn fp tail}
set swapped {pair2 pair4}

# straps that carry current are wide: net, tiers and width. The sinks' vss and
# folding-node straps set the core's offset with wiring resistance (-31 uV with
# 2 um vss and 0.6 um fn and fp, -11 uV as here).
set wide_tracks {
    vdd   sources*          2.0
    tail  {pair* sources*}  2.0
    vss   sinks             5.0
    fn    sinks             2.0
    fp    sinks             2.0
}
set wide_lanes {vdd vss tail fn fp}
set ports {inp inn outp outn cmfb cmfb_in vbp vbpc vbn vbnc vcmo vbcm p1 p1_b p2 p2_b init vdd vss}

# geometry in um
set track_width 0.6
set track_space 0.3
set lane_width 0.6
set wide_lane 2.0
set lane_space 0.5
set lane_gap 1.2
set stack_gap 2.0
set unit_gap 0.6
set well_gap 6.0
set cap_gap 2.5
set ring_gap 3.0
set ring_margin 1.2

set generators {
    pfet sky130_fd_pr__pfet_01v8
    nfet sky130_fd_pr__nfet_01v8
    nlvt sky130_fd_pr__nfet_01v8_lvt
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

# one cell for each unit size, with the geometry routing needs
proc unit_cell {type w l fingers} {
    global generators geometry
    set name [string map {. p} "${type}_w${w}_l${l}_f${fingers}"]
    if {[info exists geometry($name)]} { return $name }
    set device [dict get $generators $type]
    load $name
    box values 0 0 0 0
    set parameters [dict merge [sky130::${device}_defaults] \
        [list w $w l $l nf $fingers m 1 guard 0 topc 1 botc 0 full_metal 1]]
    sky130::${device}_draw $parameters
    select top cell
    set bbox [to_um [box values]]
    set diffcont [expr {$type eq "pfet" ? "pdiffc" : "ndiffc"}]
    set geometry($name) [list bbox $bbox contacts [selected $diffcont] gates [selected polycont] fingers $fingers]
    save $name
    return $name
}

proc cap_cell {w l} {
    global geometry
    set name "mim_w${w}_l${l}"
    if {[info exists geometry($name)]} { return $name }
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

proc matches {name patterns} {
    foreach pattern $patterns {
        if {[string match $pattern $name]} { return 1 }
    }
    return 0
}

proc track_width {net tier channel} {
    global wide_tracks track_width
    foreach {wide tiers width} $wide_tracks {
        if {$channel eq "body" && $wide eq $net && [matches $tier $tiers]} { return $width }
    }
    return $track_width
}

proc lane_width {net} {
    global wide_lanes lane_width wide_lane
    return [expr {[lsearch $wide_lanes $net] >= 0 ? $wide_lane : $lane_width}]
}

proc partner {net} {
    global mirror
    set index [lsearch $mirror $net]
    if {$index < 0} { return $net }
    return [lindex $mirror [expr {$index ^ 1}]]
}

# stack tracks upward from y
proc channel {tier kind nets y swap} {
    global track_order track_space
    set placed {}
    foreach net $track_order {
        if {$swap} { set net [partner $net] }
        if {[lsearch $nets $net] < 0} { continue }
        set w [track_width $net $tier $kind]
        dict set placed $net [+ $y [/ $w 2.0]]
        set y [expr {$y + $w + $track_space}]
    }
    foreach net $nets {
        if {![dict exists $placed $net]} { error "no track for net $net" }
    }
    return [list $placed $y]
}

# record a connection on a track
proc connect {key x} {
    global reach
    if {![info exists reach($key)]} { set reach($key) [list $x $x]; return }
    lassign $reach($key) lo hi
    set reach($key) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
}

# ---- unit cells and device lookup ----------------------------------------

foreach {name type W L units fingers drain gate source} $devices {
    set w [grid [expr {double($W) / ($units * $fingers)}]]
    set cell [unit_cell $type $w $L $fingers]
    set device($name) [list cell $cell drain $drain gate $gate source $source units $units]
    set used($name) 0
}
foreach {name W L top bottom} $capacitors {
    set device($name) [list cell [cap_cell $W $L] top $top bottom $bottom]
}

# tier widths, ring nets and units
foreach {tier pattern} $tiers {
    set gap [expr {$tier eq "caps" ? $cap_gap : $unit_gap}]
    set width 0.0
    set count 0
    foreach token $pattern {
        if {$token eq "|"} { set width [+ $width $well_gap]; continue }
        lassign [dict get $geometry([dict get $device($token) cell]) bbox] bx0 by0 bx1 by1
        set width [expr {$width + $bx1 - $bx0 + ($count > 0 ? $gap : 0)}]
        incr count
    }
    set tier_width($tier) $width
    set ring_nets($tier) {}
}
foreach {net tier first last} $rings { lappend ring_nets($tier) $net }

load core
box values 0 0 0 0

# ---- one tier: units, tracks over them (or below, where they do not fit) and gate tracks

proc draw_tier {tier xc y} {
    global tiers device geometry swapped ring_nets tier_width tracks unit_box used
    global cap_gap unit_gap well_gap track_space
    set pattern [dict get $tiers $tier]
    set gap [expr {$tier eq "caps" ? $cap_gap : $unit_gap}]
    set swap [expr {[lsearch $swapped $tier] >= 0}]

    set body_nets $ring_nets($tier)
    set gate_nets {}
    set drop 0.0
    set span 1e9
    foreach token $pattern {
        if {$token eq "|"} { continue }
        set d $device($token)
        if {$tier eq "caps"} {
            lappend body_nets [dict get $d top] [dict get $d bottom]
            continue
        }
        lappend body_nets [dict get $d drain] [dict get $d source]
        lappend gate_nets [dict get $d gate]
        set g $geometry([dict get $d cell])
        lassign [dict get $g bbox] bx0 by0 bx1 by1
        lassign [dict get $g contacts] cx0 cy0 cx1 cy1
        set drop [expr {max($drop, $cy0 - $by0)}]
        set span [expr {min($span, $cy1 - $cy0)}]
    }
    set body_nets [lsort -unique $body_nets]
    lassign [channel $tier body $body_nets 0.0 $swap] body_tracks height
    set height [- $height $track_space]

    # tracks go over the stripes where they fit, else below the units
    if {$tier eq "caps"} {
        set start $y
        set base [+ $y $height $cap_gap]
    } elseif {$height < $span - 0.4} {
        set base [+ $y $drop]
        set start [+ $base 0.06 [/ [- $span $height] 2.0]]
    } else {
        set start $y
        set base [+ $y $height 1.0]
    }
    lassign [channel $tier body $body_nets $start $swap] body_tracks
    set tracks($tier,body) $body_tracks

    set x [- $xc [/ $tier_width($tier) 2.0]]
    set top $base
    set placed {}
    foreach token $pattern {
        if {$token eq "|"} { set x [+ $x $well_gap]; continue }
        set cell [dict get $device($token) cell]
        set g $geometry($cell)
        lassign [dict get $g bbox] bx0 by0 bx1 by1
        set ox [- $x $bx0]
        if {$tier eq "caps"} {
            lassign [dict get $g m3] mx0 my0 mx1 my1
            set oy [- $base $my0]
        } else {
            lassign [dict get $g contacts] cx0 cy0 cx1 cy1
            set oy [+ [- $base $cy0] 0.06]
        }
        box values 0 0 0 0
        getcell $cell child 0 0 parent [um $ox] [um $oy]
        lappend placed [list $token $ox $oy]
        set unit_box($tier,[expr {[llength $placed] - 1}]) [list [+ $ox $bx0] [+ $oy $by0] [+ $ox $bx1] [+ $oy $by1]]
        set top [expr {max($top, $oy + $by1)}]
        set x [expr {$x + $bx1 - $bx0 + $gap}]
    }

    if {$tier eq "caps"} {
        # plates reach their tracks through m4 stubs and a via stack
        foreach unit $placed {
            lassign $unit token ox oy
            set g $geometry([dict get $device($token) cell])
            lassign [dict get $g plate] px0 py0 px1 py1
            lassign [dict get $g bottom] vx0 vy0 vx1 vy1
            set stubs [list [dict get $device($token) top] [+ $ox [/ [+ $px0 $px1] 2]] [+ $oy [/ [+ $py0 $py1] 2]] \
                            [dict get $device($token) bottom] [+ $ox [/ [+ $vx0 $vx1] 2]] [+ $oy [/ [+ $vy0 $vy1] 2]]]
            foreach {net sx sy} $stubs {
                set ty [dict get $body_tracks $net]
                set tw [track_width $net $tier body]
                rect m4 [- $sx 0.5] [- $ty 0.3] [+ $sx 0.5] $sy
                place_box [- $sx 0.25] [- $ty 0.25] [+ $sx 0.25] [+ $ty 0.25]
                sky130::via3_draw
                place_box [- $sx 0.2] [- $ty [- [/ $tw 2] 0.05]] [+ $sx 0.2] [+ $ty [- [/ $tw 2] 0.05]]
                sky130::via2_draw
                connect $tier,body,$net $sx
            }
        }
        return [list $y $top]
    }

    # gate tracks above the tallest unit
    set pads $base
    foreach unit $placed {
        lassign $unit token ox oy
        lassign [dict get $geometry([dict get $device($token) cell]) gates] gx0 gy0 gx1 gy1
        set pads [expr {max($pads, $oy + $gy1 + 0.03)}]
    }
    lassign [channel $tier gate [lsort -unique $gate_nets] [+ $pads 0.8] $swap] gate_tracks top
    set tracks($tier,gate) $gate_tracks

    # stripes to their tracks, gate bar and riser up to the gate track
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
        if {$fingers % 2 == 1 && $centre > $xc} { lassign [list $even $odd] odd even }
        for {set i 0} {$i <= $fingers} {incr i} {
            set net [expr {$i % 2 == 0 ? $even : $odd}]
            set sx [expr {$ox + $cx0 + 0.085 + $i * $pitch}]
            set ty [dict get $body_tracks $net]
            set th [- [/ [track_width $net $tier body] 2] 0.05]
            if {$ty - $th < $oy + $cy0} {
                rect m1 [- $sx 0.115] [- $ty [+ $th 0.05]] [+ $sx 0.115] [+ $oy $cy0]
            }
            via1 $sx $ty $th
            connect $tier,body,$net $sx
        }
        set net [dict get $d gate]
        set ty [dict get $gate_tracks $net]
        set th [- [/ [track_width $net $tier gate] 2] 0.05]
        rect m1 [+ $ox [- $gx0 0.06]] [+ $oy [- $gy0 0.03]] [+ $ox [+ $gx1 0.06]] [+ $oy [+ $gy1 0.03]]
        rect m1 [- $centre 0.2] [+ $oy [- $gy0 0.03]] [+ $centre 0.2] [+ $ty [+ $th 0.05]]
        via1 $centre $ty $th
        connect $tier,gate,$net $centre
    }
    return [list [expr {min($y, $base - $drop)}] [- $top $track_space]]
}

# ---- guard rings and wells, each joined to its net's track on both sides

proc draw_rings {tier} {
    global rings unit_box tier_bottom tier_top tracks ring_margin
    foreach {net member first last} $rings {
        if {$member ne $tier} { continue }
        set x0 1e9; set x1 -1e9
        set n [llength [array names unit_box "$tier,*"]]
        set b [expr {$last eq "end" ? $n - 1 : $last}]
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

        set ty [dict get $tracks($tier,body) $net]
        set th [- [/ [track_width $net $tier body] 2] 0.05]
        foreach rx [list $x0 $x1] {
            place_box [- $rx 0.085] [- $ty 0.085] [+ $rx 0.085] [+ $ty 0.085]
            sky130::mcon_draw
            via1 $rx $ty $th
            connect $tier,body,$net $rx
        }
    }
}

# ---- floorplan: stack widths, then rows from the bottom up -----------------

proc lane_list {stack side} {
    global lanes
    set out {}
    if {![dict exists $lanes $stack]} { return $out }
    foreach {net joined} [dict get $lanes $stack] {
        lappend out [expr {$side eq "left" ? $net : [partner $net]}] $joined
    }
    return $out
}
proc lanes_width {stack} {
    global lane_space lane_gap
    set w 0.0
    foreach {net joined} [lane_list $stack left] { set w [+ $w [lane_width $net] $lane_space] }
    return [expr {$w > 0 ? $w + $lane_gap : 0.0}]
}

foreach row $floorplan {
    foreach {stack members} $row {
        set half 0.0
        foreach tier $members { set half [expr {max($half, $tier_width($tier) / 2.0 + $ring_margin + 0.6)}] }
        set half_width($stack) $half
    }
}

# a single stack in its row keeps its lanes outside every other row
set outer 0.0
foreach row $floorplan {
    set w [expr {$stack_gap * ([llength $row] / 2 - 1)}]
    foreach {stack members} $row { set w [+ $w [* 2 [+ $half_width($stack) [lanes_width $stack]]]] }
    set row_width($row) $w
    if {[llength $row] > 2} { set outer [expr {max($outer, $w / 2.0)}] }
}
foreach row $floorplan {
    if {[llength $row] == 2 && [lanes_width [lindex $row 0]] > 0} {
        set stack [lindex $row 0]
        set half_width($stack) [expr {max($half_width($stack), $outer)}]
        set row_width($row) [* 2 [+ $half_width($stack) [lanes_width $stack]]]
    }
}

set y 0.0
foreach row $floorplan {
    set x [- [/ $row_width($row) 2.0]]
    set row_top $y
    foreach {stack members} $row {
        set xc [+ $x [lanes_width $stack] $half_width($stack)]
        set axis($stack) $xc
        set x [+ $xc $half_width($stack) [lanes_width $stack] $stack_gap]

        set ty $y
        set previous ""
        foreach tier $members {
            if {$previous ne ""} {
                set shared [expr {$ring_nets($tier) eq $ring_nets($previous) && [llength $ring_nets($tier)] == 1
                    && $tier_width($tier) == $tier_width($previous)}]
                set ty [+ $ty [* 2 $ring_margin] [expr {$shared ? 0.0 : $ring_gap}]]
            }
            lassign [draw_tier $tier $xc $ty] tier_bottom($tier) tier_top($tier)
            # caps have no ring to leave room for
            if {$tier eq "caps"} { set tier_top($tier) [- $tier_top($tier) $ring_margin] }
            draw_rings $tier
            set ty $tier_top($tier)
            set previous $tier
        }
        set row_top [expr {max($row_top, $ty)}]
    }
    set y [+ $row_top [* 2 $ring_margin] $ring_gap]
}

foreach name [array names used] {
    if {$used($name) != [dict get $device($name) units]} {
        error "$name has [dict get $device($name) units] units but $used($name) are placed"
    }
}

# ---- lanes: each joins its net's tracks in the tiers named ------------------

foreach {stack entries} $lanes {
    foreach side {left right} {
        set sign [expr {$side eq "left" ? -1 : 1}]
        set edge [+ $axis($stack) [* $sign [+ $half_width($stack) $lane_gap]]]
        foreach {net joined} [lane_list $stack $side] {
            set cw [lane_width $net]
            set cx [+ $edge [* $sign [/ $cw 2.0]]]
            set edge [+ $edge [* $sign [+ $cw $lane_space]]]
            set ys {}
            foreach tier [array names tier_top] {
                if {![matches $tier $joined]} { continue }
                set found 0
                foreach kind {body gate} {
                    if {![info exists tracks($tier,$kind)] || ![dict exists $tracks($tier,$kind) $net]} { continue }
                    set ty [dict get $tracks($tier,$kind) $net]
                    set tw [track_width $net $tier $kind]
                    place_box [+ [- $cx [/ $cw 2]] 0.05] [+ [- $ty [/ $tw 2]] 0.05] [- [+ $cx [/ $cw 2]] 0.05] [- [+ $ty [/ $tw 2]] 0.05]
                    sky130::via2_draw
                    connect $tier,$kind,$net [- $cx [/ $cw 2]]
                    connect $tier,$kind,$net [+ $cx [/ $cw 2]]
                    lappend ys [- $ty [/ $tw 2]] [+ $ty [/ $tw 2]]
                    set found 1
                }
                if {!$found} { error "lane $net finds no track in $tier" }
            }
            set ys [lsort -real $ys]
            rect m3 [- $cx [/ $cw 2]] [lindex $ys 0] [+ $cx [/ $cw 2]] [lindex $ys end]
            if {[lsearch $ports $net] >= 0 && ![info exists labelled($net)]} {
                set labelled($net) 1
                place_box [- $cx [/ $cw 2]] [lindex $ys 0] [+ $cx [/ $cw 2]] [+ [lindex $ys 0] 0.4]
                label $net center metal3
                port make
            }
        }
    }
}

# ---- tracks, and labels for ports that have no lane ----------------------

foreach key [lsort [array names reach]] {
    lassign [split $key ,] tier kind net
    lassign $reach($key) lo hi
    set ty [dict get $tracks($tier,$kind) $net]
    set tw [track_width $net $tier $kind]
    rect m2 [- $lo 0.2] [- $ty [/ $tw 2]] [+ $hi 0.2] [+ $ty [/ $tw 2]]
    if {[lsearch $ports $net] >= 0 && ![info exists labelled($net)]} {
        set labelled($net) 1
        place_box [- $lo 0.2] [- $ty [/ $tw 2]] [+ $lo 0.2] [+ $ty [/ $tw 2]]
        label $net center metal2
        port make
    }
}
foreach net $ports {
    if {![info exists labelled($net)]} { error "port $net has no track" }
}

# ---- output ---------------------------------------------------------------

select top cell
puts "core bbox [to_um [box values]]"
writeall force
gds write core.gds
quit -noprompt
