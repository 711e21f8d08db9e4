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
    rect      nfet_01v8        10    1     {detector MRA MRB, sense_core MVRN}
    fdio      nfet_01v8        1.4   2     {detector MF MFB}
    dsw       nfet_01v8        2     0.15  {detector SB SR2 SFB}
    isw       nfet_01v8        1     0.15  {input_network SA SB STA STB LTA LTB}
    hsw       nfet_01v8        5     0.15  {input_network HA HB}
    inv1n     nfet_01v8        0.5   0.15  {input_network I1N}
    inv2n     nfet_01v8        1     0.15  {input_network I2N}
    pmir      pfet_01v8        14.3  1     {detector MPD MPM MPB}
    vrp       pfet_01v8        5     1     {sense_core MVRD MVRM}
    vren      pfet_01v8        1     0.15  {sense_core MVRE}
    inv1p     pfet_01v8        1     0.15  {input_network I1P}
    inv2p     pfet_01v8        2     0.15  {input_network I2P}
    pair1     pfet_01v8        10    0.35  {amplifier_stage_bled MA MB}
    pair2     pfet_01v8        6.4   0.35  {amplifier_stage MA MB}
    tail      pfet_01v8        10    0.5   {amplifier_stage MT}
    tref      pfet_01v8        5     0.5   {amplifier_stage MTD, BRP}
    casc      pfet_01v8        8     0.35  {amplifier_stage_bled BRC}
    aen       pfet_01v8        1     0.15  {amplifier_stage MEN, sense_core ENP}
    vbsw      pfet_01v8        4     0.15  {sense_core MV1S MV2S MVPS}
    vb1d      pfet_01v8        1.8   0.35  {sense_core MV1 MVP}
    vb2d      pfet_01v8        4.32  0.35  {sense_core MV2}
    load1     nfet_01v8_lvt    2.4   1     {amplifier_stage_bled LA LB}
    load2     nfet_01v8_lvt    2.5   1     {amplifier_stage LA LB}
    bleed     nfet_01v8        2     1     {amplifier_stage_bled BLA BLB BRN}
    asw       nfet_01v8        4     0.15  {amplifier S1A S1B S2A S2B}
    clamp     nfet_01v8        2     0.5   {amplifier_stage CA CB}
    vbdis     nfet_01v8        1     0.15  {sense_core MV1D MV2D MVPD}
    enslow    nfet_01v8        0.42  8     {sense_core ENN}
}

# Resistors are straight res_high_po bars in series.
#   key       length of one bar  bars  schematic
set bar_size {
    rbias     20.485             6     {input_network RA RB RTA RTB, 122.9 um}
    rcoup1    15.9               10    {amplifier R1A R1B, 159 um}
    rgate     10                 2     {amplifier_stage_bled RGA RGB, 20 um}
    rcoup2    15.02              10    {amplifier R2A R2B, 150.2 um}
    rfilt     10.525             8     {detector R2, 84.2 um}
    rvb       7.35               2     {sense_core RV1A RV1B RVPA RVPB, 14.7 um}
    rvb2      4                  2     {sense_core RV2A RV2B, 8 um}
    rvpc      5.3                2     {sense_core RVPC, 10.6 um}
}

# MIM capacitors, square, top plate net first
#   name      top      bottom   edge
set mim_size {
    CAA       atta     vss      79.8
    CAB       attb     vss      79.8
    CC        ga       vdd      38.73
    CD        gb       vss      38.73
    C1A       g2a      o1a      31.6
    C1B       g2b      o1b      31.6
    C2A       ra       o2a      31.6
    C2B       rb       o2b      31.6
    CF_s      filt_s   vss      50
    CF_r      filt_r   vss      50
    C2_s      det      vss      35.36
    C2_r      rep      vss      35.36
    CV1       vb1      vss      22.4
    CV2       vb2      vss      31.6
    CEN       enb      vss      16
    CVR       vr       vss      31.6
}

# ==============================================================================
# Rows
# ==============================================================================
# Rows are listed from the bottom up in the order of the signal.  A unit is
# {key gate left right} and a resistor chain {key end_a end_b}.  Nets of the
# signal detector end in _s and of the replica in _r.  Side A of the
# amplifier and the signal sit on the left, side B and the replica on the
# right.

# A half row with its mirror image, in which side A and the signal become
# side B and the replica, and the terminals of each unit change places.
proc mirrored {half {middle {}}} {
    set swap {atta attb ga gb o1a o1b gla glb ra rb det rep filt_s filt_r boost_s boost_r fdb_s fdb_r}
    set swap [dict merge [dict create {*}$swap] [dict create {*}[lreverse $swap]]]
    set other {}
    foreach unit [lreverse $half] {
        set unit [lmap net $unit {expr {[dict exists $swap $net] ? [dict get $swap $net] : $net}}]
        lappend other [concat [lrange $unit 0 end-2] [lreverse [lrange $unit end-1 end]]]
    }
    return [concat $half $middle $other]
}

# Catt plate generator below the input network
set row_plate_generator [concat [lrepeat 5 {vbsw enb sp vdd}] [lrepeat 10 {vb1d xp xp sp}]]

