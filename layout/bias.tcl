# ----------------------------------------------------------------------------
# bias.tcl   bias cell layout from the kit's device generators
# ----------------------------------------------------------------------------

set out_gds "build/layout/bias.gds"
if {[info exists env(BIAS_GDS)]} { set out_gds $env(BIAS_GDS) }

drc off
snap internal
load bias -silent

# ============================================================================
# Drawing helpers
# ============================================================================

source layout/draw.tcl

# ============================================================================
# Device cells
# ============================================================================

# Geometry of each cell about its origin, as the generator draws it: half
# width, x of the diffusion strips (source first, then alternating), y span
# of the strips, and the metal 1 bar over the gate contacts. A resistor's
# bottom pad stands for its strip and its top pad for its bar.
array set geometry {}
proc kind {name cell half strips span bar} {
    global geometry
    set geometry($name) [list $cell $half $strips $span $bar]
}

# beta-multiplier pair, legs, follower sink and vcm replica, half units of 12/2
kind nhalf [device sky130::sky130_fd_pr__nfet_01v8_lvt nhalf w 12 l 2 nf 1 guard 0 botc 0] \
    1.415 {-1.145 1.145} {-6.155 5.845} {-0.98 6.005 0.98 6.235}
# vbp follower, 48/1 in four fingers
kind nfol [device sky130::sky130_fd_pr__nfet_01v8_lvt nfol w 12 l 1 nf 4 guard 0 botc 0] \
    2.85 {-2.58 -1.29 0 1.29 2.58} {-6.155 5.845} {-2.415 6.005 2.415 6.235}
# start-up sense, injector, leg gate switches and clamps
kind nsns [device sky130::sky130_fd_pr__nfet_01v8_lvt nsns w 10 l 0.5 nf 1 guard 0 botc 0] \
    0.665 {-0.395 0.395} {-5.155 4.845} {-0.23 5.005 0.23 5.235}
kind nsin [device sky130::sky130_fd_pr__nfet_01v8_lvt nsin w 0.42 l 1 nf 1 guard 0 botc 0] \
    0.915 {-0.645 0.645} {-0.365 0.055} {-0.48 0.215 0.48 0.445}
kind ntg [device sky130::sky130_fd_pr__nfet_01v8_lvt ntg w 1 l 0.15 nf 1 guard 0 botc 0] \
    0.49 {-0.22 0.22} {-0.655 0.345} {-0.145 0.505 0.145 0.735}
kind nmin [device sky130::sky130_fd_pr__nfet_01v8 nmin w 0.42 l 0.15 nf 1 guard 0 botc 0] \
    0.49 {-0.22 0.22} {-0.365 0.055} {-0.145 0.215 0.145 0.445}
# reference resistor and its dummy strips
kind rpo [device sky130::sky130_fd_pr__res_high_po_0p69 rref w 0.69 l 20.4 guard 0] \
    0.635 {0} {-12.25 -10.145} {-0.295 10.145 0.295 12.25}
# PMOS mirror quarter units of 8/2
kind pmir [device sky130::sky130_fd_pr__pfet_01v8_lvt pmir w 8 l 2 nf 1 guard 0 botc 0] \
    1.47 {-1.145 1.145} {-4.18 3.82} {-0.98 4.025 0.98 4.255}
# servo replica and vcm replica, the OTA's load unit of 100/0.5 in four fingers
kind punit [device sky130::sky130_fd_pr__pfet_01v8 punit w 25 l 0.5 nf 4 guard 0 botc 0] \
    1.905 {-1.58 -0.79 0 0.79 1.58} {-12.68 12.32} {-1.415 12.525 1.415 12.755}
# start-up pull-ups, leg gate switches and clamps
kind psup [device sky130::sky130_fd_pr__pfet_01v8_lvt psup w 0.42 l 20 nf 1 guard 0 botc 0] \
    10.47 {-10.145 10.145} {-0.39 0.03} {-9.98 0.235 9.98 0.465}
