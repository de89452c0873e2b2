# ----------------------------------------------------------------------------
# gatedrive.tcl   quiet rail and gate drivers from kit devices
# ----------------------------------------------------------------------------

set out_gds "build/layout/gatedrive.gds"
if {[info exists env(GATEDRIVE_GDS)]} { set out_gds $env(GATEDRIVE_GDS) }

drc off
snap internal
load gatedrive -silent

# ============================================================================
# Drawing helpers
# ============================================================================

source layout/draw.tcl

# Tap strip with its own metal 1, so that sources and dummies drop onto it
proc tap_strip {y x1 x2 w tap} {
    global tap_diff
    set h [expr {$w / 2.0}]
    rect $tap_diff($tap) $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
    rect locali $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
    rect m1 $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
    rect $tap [expr {$x1 + 0.2}] [expr {$y - $h}] [expr {$x2 - 0.2}] [expr {$y + $h}]
    rect viali [expr {$x1 + 0.26}] [expr {$y - $h + 0.06}] [expr {$x2 - 0.26}] [expr {$y + $h - 0.06}]
}

# ============================================================================
# Device cells
# ============================================================================

# Reservoir, fifteen 20/20 fingers in a row of eight and a row of seven
set cres8 [device sky130::sky130_fd_pr__nfet_01v8 cres8 w 20 l 20 nf 8 guard 0 botc 0]
set cres7 [device sky130::sky130_fd_pr__nfet_01v8 cres7 w 20 l 20 nf 7 guard 0 botc 0]
# Rail resistor, four folds and a dummy strip on each side
set rrail [device sky130::sky130_fd_pr__res_high_po_0p35 rrail w 0.35 l 160 nx 6 guard 0]
# Bank line and trim line inverters
set pline [device sky130::sky130_fd_pr__pfet_01v8 pline w 4 l 0.35 nf 1 guard 0 botc 0]
set nline [device sky130::sky130_fd_pr__nfet_01v8 nline w 2 l 0.15 nf 1 guard 0 botc 0]
set ptrim [device sky130::sky130_fd_pr__pfet_01v8 ptrim w 1 l 0.35 nf 1 guard 0 botc 0]
set ntrim [device sky130::sky130_fd_pr__nfet_01v8 ntrim w 0.5 l 0.35 nf 1 guard 0 botc 0]

# ============================================================================
# Floor plan
# ============================================================================

set finger      20.29
set cell_x2     174.6
set res_xc      86.0
set row_a_y     12.085
set row_b_y     35.155
set strip_ab_y  23.62
set strip_br_y  46.69
set res_y       50.69
set top_y       55.04
set quiet_x     149.0

set row_a_x1 [expr {$res_xc - 4*$finger - 0.145}]
set row_b_xc [expr {$row_a_x1 + 3.5*$finger + 0.145}]

ring 0 0 $cell_x2 $top_y 0.6 psc
tap_strip $strip_ab_y 0 $cell_x2 0.5 psc
tap_strip $strip_br_y 0 $cell_x2 0.5 psc

# Trunk drops on the quiet net, on metal 2 from a via 1 point
set quiet_drops {}
proc to_quiet {x y} {
    global quiet_x quiet_drops
    via1 $x $y
    hwire m2 $y $x $quiet_x 0.3
    via2 $quiet_x $y
    lappend quiet_drops $y
}

# ============================================================================
# Reservoir
# ============================================================================

# Every source and drain strip is vss and drops onto the tap below its row.
# The gate strips of each row are joined by one metal 1 bar, which clears
# the tops of the source and drain strips by 0.16.
proc reservoir_row {cell xc y nf y_tap} {
    global finger
    place $cell $xc $y
    set x0 [expr {$xc - $nf*$finger/2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k*$finger}]
        rect m1 [expr {$x - 0.115}] $y_tap [expr {$x + 0.115}] [expr {$y - 10.1}]
    }
    rect m1 [expr {$x0 + 0.16}] [expr {$y + 10.005}] [expr {$x0 + $nf*$finger - 0.16}] [expr {$y + 10.235}]
    return [list $x0 [expr {$x0 + $nf*$finger}]]
}

reservoir_row $cres8 $res_xc $row_a_y 8 0.3
lassign [reservoir_row $cres7 $row_b_xc $row_b_y 7 $strip_ab_y] row_b_x1 row_b_x2

# Row A reaches the trunk under the driver block, row B from its last finger
to_quiet [expr {$quiet_x + 4.0}] [expr {$row_a_y + 10.12}]
to_quiet [expr {$row_b_x2 - 2.0}] [expr {$row_b_y + 10.12}]

# ============================================================================
# Rail resistor
# ============================================================================

# Strips from the bottom: dummy, four folds from vdd to quiet, dummy. Both
# chain ends sit on the right, near the trunk and the vdd pin.
place $rrail $res_xc $res_y 90
set strip_pitch 0.83
set head_in  79.945
set head_out 82.05
proc strip_y {k} {
    global res_y strip_pitch
    return [expr {$res_y + ($k - 2.5)*$strip_pitch}]
}
proc head_join {side k1 k2} {
    global res_xc head_in head_out
    set s [expr {$side eq "l" ? -1 : 1}]
    rect m1 [expr {$res_xc + $s*$head_in}] [expr {[strip_y $k1] - 0.125}] \
            [expr {$res_xc + $s*$head_out}] [expr {[strip_y $k2] + 0.125}]
}
head_join l 1 2
head_join r 2 3
head_join l 3 4

# Dummy ends drop onto the tap strip below and the ring above
foreach s {-1 1} {
    set x [expr {$res_xc + $s*($head_in + $head_out)/2.0}]
    vwire m1 $x $strip_br_y [strip_y 0] 0.6
    vwire m1 $x [strip_y 5] [expr {$top_y - 0.3}] 0.6
}