# coupling, attenuator and re-bias of the gates, the plate generator drop
set row_input_resistors [concat {{rvpc xp vplate}} [mirrored {
    {rvb    xp     vplate}
    {rbias  atta   vplate}
    {rbias  ga     vb1}
}]]

set row_input_switches [concat {
    {inv1n  range   rangeb  vss}
    {inv2n  rangeb  high    vss}
    {isw    rangeb  atta    vplate}
    {isw    settle  atta    vplate}
    {isw    settle  ga      vb1}
} [lrepeat 2 {hsw high atta ga} {hsw high attb gb} {hsw high attb gb} {hsw high atta ga}] {
    {isw    settle  vb1     gb}
    {isw    settle  vplate  attb}
    {isw    rangeb  vplate  attb}
    {vbdis  enb     vb1     vss}
    {vbdis  enb     vplate  vss}
    {enslow en      enb     vss}
}]

# Stage 1.  The bleed sinks are ABBAABB, then load A, the bleed reference and
# load B, then the first seven mirrored with A and B exchanged, so both
# sides share one centroid.
set row_stage1_loads [mirrored {
    {bleed  vss   vss   vss}
    {bleed  bref  o1a   vss}
    {bleed  bref  o1b   vss}
    {bleed  bref  o1b   vss}
    {bleed  bref  o1a   vss}
    {bleed  bref  o1a   vss}
    {bleed  bref  o1b   vss}
    {bleed  bref  o1b   vss}
    {load1  gla   o1a   vss}
} {{bleed bref bref vss}}]

proc pair_row {stage gate_a gate_b} {
    set row [list [list pair$stage tail$stage tail$stage tail$stage]]
    foreach side {a b b a a b b a a b b a a b b a a b b a} {
        set gate [expr {$side eq "a" ? $gate_a : $gate_b}]
        lappend row [list pair$stage $gate o$stage$side tail$stage]
    }
    lappend row [list pair$stage tail$stage tail$stage tail$stage]
    return $row
}
set row_stage1_pair [pair_row 1 ga gb]

set row_stage1_tail [concat \
    {{tail vdd vdd vdd}} \
    [lrepeat 6 {tail ib1 tail1 vdd}] \
    {{tref ib1 ib1 vdd} {tref ib1 bsrc vdd}} \
    [lrepeat 6 {tail ib1 tail1 vdd}] \
    {{tail vdd vdd vdd}} \
    {{aen en ib1 vdd} {aen en enb vdd} {inv1p range rangeb vdd}
     {inv2p rangeb high vdd}} \
    [lrepeat 3 {vbsw enb s1 vdd}] [lrepeat 6 {vb1d x1 x1 s1}]]

set row_stage1_cascode {
    {casc  bsrc  bsrc  bsrc}
    {casc  vb1   bref  bsrc}
    {casc  bsrc  bsrc  bsrc}
}

# stage 2 with its coupling re-bias, VB1's drop and the stage-1 gate resistors
set row_stage2_resistors {
    {rgate  gla    o1a}
    {rvb    x1     vb1}
    {rcoup1 g2a    vb2}
    {rcoup1 vb2    g2b}
    {rvb    vb1    x1}
    {rgate  o1b    glb}
}

set row_stage2_loads {
    {vbdis  enb     vb2     vss}
    {asw    settle  g2a     vb2}
    {clamp  o2b     vdd     o2a}
    {clamp  o2a     o2b     vdd}
    {load2  vss     vss     vss}
    {load2  o2a     o2a     vss}
    {load2  o2b     o2b     vss}
    {load2  vss     vss     vss}
    {clamp  o2b     vdd     o2a}
    {clamp  o2a     o2b     vdd}
    {asw    settle  vb2     g2b}
}

set row_stage2_pair [pair_row 2 g2a g2b]

set row_stage2_tail [concat \
    {{tail vdd vdd vdd}} \
    [lrepeat 8 {tail ib2 tail2 vdd}] \
    {{tref ib2 ib2 vdd} {tref ib2 ib2 vdd}} \
    [lrepeat 8 {tail ib2 tail2 vdd}] \
    {{tail vdd vdd vdd}} \
    {{aen en ib2 vdd}} [lrepeat 4 {vbsw enb s2 vdd}] [lrepeat 8 {vb2d x2 x2 s2}] \
    {{vren en ibvr vdd} {vrp ibvr ibvr vdd} {vrp ibvr vr vdd}
     {vrp ibvr vr vdd} {vrp ibvr ibvr vdd}}]

# rectifier coupling re-bias with VB2's drop at both ends, then the rectifier
# with the VR diode units at both ends
set row_rectifier_resistors {
    {rvb2   x2     vb2}
    {rcoup2 ra     vr}
    {rcoup2 vr     rb}
    {rvb2   vb2    x2}
}

set row_rectifier {
    {asw   settle  ra      vr}
    {rect  vss     vss     vss}
    {rect  vr      vr      vss}
    {rect  ra      rect_s  vss}
    {rect  vr      rect_r  vss}
    {rect  rb      rect_s  vss}
    {rect  vr      rect_r  vss}
    {rect  vr      rect_r  vss}
    {rect  rb      rect_s  vss}
    {rect  vr      rect_r  vss}
    {rect  ra      rect_s  vss}
    {rect  vr      vr      vss}
    {rect  vss     vss     vss}
    {asw   settle  vr      rb}
}