kind ptg [device sky130::sky130_fd_pr__pfet_01v8_lvt ptg w 1 l 0.35 nf 1 guard 0 botc 0] \
    0.645 {-0.32 0.32} {-0.68 0.32} {-0.155 0.525 0.155 0.755}
kind pmin [device sky130::sky130_fd_pr__pfet_01v8 pmin w 0.42 l 0.15 nf 1 guard 0 botc 0] \
    0.545 {-0.22 0.22} {-0.39 0.03} {-0.145 0.235 0.145 0.465}
kind pvb [device sky130::sky130_fd_pr__pfet_01v8 pvb w 1 l 0.15 nf 1 guard 0 botc 0] \
    0.545 {-0.22 0.22} {-0.68 0.32} {-0.145 0.525 0.145 0.755}
# decoupling unit
set cunit [device sky130::sky130_fd_pr__cap_mim_m3_1 cunit w 30 l 30]

# ============================================================================
# Routing channel
# ============================================================================

# Vertical metal 3 trunks left of the devices. rep is the rightmost, because
# the capacitors' bottom plates join it as one sheet of metal 3.
set trunk_nets  {en en_b full full_b vdd vss kickp kick gate1 gate2 gate3 ngate pgate rref vcm vbp rep}
set trunk_pitch 1.0
set x_trunk0    1.0
array set trunk_x {}
set i 0
foreach net $trunk_nets { set trunk_x($net) [expr {$x_trunk0 + $i*$trunk_pitch}]; incr i }
set channel_right [expr {$trunk_x(rep) + 0.2}]

set drops {}
set straps {}
proc drop {net y layer} {
    global drops
    lappend drops [list $net $y $layer]
}

# Metal 2 strap from a point to its trunk
proc strap2 {net x y {width 0.4}} {
    global trunk_x straps
    hwire m2 $y $x $trunk_x($net) $width
    lappend straps [list m2 $net $x $trunk_x($net) $y $width]
    drop $net $y m2
}

# ============================================================================
# Device rows
# ============================================================================

# Every slot is {kind x drain gate source}. Each cell is placed with the
# bottom of its strips on the row's base. Source and drain tracks on metal 2
# run over the strips where the strips are tall enough ("over"), else below
# the row, reached by metal 1 risers ("below"). Gate tracks run above the
# row. Every track runs left to its trunk.
set track_pitch 0.8

proc row_extent {slots mode} {
    global geometry track_pitch
    lassign [row_nets $slots] sd gates
    set top 0.0
    foreach s $slots {
        lassign $geometry([lindex $s 0]) cell half strips span bar
        set top [expr {max($top, [lindex $bar 3] - [lindex $span 0])}]
    }
    set above [expr {$top + 0.6 + $track_pitch*([llength $gates] - 1) + 0.3}]
    if {$mode eq "over"} {
        set below 0.5
    } else {
        set below [expr {0.9 + $track_pitch*([llength $sd] - 1) + 0.4}]
    }
    return [list $below $above]
}

proc row_nets {slots} {
    global geometry
    set sd {}; set gates {}
    foreach s $slots {
        lassign $s kind x drain gate source
        lassign $geometry($kind) cell half strips
        set k 0
        foreach dx $strips {
            set net [expr {$k % 2 == 0 ? $source : $drain}]
            if {[lsearch $sd $net] < 0} { lappend sd $net }
            incr k
        }
        if {[lsearch $gates $gate] < 0} { lappend gates $gate }
    }
    return [list $sd $gates]
}

