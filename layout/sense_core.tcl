# ------------------------------------------------------------------------------
# sense_core.tcl : Magic drawing of the ripple sensing core
# ------------------------------------------------------------------------------

# ==============================================================================
# Sizes
# ==============================================================================
# One unit is one finger of the schematic device, so that every pair can be
# split and mixed with its match.  LVS merges the parallel units again.
#
#   key       device           w     l     schematic devices
set unit_size {
    rect      nfet_01v8        5     0.5   {detector MRA MRB, sense_core MVRN}
    fdio      nfet_01v8        1.2   2     {detector MF}
    dsw       nfet_01v8        2     0.15  {detector SB SR2}
    isw       nfet_01v8        1     0.15  {input_network SA SB}
    hsw       nfet_01v8        5     0.15  {input_network HA HB}
    inv1n     nfet_01v8        0.5   0.15  {input_network I1N}
    inv2n     nfet_01v8        1     0.15  {input_network I2N}
    pmir      pfet_01v8        5     0.35  {detector MPD MPM MPB}
    vrp       pfet_01v8        5     1     {sense_core MVRD MVRM}
    vren      pfet_01v8        1     0.15  {sense_core MVRE}
    inv1p     pfet_01v8        1     0.15  {input_network I1P}
    inv2p     pfet_01v8        2     0.15  {input_network I2P}
    pair      pfet_01v8        10    0.35  {amplifier_stage MA MB, both stages}
    tail      pfet_01v8        10    0.5   {amplifier_stage MT}
    tref      pfet_01v8        5     0.5   {amplifier_stage MTD, BRP}
    casc      pfet_01v8        8     0.35  {amplifier_stage_bled BRC}
    aen       pfet_01v8        1     0.15  {amplifier_stage MEN, sense_core ENP}
    vbsw      pfet_01v8        4     0.15  {sense_core MV1S MV2S}
    vb1d      pfet_01v8        5     0.35  {sense_core MV1}
    vb2d      pfet_01v8        7.75  0.35  {sense_core MV2}
    load1     nfet_01v8_lvt    1.9   1     {amplifier_stage_bled LA LB}
    load2     nfet_01v8_lvt    2.8   1     {amplifier_stage LA LB}
    bleed     nfet_01v8        2     1     {amplifier_stage_bled BLA BLB BRN}
    asw       nfet_01v8        4     0.15  {amplifier S1A S1B S2A S2B}
    vbdis     nfet_01v8        1     0.15  {sense_core MV1D MV2D}
    enn       nfet_01v8        0.5   0.15  {sense_core ENN}
}

# Resistors are straight res_high_po bars in series.
#   key       length of one bar  bars  schematic
set bar_size {
    rbias     30.725             4     {input_network RA RB RTA RTB, 122.9 um}
    rfilt     21.05              2     {detector R2, 42.1 um}
    rcoup     29.45              6     {amplifier R1A R1B R2A R2B, 176.7 um}
    rvb       15.65              2     {sense_core RV1 RV2, 31.3 um}
}

# MIM capacitors, square, top plate net first, in tiers stacked from the
# bottom.  The first plate of a tier sits at the outer edge of its column and
# a second one beside it, inwards.  The VSS plates of the attenuator and
# filter capacitors lie over the rows as a shield, and CC with its VDD plate
# sits above them.
#   name      side   tier  top      bottom   edge
set mim_list {
    CAA       left   1     atta     vss      79.8
    CF_s      left   2     filt_s   vss      50
    C2_s      left   3     det      vss      50
    CC        left   4     ga       vdd      38.73
    C1A       left   5     g2a      o1a      31.6
    C1B       left   5     g2b      o1b      31.6
    C2A       left   6     ra       o2a      31.6
    C2B       left   6     rb       o2b      31.6
    CAB       right  1     attb     vss      79.8
    CF_r      right  2     filt_r   vss      50
    C2_r      right  3     rep      vss      50
    CD        right  4     gb       vss      38.73
    CVR       right  4     vr       vss      31.6
    CV2       right  5     vb2      vss      50
    CV1       right  5     vb1      vss      22.4
}

# ==============================================================================
# Floorplan
# ==============================================================================
# Each row lists its units from left to right as {key gate left right}, and
# a resistor row lists chains as {key bars end_a end_b}.  Rows are drawn
# from the bottom up.  Nets of signal and replica end in _s and _r.

# rectifier pairs and the VR diode, common centroid with dummies
set row_rectifier {
    {rect vss    vss    vss}
    {rect vr     vr     vss}
    {rect ra     rect_s vss}
    {rect vr     rect_r vss}
    {rect rb     rect_s vss}
    {rect vr     rect_r vss}
    {rect vr     rect_r vss}
    {rect rb     rect_s vss}
    {rect vr     rect_r vss}
    {rect ra     rect_s vss}
    {rect vr     vr     vss}
    {rect vss    vss    vss}
}