# Detector mirrors, D diode, B boost copy, M the output.  The replica is
# the signal mirrored about the middle, and each side's diode, boost and
# output units share one centroid (positions 11 and 12 of 22).
proc mirror_row {} {
    set order {
        D_s B_s D_r D_r B_r D_s B_r B_s D_s M_s M_r
        M_s M_r D_r B_r B_s D_r B_s D_s D_s B_r D_r
    }
    set row {{pmir vdd vdd vdd}}
    foreach unit $order {
        lassign [split $unit _] kind side
        switch $kind {
            D {lappend row [list pmir rect_$side rect_$side  vdd]}
            M {lappend row [list pmir rect_$side filt_$side  vdd]}
            B {lappend row [list pmir rect_$side boost_$side vdd]}
        }
    }
    lappend row {pmir vdd vdd vdd}
    return $row
}
set row_mirror [mirror_row]

# Each filter diode sits amid the four units of its own boost diode, with
# the settle switches outside, and the replica half mirrors the signal half.
set row_filter [mirrored {
    {dsw   settle  det      filt_s}
    {dsw   settle  boost_s  filt_s}
    {dsw   settle  fdb_s    filt_s}
    {fdio  filt_s  fdb_s    vss}
    {fdio  filt_s  fdb_s    vss}
    {fdio  filt_s  filt_s   vss}
    {fdio  filt_s  filt_s   vss}
    {fdio  filt_s  fdb_s    vss}
    {fdio  filt_s  fdb_s    vss}
}]

set row_filter_resistors [mirrored {
    {rfilt  det     filt_s}
}]

# name, kind, net of the ring, where resistor ends face, units
set rows [list \
    plate_generator      pmos vdd   {}   $row_plate_generator \
    input_resistors      res  {}    up   $row_input_resistors \
    input_switches       nmos vss   {}   $row_input_switches \
    stage1_loads         nmos vss   {}   $row_stage1_loads \
    stage1_pair          pmos tail1 {}   $row_stage1_pair \
    stage1_tail          pmos vdd   {}   $row_stage1_tail \
    stage1_cascode       pmos bsrc  {}   $row_stage1_cascode \
    stage2_resistors     res  {}    up   $row_stage2_resistors \
    stage2_loads         nmos vss   {}   $row_stage2_loads \
    stage2_pair          pmos tail2 {}   $row_stage2_pair \
    stage2_tail          pmos vdd   {}   $row_stage2_tail \
    rectifier_resistors  res  {}    up   $row_rectifier_resistors \
    rectifier            nmos vss   {}   $row_rectifier \
    mirror               pmos vdd   {}   $row_mirror \
    filter               nmos vss   {}   $row_filter \
    filter_resistors     res  {}    down $row_filter_resistors]

set ports {det rep range settle en ib1 ib2 vb1 vb2 vplate ibvr vdd vss}

# Rows are centred, and these are moved right (um) so that no source or
# drain stub meets a gate stub of the row below in a shared band.  The input
# resistors also go left by half of the 31.3 um chain at their left end, so
# the other chains keep their places under the switches.
array set row_shift {
    input_resistors  -2.4
    stage1_pair      0.5
    stage2_tail      0.5
}

# ==============================================================================
# Tracks
# ==============================================================================
# The m2 tracks of each band, listed from the bottom up.  A band lies under
# the row that names it (top: over the last row).  Gate stubs of the row
# below land on the lowest track of their net and source, drain and
# resistor stubs of the row above on the highest, so a net may have a second
# track as a shield, which is joined at its columns only.  Nets of opposite
# phase never lie side by side, and each matched pair has tracks of the same
# nets beside it.
set tracks {
    plate_generator      {vdd sp xp}
    input_resistors      {xp enb}
    input_switches       {xp vss atta ga vb1 gb attb vss vplate rangeb high enb}
    stage1_loads         {range rangeb high settle en enb vss o1a bref o1b vss}
    stage1_pair          {gla bref vss o1a vss o1b vss tail1 glb}
    stage1_tail          {vss ga vss gb vss tail1 vdd ib1 bsrc x1 s1 enb rangeb high}
    stage1_cascode       {vdd ib1 x1 en enb range rangeb bsrc bref}
    stage2_resistors     {bsrc vb1}
    stage2_loads         {gla x1 vb1 o1a vss g2a vb2 g2b vss o1b glb vss o2a vss o2b vss vdd}
    stage2_pair          {enb settle vss o2a vss o2b vss tail2}
    stage2_tail          {vss g2a vss g2b vss tail2 vdd ib2 x2 s2 ibvr vr}
    rectifier_resistors  {vdd ib2 x2 en enb ibvr}
    rectifier            {x2 vb2 vss ra vr rb vss rect_s vss rect_r vss}
    mirror               {settle vss ra vr rb vss rect_s filt_s boost_s vdd boost_r filt_r rect_r}
    filter               {rect_s vdd rect_r vdd det boost_s fdb_s filt_s vss filt_r fdb_r boost_r rep}
    filter_resistors     {settle vss filt_s vss filt_r vss det vss rep}
    top                  {}
}