proc device_row {slots base mode} {
    global geometry track_pitch
    lassign [row_nets $slots] sd gates

    # track plan
    set top 0.0
    foreach s $slots {
        lassign $geometry([lindex $s 0]) cell half strips span bar
        set top [expr {max($top, [lindex $bar 3] - [lindex $span 0])}]
    }
    set k 0
    foreach net $sd {
        if {$mode eq "over"} {
            set track($net) [expr {$base + 0.6 + $track_pitch*$k}]
        } else {
            set track($net) [expr {$base - 0.9 - $track_pitch*$k}]
        }
        incr k
    }
    set k 0
    foreach net $gates {
        set gtrack($net) [expr {$base + $top + 0.6 + $track_pitch*$k}]
        incr k
    }

    # devices, strips and gates
    foreach s $slots {
        lassign $s kind x drain gate source
        lassign $geometry($kind) cell half strips span bar
        lassign $span sy1 sy2
        set y [expr {$base - $sy1}]
        place $cell $x $y
        set k 0
        foreach dx $strips {
            set net [expr {$k % 2 == 0 ? $source : $drain}]
            set xs [expr {$x + $dx}]
            if {$mode ne "over"} {
                vwire m1 $xs [expr {$track($net) - 0.16}] [expr {$base + 0.1}] 0.23
            } elseif {$track($net) > $y + $sy2 - 0.3} {
                error "track of $net above the strips at $x"
            }
            via1 $xs $track($net)
            if {![info exists reach($net)] || $xs > $reach($net)} { set reach($net) $xs }
            incr k
        }
        lassign $bar bx1 by1 bx2 by2
        rect m1 [expr {$x+$bx1}] [expr {$y+$by1}] [expr {$x+$bx2}] [expr {$y+$by2}]
        set xg [expr {$x + ($bx1 + $bx2)/2.0}]
        vwire m1 $xg [expr {$y+$by1}] [expr {$gtrack($gate) + 0.16}] 0.26
        via1 $xg $gtrack($gate)
        if {![info exists greach($gate)] || $xg > $greach($gate)} { set greach($gate) $xg }
    }

    # tracks to the trunks
    set result {}
    foreach net $sd {
        strap2 $net [expr {$reach($net) + 0.3}] $track($net)
        lappend result $net $track($net)
    }
    foreach net $gates {
        strap2 $net [expr {$greach($net) + 0.3}] $gtrack($net) 0.3
        lappend result $net $gtrack($net)
    }
    return $result
}

# Slots of one kind at a fixed pitch from x0, with a dummy at each end
proc array_slots {kind codes table x0 pitch dummy} {
    set slots {}
    set i 0
    foreach code [concat X $codes X] {
        set nets [expr {$code eq "X" ? $dummy : [dict get $table $code]}]
        lappend slots [list $kind [expr {$x0 + ($i + 0.5)*$pitch}] {*}$nets]
        incr i
    }
    return $slots
}

# Slots of mixed kinds packed from x0 with a fixed gap between cell outlines
proc packed_slots {list x0 gap} {
    global geometry
    set slots {}
    set x $x0
    foreach item $list {
        set half [lindex $geometry([lindex $item 0]) 1]
        set x [expr {$x + $half}]
        lappend slots [list [lindex $item 0] $x {*}[lrange $item 1 end]]
        set x [expr {$x + $half + $gap}]
    }
    return $slots
}

proc slots_right {slots} {
    global geometry
    set right 0.0
    foreach s $slots {
        set right [expr {max($right, [lindex $s 1] + [lindex $geometry([lindex $s 0]) 1])}]
    }
    return $right
}

# ---- NMOS -------------------------------------------------------------------

# Drain, gate and source of each half unit. A is xmn1 and B xmn2, the 1 : 8
# pair; L1 to L4 the legs, F the follower sink, C the vcm replica.
set nmos_table {
    A  {ngate ngate vss}
    B  {pgate ngate rref}
    L1 {rep gate1 vss}
    L2 {rep gate2 vss}
    L3 {rep gate3 vss}
    L4 {rep ngate vss}
    F  {vbp ngate vss}
    C  {vcm vcm vss}
}

# Three rows, each device's halves placed symmetric about the array centre:
# the middle row about its own centre, the outer rows as mirror images.
set nmos_mid   {C B B L1 B A A B L1 B B C}
set nmos_upper {C C B B L2 L3 L4 F B B B C}
set nmos_lower [lreverse $nmos_upper]

