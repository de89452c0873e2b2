# ----------------------------------------------------------------------------
# ota.tcl   OTA core layout from the kit's device generators
# ----------------------------------------------------------------------------

set out_gds "build/layout/ota.gds"
if {[info exists env(OTA_GDS)]} { set out_gds $env(OTA_GDS) }

drc off
snap internal
load ota -silent

# ============================================================================
# Drawing helpers
# ============================================================================

source layout/draw.tcl

# ============================================================================
# Device cells
# ============================================================================

# Wide fingers keep the models near the schematic's single wide devices. In
# a lone-device operating point at ss and 0 C, a 6 um NMOS finger carried 7 %
# less current per width than a 72 um one at the same bias, and a 10 um PMOS
# finger 8 % more than a 100 um one.
# ip/ota.spice lists every finger of these cells with its own junction
# areas, so a change of finger width here must be made there too. Its units
# still differ from the bias block's single devices by about 3 %.

# NMOS half units in one finger, 14/2 for the first stage and 12/2 elsewhere
set nfirst [device sky130::sky130_fd_pr__nfet_01v8_lvt nfirst w 14 l 2 nf 1 guard 0 botc 0]
set nhalf  [device sky130::sky130_fd_pr__nfet_01v8_lvt nhalf w 12 l 2 nf 1 guard 0 botc 0]
# PMOS load unit, 100/0.5 in four fingers
set punit  [device sky130::sky130_fd_pr__pfet_01v8 punit w 25 l 0.5 nf 4 guard 0 botc 0]
# Rc shorting switch, 96/0.5 in eight fingers
set nswitch [device sky130::sky130_fd_pr__nfet_01v8_lvt nswitch w 12 l 0.5 nf 8 guard 0 botc 0]
# CM offset unit, 1.26/18 in one finger
set nofs   [device sky130::sky130_fd_pr__nfet_01v8_lvt nofs w 1.26 l 18 nf 1 guard 0 botc 0]
# Poly resistor segments
set rdet   [device sky130::sky130_fd_pr__res_high_po_0p69 rdet w 0.69 l 31.75 guard 0]
set rmode  [device sky130::sky130_fd_pr__res_high_po_0p69 rmode w 0.69 l 35.25 guard 0]
set rcs_l  8.0
set rcl_l  39.4
set rcs    [device sky130::sky130_fd_pr__res_high_po_1p41 rcs w 1.41 l $rcs_l guard 0]
set rcl    [device sky130::sky130_fd_pr__res_high_po_1p41 rcl w 1.41 l $rcl_l guard 0]
# MIM units
set cmill  [device sky130::sky130_fd_pr__cap_mim_m3_1 cmill w 29 l 29]
set cdet   [device sky130::sky130_fd_pr__cap_mim_m3_1 cdet w 30 l 30]

# ============================================================================
# Routing channel
# ============================================================================

# Vertical metal 3 trunks in two zones. The left zone serves the passives and
# the switches, the right zone the transistor arrays and the capacitors above
# them. Nets in both zones are joined by links under the layout. Each pair
# sits side by side between nets that carry no differential signal, so both
# of its trunks see the same neighbours.
set left_nets  {vss n1p n1m vdd rcp rcm mdet mp mm cmo outp outm}
set right_nets {vss inp inm vdd n1p n1m vbp fpp fpm cmi outp outm cmo mp mm mdet}
set trunk_pitch 1.0
set x_left0     40.5
set x_right0    [expr {$x_left0 + [llength $left_nets]*$trunk_pitch + 1.0}]

array set trunk_x {}
set i 0
foreach net $left_nets  { set trunk_x(L,$net) [expr {$x_left0 + $i*$trunk_pitch}];  incr i }
set i 0
foreach net $right_nets { set trunk_x(R,$net) [expr {$x_right0 + $i*$trunk_pitch}]; incr i }
set channel_right [expr {$x_right0 + ([llength $right_nets]-1)*$trunk_pitch + 0.2}]

