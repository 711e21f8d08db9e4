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
    fdio      nfet_01v8        1.4   2     {detector MF}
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
}

# Resistors are straight res_high_po bars in series.
#   key       length of one bar  bars  schematic
set bar_size {
    rbias     30.725             4     {input_network RA RB RTA RTB, 122.9 um}
    rfilt     21.05              2     {detector R2, 42.1 um}
}

# MIM capacitors, square, top plate net first, stacked from the bottom.
# The VSS plates of the attenuator and filter capacitors lie over the rows
# as a shield, and CC with its VDD plate sits at the top, away from them.
#   name      side   top      bottom   edge
set mim_list {
    CAA       left   atta     vss      79.8
    CF_s      left   filt_s   vss      50
    C2_s      left   det      vss      50
    CC        left   ga       vdd      38.73
    CAB       right  attb     vss      79.8
    CF_r      right  filt_r   vss      50
    C2_r      right  rep      vss      50
    CD        right  gb       vss      38.73
    CVR       right  vr       vss      31.6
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

set rows [list \
    nmos $row_rectifier \
    nmos $row_switch \
    pmos $row_mirror \
    res  $row_resistor]

# nets that reach the right-hand channel, all others use the left one
set right_nets {attb gb filt_r rep vr vss}
set left_also  {vss}

set ports {det rep range settle en vb1 ibvr vdd vss}

# The amplifier is not drawn yet, so its input and output nets are pins of
# the drawn part for now.
lappend ports ga gb ra rb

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

    set x $::row_x0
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

    set x [expr {$::row_x0 + 0.7}]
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

# tap ring of the row, psub to vss or ntap in an n-well to vdd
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
foreach {kind units} $rows {
    lappend row_list [list $row_index $kind $units]
    incr row_index
}

proc layout_rows {heights} {
    global row_list ring_gap ring_width row_boxes band_base band_stubs
    set band_stubs {}
    set row_boxes {}
    set band_base {}
    set y 0.0
    foreach entry $row_list {
        lassign $entry index kind units
        lappend band_base $y
        set y [expr {$y + [lindex $heights $index]}]
        set y0 [expr {$y + $ring_gap + $ring_width}]
        if {$kind eq "res"} {
            lassign [draw_res_row $index $units $y0] x_end top
        } else {
            lassign [draw_mos_row $index $kind $units $y0] x_end top
        }
        lappend row_boxes [list $kind [expr {$::row_x0 - 1.0}] $y $x_end [expr {$top + $ring_gap + $ring_width}]]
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
set left_edge  0.0
set right_edge 0.0
foreach {name side top bottom edge} $mim_list {
    if {$side eq "left"} {set left_edge [expr {max($left_edge, $edge)}]} \
    else {set right_edge [expr {max($right_edge, $edge)}]}
}
set rows_width 0.0
foreach box_entry $row_boxes {
    set rows_width [expr {max($rows_width, [lindex $box_entry 3] - [lindex $box_entry 1])}]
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
    lassign $box_entry kind x1 y1 x2 y2
    if {$kind eq "res"} continue
    set x1 [expr {$x1 - $ring_gap - $ring_width}]
    set x2 [expr {$x2 + $ring_gap + $ring_width}]
    draw_ring $kind $x1 $y1 $x2 $y2
    lappend ring_taps [list [expr {$kind eq "nmos" ? "vss" : "vdd"}] \
        [expr {$x1 + $ring_width / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# ==============================================================================
# Tracks and channels
# ==============================================================================
set all_nets {}
foreach stub $band_stubs {lappend all_nets [lindex $stub 1]}
foreach {name side top bottom edge} $mim_list {lappend all_nets $top $bottom}
foreach port $ports {lappend all_nets $port}
lappend all_nets vss vdd
set all_nets [lsort -unique $all_nets]

# channel columns, innermost first
set column_x {}
set left_nets {}
set right_list {}
foreach net $all_nets {
    if {[lsearch $right_nets $net] >= 0} {lappend right_list $net}
    if {[lsearch $right_nets $net] < 0 || [lsearch $left_also $net] >= 0} {
        lappend left_nets $net
    }
}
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
    set order {}
    foreach net $up_nets {if {[lsearch $down_nets $net] < 0} {lappend order $net}}
    foreach net $up_nets {if {[lsearch $down_nets $net] >= 0} {lappend order $net}}
    foreach net $down_nets {if {[lsearch $up_nets $net] < 0} {lappend order $net}}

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

set stack_y {left 0.0 right 0.0}
foreach {name side top bottom edge} $mim_list {
    set base [dict get $stack_y $side]
    if {$side eq "left"} {
        set x1 $mim_left_x
    } else {
        set x1 $mim_right_x
    }
    set x2 [expr {$x1 + $edge}]
    set y1 [expr {$base + $mim_plate}]
    set y2 [expr {$y1 + $edge}]
    dict set stack_y $side [expr {$y2 + $mim_plate + $mim_gap}]

    rect m3 [expr {$x1 - $mim_plate}] [expr {$y1 - $mim_plate}] \
        [expr {$x2 + $mim_plate}] [expr {$y2 + $mim_plate}]
    rect mimcap $x1 $y1 $x2 $y2
    rect m4 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect mimcc [expr {$x1 + 0.4}] [expr {$y1 + 0.4}] [expr {$x2 - 0.4}] [expr {$y2 - 0.4}]

    set top_y    [clear_y [expr {$y1 + 2.0}]]
    set bottom_y [clear_y [expr {$top_y + $tab_width + 2.0}]]
    if {$bottom_y > $y2 - 2.0} {error "no clear tab height beside $name"}
    set edge_x [expr {$side eq "left" ? $x1 : $x2}]
    set plate_x [expr {$side eq "left" ? $x1 - $mim_plate : $x2 + $mim_plate}]

    set tx [dict get $column_x $top $side]
    rect m4 $tx [expr {$top_y - $tab_width / 2.0}] \
        [expr {$side eq "left" ? $x1 + 0.5 : $x2 - 0.5}] [expr {$top_y + $tab_width / 2.0}]
    via3_at $tx $top_y
    via2_at $tx $top_y
    via1_at $tx $top_y
    extend_span $top $side $top_y

    set bx [dict get $column_x $bottom $side]
    rect m3 $bx [expr {$bottom_y - $tab_width / 2.0}] $plate_x [expr {$bottom_y + $tab_width / 2.0}]
    via2_at $bx $bottom_y
    via1_at $bx $bottom_y
    extend_span $bottom $side $bottom_y
}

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