set small_nmos {
    {nfol vdd rep vbp}
    {nsns kick ngate vss}
    {nsin pgate kick vss}
    {nmin kick en_b vss}
    {nmin ngate en_b vss}
    {ntg ngate full gate1}
    {ntg ngate full gate2}
    {ntg ngate full gate3}
    {nmin gate1 full_b vss}
    {nmin gate2 full_b vss}
    {nmin gate3 full_b vss}
    {rpo {} vss vss}
    {rpo {} rref vss}
    {rpo {} vss vss}
}

set ring_w     0.6
set region_x1  [expr {$channel_right + 2.0}]
set x_devices  [expr {$region_x1 + $ring_w + 1.0}]
set n_pitch    3.8

set n_rows [list \
    below [packed_slots $small_nmos $x_devices 1.0] \
    over  [array_slots nhalf $nmos_lower $nmos_table $x_devices $n_pitch {vss vss vss}] \
    over  [array_slots nhalf $nmos_mid   $nmos_table $x_devices $n_pitch {vss vss vss}] \
    over  [array_slots nhalf $nmos_upper $nmos_table $x_devices $n_pitch {vss vss vss}]]

# ---- PMOS -------------------------------------------------------------------

# Mirror quarter units: P is xmp1 and Q xmp2. Replica units: R on rep (the
# servo replica), V on vcm (the vcm replica).
set pmos_table {
    P {ngate pgate vdd}
    Q {pgate pgate vdd}
    R {rep vbp vdd}
    V {vcm vbp vdd}
}
set mirror   {P Q Q P P Q Q P}
set replicas {R V V R R V V R}

set small_pmos {
    {psup kickp en_b vdd}
    {psup kick en_b kickp}
    {ptg ngate full_b gate1}
    {ptg ngate full_b gate2}
    {ptg ngate full_b gate3}
    {pmin pgate en vdd}
    {pvb vbp en vdd}
}

set p_rows [list \
    below [packed_slots $small_pmos $x_devices 1.0] \
    over  [array_slots pmir $mirror $pmos_table $x_devices 3.6 {vdd vdd vdd}] \
    over  [array_slots punit $replicas $pmos_table $x_devices 4.4 {vdd vdd vdd}]]

# ---- stacking ---------------------------------------------------------------

# Rows are stacked with a tap strip between each pair, every row's extent
# taken from its own tracks. The gaps are kept tight because the middle of a
# 25 um replica finger must lie within 15 um of a tap (LU.3).
proc stack_rows {rows y0 supply} {
    global ring_w
    set base ""
    set strips {}
    set tracks {}
    set right 0.0
    foreach {mode slots} $rows {
        lassign [row_extent $slots $mode] below above
        if {$base eq ""} {
            set bottom $y0
            set base [expr {$y0 + $ring_w + 1.0 + $below}]
        } else {
            lappend strips [expr {$top + 1.0}]
            set base [expr {$top + 2.0 + $below}]
        }
        foreach {net y} [device_row $slots $base $mode] {
            if {$net eq $supply} { lappend tracks $y }
        }
        set top [expr {$base + $above}]
        set right [expr {max($right, [slots_right $slots])}]
    }
    return [list $bottom [expr {$top + 1.0 + $ring_w}] $right $strips $tracks]
}

set n_y1 2.0
lassign [stack_rows $n_rows $n_y1 vss] n_y1 n_y2 n_right n_strips n_tracks
set p_y1 [expr {$n_y2 + 3.0}]
lassign [stack_rows $p_rows $p_y1 vdd] p_y1 p_y2 p_right p_strips p_tracks
set region_x2 [expr {max($n_right, $p_right) + 1.0 + $ring_w}]

# substrate ring and strips
ring $region_x1 $n_y1 $region_x2 $n_y2 $ring_w psc
foreach y $n_strips { tap_strip $y $region_x1 $region_x2 0.5 psc }
foreach y $n_tracks { via1 [expr {$region_x1 + 0.3}] $y }

# n-well, its ring and strips
rect nwell [expr {$region_x1 - 0.4}] [expr {$p_y1 - 0.4}] \
           [expr {$region_x2 + 0.4}] [expr {$p_y2 + 0.4}]