# Drop points on the trunks: zone, net, y, layer of the strap
set drops {}
set straps {}
proc drop {zone net y layer} {
    global drops
    lappend drops [list $zone $net $y $layer]
}

# Metal 2 strap from a point to its trunk
proc strap2 {zone net x y {width 0.4}} {
    global trunk_x straps
    hwire m2 $y $x $trunk_x($zone,$net) $width
    lappend straps [list m2 $net $x $trunk_x($zone,$net) $y $width]
    drop $zone $net $y m2
}

# Metal 4 strap from a point to its trunk
proc strap4 {zone net x y {width 0.6}} {
    global trunk_x straps
    hwire m4 $y $x $trunk_x($zone,$net) $width
    lappend straps [list m4 $net $x $trunk_x($zone,$net) $y $width]
    drop $zone $net $y m4
}

# ============================================================================
# Transistor arrays
# ============================================================================

# Slot codes: drain and gate of each NMOS half unit; X is a dummy
array set nslot {
    Ap {n1p inp}  Am {n1m inm}
    Bp {fpp inp}  Bm {fpm inm}
    Cp {fpp fpp}  Cm {fpm fpm}
    Dp {n1m fpp}  Dm {n1p fpm}
    Ep {n1p n1p}  Em {n1m n1m}
    Fp {n1p n1m}  Fm {n1m n1p}
    Gp {outp n1p} Gm {outm n1m}
    Hp {outp cmi} Hm {outm cmi}
    X  {vss vss}
}

# Rows from the bottom, every pair common-centroid in its own blocks. The
# first-stage rows (A to D) use the 14/2 cell, the others the 12/2 cell.
set main_ff   {Ap Am Dm Dp Dp Dm Am Ap}
set minus_one {Bp Bm Cm Cp Cp Cm Bm Bp}
set cm_pair   {Ep Em Fm Fp Fp Fm Em Ep}
set sink      {Hp Hm Hm Hp}
set out       {Gp Gm Gm Gp}
set nmos_rows [list \
    w [concat $main_ff $main_ff $main_ff $main_ff] \
    w [concat $minus_one $minus_one $minus_one $minus_one] \
    n [concat $out $sink $cm_pair $sink $out] \
    n [concat $sink $out $sink $out $out $sink $out $sink]]

# PMOS rows from the bottom, by drain net; X is a dummy on vdd. The upper row
# holds the odd output unit of each side and the mode-sense unit.
set n1   {n1p n1m n1m n1p}
set fp   {fpp fpm fpm fpp}
set load {outp outm outm outp}
set pmos_rows [list \
    [concat $n1 $n1 $fp $n1 $fp $n1 $n1] \
    [concat $load $fp $load outp mdet outm $load $fp $load]]

set n_pitch     3.8
set p_pitch     4.4
set p_row_pitch 27.6
set array_x0    77.0
set n_slots     0
foreach {kind row} $nmos_rows { set n_slots [expr {max($n_slots, [llength $row] + 2)}] }
set p_slots     0
foreach row $pmos_rows { set p_slots [expr {max($p_slots, [llength $row] + 2)}] }
set array_mid   [expr {$array_x0 + $n_slots*$n_pitch/2.0}]

# Half height of each NMOS cell above its origin. Rows are spaced by both
# half heights plus 4.6 for the gate tracks.
array set n_half {w 7.0 n 6.0}

# Track order with each p net mirrored about the shared nets by its m twin,
# so both sides of a pair see the same neighbours
proc mirrored {nets} {
    set plus {}; set minus {}; set shared {}
    foreach net $nets {
        set twin [regsub {p$} $net m]
        if {$twin ne $net && [lsearch $nets $twin] >= 0} {
            lappend plus $net; lappend minus $twin
        } elseif {[regexp {m$} $net] && [lsearch $nets [regsub {m$} $net p]] >= 0} {
            continue
        } else {
            lappend shared $net
        }
    }
    return [concat [lreverse $plus] $shared $minus]
}