# filter diodes interdigitated, then switches of detectors and input network
set row_switch {
    {fdio  vss     vss     vss}
    {fdio  filt_s  filt_s  vss}
    {fdio  filt_r  filt_r  vss}
    {fdio  vss     vss     vss}
    {dsw   settle  boost_s filt_s}
    {dsw   settle  det     filt_s}
    {dsw   settle  boost_r filt_r}
    {dsw   settle  rep     filt_r}
    {isw   settle  ga      vb1}
    {isw   settle  gb      vb1}
    {hsw   high    atta    ga}
    {hsw   high    attb    gb}
    {hsw   high    attb    gb}
    {hsw   high    atta    ga}
    {hsw   high    atta    ga}
    {hsw   high    attb    gb}
    {hsw   high    attb    gb}
    {hsw   high    atta    ga}
    {inv1n range   rangeb  vss}
    {inv2n rangeb  high    vss}
}

# detector mirrors interdigitated signal against replica, VR mirror, inverters
proc mirror_row {} {
    set row {{pmir vdd vdd vdd}}
    set index 0
    foreach kind {boost diode boost diode mirror diode boost diode boost diode} {
        set order [expr {$index % 2 ? {r s} : {s r}}]
        foreach side $order {
            switch $kind {
                diode  {lappend row [list pmir rect_$side rect_$side  vdd]}
                mirror {lappend row [list pmir rect_$side filt_$side  vdd]}
                boost  {lappend row [list pmir rect_$side boost_$side vdd]}
            }
        }
        incr index
    }
    lappend row {pmir vdd vdd vdd}
    lappend row {vrp ibvr ibvr vdd} {vrp ibvr vr vdd} {vrp ibvr vr vdd} \
        {vrp ibvr ibvr vdd}
    lappend row {vren en ibvr vdd} {inv1p range rangeb vdd} {inv2p rangeb high vdd}
    return $row
}
set row_mirror [mirror_row]

# re-bias resistors side by side, then the second filter poles
set row_resistor {
    {rbias  ga     vb1}
    {rbias  gb     vb1}
    {rbias  atta   vb1}
    {rbias  attb   vb1}
    {rfilt  filt_s det}
    {rfilt  filt_r rep}
}

# lvt loads of both stages and the bleed sinks of stage 1 with their
# reference in the middle.  The right half of the bleed group is the left
# half mirrored with A and B exchanged, so both sides share one centroid.
proc load_row {} {
    set half {a b b a a b b}
    set row {{bleed vss vss vss}}
    foreach side $half {lappend row [list bleed bref o1$side vss]}
    lappend row {load1 o1a o1a vss} {bleed bref bref vss} {load1 o1b o1b vss}
    foreach side [lreverse $half] {
        lappend row [list bleed bref o1[string map {a b b a} $side] vss]
    }
    lappend row {bleed vss vss vss}
    lappend row {load2 vss vss vss} {load2 o2a o2a vss} {load2 o2b o2b vss} \
        {load2 vss vss vss}
    lappend row {asw settle g2a vb2} {asw settle g2b vb2} \
        {asw settle ra vr} {asw settle rb vr}
    lappend row {vbdis enb vb1 vss} {vbdis enb vb2 vss} {enn en enb vss}
    return $row
}
set row_load [load_row]

# input pairs ABBA, each in its own n-well on its tail
proc pair_row {stage gate_a gate_b} {
    set row [list [list pair tail$stage tail$stage tail$stage]]
    foreach side {a b b a a b b a a b b a a b b a a b b a} {
        set gate [expr {$side eq "a" ? $gate_a : $gate_b}]
        lappend row [list pair $gate o$stage$side tail$stage]
    }
    lappend row [list pair tail$stage tail$stage tail$stage]
    return $row
}
set row_pair1 [pair_row 1 ga gb]
set row_pair2 [pair_row 2 g2a g2b]

# bleed cascode, bulk on its own source
set row_cascode {
    {casc bsrc bsrc bsrc}
    {casc vb1  bref bsrc}
    {casc bsrc bsrc bsrc}
}