ring $region_x1 $p_y1 $region_x2 $p_y2 $ring_w nsc
foreach y $p_strips { tap_strip $y $region_x1 $region_x2 0.5 nsc }
foreach y $p_tracks { via1 [expr {$region_x1 + 0.3}] $y }

set top_y [expr {$p_y2 + 0.4}]

# ============================================================================
# MIM decoupling
# ============================================================================

# Ten units in two columns over the devices. Top plates on vbp are joined on
# metal 4 across the gaps, and the bottom plates on rep are one sheet of
# metal 3 that reaches the rep trunk. The left column is flipped, so the
# kit's metal 4 pickup of each bottom plate faces away from the joins.
set cap_col_pitch 32.6
set cap_row_pitch 31.0
set cap_rows      5
set cap_x0        [expr {$channel_right + 0.5 + 15.93}]
set cap_x1        [expr {$cap_x0 + $cap_col_pitch}]
set cap_y0        [expr {$n_y1 + 15.2}]
for {set r 0} {$r < $cap_rows} {incr r} {
    set cy [expr {$cap_y0 + $r*$cap_row_pitch}]
    place $cunit $cap_x0 $cy h
    place $cunit $cap_x1 $cy
    rect m4 [expr {$cap_x0 + 15.3}] [expr {$cy - 10.0}] [expr {$cap_x1 - 15.3}] [expr {$cy + 10.0}]
    if {$r > 0} {
        foreach cx [list $cap_x0 $cap_x1] {
            rect m4 [expr {$cx - 10.0}] [expr {$cy - $cap_row_pitch + 14.5}] \
                    [expr {$cx + 10.0}] [expr {$cy - 14.5}]
        }
    }
}
set cap_top [expr {$cap_y0 + ($cap_rows - 1)*$cap_row_pitch + 15.2}]
rect m3 [expr {$trunk_x(rep) - 0.2}] [expr {$cap_y0 - 15.2}] [expr {$cap_x1 + 15.93}] $cap_top

# vbp leaves the top plates above the pickups of the top row
set y_vbp [expr {$cap_top + 0.9}]
vwire m4 $cap_x0 [expr {$cap_top - 2.0}] [expr {$y_vbp + 0.3}] 0.6
hwire m4 $y_vbp $trunk_x(vbp) [expr {$cap_x0 + 0.3}] 0.6
drop vbp $y_vbp m4

# ============================================================================
# Trunks and ports
# ============================================================================

foreach d $drops {
    lassign $d net y layer
    lappend span($net) $y
    set x $trunk_x($net)
    if {$layer eq "m2"} { via2 $x $y } else { via3 $x $y }
}
foreach net [array names span] {
    set ys [lsort -real $span($net)]
    vwire m3 $trunk_x($net) [expr {[lindex $ys 0] - 0.4}] [expr {[lindex $ys end] + 0.4}] 0.4
}

# Straps of different nets on one layer must not touch
if {[strap_clash $straps]} { quit -noprompt }

# Ports on the trunks; inner nets get plain labels for probing
set port_index 1
foreach net {en en_b full full_b vbp vcm vdd vss} {
    set x $trunk_x($net)
    set y [lindex [lsort -real $span($net)] 0]
    box values [q [expr {$x-0.2}]]um [q [expr {$y-0.4}]]um [q [expr {$x+0.2}]]um [q [expr {$y+0.4}]]um
    label $net c metal3
    port make $port_index
    incr port_index
}
foreach net {ngate pgate rref rep kick kickp gate1 gate2 gate3} {
    set x $trunk_x($net)
    set y [lindex [lsort -real $span($net)] 0]
    box values [q [expr {$x-0.2}]]um [q [expr {$y-0.4}]]um [q [expr {$x+0.2}]]um [q [expr {$y+0.4}]]um
    label $net c metal3
}

select top cell
file mkdir [file dirname $out_gds]
gds write $out_gds
quit -noprompt