# One row of units. Over the devices run metal 2 tracks for the source and
# each drain net, above them the gate tracks. Tracks run left to the trunks.
proc unit_row {kind codes y} {
    global nslot n_pitch p_pitch array_mid nhalf nfirst punit
    if {$kind eq "w"} {
        set cell $nfirst; set pitch $n_pitch; set supply vss
        set strips {-1.145 1.145}
        set track_y0 -5.75; set gate_y0 7.75
        set bar {-0.98 7.005 0.98 7.235}
    } elseif {$kind eq "n"} {
        set cell $nhalf; set pitch $n_pitch; set supply vss
        set strips {-1.145 1.145}
        set track_y0 -5.75; set gate_y0 6.75
        set bar {-0.98 6.005 0.98 6.235}
    } else {
        set cell $punit; set pitch $p_pitch; set supply vdd
        set strips {-1.58 -0.79 0 0.79 1.58}
        set track_y0 -12.25; set gate_y0 13.25
        set bar {-1.415 12.525 1.415 12.755}
    }
    set codes [concat X $codes X]
    set n [llength $codes]

    # nets of each slot
    set slots {}
    set i 0
    foreach code $codes {
        set x [expr {$array_mid + ($i - ($n-1)/2.0)*$pitch}]
        if {$kind ne "p"} {
            lassign $nslot($code) drain gate
        } elseif {$code eq "X"} {
            set drain vdd; set gate vdd
        } else {
            set drain $code; set gate vbp
        }
        lappend slots [list $x $drain $gate]
        incr i
    }

    # track plan
    set drains {}; set gates {}
    foreach s $slots {
        lassign $s x drain gate
        if {$drain ne $supply && [lsearch $drains $drain] < 0} { lappend drains $drain }
        if {[lsearch $gates $gate] < 0} { lappend gates $gate }
    }
    set k 0
    foreach net [mirrored [concat $supply $drains]] {
        set track($net) [expr {$y + $track_y0 + $k}]
        incr k
    }
    set k 0
    foreach net [mirrored $gates] {
        set gtrack($net) [expr {$y + $gate_y0 + 0.8*$k}]
        incr k
    }

    # devices and drops
    set reach($supply) 0
    foreach s $slots {
        lassign $s x drain gate
        place $cell $x $y
        set k 0
        foreach dx $strips {
            set net [expr {$k % 2 == 0 ? $supply : $drain}]
            via1 [expr {$x + $dx}] $track($net)
            set reach($net) [expr {$x + $dx}]
            incr k
        }
        lassign $bar bx1 by1 bx2 by2
        rect m1 [expr {$x+$bx1}] [expr {$y+$by1}] [expr {$x+$bx2}] [expr {$y+$by2}]
        vwire m1 $x [expr {$y+$by1}] [expr {$gtrack($gate) + 0.16}] 0.26
        via1 $x $gtrack($gate)
        set greach($gate) $x
    }

    # tracks to the trunks
    foreach net [array names track] {
        strap2 R $net [expr {$reach($net) + 0.3}] $track($net)
    }
    foreach net [array names gtrack] {
        strap2 R $net [expr {$greach($net) + 0.3}] $gtrack($net) 0.3
    }
    return [list $track($supply)]
}

# NMOS array and its substrate ring
set n_y0 10.0
set vss_tracks {}
set strip_ys {}
set y $n_y0
set last ""
foreach {kind row} $nmos_rows {
    if {$last ne ""} {
        lappend strip_ys [expr {$y + $n_half($last) + 1.2}]
        set y [expr {$y + $n_half($last) + $n_half($kind) + 4.6}]
    } else {
        set n_ring_y1 [expr {$y - $n_half($kind) - 0.335 - 1.5}]
    }
    lappend vss_tracks {*}[unit_row $kind $row $y]
    set last $kind
}
set n_width   [expr {$n_slots*$n_pitch}]
set n_ring_x1 [expr {$array_mid - $n_width/2.0 - 1.5}]
set n_ring_x2 [expr {$array_mid + $n_width/2.0 + 1.5}]
set n_ring_y2 [expr {$y + $n_half($last) + 5.2}]
ring $n_ring_x1 $n_ring_y1 $n_ring_x2 $n_ring_y2 0.6 psc

