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
    MK1   nfet  80    3     2  8    outn   vbnc     fn
    MK2   nfet  80    3     2  8    outp   vbnc     fp
    DK    nfet  20    3     2  2    vss    vss      vss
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

# tiers from the bottom up; "|" leaves room for a well between units
set tiers {
    caps     {Cc2 Cr2 Cr1 Cc1}
    switches {I2 S6 S2 D3 S8 S4 D5 D1 I3 D4 S3 S7 D2 S1 S5 I1}
    sink2    {DN MN1b MN2a MN2b MN1a DN}
    sink1    {DN MN1a MN2b MN2a MN1b DN}
    casn     {DK MK1 MK2 MK2 MK1 DK}
    casp     {MC1 | MC2}
    sources2 {DS MS2 MS1 MT MT MT MT MS1 MS2 DS}
    sources1 {DS MS1 MS2 MT MT MT MT MS2 MS1 DS}
    pair4    {DP MP2b MP1b MP1a MP2a DP}
    pair3    {DP MP1b MP2b MP2a MP1a DP}
    pair2    {DP MP2a MP1a MP1b MP2b DP}
    pair1    {DP MP1a MP2a MP2b MP1b DP}
}

# guard rings: net, tier, first and last unit (end = last); one a tier keeps every
# diffusion within 15 um of a tap
set rings {
    vss   switches  0 end
    vss   sink2     0 end
    vss   sink1     0 end
    vss   casn      0 end
    sn    casp      0 0
    sp    casp      1 1
    vdd   sources2  0 end
    vdd   sources1  0 end
    tail  pair4     0 end
    tail  pair3     0 end
    tail  pair2     0 end
    tail  pair1     0 end
}

# spine columns from the array outward; the right side mirrors the left
set left_columns {outn ran rbn cmfb vcmo vbcm init p1 p1_b p2 p2_b vss vbn cmfb_in vbnc vbpc sn vbp vdd fn tail inp}
set mirror {inp inn fn fp sn sp outn outp ran rap rbn rbp}

# track order in a channel from the bottom up; swapped tiers exchange each
# differential pair, so the inputs see the same neighbours over the pair array
set track_order {vss vdd tail fn inp outn sn ran rbn vbp vbpc vbn vbnc cmfb_in cmfb
    vcmo vbcm init p1 p1_b p2 p2_b rbp rap sp outp inn fp}
set swapped {pair2 pair4}
set wide_nets {vdd vss tail}
set ports {inp inn outp outn cmfb cmfb_in vbp vbpc vbn vbnc vcmo vbcm p1 p1_b p2 p2_b init vdd vss}

# geometry in um
set track_width 0.6
set wide_track 2.0
set track_space 0.4
set column_width 0.6
set wide_column 2.0
set column_space 0.6
set unit_gap 0.6
set well_gap 6.0
set cap_gap 2.5
set ring_gap 5.0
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

proc width_of {net kind} {
    global wide_nets track_width wide_track column_width wide_column
    set wide [expr {[lsearch $wide_nets $net] >= 0}]
    if {$kind eq "track"} { return [expr {$wide ? $wide_track : $track_width}] }
    return [expr {$wide ? $wide_column : $column_width}]
}

# stack tracks upward from y
proc channel {nets y swap} {
    global track_order track_space mirror
    set placed {}
    foreach net $track_order {
        set index [lsearch $mirror $net]
        if {$swap && $index >= 0} { set net [lindex $mirror [expr {$index ^ 1}]] }
        if {[lsearch $nets $net] < 0} { continue }
        set w [width_of $net track]
        dict set placed $net [+ $y [/ $w 2.0]]
        set y [expr {$y + $w + $track_space}]
    }
    foreach net $nets {
        if {![dict exists $placed $net]} { error "no column for net $net" }
    }
    return [list $placed $y]
}

# side of the spine a net uses
proc sides {net} {
    global mirror
    set partner [lsearch $mirror $net]
    if {$partner >= 0} {
        return [expr {$partner % 2 == 0 ? "left" : "right"}]
    }
    return both
}