# tail mirrors with their diodes and the bleed reference in the middle,
# then enables and the VB1 and VB2 diodes
proc tail_row {} {
    set row {{tail vdd vdd vdd}}
    lappend row {*}[lrepeat 6 {tail ib1 tail1 vdd}]
    lappend row {tref ib1 ib1 vdd} {tref ib1 bsrc vdd}
    lappend row {*}[lrepeat 6 {tail ib1 tail1 vdd}]
    lappend row {tail vdd vdd vdd}
    lappend row {*}[lrepeat 4 {tail ib2 tail2 vdd}]
    lappend row {tref ib2 ib2 vdd}
    lappend row {*}[lrepeat 4 {tail ib2 tail2 vdd}]
    lappend row {tail vdd vdd vdd}
    lappend row {aen en ib1 vdd} {aen en ib2 vdd} {aen en enb vdd}
    lappend row {vbsw enb s1 vdd} {vb1d x1 x1 s1} {vb1d x1 x1 s1}
    lappend row {vbsw enb s2 vdd} {vb2d x2 x2 s2} {vb2d x2 x2 s2}
    return $row
}
set row_tail [tail_row]

# coupling re-bias resistors side by side, then the VB1 and VB2 drops
set row_coupling {
    {rcoup  g2a    vb2}
    {rcoup  g2b    vb2}
    {rcoup  ra     vr}
    {rcoup  rb     vr}
    {rvb    x1     vb1}
    {rvb    x2     vb2}
}

# kind, net of the ring, units
set rows [list \
    nmos vss   $row_rectifier \
    nmos vss   $row_switch \
    pmos vdd   $row_mirror \
    res  {}    $row_resistor \
    nmos vss   $row_load \
    pmos tail1 $row_pair1 \
    pmos tail2 $row_pair2 \
    pmos bsrc  $row_cascode \
    pmos vdd   $row_tail \
    res  {}    $row_coupling]

# nets that reach the right-hand channel, all others use the left one
set right_nets {attb gb filt_r rep vr vss}
set left_also  {vss}

# Nets of the amplifier in one phase of the signal and in the other.  A
# coupling between the two costs gain twice over, and one across a stage
# acts as a Miller capacitance, so their tracks and columns are kept two
# quiet nets apart.
set phase_plus  {ga o1b g2b o2a ra}
set phase_minus {gb o1a g2a o2b rb}

set ports {det rep range settle en ib1 ib2 vb1 vb2 ibvr vdd vss}

# ==============================================================================
# Rules and pitches (um)
# ==============================================================================
set grid          0.005
set unit_gap      1.0
set bar_pitch     2.2
set track_pitch   0.8
set track_width   0.32
set ring_gap      1.0
set ring_width    0.6
set band_margin   0.9
set column_pitch  0.9
set column_width  0.32
set channel_gap   3.0
set mim_gap       4.0
set mim_plate     0.3
set tab_width     1.2
set lane_gap      1.5