# Tap strips between the rows hold every diffusion within the latch-up
# distance of a tap. They join the ring on local interconnect only, so the
# gate risers cross them freely.
foreach ys $strip_ys {
    tap_strip $ys $n_ring_x1 $n_ring_x2 0.5 psc
}
foreach y $vss_tracks { via1 [expr {$n_ring_x1 + 0.3}] $y }

# PMOS array in one n-well with its tap ring
set p_ring_y1 [expr {$n_ring_y2 + 3.0}]
set p_y0      [expr {$p_ring_y1 + 0.6 + 1.5 + 12.99}]
set vdd_tracks {}
set r 0
foreach row $pmos_rows {
    lappend vdd_tracks {*}[unit_row p $row [expr {$p_y0 + $r*$p_row_pitch}]]
    incr r
}
set p_width   [expr {$p_slots*$p_pitch}]
set p_ring_x1 [expr {$array_mid - $p_width/2.0 - 1.5}]
set p_ring_x2 [expr {$array_mid + $p_width/2.0 + 1.5}]
set p_ring_y2 [expr {$p_y0 + ([llength $pmos_rows]-1)*$p_row_pitch + 15.3}]
rect nwell [expr {$p_ring_x1 - 0.4}] [expr {$p_ring_y1 - 0.4}] \
           [expr {$p_ring_x2 + 0.4}] [expr {$p_ring_y2 + 0.4}]
ring $p_ring_x1 $p_ring_y1 $p_ring_x2 $p_ring_y2 0.6 nsc
for {set r 0} {$r < [llength $pmos_rows] - 1} {incr r} {
    tap_strip [expr {$p_y0 + $r*$p_row_pitch + 13.5}] $p_ring_x1 $p_ring_x2 0.5 nsc
}
foreach y $vdd_tracks { via1 [expr {$p_ring_x1 + 0.3}] $y }

set top_y [expr {$p_ring_y2 + 0.4}]

# ============================================================================
# MIM capacitors
# ============================================================================

# One column over the passives and two over the arrays, in rows of equal
# height. The detector units, whose bottom plates carry no differential
# signal, sit over the input rows. The kit's metal 4 strap to the bottom
# plate faces away from the channel, so the left column is flipped.
proc cap_unit {zone cx cy side top bottom} {
    global cmill cdet
    set cell [expr {$side == 29 ? $cmill : $cdet}]
    set h [expr {$side / 2.0}]
    if {$zone eq "L"} {
        place $cell $cx $cy h
        set edge_top [expr {$cx + $h + 0.535}]
        set edge_m3  [expr {$cx + $h + 0.93}]
        set x_via    [expr {$edge_m3 + 2.0}]
    } else {
        place $cell $cx $cy
        set edge_top [expr {$cx - $h - 0.535}]
        set edge_m3  [expr {$cx - $h - 0.93}]
        set x_via    [expr {$edge_m3 - 4.5}]
    }
    strap4 $zone $top $edge_top [expr {$cy + $h - 4.0}]

    # bottom plate out on metal 3, then up to metal 4 clear of the top plate
    set yb [expr {$cy - $h + 4.0}]
    hwire m3 $yb $edge_m3 $x_via 0.8
    via3 $x_via $yb
    strap4 $zone $bottom $x_via $yb
}

# The outer column reaches the trunks through the gaps between the rows of
# the inner one, top plate in the gap above and bottom plate in the gap below.
proc cap_outer {cx cy side top bottom y_top y_bottom} {
    global cmill cdet
    set cell [expr {$side == 29 ? $cmill : $cdet}]
    set h [expr {$side / 2.0}]
    place $cell $cx $cy
    set x [expr {$cx - $h + 0.6}]
    vwire m4 $x [expr {$cy + $h - 1.0}] [expr {$y_top + 0.3}] 0.6
    strap4 R $top [expr {$x + 0.3}] $y_top
    vwire m3 $x [expr {$cy - $h + 1.0}] $y_bottom 0.6
    via3 $x $y_bottom
    strap4 R $bottom [expr {$x + 0.3}] $y_bottom
}

