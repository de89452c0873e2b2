# ----------------------------------------------------------------------------
# carray.tcl   interdigitated capacitor array pair of one integrator
# ----------------------------------------------------------------------------

set out_gds "build/layout/carray_pair.gds"
if {[info exists env(CARRAY_GDS)]} { set out_gds $env(CARRAY_GDS) }

drc off
snap internal
load carray_pair -silent

# ============================================================================
# Drawing helpers
# ============================================================================

proc q {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

# The m half is the p half turned by 180 degrees about the centre of the
# array, so each half is drawn once in its own frame.
set frame p
set cx 0.0
set cy 0.0
proc X {x} { global frame cx; expr {$frame eq "m" ? 2.0*$cx - $x : $x} }
proc Y {y} { global frame cy; expr {$frame eq "m" ? 2.0*$cy - $y : $y} }

proc frect {layer x1 y1 x2 y2} { rect $layer [X $x1] [Y $y1] [X $x2] [Y $y2] }

proc hwire {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    frect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    frect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# Each via gets the extra end enclosure of the rules on one axis of each metal.
proc via1 {x y} {
    frect m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    frect m2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    frect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc via2 {x y} {
    frect m2 [expr {$x-0.14}] [expr {$y-0.19}] [expr {$x+0.14}] [expr {$y+0.19}]
    frect m3 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
    frect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

# Local interconnect up to metal 2
proc li_via {x y} {
    frect locali [expr {$x-0.15}] [expr {$y-0.2}] [expr {$x+0.15}] [expr {$y+0.2}]
    frect viali [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    frect m1 [expr {$x-0.13}] [expr {$y-0.2}] [expr {$x+0.13}] [expr {$y+0.2}]
}

proc place {cell x y {orient 0}} {
    global frame
    if {$frame eq "m"} {
        set orient [dict get {0 180 90 270 180 0 270 90} $orient]
    }
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [q [X $x]]um [q [Y $y]]um
}

proc device {args} {
    box values 0 0 0 0
    magic::gencell {*}$args
    set cell [instance list celldef [lindex $args 1]]
    delete
    return $cell
}

# Tap strip with its contacts joined to metal 1
array set tap_diff {psc psd nsc nsd}
proc tap_strip {tap x1 x2 y1 y2} {
    global tap_diff
    frect $tap_diff($tap) $x1 $y1 $x2 $y2
    frect locali $x1 $y1 $x2 $y2
    frect m1 $x1 $y1 $x2 $y2
    frect $tap [expr {$x1+0.1}] $y1 [expr {$x2-0.1}] $y2
    frect viali [expr {$x1+0.16}] [expr {$y1+0.06}] [expr {$x2-0.16}] [expr {$y2-0.06}]
}

proc label_at {net layer x y} {
    set x [X $x]; set y [Y $y]
    box values [q [expr {$x-0.1}]]um [q [expr {$y-0.1}]]um [q [expr {$x+0.1}]]um [q [expr {$y+0.1}]]um
    label $net c $layer
}

# ============================================================================
# Unit capacitor
# ============================================================================

# The unit is drawn here rather than by the kit generator. Its metal 4
# contact covers only the middle of the MIM, so the top plate's edge stands
# clear of the bottom plate's rim. The bottom plate runs on past the MIM on
# one side, where its vias drop to the tracks beneath.
set unit_side  11.66
set top_inset  2.0
set bottom_ext 0.7
set h          [expr {$unit_side / 2.0}]

load carray_mim -silent
rect m3 [expr {-$h-0.2}] [expr {-$h-0.2}] [expr {$h+0.2+$bottom_ext}] [expr {$h+0.2}]
rect mimcap -$h -$h $h $h
set c [expr {$h - $top_inset}]
rect mimcc -$c -$c $c $c
rect m4 [expr {-$c-0.005}] [expr {-$c-0.005}] [expr {$c+0.005}] [expr {$c+0.005}]
load carray_pair

# Unit pitch. Metal 3 of one unit keeps 1.34 from the MIM of the next
# (capm.11), which sets the gaps between rows and columns.
set px [expr {$unit_side + 2.3}]
set py [expr {$unit_side + 1.6}]
set via_dx [expr {$h + 0.2 + $bottom_ext/2.0}]

# ============================================================================
# Floor plan
# ============================================================================

# Twelve rows of eleven columns with empty corners. In its own frame each
# half holds rows 1, 4, 5, 8 and 9 whole, columns 2, 4, 6 and 8 of row 0 and
# columns 1, 3, 5, 7 and 9 of row 11; the other half fills the rest. Rows 0
# and 11 and columns 0 and 10 are fixed units, so every trim unit sits
# inside a ring of the pair's own fixed units. The trim groups (4 to 0) are
# placed mirror-symmetric about column 5, and each group but the three
# smallest has its centroid on the middle of the array; group 0 of the two
# halves are neighbours at the centre.
set inner {
    1 {F F F 4 3 4 F F F}
    4 {4 2 3 4 2 4 3 2 4}
    5 {4 3 1 4 0 4 1 3 4}
    8 {4 F 3 4 2 4 3 F 4}
    9 {4 F F F 3 F F F 4}
}
set full_rows {1 4 5 8 9}
set x0 0.0
set y0 0.0
set cx [expr {$x0 + 5*$px}]
set cy [expr {$y0 + 5.5*$py}]

proc ux {c} { global x0 px; expr {$x0 + $c*$px} }
proc uy {r} { global y0 py; expr {$y0 + $r*$py} }

# Nets of a half in its frame: the bottom plate net of the fixed part and
# the plate net of each trim group
set side_nets {bottom plate4 plate3 plate2 plate1 plate0}
proc net_of {role} { expr {$role eq "F" ? "bottom" : "plate$role"} }

# Track slots under each full row, one per net
array set slot {bottom -2.5 plate4 -1.5 plate3 -0.5 plate2 0.5 plate1 1.5 plate0 2.5}
set margin_track 5.3

# ============================================================================
# Devices
# ============================================================================

# Trim switches and holds, one device per group and kind. Parallel fingers
# replace the schematic's unit switches, and their widths add up to the
# schematic's totals (16 x 10 um NMOS and 16 x 4 um PMOS in group 4).
proc nsw {name w nf} {
    device sky130::sky130_fd_pr__nfet_01v8_lvt $name w $w l 0.15 nf $nf guard 0 viagate 0
}
proc psw {name w nf} {
    device sky130::sky130_fd_pr__pfet_01v8_lvt $name w $w l 0.35 nf $nf guard 0 botc 0 viagate 0
}
array set dev {}
set dev(n4) [list n [nsw sw_n4 8 20] 8 20]
set dev(n3) [list n [nsw sw_n3 8 10] 8 10]
set dev(n2) [list n [nsw sw_n2 8 5] 8 5]
set dev(n1) [list n [nsw sw_n1 5 4] 5 4]
set dev(n0) [list n [nsw sw_n0 5 2] 5 2]
set dev(p4) [list p [psw sw_p4 8 8] 8 8]
set dev(p3) [list p [psw sw_p3 8 4] 8 4]
set dev(p2) [list p [psw sw_p2 8 2] 8 2]
set dev(p1) [list p [psw sw_p1 8 1] 8 1]
set dev(p0) [list p [psw sw_p0 4 1] 4 1]
set hold [device sky130::sky130_fd_pr__pfet_01v8_lvt hold w 0.42 l 8 nf 1 guard 0 botc 0 viagate 0]
load carray_pair

# ============================================================================
# Switch islands
# ============================================================================

# The switches and holds of a half lie under the fixed units of its row 0,
# in islands covered by a metal 2 shield on vss. Inside an island only local
# interconnect and metal 1 are used; every net leaves at the exit line below
# the island and drops on metal 2 to its bus.
set exits {}
set island_top  4.7
set exit_y      -6.8
set shield_low  -6.3

proc exit_at {net x} {
    global exits exit_y
    via1 $x $exit_y
    lappend exits [list $net $x]
}

# One switch: plate stripes (odd) up to a strap and a riser on the right,
# bottom stripes (even) down to a strap, gate pads joined on local
# interconnect and brought down on the left. Returns its right edge.
proc switch_device {key g xl yt} {
    global dev exit_y
    lassign $dev($key) kind cell w nf
    set pitch [expr {$kind eq "n" ? 0.48 : 0.64}]
    set dh [expr {$pitch*$nf/2.0 + 0.145}]
    set xc [expr {$xl + 0.5 + $dh}]
    if {$kind eq "n"} {
        set yd [expr {$yt - 1.1 - $w/2.0}]
        set s_top [expr {$yd + $w/2.0}]
        set s_bot [expr {$yd - $w/2.0}]
        set pads [list [expr {$yd + $w/2.0 + 0.275}] [expr {$yd - $w/2.0 - 0.275}]]
        set gate tn$g
    } else {
        set yd [expr {$yt - 1.2 - $w/2.0 + 0.18}]
        set s_top [expr {$yd + $w/2.0 - 0.18}]
        set s_bot [expr {$yd - $w/2.0 - 0.18}]
        set pads [list [expr {$s_top + 0.32}]]
        set gate tp$g
    }
    place $cell $xc $yd

    # source and drain straps
    set x_riser [expr {$xc + $dh + 0.5}]
    set y_pl [expr {$s_top + 0.7}]
    set y_bt [expr {$s_bot - 0.7}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$xc - $pitch*$nf/2.0 + $pitch*$k}]
        if {$k % 2} {
            vwire m1 $x $s_top [expr {$y_pl + 0.2}] 0.23
        } else {
            vwire m1 $x [expr {$y_bt - 0.2}] $s_bot 0.23
        }
    }
    set x_last_plate [expr {$xc - $pitch*$nf/2.0 + $pitch*($nf % 2 ? $nf : $nf - 1)}]
    hwire m1 $y_pl [expr {$xc - $pitch*$nf/2.0 + $pitch - 0.115}] [expr {$x_riser + 0.15}] 0.4
    vwire m1 $x_riser $exit_y [expr {$y_pl + 0.2}] 0.3
    set x_last_bottom [expr {$xc - $pitch*$nf/2.0 + $pitch*($nf % 2 ? $nf - 1 : $nf)}]
    hwire m1 $y_bt [expr {$xc - $pitch*$nf/2.0 - 0.115}] [expr {$x_last_bottom + 0.115}] 0.4
    vwire m1 [expr {$xc - $pitch*$nf/2.0}] $exit_y $y_bt 0.3

    # gate pads and their line
    set x_gate [expr {$xc - $dh - 0.35}]
    foreach y $pads {
        frect locali [expr {$x_gate - 0.1}] [expr {$y - 0.085}] [expr {$xc + $dh - 0.2}] [expr {$y + 0.085}]
    }
    frect locali [expr {$x_gate - 0.1}] $exit_y [expr {$x_gate + 0.1}] [expr {[lindex $pads 0] + 0.085}]
    li_via $x_gate $exit_y

    exit_at plate$g $x_riser
    exit_at bottom [expr {$xc - $pitch*$nf/2.0}]
    exit_at $gate $x_gate
    return [expr {$x_riser + 0.15}]
}

# Island of switches of one kind, with its tap strip on top and its shield
proc switch_island {kind items xl} {
    global island_top shield_low exit_y
    set yt [expr {$island_top - 0.8}]
    set x_tail [expr {$xl + 0.3}]
    set x $xl
    if {$kind eq "p"} {
        set x_quiet [expr {$xl + 0.9}]
        set x [expr {$xl + 1.5}]
    } else {
        set x [expr {$xl + 0.8}]
    }
    foreach item $items {
        lassign $item key g
        set x [expr {[switch_device $key $g $x $yt] + 0.4}]
    }
    set xr [expr {$x - 0.4}]

    # tap strip, shield and the shield's tail to vss
    set tap [expr {$kind eq "n" ? "psc" : "nsc"}]
    tap_strip $tap [expr {$xl + 0.6}] $xr [expr {$island_top - 0.5}] $island_top
    if {$kind eq "p"} {
        frect nwell [expr {$xl + 0.4}] [expr {$shield_low - 0.4}] [expr {$xr + 0.2}] [expr {$island_top + 0.2}]
        vwire m1 $x_quiet $exit_y $island_top 0.3
        exit_at quiet $x_quiet
    } else {
        for {set xv [expr {$xl + 1.2}]} {$xv < $xr - 0.3} {set xv [expr {$xv + 2.0}]} {
            via1 $xv [expr {$island_top - 0.25}]
        }
    }
    frect m2 $xl $shield_low $xr $island_top
    vwire m2 $x_tail $exit_y $shield_low 0.3
    via1 $x_tail $exit_y
    lappend ::exits [list vss $x_tail]
}

# Island of holds, each one standing on its end: vcm on its top end, the
# plate on its bottom end and the gate down its right side
proc hold_island {groups xl} {
    global hold island_top shield_low exit_y
    set x_tail [expr {$xl + 0.3}]
    set x_quiet [expr {$xl + 1.0}]
    set x_vcm [expr {$xl + 1.7}]
    set yd [expr {$island_top - 0.8 - 0.7 - 4.26}]
    set x [expr {$xl + 2.6}]
    set tops {}
    foreach g $groups {
        place $hold $x $yd 90
        # top end to the vcm bar, bottom end to the plate exit
        vwire m1 [expr {$x - 0.18}] [expr {$yd + 4.03}] [expr {$yd + 4.9}] 0.3
        vwire m1 [expr {$x - 0.18}] $exit_y [expr {$yd - 4.03}] 0.3
        exit_at plate$g [expr {$x - 0.18}]
        # gate line down the right side and across to its exit
        set x_gate [expr {$x + 0.85}]
        frect locali [expr {$x + 0.265}] [expr {$yd - 4.8}] [expr {$x + 0.435}] [expr {$yd + 3.9}]
        frect locali [expr {$x + 0.265}] [expr {$yd - 4.97}] [expr {$x_gate + 0.1}] [expr {$yd - 4.63}]
        frect locali [expr {$x_gate - 0.1}] $exit_y [expr {$x_gate + 0.1}] [expr {$yd - 4.63}]
        li_via $x_gate $exit_y
        exit_at tn$g $x_gate
        set x [expr {$x + 1.9}]
    }
    set xr [expr {$x - 1.9 + 1.2}]
    hwire m1 [expr {$yd + 4.75}] $x_vcm [expr {$xr - 1.0}] 0.3
    vwire m1 $x_vcm $exit_y [expr {$yd + 4.9}] 0.3
    exit_at vcm $x_vcm

    tap_strip nsc [expr {$xl + 0.6}] $xr [expr {$island_top - 0.5}] $island_top
    vwire m1 $x_quiet $exit_y $island_top 0.3
    exit_at quiet $x_quiet
    frect nwell [expr {$xl + 0.4}] [expr {$yd - 4.7}] [expr {$xr + 0.2}] [expr {$island_top + 0.2}]
    frect m2 $xl $shield_low $xr $island_top
    vwire m2 $x_tail $exit_y $shield_low 0.3
    via1 $x_tail $exit_y
    lappend ::exits [list vss $x_tail]
}

# ============================================================================
# Bus lanes and trunks
# ============================================================================

# Below row 0 of each half: its own buses (bottom and plates) fed by the
# trunks on its left, then the gate and supply buses fed by the bundle on
# the left edge of the pair. Buses run left to right; each trunk turns into
# its bus, the outermost trunk into the lowest bus.
set lane_nets {bottom plate4 plate3 plate2 plate1 plate0 tn4 tn3 tn2 tn1 tn0 tp4 tp3 tp2 tp1 tp0 vcm quiet vss}
array set bus_width {bottom 0.8 plate4 0.6 plate3 0.5 plate2 0.4 plate1 0.4 plate0 0.4}
set bus_y(bottom) [expr {-8.0}]
set y [expr {$bus_y(bottom) - 0.4}]
foreach net [lrange $lane_nets 1 end] {
    set w [expr {[info exists bus_width($net)] ? $bus_width($net) : 0.3}]
    set bus_y($net) [expr {$y - 0.3 - $w/2.0}]
    set y [expr {$y - 0.3 - $w}]
    if {![info exists bus_width($net)]} { set bus_width($net) 0.3 }
}
set lane_bottom [expr {$y - 0.3}]

# Trunks of a half on its left, the bottom trunk innermost
set trunk_x0 [expr {$x0 - $h - 1.5}]
set k 0
foreach net $side_nets {
    set trunk_x($net) [expr {$trunk_x0 - $k*1.0}]
    incr k
}

# Bundle of the shared lines on the left edge of the pair, in real
# coordinates; the innermost line feeds the highest shared bus
set shared_nets [lrange $lane_nets 6 end]
set k 0
foreach net $shared_nets {
    set bundle_x($net) [expr {$trunk_x(plate0) - 1.0 - $k*0.6}]
    incr k
}
set top_trunk_x [expr {$trunk_x(plate0) - 1.5}]

# ============================================================================
# One half
# ============================================================================

proc draw_half {} {
    global h px py full_rows inner slot margin_track via_dx side_nets \
        trunk_x bus_y bus_width shared_nets bundle_x top_trunk_x \
        lane_nets exits frame cx top_inset
    set exits {}
    set c_in [expr {$h - $top_inset}]

    # ---- units ----------------------------------------------------------------
    array set units {}
    foreach r $full_rows {
        set roles [concat F [dict get $inner $r] F]
        for {set c 0} {$c <= 10} {incr c} {
            lappend units($r) [list $c [lindex $roles $c]]
        }
    }
    foreach c {2 4 6 8} { lappend units(0) [list $c F] }
    foreach c {1 3 5 7 9} { lappend units(11) [list $c F] }
    foreach r [array names units] {
        foreach u $units($r) {
            lassign $u c role
            place carray_mim [ux $c] [uy $r]
        }
    }

    # ---- top plates -------------------------------------------------------------
    # Full rows join their top contacts in a metal 4 bar that runs on to the
    # top trunk; row 0 units join row 1 above them, and row 11 units a bar
    # over the row that meets the trunk.
    foreach r $full_rows {
        hwire m4 [uy $r] $top_trunk_x [expr {[ux 10] + $c_in}] 1.0
    }
    foreach u $units(0) {
        set c [lindex $u 0]
        vwire m4 [ux $c] [expr {[uy 0] + $c_in}] [expr {[uy 1] - $c_in}] 1.0
    }
    set y_top [expr {[uy 11] + $h + 1.35}]
    foreach u $units(11) {
        set c [lindex $u 0]
        vwire m4 [ux $c] [expr {[uy 11] + $c_in}] [expr {$y_top + 0.5}] 1.0
    }
    hwire m4 $y_top $top_trunk_x [expr {[ux 9] + 0.5}] 1.0
    vwire m4 $top_trunk_x [expr {[uy 1] - 0.5}] [expr {$y_top + 0.5}] 1.0

    # ---- bottom plates --------------------------------------------------------------
    # Every unit drops from its bottom plate's extension to the track of its
    # net under its row; tracks run left to their trunks.
    array set reach {}
    foreach r $full_rows {
        foreach u $units($r) {
            lassign $u c role
            set net [net_of $role]
            set y [expr {[uy $r] + $slot($net)}]
            via2 [expr {[ux $c] + $via_dx}] $y
            set reach($r,$net) [expr {[ux $c] + $via_dx}]
        }
        foreach key [array names reach $r,*] {
            set net [lindex [split $key ,] 1]
            set y [expr {[uy $r] + $slot($net)}]
            hwire m2 $y $trunk_x($net) [expr {$reach($key) + 0.14}] 0.4
            via1 $trunk_x($net) $y
            lappend span($net) $y
        }
    }
    set y [expr {[uy 11] - $margin_track}]
    foreach u $units(11) {
        via2 [expr {[ux [lindex $u 0]] + $via_dx}] $y
    }
    hwire m2 $y $trunk_x(bottom) [expr {[ux 9] + $via_dx + 0.14}] 0.4
    via1 $trunk_x(bottom) $y
    lappend span(bottom) $y

    # Row 0 units drop straight to the bottom bus
    set y [expr {[uy 0] - $margin_track}]
    set drops {}
    foreach u $units(0) {
        set x [expr {[ux [lindex $u 0]] + $via_dx}]
        via2 $x $y
        vwire m2 $x $bus_y(bottom) $y 0.3
        via1 $x $bus_y(bottom)
        lappend drops $x
    }

    # ---- switch islands under row 0 -----------------------------------------------
    set yc [uy 0]
    proc_islands

    # ---- buses, trunks and exits ----------------------------------------------------
    foreach e [concat $exits [lmap x $drops {list bottom $x}]] {
        lassign $e net x
        if {![info exists lo($net)] || $x < $lo($net)} { set lo($net) $x }
        if {![info exists hi($net)] || $x > $hi($net)} { set hi($net) $x }
    }
    foreach e $exits {
        lassign $e net x
        vwire m2 $x $bus_y($net) [expr {[uy 0] - 6.8}] 0.3
        via1 $x $bus_y($net)
    }
    foreach net $side_nets {
        set ys [lsort -real $span($net)]
        vwire m1 $trunk_x($net) [expr {$bus_y($net) - $bus_width($net)/2.0}] [expr {[lindex $ys end] + 0.2}] \
            $bus_width($net)
        hwire m1 $bus_y($net) [expr {$trunk_x($net) - $bus_width($net)/2.0}] [expr {$hi($net) + 0.3}] \
            $bus_width($net)
    }
    foreach net $shared_nets {
        set xb [X $bundle_x($net)]
        set x1 [expr {min($xb, $lo($net) - 0.3)}]
        set x2 [expr {max($xb, $hi($net) + 0.3)}]
        hwire m1 $bus_y($net) $x1 $x2 $bus_width($net)
    }
}

# Islands in the frame of a half, under row 0
proc proc_islands {} {
    global exits exit_y
    set ::exit_y [expr {[uy 0] - 6.8}]
    set ::island_top [expr {[uy 0] + 4.7}]
    set ::shield_low [expr {[uy 0] - 6.3}]
    switch_island n {{n4 4}} [expr {[ux 1] - 6.0}]
    switch_island n {{n3 3} {n0 0}} [expr {[ux 2] - 5.3}]
    switch_island n {{n2 2} {n1 1}} [expr {[ux 3] - 5.0}]
    switch_island p {{p4 4} {p1 1}} [expr {[ux 4] - 5.6}]
    switch_island p {{p3 3} {p2 2} {p0 0}} [expr {[ux 5] - 5.7}]
    hold_island {4 3 2} [expr {[ux 6] - 4.5}]
    hold_island {1 0} [expr {[ux 7] - 4.0}]
}

# ============================================================================
# Both halves
# ============================================================================

foreach frame {p m} {
    draw_half
}
set frame p

# Bundle from the lanes of the p half (bottom) to those of the m half (top)
foreach net $shared_nets {
    set y1 [expr {$bus_y($net) - $bus_width($net)/2.0}]
    set y2 [expr {2.0*$cy - $bus_y($net) + $bus_width($net)/2.0}]
    vwire m1 $bundle_x($net) $y1 $y2 0.3
}

# ============================================================================
# Ports
# ============================================================================

set port_index 1
foreach {net layer x y} [list \
        topp   metal4 $top_trunk_x [uy 3] \
        bottomp metal1 $trunk_x(bottom) [uy 2] \
        topm   metal4 [expr {2.0*$cx - $top_trunk_x}] [uy 8] \
        bottomm metal1 [expr {2.0*$cx - $trunk_x(bottom)}] [uy 9]] {
    label_at $net $layer $x $y
    port make $port_index
    incr port_index
}
foreach net {tn4 tn3 tn2 tn1 tn0 tp4 tp3 tp2 tp1 tp0 vcm quiet vss} {
    set x $bundle_x($net)
    label_at $net metal1 $x [uy 5]
    port make $port_index
    incr port_index
}

select top cell
file mkdir [file dirname $out_gds]
gds write $out_gds
quit -noprompt