# ==============================================================================
# Drawing helpers
# ==============================================================================
proc on_grid {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {!$::drawing} return
    box [on_grid [expr {min($x1,$x2)}]]um [on_grid [expr {min($y1,$y2)}]]um \
        [on_grid [expr {max($x1,$x2)}]]um [on_grid [expr {max($y1,$y2)}]]um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1_at {x y} {
    square m1 $x $y 0.32
    square m2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2_at {x y} {
    square m2 $x $y 0.4
    square m3 $x $y 0.5
    square via2 $x $y 0.28
}

proc via3_at {x y} {
    square m3 $x $y 0.5
    square m4 $x $y 0.5
    square via3 $x $y 0.32
}

# device definitions are made once for each size and placed by origin
array set made {}
proc device_def {gen params} {
    global made
    set key "$gen $params"
    if {![info exists made($key)]} {
        box 0 0 0 0
        magic::gencell sky130::$gen scratch_device {*}$params
        set made($key) [instance list celldef scratch_device]
        select cell scratch_device
        delete
    }
    return $made($key)
}

proc place {def name x y} {
    if {!$::drawing} return
    getcell $def child 0 0 parent [on_grid $x]um [on_grid $y]um
    identify $name
}

# ==============================================================================
# Rows
# ==============================================================================
# Every gate is taken up and every source, drain or resistor end down to an
# m2 track in the band of tracks beside the row.  Bands collect the stubs
# by net and the tracks run to the channels at both sides.
set band_stubs {}
set row_boxes  {}

proc add_stub {band net x y direction} {
    global band_stubs
    lappend band_stubs [list $band $net $x $y $direction]
}

proc draw_mos_row {index kind units y0} {
    global unit_size unit_gap
    array set size {}
    foreach {key device w l note} $unit_size {set size($key) [list $device $w $l]}

    set x [expr {$::row_x0 + $::row_shift($index)}]
    set top $y0
    set count 0
    foreach unit $units {
        lassign $unit key gate left right
        lassign $size($key) device w l
        set half [expr {$l / 2.0 + 0.29}]
        set x [expr {$x + $half}]
        if {$kind eq "nmos"} {
            set oy [expr {$y0 + $w / 2.0 + 0.155}]
            set pad_top [expr {$oy + $w / 2.0 + 0.235}]
        } else {
            set oy [expr {$y0 + $w / 2.0 + 0.18}]
            set pad_top [expr {$oy + $w / 2.0 + 0.255}]
        }
        set def [device_def sky130_fd_pr__$device \
            [list w $w l $l nf 1 guard 0 botc 0]]
        place $def "m${index}_$count" $x $oy

        # stubs
        set column [expr {$l / 2.0 + 0.145}]
        add_stub [expr {$index + 1}] $gate $x $pad_top up
        add_stub $index $left  [expr {$x - $column}] $y0 down
        add_stub $index $right [expr {$x + $column}] $y0 down

        set top [expr {max($top, $pad_top)}]
        set x [expr {$x + $half + $unit_gap}]
        incr count
    }
    return [list [expr {$x - $unit_gap}] $top]
}

proc draw_res_row {index chains y0} {
    global bar_size bar_pitch
    array set size {}
    foreach {key length bars note} $bar_size {set size($key) [list $length $bars]}

    set x [expr {$::row_x0 + 0.7 + $::row_shift($index)}]
    set top $y0
    set count 0
    foreach chain $chains {
        lassign $chain key end_a end_b
        lassign $size($key) length bars
        set def [device_def sky130_fd_pr__res_high_po_0p35 \
            [list l $length guard 0]]
        set oy [expr {$y0 + $length / 2.0 + 2.05}]
        set upper [expr {$oy + $length / 2.0 + 1.0}]
        set lower [expr {$oy - $length / 2.0 - 1.0}]
        for {set bar 0} {$bar < $bars} {incr bar} {
            set bx [expr {$x + $bar * $bar_pitch}]
            place $def "r${index}_$count" $bx $oy
            incr count
            # series links alternate top and bottom, so both ends face down
            if {$bar < $bars - 1} {
                set ly [expr {$bar % 2 ? $lower : $upper}]
                rect m1 [expr {$bx - 0.125}] [expr {$ly - 0.15}] \
                    [expr {$bx + $bar_pitch + 0.125}] [expr {$ly + 0.15}]
            }
        }
        add_stub $index $end_a $x [expr {$oy - $length / 2.0 - 0.1}] down
        set last [expr {$x + ($bars - 1) * $bar_pitch}]
        add_stub $index $end_b $last [expr {$oy - $length / 2.0 - 0.1}] down
        set top [expr {max($top, $oy + $length / 2.0 + 2.05)}]
        set x [expr {$last + $bar_pitch + 1.0}]
    }
    return [list $x $top]
}

# tap ring of the row, psub to vss or ntap in an n-well to its net
proc draw_ring {kind x1 y1 x2 y2} {
    global ring_width
    if {$kind eq "nmos"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
        rect nwell [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] \
            [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    }
    set w $ring_width
    set c [expr {($w - 0.17) / 2.0}]
    set l [expr {($w - 0.33) / 2.0}]
    foreach {a b c_ d} [list \
            $x1 $y1 $x2 [expr {$y1 + $w}] \
            $x1 [expr {$y2 - $w}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + $w}] $y2 \
            [expr {$x2 - $w}] $y1 $x2 $y2] {
        rect $diffusion $a $b $c_ $d
    }
    foreach {a b c_ d} [list \
            [expr {$x1 + $c}] [expr {$y1 + $c}] [expr {$x2 - $c}] [expr {$y1 + $w - $c}] \
            [expr {$x1 + $c}] [expr {$y2 - $w + $c}] [expr {$x2 - $c}] [expr {$y2 - $c}] \
            [expr {$x1 + $c}] [expr {$y1 + $c}] [expr {$x1 + $w - $c}] [expr {$y2 - $c}] \
            [expr {$x2 - $w + $c}] [expr {$y1 + $c}] [expr {$x2 - $c}] [expr {$y2 - $c}]] {
        rect li [expr {$a - 0.08}] [expr {$b - 0.08}] [expr {$c_ + 0.08}] [expr {$d + 0.08}]
        rect $contact $a $b $c_ $d
    }
}

# ==============================================================================
# Build
# ==============================================================================
# a scratch run can draw under another cell and file name
set top_name [expr {[info exists env(LAYOUT_TOP)] ? $env(LAYOUT_TOP) : "sense_core"}]
set out_gds  [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "build/layout/sense_core.gds"}]

load $top_name -silent
set drawing 1

# band height from the nets that meet in it
proc band_height {band} {
    global band_stubs track_pitch band_margin
    set nets {}
    foreach stub $band_stubs {
        if {[lindex $stub 0] == $band} {lappend nets [lindex $stub 1]}
    }
    set nets [lsort -unique $nets]
    return [expr {[llength $nets] * $track_pitch + 2 * $band_margin}]
}

# Bands are sized after the stubs are known, so the rows are laid out once
# without drawing to collect them.
set band_base {}
set row_x0    0.0
set row_index 0
set row_list {}
foreach {kind net units} $rows {
    lappend row_list [list $row_index $kind $net $units]
    set row_shift($row_index) 0.0
    incr row_index
}

# A net of one phase that would come too soon after a net of the other
# waits until enough quiet nets have been placed.
proc phase_of {net} {
    if {[lsearch $::phase_plus $net] >= 0} {return 1}
    if {[lsearch $::phase_minus $net] >= 0} {return -1}
    return 0
}

proc spread {nets} {
    set result {}
    set waiting {}
    set last 0
    set quiet 2
    foreach net $nets {
        set phase [phase_of $net]
        if {$phase != 0 && $phase == -$last && $quiet < 2} {
            lappend waiting $net
            continue
        }
        lappend result $net
        if {$phase == 0} {
            incr quiet
            if {$quiet >= 2 && [llength $waiting]} {
                lappend result {*}$waiting
                set last [phase_of [lindex $waiting 0]]
                set waiting {}
                set quiet 0
            }
        } else {
            set last $phase
            set quiet 0
        }
    }
    return [concat $result $waiting]
}

# A source or drain stub that comes down past the track of a gate stub of
# the row below, and within reach of it, would short.  That happens only
# between nets that have both kinds of stub in the band, so the row is moved
# right in small steps until no such pair is close.
proc stubs_collide {index first} {
    global band_stubs
    set up {}
    set down {}
    foreach stub $band_stubs {
        lassign $stub band net x y direction
        if {$band != $index} continue
        if {$direction eq "up"} {lappend up $net} else {lappend down $net}
    }
    set shared {}
    foreach net [lsort -unique $up] {
        if {[lsearch $down $net] >= 0} {lappend shared $net}
    }
    set shared [spread $shared]
    foreach a [lrange $band_stubs 0 [expr {$first - 1}]] {
        lassign $a band net_a x_a y direction
        if {$band != $index || $direction ne "up"} continue
        set slot_a [lsearch $shared $net_a]
        if {$slot_a < 0} continue
        foreach b [lrange $band_stubs $first end] {
            lassign $b band net_b x_b y direction
            if {$band != $index || $direction ne "down"} continue
            set slot_b [lsearch $shared $net_b]
            if {$slot_b < 0 || $slot_b >= $slot_a} continue
            if {abs($x_a - $x_b) < 0.5} {return 1}
        }
    }
    return 0
}

proc layout_rows {heights} {
    global row_list ring_gap ring_width row_boxes band_base band_stubs
    set band_stubs {}
    set row_boxes {}
    set band_base {}
    set y 0.0
    foreach entry $row_list {
        lassign $entry index kind net units
        lappend band_base $y
        set y [expr {$y + [lindex $heights $index]}]
        set y0 [expr {$y + $ring_gap + $ring_width}]
        set first [llength $band_stubs]
        while 1 {
            if {$kind eq "res"} {
                lassign [draw_res_row $index $units $y0] x_end top
            } else {
                lassign [draw_mos_row $index $kind $units $y0] x_end top
            }
            if {$::drawing || ![stubs_collide $index $first]} break
            set band_stubs [lrange $band_stubs 0 [expr {$first - 1}]]
            set ::row_shift($index) [expr {$::row_shift($index) + 0.1}]
            if {$::row_shift($index) > 3.0} {error "no clear place for row $index"}
        }
        lappend row_boxes [list $kind $net [expr {$::row_x0 - 1.0}] $y $x_end [expr {$top + $ring_gap + $ring_width}]]
        set y [expr {$top + $ring_gap + $ring_width}]
    }
    lappend band_base $y
    return $y
}

set trial {}
foreach entry $row_list {lappend trial 0}
set drawing 0
layout_rows $trial
set heights {}
for {set band 0} {$band <= [llength $row_list]} {incr band} {
    lappend heights [band_height $band]
}

# MIM columns set the width, and the rows are centred between them
set tier_span {}
foreach {name side tier top bottom edge} $mim_list {
    set span $edge
    if {[dict exists $tier_span $side $tier]} {
        set span [expr {[dict get $tier_span $side $tier] + 2 * $mim_plate + $mim_gap + $edge}]
    }
    dict set tier_span $side $tier $span
}
set left_edge  [tcl::mathfunc::max {*}[dict values [dict get $tier_span left]]]
set right_edge [tcl::mathfunc::max {*}[dict values [dict get $tier_span right]]]
set rows_width 0.0
foreach box_entry $row_boxes {
    set rows_width [expr {max($rows_width, [lindex $box_entry 4] - [lindex $box_entry 2])}]
}
set mim_left_x  0.0
set mim_right_x [expr {$mim_left_x + $left_edge + $mim_gap}]
set core_right  [expr {$mim_right_x + $right_edge + $mim_plate}]
set row_x0      [expr {($mim_left_x + $core_right - $rows_width) / 2.0}]

set drawing 1
set rows_top [layout_rows $heights]
set last_band [llength $row_list]
set rows_top [expr {$rows_top + [lindex $heights $last_band]}]

# rings
set ring_taps {}
foreach box_entry $row_boxes {
    lassign $box_entry kind net x1 y1 x2 y2
    if {$kind eq "res"} continue
    set x1 [expr {$x1 - $ring_gap - $ring_width}]
    set x2 [expr {$x2 + $ring_gap + $ring_width}]
    draw_ring $kind $x1 $y1 $x2 $y2
    lappend ring_taps [list $net \
        [expr {$x1 + $ring_width / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# ==============================================================================
# Tracks and channels
# ==============================================================================
# A net needs a column where it is a port, a ring, a plate, or reaches more
# than one band.  Nets of one band are joined by their track alone.
set all_nets {}
set net_bands {}
foreach stub $band_stubs {
    lassign $stub band net
    lappend all_nets $net
    dict lappend net_bands $net $band
}
set needs_column [concat $ports vss vdd]
foreach box_entry $row_boxes {lappend needs_column [lindex $box_entry 1]}
dict for {net bands} $net_bands {
    if {[llength [lsort -unique $bands]] > 1} {lappend needs_column $net}
}
set plate_side {}
foreach {name side tier top bottom edge} $mim_list {
    lappend all_nets $top $bottom
    dict lappend plate_side $side $top $bottom
}
set all_nets [lsort -unique [concat $all_nets $ports vss vdd]]

# channel columns, innermost first
set column_x {}
set left_nets {}
set right_list {}
foreach net $all_nets {
    set needed [expr {[lsearch $needs_column $net] >= 0}]
    set right [expr {[lsearch $right_nets $net] >= 0}]
    if {($needed && $right) || [lsearch [dict get $plate_side right] $net] >= 0} {
        lappend right_list $net
    }
    if {($needed && !$right) || [lsearch $left_also $net] >= 0 ||
            [lsearch [dict get $plate_side left] $net] >= 0} {
        lappend left_nets $net
    }
}
set left_nets [spread $left_nets]
set right_list [spread $right_list]
set x [expr {$mim_left_x - $mim_plate - $channel_gap}]
foreach net $left_nets {
    dict set column_x $net left $x
    set x [expr {$x - $column_pitch}]
}
set channel_left [expr {$x - $channel_gap + $column_pitch}]
set x [expr {$core_right + $channel_gap}]
foreach net $right_list {
    dict set column_x $net right $x
    set x [expr {$x + $column_pitch}]
}
set channel_right [expr {$x + $channel_gap - $column_pitch}]

# tracks: nets only in the upper part first from the top, shared ones in
# the middle, gate nets at the bottom
set reserved_y {}
set column_span {}
proc extend_span {net side y} {
    global column_span
    if {[dict exists $column_span $net $side]} {
        lassign [dict get $column_span $net $side] low high
        dict set column_span $net $side [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set column_span $net $side [list $y $y]
    }
}

proc net_columns {net} {
    global column_x
    set result {}
    foreach side {left right} {
        if {[dict exists $column_x $net $side]} {
            lappend result $side [dict get $column_x $net $side]
        }
    }
    return $result
}

set segments {}
for {set band 0} {$band <= $last_band} {incr band} {
    set up_nets {}
    set down_nets {}
    foreach stub $band_stubs {
        lassign $stub b net x y direction
        if {$b != $band} continue
        if {$direction eq "up"} {lappend up_nets $net} else {lappend down_nets $net}
    }
    set up_nets [lsort -unique $up_nets]
    set down_nets [lsort -unique $down_nets]
    set up_only {}
    set shared {}
    set down_only {}
    foreach net $up_nets {
        if {[lsearch $down_nets $net] < 0} {lappend up_only $net} else {lappend shared $net}
    }
    foreach net $down_nets {if {[lsearch $up_nets $net] < 0} {lappend down_only $net}}
    set order [concat [spread $up_only] [spread $shared] [spread $down_only]]

    set base [lindex $band_base $band]
    set top [expr {$base + [lindex $heights $band]}]
    lappend reserved_y [list $base $top]
    set slot 0
    foreach net $order {
        set ty [expr {$base + $band_margin + ($slot + 0.5) * $track_pitch}]
        set xs {}
        foreach stub $band_stubs {
            lassign $stub b n x y direction
            if {$b != $band || $n ne $net} continue
            lappend xs $x
            if {$direction eq "up"} {
                rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$ty + 0.16}]
                lappend segments [list $x $ty $y $net]
            } else {
                rect m1 [expr {$x - 0.115}] [expr {$ty - 0.16}] [expr {$x + 0.115}] $y
                lappend segments [list $x $ty $y $net]
            }
            via1_at $x $ty
        }
        foreach {side cx} [net_columns $net] {
            lappend xs $cx
            via1_at $cx $ty
            extend_span $net $side $ty
        }
        # close pads of one net are bridged, since a narrow notch breaks m1.2
        set sorted [lsort -real $xs]
        for {set i 1} {$i < [llength $sorted]} {incr i} {
            set a [lindex $sorted [expr {$i - 1}]]
            set b [lindex $sorted $i]
            if {$b - $a < 0.8} {
                rect m1 [expr {$a - 0.16}] [expr {$ty - 0.16}] [expr {$b + 0.16}] [expr {$ty + 0.16}]
            }
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs]}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs]}]
        rect m2 [expr {$x1 - 0.16}] [expr {$ty - $track_width / 2.0}] \
            [expr {$x2 + 0.16}] [expr {$ty + $track_width / 2.0}]
        incr slot
    }
}

