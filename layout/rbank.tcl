# ----------------------------------------------------------------------------
# rbank.tcl   resistor bank cells rbank_r and rbank_q
# ----------------------------------------------------------------------------

set out_dir "build/layout"
if {[info exists env(RBANK_DIR)]} { set out_dir $env(RBANK_DIR) }

drc off
snap internal

# ============================================================================
# Drawing helpers
# ============================================================================

source layout/draw.tcl

# The same via with its metal 1 end enclosure along x, for bars that run
# close above diffusion strips
proc via1h {x y} {
    rect m1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    rect m2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

# Local interconnect to metal 1 contact with its metal pad
proc viali {x y} {
    rect locali [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect m1 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect viali [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
}

# Tap ring of width w. Contacts stop short of the corners. With metal 1 the
# ring is strapped on it as well; without, metal 1 may cross it.
array set tap_diff {psc psd nsc nsd}
proc ring {x1 y1 x2 y2 w tap {metal 1}} {
    global tap_diff
    foreach {a b c d} [list \
            $x1 $y1 $x2 [expr {$y1+$w}] \
            $x1 [expr {$y2-$w}] $x2 $y2 \
            $x1 $y1 [expr {$x1+$w}] $y2 \
            [expr {$x2-$w}] $y1 $x2 $y2] {
        rect $tap_diff($tap) $a $b $c $d
        rect locali $a $b $c $d
        if {$metal} { rect m1 $a $b $c $d }
    }
    set e [expr {$w + 0.2}]
    foreach {a b c d} [list \
            [expr {$x1+$e}] $y1 [expr {$x2-$e}] [expr {$y1+$w}] \
            [expr {$x1+$e}] [expr {$y2-$w}] [expr {$x2-$e}] $y2 \
            $x1 [expr {$y1+$e}] [expr {$x1+$w}] [expr {$y2-$e}] \
            [expr {$x2-$w}] [expr {$y1+$e}] $x2 [expr {$y2-$e}]] {
        rect $tap $a $b $c $d
        if {$metal} {
            rect viali [expr {$a+0.06}] [expr {$b+0.06}] [expr {$c-0.06}] [expr {$d-0.06}]
        }
    }
}

proc port_label {net layer x1 y1 x2 y2 index} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    label $net c $layer
    port make $index
}

proc plain_label {net layer x y} {
    box values [q [expr {$x-0.1}]]um [q [expr {$y-0.1}]]um [q [expr {$x+0.1}]]um [q [expr {$y+0.1}]]um
    label $net c $layer
}

# ============================================================================
# Plan of a bank
# ============================================================================

# Two copies abut side by side in the same orientation at a pitch of
# cell_width: every shape keeps half its spacing rule from the side edges,
# the deep n-well keeps 3.15 from them for its 6.3 spacing, and the metal 4
# rails of the shared nets (quiet, full, full_b, vss) run edge to edge, so
# they join across the seam. a leaves at the bottom and b at the top.
set cell_width 26.0
set x_mid      [expr {$cell_width / 2.0}]

# Each unit is four series segments, interleaved 1234 4321 1234 4321 so that
# every unit has the same centroid, between two dummy segments on vss.
set order     {1 2 3 4 4 3 2 1 1 2 3 4 4 3 2 1}
set pitch     1.25
proc strip_x {k} {
    global x_mid pitch
    return [expr {$x_mid + ($k - 8.5) * $pitch}]
}

# Vertical trunks on metal 3
set x_vss    0.75
set x_full   1.55
set x_b      2.35
set x_a      [expr {([strip_x 2] + [strip_x 3]) / 2.0}]
set x_quiet  24.0
set x_fullb  24.8
array set x_n {}
foreach k {13 14 15 16} { set x_n([lindex $order [expr {$k-1}]]) [strip_x $k] }

# Device offsets of the kit cells, from their drawn geometry
set n_sd0    -4.8
set n_pitch  0.48
set n_gate0  -4.56
set p_sd0    -10.24
set p_pitch  0.64
set p_gate0  -9.92

# ============================================================================
# Bank
# ============================================================================

proc draw_bank {name l_unit l_lp} {
    global cell_width x_mid order pitch
    global x_vss x_full x_b x_a x_quiet x_fullb x_n
    global n_sd0 n_pitch n_gate0 p_sd0 p_pitch p_gate0

    load $name -silent

    # ---- device cells -------------------------------------------------------------
    set seg [device sky130::sky130_fd_pr__res_high_po_0p69 ${name}_seg w 0.69 l $l_unit guard 0]
    set seg_lp [device sky130::sky130_fd_pr__res_high_po_0p69 ${name}_seglp w 0.69 l $l_lp guard 0]
    set nrow [device sky130::sky130_fd_pr__nfet_01v8_lvt ${name}_nrow w 10 l 0.15 nf 20 guard 0 botc 0]
    set prow [device sky130::sky130_fd_pr__pfet_01v8_lvt ${name}_prow w 20 l 0.35 nf 32 guard 0 botc 0]

    # ==========================================================================
    # Resistor field
    # ==========================================================================

    # Every segment has its bottom head on one line. The low-power segments
    # differ in length, so their top heads sit apart from the others, and the
    # joins above clear the higher of the two.
    set ring_y1  0.3
    set pad_bot  4.0
    set padc_bot [expr {$pad_bot + 1.05}]
    set yc       [expr {$pad_bot + $l_unit/2.0 + 2.05}]
    set yc_lp    [expr {$pad_bot + $l_lp/2.0 + 2.05}]
    set padc_top [expr {$yc + $l_unit/2.0 + 1.0}]
    set padc_lp  [expr {$yc_lp + $l_lp/2.0 + 1.0}]
    set pad_top  [expr {max($padc_top, $padc_lp) + 1.05}]
    set ring_y2  [expr {$pad_top + 3.75}]

    for {set k 0} {$k < 18} {incr k} {
        set x [strip_x $k]
        if {$k >= 1 && $k <= 16 && [lindex $order [expr {$k-1}]] == 4} {
            place $seg_lp $x $yc_lp
            set head($k) $padc_lp
        } else {
            place $seg $x $yc
            set head($k) $padc_top
        }
    }
    ring 0.45 $ring_y1 [expr {$cell_width - 0.45}] $ring_y2 0.6 psc

    # dummies to the ring
    foreach k {0 17} {
        set x [strip_x $k]
        set edge [expr {$k == 0 ? 0.75 : $cell_width - 0.75}]
        hwire m1 $padc_bot $edge $x 0.5
        hwire m1 $head($k) $edge $x 0.5
    }

    # Bottom joins, nested on metal 1 below the heads: 1-8, 2-7, 3-6, 4-5 and
    # the same in the right half
    foreach {base} {0 8} {
        for {set d 0} {$d < 4} {incr d} {
            set k1 [expr {$base + 4 - $d}]
            set k2 [expr {$base + 5 + $d}]
            set y  [expr {$pad_bot - 0.6 - 0.6*$d}]
            set x1 [strip_x $k1]; set x2 [strip_x $k2]
            vwire m1 $x1 [expr {$y - 0.15}] [expr {$pad_bot + 0.3}] 0.3
            vwire m1 $x2 [expr {$y - 0.15}] [expr {$pad_bot + 0.3}] 0.3
            hwire m1 $y $x1 $x2 0.3
        }
    }

    # Top joins in the middle, 8-9, 7-10, 6-11, 5-12
    for {set d 0} {$d < 4} {incr d} {
        set k1 [expr {8 - $d}]
        set k2 [expr {9 + $d}]
        set y  [expr {$pad_top + 0.6 + 0.6*$d}]
        set x1 [strip_x $k1]; set x2 [strip_x $k2]
        vwire m1 $x1 [expr {$head($k1) - 0.3}] [expr {$y + 0.15}] 0.3
        vwire m1 $x2 [expr {$head($k2) - 0.3}] [expr {$y + 0.15}] 0.3
        hwire m1 $y $x1 $x2 0.3
    }

    # a joins the first heads, with a step to the head of the low-power
    # segment, and runs down on metal 3 to the bottom edge
    set xa1 [strip_x 1]; set xa4 [strip_x 4]
    hwire m1 $padc_top [expr {$xa1 - 0.295}] [strip_x 3] 0.6
    vwire m1 [strip_x 3] $padc_lp $padc_top 0.3
    hwire m1 $padc_lp [strip_x 3] [expr {$xa4 + 0.295}] 0.6
    via1 [strip_x 2] $padc_top
    hwire m2 $padc_top [strip_x 2] $x_a 0.3
    via2 $x_a $padc_top
    vwire m3 $x_a 0.3 [expr {$padc_top + 0.17}] 0.6

    # unit ends up to their trunks
    foreach k {13 14 15 16} {
        set x [strip_x $k]
        set y $head($k)
        via1 $x [expr {$y - 0.5}]
        vwire m2 $x [expr {$y - 0.5}] [expr {$y + 0.5}] 0.3
        via2 $x [expr {$y + 0.5}]
        set trunk_y0([lindex $order [expr {$k-1}]]) [expr {$y + 0.5}]
    }

    # ==========================================================================
    # NMOS gates in an isolated p-well
    # ==========================================================================

    # Two rows of 20 fingers of 10/0.15, two gates of ten fingers each, odd
    # strips the unit ends and even strips b. Row B holds the matching dummy
    # on quiet at its right.
    set w_ring1  [expr {$ring_y2 + 1.0}]
    set dn_y1    [expr {$w_ring1 + 0.4}]
    set hole_y1  [expr {$dn_y1 + 1.03}]
    set pw_y1    [expr {$hole_y1 + 0.5}]
    set row_b    [expr {$pw_y1 + 0.5 + 0.6 + 5.46}]
    set row_a    [expr {$row_b + 10.92 + 0.8}]
    set pw_y2    [expr {$row_a + 5.46 + 0.6 + 0.5}]
    set hole_y2  [expr {$pw_y2 + 0.5}]
    set dn_y2    [expr {$hole_y2 + 1.03}]
    set w_ring2  [expr {$dn_y2 + 0.4}]
    set pw_x1    [expr {$x_mid - 5.07 - 0.6 - 0.5}]
    set pw_x2    [expr {$x_mid + 5.07 + 0.6 + 0.5}]
    set hole_x1  [expr {$pw_x1 - 0.5}]
    set hole_x2  [expr {$pw_x2 + 0.5}]

    ring $pw_x1 $pw_y1 $pw_x2 $pw_y2 0.5 psc 0
    rect pwell $hole_x1 $hole_y1 $hole_x2 $hole_y2
    rect dnwell [expr {$hole_x1 - 1.03}] $dn_y1 [expr {$hole_x2 + 1.03}] $dn_y2
    set wx1 [expr {$hole_x1 - 1.43}]; set wx2 [expr {$hole_x2 + 1.43}]
    rect nwell $wx1 $w_ring1 $hole_x1 $w_ring2
    rect nwell $hole_x2 $w_ring1 $wx2 $w_ring2
    rect nwell $hole_x1 $w_ring1 $hole_x2 $hole_y1
    rect nwell $hole_x1 $hole_y2 $hole_x2 $w_ring2
    ring [expr {$hole_x1 - 1.07}] [expr {$hole_y1 - 1.07}] \
         [expr {$hole_x2 + 1.07}] [expr {$hole_y2 + 1.07}] 0.75 nsc 0

    # rows: unit of the left and right gate, gate net of each
    foreach {y left right gate_l gate_r} [list \
            $row_a 1 2 full full \
            $row_b 3 4 full quiet] {
        place $nrow $x_mid $y
        set y_src [expr {$y - 3.0}]
        set track($left)  [expr {$y - 1.0}]
        set track($right) [expr {$y + 1.0}]
        for {set s 0} {$s <= 20} {incr s} {
            set x [expr {$x_mid + $n_sd0 + $s*$n_pitch}]
            if {$s % 2 == 0} {
                via1 $x $y_src
            } else {
                via1 $x $track([expr {$s < 10 ? $left : $right}])
            }
        }

        # b from the source track to the trunk and the p-well ring
        hwire m2 $y_src $x_b [expr {$x_mid - $n_sd0}] 0.4
        via2 $x_b $y_src
        set b_drops($y_src) 1
        viali [expr {$pw_x1 + 0.25}] $y_src
        via1 [expr {$pw_x1 + 0.25}] $y_src

        # unit ends to their trunks
        foreach unit [list $left $right] {
            set x0 [expr {$x_mid + $n_sd0 + ($unit == $left ? 1 : 11)*$n_pitch - 0.3}]
            hwire m2 $track($unit) $x0 $x_n($unit) 0.4
            via2 $x_n($unit) $track($unit)
            lappend n_drops($unit) $track($unit)
        }

        # Gate pads alternate top and bottom, so each gate gets a bar on both
        # sides, each led out beyond the row on metal 2: full to the left
        # trunk, quiet to the right one.
        foreach side {1 -1} {
            set yb [expr {$y + $side*5.275}]
            foreach {gate f0 f1} [list $gate_l 0 9 $gate_r 10 19] {
                set xs {}
                for {set f $f0} {$f <= $f1} {incr f} {
                    if {($f % 2 == 1) == ($side == 1)} {
                        lappend xs [expr {$x_mid + $n_gate0 + $f*$n_pitch}]
                    }
                }
                set xa [expr {[lindex $xs 0] - 0.145}]
                set xb [expr {[lindex $xs end] + 0.145}]
                if {$gate eq "full"} {
                    set xa [expr {$x_mid - 5.75}]
                    hwire m1 $yb $xa $xb 0.23
                    via1h [expr {$xa + 0.16}] $yb
                    hwire m2 $yb $x_full [expr {$xa + 0.16}] 0.3
                    via2 $x_full $yb
                    lappend gate_drops(full) $yb
                } else {
                    set xb [expr {$x_mid + 5.75}]
                    hwire m1 $yb $xa $xb 0.23
                    via1h [expr {$xb - 0.16}] $yb
                    hwire m2 $yb [expr {$xb - 0.16}] $x_quiet 0.3
                    via2 $x_quiet $yb
                    lappend gate_drops(quiet) $yb
                    # the deep n-well ring sits on quiet
                    set x_ring [expr {$hole_x2 + 1.07 - 0.375}]
                    viali $x_ring $yb
                    via1 $x_ring $yb
                }
            }
        }
    }

    # ==========================================================================
    # PMOS gates in an n-well on b
    # ==========================================================================

    # One row of 32 fingers of 20/0.35, eight fingers a gate: the dummy of the
    # low-power unit at the left with its gate on vss, then units 1 to 3.
    set nw_y1  [expr {$dn_y2 + 4.5}]
    set nr_y1  [expr {$nw_y1 + 0.4}]
    set row_p  [expr {$nr_y1 + 0.6 + 0.6 + 10.49}]
    set nr_y2  [expr {$row_p + 10.325 + 0.6 + 0.6}]
    set nw_y2  [expr {$nr_y2 + 0.4}]
    set nr_x1  [expr {$x_mid - 10.565 - 0.6 - 0.6}]
    set nr_x2  [expr {$x_mid + 10.565 + 0.6 + 0.6}]
    rect nwell [expr {$nr_x1 - 0.4}] $nw_y1 [expr {$nr_x2 + 0.4}] $nw_y2
    ring $nr_x1 $nr_y1 $nr_x2 $nr_y2 0.6 nsc 0
    place $prow $x_mid $row_p

    set p_units {4 1 2 3}
    set y_src [expr {$row_p - 8.0}]
    set k 0
    foreach unit $p_units {
        set ptrack($unit) [expr {$row_p - 5.0 + 3.0*$k}]
        incr k
    }
    for {set s 0} {$s <= 32} {incr s} {
        set x [expr {$x_mid + $p_sd0 + $s*$p_pitch}]
        if {$s % 2 == 0} {
            via1 $x $y_src
        } else {
            via1 $x $ptrack([lindex $p_units [expr {$s / 8}]])
        }
    }
    hwire m2 $y_src [expr {$nr_x1 + 0.1}] [expr {$x_mid - $p_sd0}] 0.4
    via2 $x_b $y_src
    set b_drops($y_src) 1
    viali [expr {$nr_x1 + 0.3}] $y_src
    via1 [expr {$nr_x1 + 0.3}] $y_src
    foreach unit $p_units {
        set first [expr {[lsearch $p_units $unit] * 8 + 1}]
        set x0 [expr {$x_mid + $p_sd0 + $first*$p_pitch - 0.3}]
        set x1 [expr {$x_mid + $p_sd0 + ($first + 6)*$p_pitch + 0.3}]
        hwire m2 $ptrack($unit) [expr {min($x0, $x_n($unit))}] [expr {max($x1, $x_n($unit))}] 0.4
        via2 $x_n($unit) $ptrack($unit)
        lappend n_drops($unit) $ptrack($unit)
    }

    # gate bar, vss to the left and full_b to the right
    set yb [expr {$row_p + 10.14}]
    set xl [expr {$x_mid - 11.0}]
    set xr [expr {$x_mid + 11.0}]
    hwire m1 $yb $xl [expr {$x_mid + $p_gate0 + 7*$p_pitch + 0.155}] 0.23
    hwire m1 $yb [expr {$x_mid + $p_gate0 + 8*$p_pitch - 0.155}] $xr 0.23
    via1h [expr {$xl + 0.16}] $yb
    hwire m2 $yb $x_vss [expr {$xl + 0.16}] 0.3
    via2 $x_vss $yb
    via1h [expr {$xr - 0.16}] $yb
    hwire m2 $yb [expr {$xr - 0.16}] $x_fullb 0.3
    via2 $x_fullb $yb
    set gate_drops(vss) $yb
    set gate_drops(full_b) $yb

    # ==========================================================================
    # Trunks, rails and ports
    # ==========================================================================

    # Rails of the shared nets on metal 4, edge to edge over the PMOS row
    set rail_y0 [expr {$row_p + 2.0}]
    set rails {quiet full full_b vss}
    array set x_trunk [list quiet $x_quiet full $x_full full_b $x_fullb vss $x_vss]
    set k 0
    foreach net $rails {
        set y [expr {$rail_y0 + 1.6*$k}]
        set rail_y($net) $y
        hwire m4 $y 0 $cell_width 0.8
        incr k
    }
    set top [expr {$nw_y2 - 0.2}]

    foreach net $rails {
        set x $x_trunk($net)
        set ys [list $rail_y($net)]
        if {[info exists gate_drops($net)]} { lappend ys {*}$gate_drops($net) }
        if {$net eq "vss"} {
            # down to the field ring
            set y_ring [expr {$ring_y2 - 0.3}]
            via1 $x $y_ring
            via2 $x $y_ring
            lappend ys $y_ring
        }
        set ys [lsort -real $ys]
        vwire m3 $x [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}] 0.4
        via3 $x $rail_y($net)
    }

    # b runs up to the top edge
    set ys [lsort -real [array names b_drops]]
    vwire m3 $x_b [expr {[lindex $ys 0] - 0.2}] $top 0.4

    # unit ends
    foreach unit {1 2 3 4} {
        set ys [lsort -real $n_drops($unit)]
        vwire m3 $x_n($unit) [expr {$trunk_y0($unit) - 0.17}] [expr {[lindex $ys end] + 0.2}] 0.4
    }

    # ports in the order of the schematic
    port_label a m3 [expr {$x_a - 0.3}] 0.3 [expr {$x_a + 0.3}] 1.1 1
    port_label b m3 [expr {$x_b - 0.2}] [expr {$top - 0.8}] [expr {$x_b + 0.2}] $top 2
    set index 3
    foreach net {full full_b quiet vss} {
        set y $rail_y($net)
        port_label $net m4 0.2 [expr {$y - 0.4}] 1.0 [expr {$y + 0.4}] $index
        incr index
    }
    foreach unit {1 2 3 4} {
        plain_label n$unit m3 $x_n($unit) [expr {$trunk_y0($unit) + 1.0}]
    }

    select top cell
    file mkdir $::out_dir
    gds write $::out_dir/$name.gds
}

# ============================================================================
# Cells
# ============================================================================

# Segment lengths of the full-mode and low-power units. Three of the four
# heads of a unit are extra, each worth about 1.12 um of body, so a segment
# is 0.84 um shorter than a quarter of the single unit it replaces (254 um,
# 168 um, and the low-power 252.73 um and 177.19 um).
draw_bank rbank_r 62.665 62.345
draw_bank rbank_q 41.165 43.460

quit -noprompt