# Metal 4 edge of a unit above or below its centre
proc plate_edge {side} { return [expr {$side / 2.0 + 0.14}] }

set cap_pitch  33.0
set cap_y0     [expr {$top_y - 17.0}]
set left_caps  {{29 mm outm} {29 mp outp} {29 mm outm} {29 mp outp}}
set inner_caps {{29 mp outp} {29 mm outm} {29 mp outp} {30 outm cmo}}
set outer_caps {{29 mm outm} {29 mp outp} {29 mm outm} {30 outp cmo}}
set x_inner    [expr {$channel_right + 24.0}]
set x_outer    [expr {$x_inner + $cap_pitch}]
set k 0
foreach lc $left_caps ic $inner_caps {
    set cy [expr {$cap_y0 - $k*$cap_pitch}]
    cap_unit L 20.0 $cy {*}$lc
    cap_unit R $x_inner $cy {*}$ic
    incr k
}

# Outer straps sit 0.6 either side of the middle of each gap
set rows [llength $outer_caps]
for {set k 0} {$k < $rows} {incr k} {
    set cy   [expr {$cap_y0 - $k*$cap_pitch}]
    set side [lindex $outer_caps $k 0]
    if {$k == 0} {
        set y_top [expr {$cy + [plate_edge $side] + 1.26}]
    } else {
        set above [lindex $outer_caps [expr {$k-1}] 0]
        set mid [expr {($cy + [plate_edge $side] + $cy + $cap_pitch - [plate_edge $above]) / 2.0}]
        set y_top [expr {$mid - 0.6}]
    }
    if {$k == $rows - 1} {
        set y_bottom [expr {$cy - [plate_edge $side] - 1.26}]
    } else {
        set below [lindex $outer_caps [expr {$k+1}] 0]
        set mid [expr {($cy - [plate_edge $side] + $cy - $cap_pitch + [plate_edge $below]) / 2.0}]
        set y_bottom [expr {$mid + 0.6}]
    }
    cap_outer $x_outer $cy {*}[lindex $outer_caps $k] $y_top $y_bottom
}

# ============================================================================
# Passives
# ============================================================================

# Series segments joined by metal 1 at alternate ends; half is the offset of
# the end pads from the segment centre.
proc chain {cell x0 pitch y nseg half} {
    set xs {}
    for {set k 0} {$k < $nseg} {incr k} {
        set x [expr {$x0 + $k*$pitch}]
        place $cell $x $y
        lappend xs $x
    }
    for {set k 0} {$k < $nseg-1} {incr k} {
        set yj [expr {$k % 2 == 0 ? $y + $half : $y - $half}]
        hwire m1 $yj [expr {[lindex $xs $k] - 0.25}] [expr {[lindex $xs $k+1] + 0.25}] 0.6
    }
    return [list [lindex $xs 0] [lindex $xs end]]
}

# Segment end carried on metal 1 to its own strap level
proc end_to {x y_pad y_strap net} {
    vwire m1 $x $y_pad $y_strap 0.3
    via1 $x $y_strap
    strap2 L $net $x $y_strap
}

# CM detector, one chain per side, both ends at the bottom
set det_l    31.75
set det_half [expr {$det_l/2.0 + 1.0}]
set det_y    [expr {$top_y - 30.0}]
set det_bot  [expr {$det_y - $det_half}]
lassign [chain $rdet 4.0 2.0 $det_y 8 $det_half] xa xb
end_to $xa $det_bot [expr {$det_bot - 1.6}] outp
end_to $xb $det_bot [expr {$det_bot - 2.4}] cmo
lassign [chain $rdet 21.0 2.0 $det_y 8 $det_half] xa xb
end_to $xa $det_bot [expr {$det_bot - 3.2}] outm
end_to $xb $det_bot [expr {$det_bot - 4.0}] cmo