# ==============================================================================
# Channels
# ==============================================================================
# m1 columns beside the rows, listed from the rows outwards.  Side A and the
# signal use the left channel, side B and the replica the right one, on
# mirrored columns.  Nets of different tiers share a column place, and a
# stage's output never lies beside its own input.
set columns_left {
    {atta g2a rect_s}
    {ga tail2 boost_s}
    {tail1 filt_s}
    {bref ra}
    {o1a o2a det}
    gla
    high range rangeb {ib1 vb2} vb1 {vr vplate} settle vdd vss
}
set columns_right {
    {attb g2b rect_r}
    {gb tail2 boost_r}
    {tail1 filt_r}
    {bref rb}
    {o1b o2b rep}
    {glb ibvr}
    {x1 x2 xp} {bsrc ib2} vb2 en enb vr vb1 vdd vss
}

# ==============================================================================
# Capacitor placement
# ==============================================================================
# Plates stand in two columns outside the channels, mirrored, in the order
# of the signal: name, column, and the lowest row beside which it starts.
# The bias plates lie over the amplifier rows as a VSS shield, with the
# offset of their centre and the channel that their tabs reach.
set plates {
    {CAA   left    input_resistors}
    {CC    left    stage1_pair}
    {C1A   left    stage2_resistors}
    {C2A   left    stage2_loads}
    {CF_s  left    stage2_tail}
    {C2_s  left    rectifier_resistors}
    {CAB   right   input_resistors}
    {CD    right   stage1_pair}
    {C1B   right   stage2_resistors}
    {C2B   right   stage2_loads}
    {CF_r  right   stage2_tail}
    {C2_r  right   rectifier_resistors}
    {CV1   middle  stage1_tail       0  left}
    {CVR   middle  stage1_tail       0  right}
    {CV2   middle  stage2_resistors  0  right}
    {CEN   middle  stage2_loads      0  right}
}

# ==============================================================================
# Rules and pitches (um)
# ==============================================================================
set grid          0.005
set unit_gap      1.0
set bar_pitch     2.2
set chain_gap     1.0
set track_pitch   0.7
set track_width   0.32
set ring_gap      1.0
set ring_width    0.6
set ring_tie      10.0
set band_margin   0.9
set column_pitch  0.9
set column_width  0.32
set channel_gap   2.5
set mim_gap       4.0
set mim_plate     0.3
set mim_contact   3.0
set tab_width     1.2

# spacing of different nets on each metal, checked before writing
array set metal_space {m1 0.14 m2 0.14 m3 0.3 m4 0.3}

# ==============================================================================
# Drawing helpers
# ==============================================================================
proc on_grid {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# every metal shape of the script is kept with its net for the short check
set shapes {}

proc rect {layer x1 y1 x2 y2 {net {}}} {
    set xa [on_grid [expr {min($x1,$x2)}]]
    set ya [on_grid [expr {min($y1,$y2)}]]
    set xb [on_grid [expr {max($x1,$x2)}]]
    set yb [on_grid [expr {max($y1,$y2)}]]
    if {$net ne {} && [info exists ::metal_space($layer)]} {
        lappend ::shapes [list $layer $net $xa $ya $xb $yb]
    }
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# The centre is put on the grid first, because corners rounded apart can
# leave a contact 5 nm short, which then gets no cut.
proc square {layer x y size {net {}}} {
    set h [expr {$size / 2.0}]
    set x [on_grid $x]
    set y [on_grid $y]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] $net
}

proc via1_at {x y net} {
    square m1 $x $y 0.32 $net
    square m2 $x $y 0.32 $net
    square via1 $x $y 0.26
}

proc via2_at {x y net} {
    square m2 $x $y 0.4 $net
    square m3 $x $y 0.5 $net
    square via2 $x $y 0.28
}

proc via3_at {x y net} {
    square m3 $x $y 0.5 $net
    square m4 $x $y 0.5 $net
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
    getcell $def child 0 0 parent [on_grid $x]um [on_grid $y]um
    identify $name
}

array set size {}
foreach {key device w l note} $unit_size {set size($key) [list $device $w $l]}
foreach {key length bars note} $bar_size {set size($key) [list $length $bars]}

# ==============================================================================
# Row drawing
# ==============================================================================
# Every gate is taken up and every source, drain or resistor end to the band
# beside the row, where it lands on the track of its net.
set stubs {}

proc add_stub {band net x y direction} {
    lappend ::stubs [list $band $net $x $y $direction]
}

proc row_width {kind units} {
    global size unit_gap bar_pitch chain_gap
    set width 0.0
    foreach unit $units {
        if {$kind eq "res"} {
            lassign $size([lindex $unit 0]) length bars
            set width [expr {$width + $bars * $bar_pitch + $chain_gap}]
        } else {
            lassign $size([lindex $unit 0]) device w l
            set width [expr {$width + $l + 0.58 + $unit_gap}]
        }
    }
    return [expr {$width - ($kind eq "res" ? $chain_gap + $bar_pitch - 0.7 : $unit_gap)}]
}

proc draw_mos_row {name kind units x0 y0} {
    global size unit_gap below above
    set x $x0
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
        place $def "${name}_$count" $x $oy

        set column [expr {$l / 2.0 + 0.145}]
        add_stub $above($name) $gate $x $pad_top up
        add_stub $below($name) $left  [expr {$x - $column}] $y0 down
        add_stub $below($name) $right [expr {$x + $column}] $y0 down

        set top [expr {max($top, $pad_top)}]
        set x [expr {$x + $half + $unit_gap}]
        incr count
    }
    return $top
}