set head_x [expr {$res_xc + ($head_in + $head_out)/2.0}]
to_quiet $head_x [strip_y 4]
via1 $head_x [strip_y 1]
hwire m2 [strip_y 1] $head_x $cell_x2 0.4

# ============================================================================
# Line drivers
# ============================================================================

# One column per inverter, NMOS on the tap strip and PMOS above it in an
# n-well on quiet, flipped so that both gate contacts face the gap between
# them. The input comes down on metal 3 to the gate riser, and the output
# goes up on metal 3 from a metal 2 link of both drains.
set drv_x0     150.8
set drv_pitch  1.9
set n_bottom   24.9
set p_bottom   28.6
set gap_y      27.72
set in_via_y   28.3
set ntap_y     33.85

set columns {
    {full_b gate_n line}
    {full   gate_p line}
    {t4 tp4 trim} {tp4 tn4 trim}
    {t3 tp3 trim} {tp3 tn3 trim}
    {t2 tp2 trim} {tp2 tn2 trim}
    {t1 tp1 trim} {tp1 tn1 trim}
    {t0 tp0 trim} {tp0 tn0 trim}
}

array set pin_x {}
set k 0
foreach col $columns {
    lassign $col in out size
    set x [expr {$drv_x0 + $k*$drv_pitch}]
    if {$size eq "line"} {
        set ncell $nline; set wn 2.0; set pcell $pline; set wp 4.0
    } else {
        set ncell $ntrim; set wn 0.5; set pcell $ptrim; set wp 1.0
    }

    # devices, bottoms aligned
    set yn [expr {$n_bottom + $wn/2.0 + 0.155}]
    set yp [expr {$p_bottom + $wp/2.0 - 0.18}]
    place $ncell $x $yn
    place $pcell $x $yp v
    set n_top [expr {$n_bottom + $wn}]
    set p_top [expr {$p_bottom + $wp}]

    # sources to vss and quiet
    rect m1 [expr {$x - 0.435}] [expr {$strip_ab_y}] [expr {$x - 0.205}] [expr {$n_bottom + 0.1}]
    rect m1 [expr {$x - 0.435}] [expr {$p_top - 0.1}] [expr {$x - 0.205}] $ntap_y

    # gate riser and input
    rect m1 [expr {$x - 0.155}] [expr {$n_top + 0.16}] [expr {$x + 0.155}] [expr {$p_bottom - 0.205}]
    rect m1 [expr {$x - 0.66}] [expr {$gap_y - 0.16}] [expr {$x + 0.155}] [expr {$gap_y + 0.16}]
    via1 [expr {$x - 0.5}] $gap_y
    vwire m2 [expr {$x - 0.5}] $gap_y $in_via_y 0.28
    via2 [expr {$x - 0.5}] $in_via_y

    # drains and output
    via1 [expr {$x + 0.32}] [expr {$n_bottom + $wn/2.0}]
    via1 [expr {$x + 0.32}] [expr {$p_bottom + $wp/2.0}]
    vwire m2 [expr {$x + 0.32}] [expr {$n_bottom + $wn/2.0}] [expr {$p_bottom + $wp/2.0}] 0.3
    via2 [expr {$x + 0.32}] $gap_y
    vwire m3 [expr {$x + 0.32}] [expr {$gap_y - 0.17}] $top_y 0.34
    set pin_x($out) [expr {$x + 0.32}]

    # inputs from the pins, or from the tp line of the column on the left
    if {[string match tp* $in]} {
        hwire m3 $in_via_y [expr {$x - $drv_pitch + 0.15}] [expr {$x - 0.33}] 0.34
    } else {
        vwire m3 [expr {$x - 0.5}] [expr {$in_via_y - 0.17}] $top_y 0.34
        set pin_x($in) [expr {$x - 0.5}]
    }
    incr k
}
set drv_x2 [expr {$drv_x0 + ($k - 1)*$drv_pitch}]

# n-well on quiet with its tap strip along the top
set well_x1 [expr {$row_b_x2 + 1.2}]
set well_x2 [expr {$drv_x2 + 1.3}]
rect nwell $well_x1 [expr {$n_bottom + 2.7}] $well_x2 [expr {$ntap_y + 0.75}]
tap_strip $ntap_y [expr {$well_x1 + 0.4}] [expr {$well_x2 - 0.4}] 0.5 nsc
to_quiet [expr {$well_x1 + 1.4}] $ntap_y

# ============================================================================
# Quiet trunk and ports
# ============================================================================

set ys [lsort -real $quiet_drops]
vwire m3 $quiet_x [expr {[lindex $ys 0] - 0.2}] $top_y 0.4
set pin_x(quiet) $quiet_x

proc pin {net layer x1 y1 x2 y2 index} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    label $net c $layer
    port make $index
}

set index 1
foreach net {full full_b t4 t3 t2 t1 t0 gate_n gate_p tn4 tn3 tn2 tn1 tn0 tp4 tp3 tp2 tp1 tp0 quiet vdd vss} {
    if {$net eq "vdd"} {
        pin vdd metal2 [expr {$cell_x2 - 0.6}] [expr {[strip_y 1] - 0.2}] $cell_x2 [expr {[strip_y 1] + 0.2}] $index
    } elseif {$net eq "vss"} {
        pin vss metal1 1.0 [expr {$top_y - 0.6}] 3.0 $top_y $index
    } else {
        set x $pin_x($net)
        pin $net metal3 [expr {$x - 0.17}] [expr {$top_y - 0.6}] [expr {$x + 0.17}] $top_y $index
    }
    incr index
}

select top cell
file mkdir [file dirname $out_gds]
gds write $out_gds
quit -noprompt