# stubs of different nets at the same place would short
foreach a $segments {
    lassign $a xa ya1 ya2 na
    foreach b $segments {
        lassign $b xb yb1 yb2 nb
        if {$na eq $nb || abs($xa - $xb) >= 0.4} continue
        if {max(min($ya1,$ya2), min($yb1,$yb2)) < min(max($ya1,$ya2), max($yb1,$yb2))} {
            error "stubs of $na and $nb overlap at x $xa"
        }
    }
}

# ring taps into the supply column
foreach tap $ring_taps {
    lassign $tap net x y
    set cx [dict get $column_x $net left]
    square mcon $x $y 0.17
    via1_at $x $y
    rect m2 $cx [expr {$y - 0.16}] $x [expr {$y + 0.16}]
    via1_at $cx $y
    extend_span $net left $y
    lappend reserved_y [list [expr {$y - 0.5}] [expr {$y + 0.5}]]
}

# ==============================================================================
# MIM capacitors
# ==============================================================================
# Each stack is capm, contacts and an m4 top plate over an m3 bottom plate.
# Tabs of both plates run out to the channel, where via stacks land on the
# columns, and their heights keep clear of every band.
proc clear_y {y} {
    global reserved_y
    set moved 1
    while {$moved} {
        set moved 0
        foreach range $reserved_y {
            lassign $range low high
            if {$y > $low - 1.0 && $y < $high + 1.0} {
                set y [expr {$high + 1.0}]
                set moved 1
            }
        }
    }
    return $y
}