# Series links alternate top and bottom, so both ends of a chain face the
# same band.
proc draw_res_row {name ends chains x0 y0} {
    global size bar_pitch chain_gap below above
    set x [expr {$x0 + 0.7}]
    set top $y0
    set count 0
    foreach chain $chains {
        lassign $chain key end_a end_b
        lassign $size($key) length bars
        set def [device_def sky130_fd_pr__res_high_po_0p35 [list l $length guard 0]]
        set oy [expr {$y0 + $length / 2.0 + 2.05}]
        set upper [expr {$oy + $length / 2.0 + 1.0}]
        set lower [expr {$oy - $length / 2.0 - 1.0}]
        set first [expr {$ends eq "down" ? $upper : $lower}]
        set second [expr {$ends eq "down" ? $lower : $upper}]
        for {set bar 0} {$bar < $bars} {incr bar} {
            set bx [expr {$x + $bar * $bar_pitch}]
            place $def "${name}_$count" $bx $oy
            incr count
            if {$bar < $bars - 1} {
                set ly [expr {$bar % 2 ? $second : $first}]
                rect m1 [expr {$bx - 0.125}] [expr {$ly - 0.15}] \
                    [expr {$bx + $bar_pitch + 0.125}] [expr {$ly + 0.15}]
            }
        }
        set last [expr {$x + ($bars - 1) * $bar_pitch}]
        if {$ends eq "down"} {
            set ey [expr {$oy - $length / 2.0 - 0.1}]
            add_stub $below($name) $end_a $x $ey down
            add_stub $below($name) $end_b $last $ey down
        } else {
            set ey [expr {$oy + $length / 2.0 + 0.1}]
            add_stub $above($name) $end_a $x $ey up
            add_stub $above($name) $end_b $last $ey up
        }
        set top [expr {max($top, $oy + $length / 2.0 + 2.05)}]
        set x [expr {$last + $bar_pitch + $chain_gap}]
    }
    return $top
}