# record a connection on a track
proc connect {channel net x} {
    global reach
    set key "$channel,$net"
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

load core
box values 0 0 0 0

# ---- tiers ---------------------------------------------------------------

set y 0.0
set previous_ring ""
foreach {tier pattern} $tiers {
    set ring_of_tier ""
    foreach {net member first last} $rings {
        if {$member eq $tier} { set ring_of_tier $net }
    }
    if {$previous_ring ne "" || $ring_of_tier ne ""} { set y [+ $y $ring_gap] }
    set previous_ring $ring_of_tier
    set tier_bottom($tier) $y

    # tier width and the nets of its channels
    set gap [expr {$tier eq "caps" ? $cap_gap : $unit_gap}]
    set width 0.0
    set count 0
    set body_nets {}
    set gate_nets {}
    foreach token $pattern {
        if {$token eq "|"} { set width [+ $width $well_gap]; continue }
        lassign [dict get $geometry([dict get $device($token) cell]) bbox] bx0 by0 bx1 by1
        set width [expr {$width + $bx1 - $bx0 + ($count > 0 ? $gap : 0)}]
        incr count
        if {$tier eq "caps"} {
            lappend body_nets [dict get $device($token) top] [dict get $device($token) bottom]
        } else {
            lappend body_nets [dict get $device($token) drain] [dict get $device($token) source]
            lappend gate_nets [dict get $device($token) gate]
        }
    }
    if {$ring_of_tier ne ""} { lappend body_nets $ring_of_tier }
    set swap [expr {[lsearch $swapped $tier] >= 0}]
    lassign [channel [lsort -unique $body_nets] $y $swap] body_tracks y
    set tracks($tier,body) $body_tracks
    set base [+ $y [expr {$tier eq "caps" ? $cap_gap : 1.0}]]

    set x [expr {-$width / 2.0}]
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
                set tw [width_of $net track]
                rect m4 [- $sx 0.5] [- $ty 0.3] [+ $sx 0.5] $sy
                place_box [- $sx 0.25] [- $ty 0.25] [+ $sx 0.25] [+ $ty 0.25]
                sky130::via3_draw
                place_box [- $sx 0.2] [- $ty [- [/ $tw 2] 0.05]] [+ $sx 0.2] [+ $ty [- [/ $tw 2] 0.05]]
                sky130::via2_draw
                connect $tier,body $net $sx
            }
        }
        set tier_top($tier) $top
        set y $top
        continue
    }

    # gate channel above the tallest unit
    set pads $base
    foreach unit $placed {
        lassign $unit token ox oy
        lassign [dict get $geometry([dict get $device($token) cell]) gates] gx0 gy0 gx1 gy1
        set pads [expr {max($pads, $oy + $gy1 + 0.03)}]
    }
    lassign [channel [lsort -unique $gate_nets] [+ $pads 0.8] $swap] gate_tracks y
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
        if {$fingers % 2 == 1 && $centre > 0} { lassign [list $even $odd] odd even }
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
foreach {net tier first last} $rings {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach tier [list $tier] {
        set n [llength [array names unit_box "$tier,*"]]
        set a $first
        set b [expr {$last eq "end" ? $n - 1 : $last}]
        for {set i $a} {$i <= $b} {incr i} {
            lassign $unit_box($tier,$i) ux0 uy0 ux1 uy1
            set x0 [expr {min($x0, $ux0)}]; set x1 [expr {max($x1, $ux1)}]
        }
        set y0 [expr {min($y0, $tier_bottom($tier))}]
        set y1 [expr {max($y1, $tier_top($tier))}]
    }
    set x0 [- $x0 $ring_margin]; set x1 [+ $x1 $ring_margin]
    set y0 [- $y0 $ring_margin]; set y1 [+ $y1 $ring_margin]
    set pfet [expr {$net ne "vss"}]
    set parameters [dict merge $sky130::ruleset [expr {$pfet ?
        {plus_diff_type nsd plus_contact_type nsc sub_type nwell} :
        {plus_diff_type psd plus_contact_type psc sub_type psub}}] \
        {full_metal 1 glc 1 grc 1 gtc 1 gbc 1 rlcov 100 tbcov 100 viagb 0 viagt 0 viagl 0 viagr 0}]
    place_box [/ [+ $x0 $x1] 2] [/ [+ $y0 $y1] 2] [/ [+ $x0 $x1] 2] [/ [+ $y0 $y1] 2]
    sky130::guard_ring [- $x1 $x0] [- $y1 $y0] $parameters
    if {$pfet} { rect nwell [- $x0 0.6] [- $y0 0.6] [+ $x1 0.6] [+ $y1 0.6] }

    # ring joins its net's track on both sides
    foreach tier [list $tier] {
        set ty [dict get $tracks($tier,body) $net]
        set th [- [/ [width_of $net track] 2] 0.05]
        foreach rx [list $x0 $x1] {
            place_box [- $rx 0.085] [- $ty 0.085] [+ $rx 0.085] [+ $ty 0.085]
            sky130::mcon_draw
            via1 $rx $ty $th
            connect $tier,body $net $rx
        }
    }
    set left_edge [expr {min($left_edge, $x0 - 1.0)}]
}
foreach key [array names unit_box] {
    set left_edge [expr {min($left_edge, [lindex $unit_box($key) 0] - 2.0)}]
}

# ---- spine columns and tracks ---------------------------------------------

set x [- $left_edge 1.0]
foreach net $left_columns {
    set w [width_of $net column]
    set column_x($net) [- $x [/ $w 2]]
    set x [expr {$x - $w - $column_space}]
}
foreach net $left_columns {
    set index [lsearch $mirror $net]
    set partner [expr {$index >= 0 ? [lindex $mirror [expr {$index ^ 1}]] : $net}]
    set right_x($partner) [expr {-$column_x($net)}]
}

foreach key [array names reach] {
    lassign [split $key ,] tier channel net
    lassign $reach($key) lo hi
    set ty [dict get $tracks($tier,$channel) $net]
    set tw [width_of $net track]
    set cw [width_of $net column]
    set side [sides $net]
    set ends {}
    if {$side ne "right"} { lappend ends [list left $column_x($net)] }
    if {$side ne "left"} { lappend ends [list right $right_x($net)] }
    foreach end $ends {
        lassign $end which cx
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
    set cx [expr {$which eq "left" ? $column_x($net) : $right_x($net)}]
    set cw [width_of $net column]
    set ys [lsort -real $span($key)]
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
puts "core bbox [to_um [box values]]"
writeall force
gds write core.gds
quit -noprompt