# Mode-sense load and the Miller resistors, tops aligned
set mode_l    35.25
set mode_half [expr {$mode_l/2.0 + 1.0}]
set row_top   [expr {$det_bot - 9.2}]
set mode_y    [expr {$row_top - $mode_half}]
set mode_bot  [expr {$mode_y - $mode_half}]
lassign [chain $rmode 4.0 2.0 $mode_y 12 $mode_half] xa xb
end_to $xa $mode_bot [expr {$mode_bot - 1.6}] mdet
end_to $xb $mode_bot [expr {$mode_bot - 2.4}] vss

set k 0
foreach {cell l x top bottom} [list \
        $rcs $rcs_l 28.5 n1p rcp \
        $rcl $rcl_l 31.0 rcp mp \
        $rcs $rcs_l 33.5 n1m rcm \
        $rcl $rcl_l 36.0 rcm mm] {
    set half [expr {$l/2.0 + 1.0}]
    set y [expr {$row_top - $half}]
    place $cell $x $y
    end_to $x $row_top [expr {$row_top + 1.6 + 0.8*$k}] $top
    end_to $x [expr {$y - $half}] [expr {$y - $half - 1.6 - 0.8*$k}] $bottom
    incr k
}

# ============================================================================
# Rc switches in isolated p-wells
# ============================================================================

# Each switch sits in its own deep n-well. Its p-well is tapped by a ring
# tied to its source, so body and source are one net as in the schematic.
proc switch_well {xc yc source drain level} {
    global nswitch
    place $nswitch $xc $yc

    # p-well tap ring and the hole in the n-well ring
    set px1 [expr {$xc - 4.43}]; set px2 [expr {$xc + 4.43}]
    set py1 [expr {$yc - 7.335}]; set py2 [expr {$yc + 7.305}]
    ring $px1 $py1 $px2 $py2 0.5 psc
    set hx1 [expr {$px1 - 0.5}]; set hx2 [expr {$px2 + 0.5}]
    set hy1 [expr {$py1 - 0.5}]; set hy2 [expr {$py2 + 0.5}]
    rect pwell $hx1 $hy1 $hx2 $hy2

    # deep n-well and its n-well ring, 1.03 inside and 0.4 outside
    set dx1 [expr {$hx1 - 1.03}]; set dx2 [expr {$hx2 + 1.03}]
    set dy1 [expr {$hy1 - 1.03}]; set dy2 [expr {$hy2 + 1.03}]
    rect dnwell $dx1 $dy1 $dx2 $dy2
    set wx1 [expr {$dx1 - 0.4}]; set wx2 [expr {$dx2 + 0.4}]
    set wy1 [expr {$dy1 - 0.4}]; set wy2 [expr {$dy2 + 0.4}]
    rect nwell $wx1 $wy1 $hx1 $wy2
    rect nwell $hx2 $wy1 $wx2 $wy2
    rect nwell $hx1 $wy1 $hx2 $hy1
    rect nwell $hx1 $hy2 $hx2 $wy2
    ring [expr {$hx1 - 1.07}] [expr {$hy1 - 1.07}] [expr {$hx2 + 1.07}] [expr {$hy2 + 1.07}] 0.75 nsc

    # source and ring, drain, gate
    set ys [expr {$yc - 5.0 + $level}]
    set yd [expr {$yc - 2.0 + $level}]
    for {set k 0} {$k <= 8} {incr k} {
        set x [expr {$xc - 3.16 + 0.79*$k}]
        via1 $x [expr {$k % 2 == 0 ? $ys : $yd}]
    }
    via1 [expr {$px1 + 0.25}] $ys
    via1 [expr {$px2 - 0.25}] $ys
    strap2 L $source [expr {$px1}] $ys
    strap2 L $drain [expr {$xc - 3.16 - 0.3}] $yd
    rect m1 [expr {$xc - 2.995}] [expr {$yc + 6.005}] [expr {$xc + 2.995}] [expr {$yc + 6.235}]
    via1 [expr {$xc + 0.395}] [expr {$yc + 6.12}]
    strap2 L mdet [expr {$xc + 0.395}] [expr {$yc + 6.12}] 0.3
    set yv [expr {$hy1 - 0.695}]
    via1 [expr {$xc}] $yv
    strap2 L vdd $xc $yv
}