# tap ring of a row, psub to VSS or ntap in an n-well to its net
proc draw_ring {kind net x1 y1 x2 y2} {
    global ring_width
    if {$kind eq "nmos"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
        rect nwell [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    }
    set w $ring_width
    set c [expr {($w - 0.17) / 2.0}]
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

# Metal ties of a ring.  The sides are strapped in m1, and the top and
# bottom in m2 over the ring, with a contact about every ring_tie where no
# stub crosses, because the stubs cross the ring in m1.
proc tie_ring {net x1 y1 x2 y2 crossing_bottom crossing_top} {
    global ring_width ring_tie
    set h [expr {$ring_width / 2.0}]
    set xl [expr {$x1 + $h}]
    set xr [expr {$x2 - $h}]
    set yb [expr {$y1 + $h}]
    set yt [expr {$y2 - $h}]
    foreach x [list $xl $xr] {
        rect m1 [expr {$x - 0.16}] [expr {$yb - 0.16}] [expr {$x + 0.16}] [expr {$yt + 0.16}] $net
        set count [expr {max(1, int(($yt - $yb) / 2.0))}]
        for {set i 0} {$i <= $count} {incr i} {
            square mcon $x [expr {$yb + $i * ($yt - $yb) / $count}] 0.17
        }
    }
    foreach {y crossing} [list $yb $crossing_bottom $yt $crossing_top] {
        rect m2 [expr {$xl - 0.16}] [expr {$y - 0.16}] [expr {$xr + 0.16}] [expr {$y + 0.16}] $net
        via1_at $xl $y $net
        via1_at $xr $y $net
        set count [expr {int(ceil(($xr - $xl) / $ring_tie))}]
        for {set i 1} {$i < $count} {incr i} {
            set target [expr {$xl + $i * ($xr - $xl) / $count}]
            set best {}
            foreach step {0 0.1 -0.1 0.2 -0.2 0.3 -0.3 0.4 -0.4 0.5 -0.5 0.6 -0.6 0.7 -0.7 0.8 -0.8 0.9 -0.9 1.0 -1.0 1.2 -1.2 1.4 -1.4} {
                set x [expr {$target + $step}]
                set clear 1
                foreach cx $crossing {
                    if {abs($cx - $x) < 0.46} {set clear 0; break}
                }
                if {$clear} {set best $x; break}
            }
            if {$best eq {}} {error "no place for a ring tie near $target"}
            square mcon $best $y 0.17
            via1_at $best $y $net
        }
    }
}

# ==============================================================================
# Build
# ==============================================================================
# a scratch run can draw under another cell and file name
set top_name [expr {[info exists env(LAYOUT_TOP)] ? $env(LAYOUT_TOP) : "sense_core"}]
set out_gds  [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "build/layout/sense_core.gds"}]

load $top_name -silent

set row_names {}
foreach {name kind ring ends units} $rows {lappend row_names $name}
for {set i 0} {$i < [llength $row_names]} {incr i} {
    set name [lindex $row_names $i]
    set below($name) $name
    set next [lindex $row_names [expr {$i + 1}]]
    set above($name) [expr {$next eq {} ? "top" : $next}]
}
set band_names [concat $row_names top]

array set band_tracks $tracks
foreach band $band_names {
    if {![info exists band_tracks($band)]} {error "band $band has no track list"}
}

# rows centred on x = 0, stacked from the bottom
set half_width 0.0
foreach {name kind ring ends units} $rows {
    set row_w($name) [row_width $kind $units]
    set half_width [expr {max($half_width, $row_w($name) / 2.0)}]
}
set ring_out [expr {$half_width + 1.0 + $ring_gap + $ring_width + [tcl::mathfunc::max 0 {*}[lmap {name shift} [array get row_shift] {set shift}]]}]

set y 0.0
set ring_boxes {}
foreach {name kind ring ends units} $rows {
    set count [llength $band_tracks($name)]
    set band_base($name) $y
    set y [expr {$y + ($count ? $count * $track_pitch + 2 * $band_margin : $band_margin)}]
    set row_base($name) $y
    set x0 [expr {-$row_w($name) / 2.0}]
    if {[info exists row_shift($name)]} {set x0 [expr {$x0 + $row_shift($name)}]}
    if {$kind eq "res"} {
        set top [draw_res_row $name $ends $units $x0 $y]
        set y $top
    } else {
        set y0 [expr {$y + $ring_width + $ring_gap}]
        set top [draw_mos_row $name $kind $units $x0 $y0]
        set y2 [expr {$top + $ring_gap + $ring_width}]
        lappend ring_boxes [list $name $kind $ring \
            [expr {$x0 - 1.0 - $ring_gap - $ring_width}] $y \
            [expr {$x0 + $row_w($name) + 1.0 + $ring_gap + $ring_width}] $y2]
        set y $y2
    }
    set row_top($name) $y
}
set count [llength $band_tracks(top)]
set band_base(top) $y
set y [expr {$y + ($count ? $count * $track_pitch + 2 * $band_margin : $band_margin)}]
set rows_top $y
foreach band $band_names {
    set band_top($band) [expr {$band eq "top" ? $rows_top : $row_base($band)}]
}

# ==============================================================================
# Channels
# ==============================================================================
set column_x {}
set x [expr {-$ring_out - $channel_gap}]
foreach place $columns_left {
    foreach net $place {dict set column_x $net left $x}
    set x [expr {$x - $column_pitch}]
}
set channel_left [expr {$x + $column_pitch - $channel_gap}]
set x [expr {$ring_out + $channel_gap}]
foreach place $columns_right {
    foreach net $place {dict set column_x $net right $x}
    set x [expr {$x + $column_pitch}]
}
set channel_right [expr {$x - $column_pitch + $channel_gap}]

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

# ==============================================================================
# Tracks
# ==============================================================================
set reserved_y {}
foreach band $band_names {
    set tracks_here $band_tracks($band)
    set base $band_base($band)
    lappend reserved_y [list $base $band_top($band)]

    foreach stub $stubs {
        lassign $stub b net
        if {$b eq $band && [lsearch $tracks_here $net] < 0} {
            error "band $band has no track for $net"
        }
    }
    set slot 0
    foreach net $tracks_here {
        set ty [expr {$base + $band_margin + ($slot + 0.5) * $track_pitch}]
        set lowest  [expr {[lsearch $tracks_here $net] == $slot}]
        set highest [expr {[lsearch -all $tracks_here $net] ne {} &&
                           [lindex [lsearch -all $tracks_here $net] end] == $slot}]
        set xs {}
        foreach stub $stubs {
            lassign $stub b n x y direction
            if {$b ne $band || $n ne $net} continue
            if {$direction eq "up" && !$lowest} continue
            if {$direction eq "down" && !$highest} continue
            lappend xs $x
            rect m1 [expr {$x - 0.115}] [expr {min($y, $ty - 0.16)}] \
                [expr {$x + 0.115}] [expr {max($y, $ty + 0.16)}] $net
            via1_at $x $ty $net
        }
        foreach {side cx} [net_columns $net] {
            lappend xs $cx
            via1_at $cx $ty $net
            extend_span $net $side $ty
        }
        if {[llength $xs] < 2} {error "track $net in band $band joins nothing"}
        # close pads of one net are bridged, since a narrow notch breaks m1.2
        set sorted [lsort -real $xs]
        for {set i 1} {$i < [llength $sorted]} {incr i} {
            set a [lindex $sorted [expr {$i - 1}]]
            set b [lindex $sorted $i]
            if {$b - $a < 0.8} {
                rect m1 [expr {$a - 0.16}] [expr {$ty - 0.16}] [expr {$b + 0.16}] [expr {$ty + 0.16}] $net
            }
        }
        rect m2 [expr {[lindex $sorted 0] - 0.16}] [expr {$ty - $track_width / 2.0}] \
            [expr {[lindex $sorted end] + 0.16}] [expr {$ty + $track_width / 2.0}] $net
        incr slot
    }
}

# ==============================================================================
# Rings
# ==============================================================================
foreach box_entry $ring_boxes {
    lassign $box_entry name kind net x1 y1 x2 y2
    draw_ring $kind $net $x1 $y1 $x2 $y2
    set bottom_x {}
    set top_x {}
    foreach stub $stubs {
        lassign $stub b n x y direction
        if {$b eq $below($name) && $direction eq "down" && $y > $y1} {lappend bottom_x $x}
        if {$b eq $above($name) && $direction eq "up" && $y < $y2} {lappend top_x $x}
    }
    tie_ring $net $x1 $y1 $x2 $y2 $bottom_x $top_x

    # taps into the columns of the ring net, on both sides where it has them
    set ym [expr {($y1 + $y2) / 2.0}]
    set found 0
    foreach {side cx} [net_columns $net] {
        set rx [expr {$side eq "left" ? $x1 + $ring_width / 2.0 : $x2 - $ring_width / 2.0}]
        via1_at $rx $ym $net
        rect m2 $cx [expr {$ym - 0.16}] $rx [expr {$ym + 0.16}] $net
        via1_at $cx $ym $net
        extend_span $net $side $ym
        set found 1
    }
    if {!$found} {error "ring net $net has no column"}
    lappend reserved_y [list [expr {$ym - 0.5}] [expr {$ym + 0.5}]]
}

# ==============================================================================
# MIM capacitors
# ==============================================================================
# Each plate is capm over an m3 bottom plate.  The top plate is reached by
# one contact pad with m4 over it at the edge that faces its column, because
# m4 over a whole plate adds its overlap onto m3 beside the MIM.  A via
# stack lands each tab on its column at a height clear of every band.
array set mim {}
foreach {name top bottom edge} $mim_size {set mim($name) [list $top $bottom $edge]}

set stack_y {left {} right {}}
proc clear_y {side y low high} {
    global reserved_y stack_y tab_width
    set moved 1
    while {$moved} {
        set moved 0
        foreach range [concat $reserved_y [dict get $stack_y $side]] {
            lassign $range a b
            if {$y > $a - $tab_width && $y < $b + $tab_width} {
                set y [expr {$b + $tab_width + 0.01}]
                set moved 1
            }
        }
    }
    if {$y > $high} {error "no clear height for a tab between $low and $high"}
    dict lappend stack_y $side [list [expr {$y - $tab_width / 2.0}] [expr {$y + $tab_width / 2.0}]]
    return $y
}

proc top_stack {net side x y} {
    via3_at $x $y $net
    via2_at $x $y $net
    via1_at $x $y $net
    extend_span $net $side $y
}

proc bottom_stack {net side x y} {
    via2_at $x $y $net
    via1_at $x $y $net
    extend_span $net $side $y
}

proc column_of {net side} {
    global column_x
    if {![dict exists $column_x $net $side]} {error "$net has no $side column for its plate"}
    return [dict get $column_x $net $side]
}

# plate with capm from x1 to x2, tabs towards the channel on side
proc draw_plate {name x1 y1 side} {
    global mim mim_plate mim_contact tab_width
    lassign $mim($name) top bottom edge
    set x2 [expr {$x1 + $edge}]
    set y2 [expr {$y1 + $edge}]
    rect m3 [expr {$x1 - $mim_plate}] [expr {$y1 - $mim_plate}] \
        [expr {$x2 + $mim_plate}] [expr {$y2 + $mim_plate}] $bottom
    rect mimcap $x1 $y1 $x2 $y2

    set top_x    [column_of $top $side]
    set bottom_x [column_of $bottom $side]
    set outside  [expr {$top_x < $x1 - $mim_plate - 0.6 || $top_x > $x2 + $mim_plate + 0.6}]
    set inward   [expr {$top_x < $x1 ? 1 : -1}]
    set near     [expr {$top_x < $x1 ? $x1 : $x2}]
    set pad_x    [expr {$near + $inward * ($mim_contact / 2.0 + 0.2)}]
    set c [expr {$mim_contact / 2.0}]

    if {$outside} {
        # tabs run out across the facing edge
        set top_y [clear_y $side [expr {$y1 + 2.0}] $y1 [expr {$y2 - 2.0}]]
        set pad_y $top_y
        rect m4 $top_x [expr {$top_y - $tab_width / 2.0}] $pad_x [expr {$top_y + $tab_width / 2.0}] $top
        top_stack $top $side $top_x $top_y
        set bottom_y [clear_y $side [expr {$top_y + 2.0}] $y1 [expr {$y2 - 2.0}]]
        rect m3 $bottom_x [expr {$bottom_y - $tab_width / 2.0}] \
            [expr {$near - $inward * $mim_plate}] [expr {$bottom_y + $tab_width / 2.0}] $bottom
        bottom_stack $bottom $side $bottom_x $bottom_y
    } else {
        # The plate covers its columns, and no via may lie under capm, so
        # both tabs leave over the top edge.
        set pad_x $top_x
        set pad_y [expr {$y2 - $c - 0.2}]
        set top_y [clear_y $side [expr {$y2 + $mim_plate + 2.0}] $y2 [expr {$y2 + 20.0}]]
        rect m4 [expr {$top_x - $tab_width / 2.0}] $pad_y [expr {$top_x + $tab_width / 2.0}] $top_y $top
        top_stack $top $side $top_x $top_y
        set bottom_y [clear_y $side [expr {$top_y + 2.0}] $y2 [expr {$y2 + 20.0}]]
        rect m3 [expr {$bottom_x - $tab_width / 2.0}] $y2 \
            [expr {$bottom_x + $tab_width / 2.0}] $bottom_y $bottom
        bottom_stack $bottom $side $bottom_x $bottom_y
    }
    rect m4 [expr {$pad_x - $c}] [expr {$pad_y - $c}] [expr {$pad_x + $c}] [expr {$pad_y + $c}] $top
    rect mimcc [expr {$pad_x - $c + 0.2}] [expr {$pad_y - $c + 0.2}] \
        [expr {$pad_x + $c - 0.2}] [expr {$pad_y + $c - 0.2}]
    return [expr {$y2 + $mim_plate}]
}

set column_room [expr {[tcl::mathfunc::max {*}[lmap {n t b e} $mim_size {expr {$e <= 50 ? $e : 0}}]]}]
set plate_top {left 0.0 right 0.0 middle 0.0}
foreach entry $plates {
    lassign $entry name place anchor offset side
    lassign $mim($name) top bottom edge
    set y1 [expr {max($row_base($anchor), [dict get $plate_top $place] + $mim_gap) + $mim_plate}]
    if {$place eq "left"} {
        set outer [expr {$channel_left - $mim_plate - $column_room}]
        set x1 [expr {$edge > $column_room ? $outer : $channel_left - $mim_plate - $edge}]
        set side left
    } elseif {$place eq "right"} {
        set outer [expr {$channel_right + $mim_plate + $column_room}]
        set x1 [expr {$edge > $column_room ? $outer - $edge : $channel_right + $mim_plate}]
        set side right
    } else {
        set x1 [expr {$offset - $edge / 2.0}]
    }
    set reach [draw_plate $name $x1 $y1 $side]
    dict set plate_top $place $reach
}

# ==============================================================================
# Columns and ports
# ==============================================================================
foreach net [dict keys $column_span] {
    foreach side [dict keys [dict get $column_span $net]] {
        lassign [dict get $column_span $net $side] low high
        set cx [dict get $column_x $net $side]
        rect m1 [expr {$cx - $column_width / 2.0}] [expr {$low - 0.16}] \
            [expr {$cx + $column_width / 2.0}] [expr {$high + 0.16}] $net
    }
}
foreach net [dict keys $column_x] {
    foreach side [dict keys [dict get $column_x $net]] {
        if {![dict exists $column_span $net $side]} {error "column $net on the $side joins nothing"}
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
# Short check
# ==============================================================================
# Shapes of different nets closer than the metal spacing would short or
# break DRC, so they stop the script before anything is written.
array set bins {}
set index 0
foreach shape $shapes {
    lassign $shape layer net xa ya xb yb
    for {set i [expr {int(floor($xa / 5.0))}]} {$i <= int(floor($xb / 5.0))} {incr i} {
        for {set j [expr {int(floor($ya / 5.0))}]} {$j <= int(floor($yb / 5.0))} {incr j} {
            lappend bins($layer,$i,$j) $index
        }
    }
    incr index
}
set faults {}
foreach key [array names bins] {
    set members $bins($key)
    set count [llength $members]
    for {set a 0} {$a < $count} {incr a} {
        lassign [lindex $shapes [lindex $members $a]] layer net_a xa1 ya1 xa2 ya2
        set space $metal_space($layer)
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            lassign [lindex $shapes [lindex $members $b]] layer_b net_b xb1 yb1 xb2 yb2
            if {$net_a eq $net_b} continue
            set dx [expr {max($xa1, $xb1) - min($xa2, $xb2)}]
            set dy [expr {max($ya1, $yb1) - min($ya2, $yb2)}]
            if {$dx < $space - 0.001 && $dy < $space - 0.001} {
                lappend faults "$layer $net_a {$xa1 $ya1 $xa2 $ya2} / $net_b {$xb1 $yb1 $xb2 $yb2}"
            }
        }
    }
}
if {[llength $faults]} {
    puts "shorts or spacing faults:\n[join [lsort -unique $faults] \n]"
    error "[llength [lsort -unique $faults]] metal faults"
}

# ==============================================================================
# Output
# ==============================================================================
select top cell
foreach name $row_names {puts "row $name [format %.2f $row_base($name)] to [format %.2f $row_top($name)]"}
puts "layout $top_name: [box values], rows to $rows_top, plates to $plate_top"
file mkdir [file dirname $out_gds]
gds write $out_gds
quit -noprompt