proc is_clear {y} {
    return [expr {[clear_y $y] == $y}]
}

proc draw_plate {x1 y1 edge} {
    global mim_plate
    set x2 [expr {$x1 + $edge}]
    set y2 [expr {$y1 + $edge}]
    rect m3 [expr {$x1 - $mim_plate}] [expr {$y1 - $mim_plate}] \
        [expr {$x2 + $mim_plate}] [expr {$y2 + $mim_plate}]
    rect mimcap $x1 $y1 $x2 $y2
    rect m4 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect mimcc [expr {$x1 + 0.4}] [expr {$y1 + 0.4}] [expr {$x2 - 0.4}] [expr {$y2 - 0.4}]
}

# via stacks of a top plate (m4) and a bottom plate (m3) on their columns
proc top_stack {net side y} {
    set x [dict get $::column_x $net $side]
    via3_at $x $y
    via2_at $x $y
    via1_at $x $y
    extend_span $net $side $y
    return $x
}

proc bottom_stack {net side y} {
    set x [dict get $::column_x $net $side]
    via2_at $x $y
    via1_at $x $y
    extend_span $net $side $y
    return $x
}

set tiers {}
foreach {name side tier top bottom edge} $mim_list {
    set caps {}
    if {[dict exists $tiers $side $tier]} {set caps [dict get $tiers $side $tier]}
    dict set tiers $side $tier [linsert $caps end [list $name $top $bottom $edge]]
}