# The wells sit below the longest resistor of the row above them
set row_bot  [expr {$row_top - max(2*$mode_half, $rcl_l + 2.0)}]
set switch_y [expr {$row_bot - 4.0 - 9.3}]
switch_well 9.0  $switch_y mp rcp 0.0
switch_well 28.0 $switch_y mm rcm 1.0

# ============================================================================
# CM offset units
# ============================================================================

# Both units lie below the switch wells in their own substrate ring, the p
# unit under the m unit. Each has its source strip on the left, joined to the
# ring, its drain strip on the right on cmo, and its gate bar on top.
set ofs_x  17.0
set ofs_y0 6.0
set ofs_y1 9.5
ring 5.0 [expr {$ofs_y0 - 2.5}] 30.0 [expr {$ofs_y1 + 2.5}] 0.6 psc
foreach {y gate} [list $ofs_y0 n1p $ofs_y1 n1m] {
    place $nofs $ofs_x $y
    hwire m1 [expr {$y - 0.15}] 5.0 [expr {$ofs_x - 9.03}] 0.26
    via1 [expr {$ofs_x + 9.145}] [expr {$y - 0.2}]
    strap2 L cmo [expr {$ofs_x + 9.145}] [expr {$y - 0.2}]
    via1 $ofs_x [expr {$y + 0.75}]
    strap2 L $gate $ofs_x [expr {$y + 0.75}] 0.3
}
via1 29.7 [expr {$ofs_y0 + 2.0}]
strap2 L vss 29.7 [expr {$ofs_y0 + 2.0}]

# ============================================================================
# Trunks, links and ports
# ============================================================================

# Nets in both zones are joined below everything on metal 2
set bottom_y [expr {$n_ring_y1 - 1.0}]
set k 0
foreach net $left_nets {
    if {[lsearch $right_nets $net] < 0} { continue }
    set y [expr {$bottom_y - 0.8*$k}]
    hwire m2 $y $trunk_x(L,$net) $trunk_x(R,$net) 0.4
    lappend straps [list m2 $net $trunk_x(L,$net) $trunk_x(R,$net) $y 0.4]
    drop L $net $y m2
    drop R $net $y m2
    incr k
}

foreach d $drops {
    lassign $d zone net y layer
    lappend span($zone,$net) $y
    set x $trunk_x($zone,$net)
    if {$layer eq "m2"} { via2 $x $y } else { via3 $x $y }
}
foreach key [array names span] {
    set ys [lsort -real $span($key)]
    vwire m3 $trunk_x($key) [expr {[lindex $ys 0] - 0.4}] [expr {[lindex $ys end] + 0.4}] 0.4
}

# Straps of different nets on one layer must not touch
if {[strap_clash $straps]} { quit -noprompt }

# Ports on the right-zone trunks; inner nets get plain labels for probing
set port_index 1
foreach net {inp inm outp outm vbp cmo cmi vdd vss} {
    set x $trunk_x(R,$net)
    set ys [lsort -real $span(R,$net)]
    set y [lindex $ys 0]
    box values [q [expr {$x-0.2}]]um [q [expr {$y-0.4}]]um [q [expr {$x+0.2}]]um [q [expr {$y+0.4}]]um
    label $net c metal3
    port make $port_index
    incr port_index
}
foreach net {n1p n1m mp mm} {
    set x $trunk_x(R,$net)
    set y [lindex [lsort -real $span(R,$net)] 0]
    box values [q [expr {$x-0.2}]]um [q [expr {$y-0.4}]]um [q [expr {$x+0.2}]]um [q [expr {$y+0.4}]]um
    label $net c metal3
}

select top cell
file mkdir [file dirname $out_gds]
gds write $out_gds
quit -noprompt