set stack_top {}
foreach side {left right} {
    set base 0.0
    dict for {tier caps} [dict get $tiers $side] {
        set height 0.0
        foreach cap $caps {set height [expr {max($height, [lindex $cap 3])}]}

        # A second plate has no free edge towards the channel, so its tabs
        # drop into two lanes below the tier and run out beneath the first.
        if {[llength $caps] > 1} {
            while 1 {
                set lane_top    [expr {$base + $tab_width / 2.0}]
                set lane_bottom [expr {$lane_top + $tab_width + $lane_gap}]
                if {[is_clear $lane_top] && [is_clear $lane_bottom]} break
                set base [expr {$base + 0.5}]
            }
            set base [expr {$lane_bottom + $tab_width / 2.0 + $lane_gap}]
        }
        set y1 [expr {$base + $mim_plate}]

        set x_outer [expr {$side eq "left" ? $mim_left_x : $core_right - $mim_plate}]
        set index 0
        foreach cap $caps {
            lassign $cap name top bottom edge
            if {$side eq "left"} {
                set x1 $x_outer
                set x_outer [expr {$x1 + $edge + 2 * $mim_plate + $mim_gap}]
            } else {
                set x1 [expr {$x_outer - $edge}]
                set x_outer [expr {$x1 - 2 * $mim_plate - $mim_gap}]
            }
            set x2 [expr {$x1 + $edge}]
            set y2 [expr {$y1 + $edge}]
            draw_plate $x1 $y1 $edge
            set inward  [expr {$side eq "left" ? 1 : -1}]
            set near_x  [expr {$side eq "left" ? $x1 : $x2}]

            if {$index == 0} {
                set top_y    [clear_y [expr {$y1 + 2.0}]]
                set bottom_y [clear_y [expr {$top_y + $tab_width + 2.0}]]
                if {$bottom_y > $y2 - 2.0} {error "no clear tab height beside $name"}
                set tx [top_stack $top $side $top_y]
                rect m4 $tx [expr {$top_y - $tab_width / 2.0}] \
                    [expr {$near_x + $inward * 0.5}] [expr {$top_y + $tab_width / 2.0}]
                set bx [bottom_stack $bottom $side $bottom_y]
                rect m3 $bx [expr {$bottom_y - $tab_width / 2.0}] \
                    [expr {$near_x - $inward * $mim_plate}] [expr {$bottom_y + $tab_width / 2.0}]
            } else {
                set top_x    [expr {$near_x + $inward * 1.0}]
                set bottom_x [expr {$top_x + $inward * ($tab_width + $lane_gap)}]
                set far      [expr {$inward * $tab_width}]
                rect m4 $top_x [expr {$lane_top - $tab_width / 2.0}] \
                    [expr {$top_x + $far}] [expr {$y1 + 0.5}]
                rect m3 $bottom_x [expr {$lane_bottom - $tab_width / 2.0}] \
                    [expr {$bottom_x + $far}] $y1
                set tx [top_stack $top $side $lane_top]
                rect m4 $tx [expr {$lane_top - $tab_width / 2.0}] \
                    [expr {$top_x + $far}] [expr {$lane_top + $tab_width / 2.0}]
                set bx [bottom_stack $bottom $side $lane_bottom]
                rect m3 $bx [expr {$lane_bottom - $tab_width / 2.0}] \
                    [expr {$bottom_x + $far}] [expr {$lane_bottom + $tab_width / 2.0}]
            }
            incr index
        }
        set base [expr {$y1 + $height + $mim_plate + $mim_gap}]
    }
    dict set stack_top $side $base
}
puts "mim stacks: $stack_top, rows to $rows_top"

# columns, and a label at the foot of each port
foreach net [dict keys $column_span] {
    foreach side [dict keys [dict get $column_span $net]] {
        lassign [dict get $column_span $net $side] low high
        set cx [dict get $column_x $net $side]
        rect m1 [expr {$cx - $column_width / 2.0}] [expr {$low - 0.16}] \
            [expr {$cx + $column_width / 2.0}] [expr {$high + 0.16}]
    }
}
foreach port $ports {
    if {![dict exists $column_span $port]} {error "port $port has no column"}
    set side [lindex [dict keys [dict get $column_span $port]] 0]
    lassign [dict get $column_span $port $side] low high
    set cx [dict get $column_x $port $side]
    box [on_grid [expr {$cx - 0.1}]]um [on_grid $low]um [on_grid [expr {$cx + 0.1}]]um [on_grid [expr {$low + 0.2}]]um
    label $port c metal1
}

# ==============================================================================
# Output
# ==============================================================================
select top cell
puts "layout $top_name: [box values]"
file mkdir [file dirname $out_gds]
gds write $out_gds
quit -noprompt
