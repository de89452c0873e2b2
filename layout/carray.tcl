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

source layout/draw.tcl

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
# one side, where its vias drop to the tracks beneath. Extraction adds about
# 8 fF between the plates of each unit beside the MIM model, so the unit is
# drawn 11.49 um square, which extracts as the 11.66 um unit of carray.
set unit_side  11.49
set top_inset  2.0
set bottom_ext 0.3
set h          [expr {$unit_side / 2.0}]

load carray_mim -silent
rect m3 [expr {-$h-0.2}] [expr {-$h-0.2}] [expr {$h+0.2+$bottom_ext}] [expr {$h+0.2}]
rect mimcap -$h -$h $h $h
set c [expr {$h - $top_inset}]
rect mimcc -$c -$c $c $c
rect m4 [expr {-$c-0.005}] [expr {-$c-0.005}] [expr {$c+0.005}] [expr {$c+0.005}]
load carray_pair

# Unit pitch. Metal 3 of one unit, with the via pads on its extension,
# keeps 1.34 from the MIM of the next (capm.11), which sets the gaps
# between rows and columns.
set px [expr {$unit_side + 1.9}]
set py [expr {$unit_side + 1.6}]
set via_dx [expr {$h + 0.2 + $bottom_ext/2.0}]

# ============================================================================
# Floor plan
# ============================================================================

# Twelve rows of eleven columns with empty corners. In its own frame each
# half holds rows 1, 4, 5, 8 and 9 whole, columns 2, 4, 6 and 8 of row 0 and
# columns 1, 3, 5, 7 and 9 of row 11; the other half fills the rest. Rows 0
# and 11 and columns 0 and 10 are fixed units, so every trim unit sits
# inside a ring of the pair's own fixed units. Each trim group (4 to 0) is
# mirror-symmetric about column 5 and keeps to as few rows as its centroid
# allows, which keeps its plate tracks short. Groups 4 and 3 have their
# centroids on the middle of the array; groups 2, 1 and 0 lie half a row
# below it, and group 0 of the two halves are neighbours at the centre. The
# inner fixed units sit at the ends of their rows, so no bottom track runs
# under a trim unit and no plate track under more than the ring.
set inner {
    1 {F 4 4 4 4 4 4 4 F}
    4 {F F 3 3 3 3 3 F F}
    5 {F 2 2 1 0 1 2 2 F}
    8 {F F F 3 3 3 F F F}
    9 {4 4 4 4 4 4 4 4 4}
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
set dev(p4) [list p [psw sw_p4 6.4 10] 6.4 10]
set dev(p3) [list p [psw sw_p3 6.4 5] 6.4 5]
set dev(p2) [list p [psw sw_p2 4 4] 4 4]
set dev(p1) [list p [psw sw_p1 4 2] 4 2]
set dev(p0) [list p [psw sw_p0 4 1] 4 1]
set hold [device sky130::sky130_fd_pr__pfet_01v8_lvt hold w 0.42 l 8 nf 1 guard 0 botc 0 viagate 0]
load carray_pair

# ============================================================================
# Switch islands
# ============================================================================

# The switches and holds of a half lie under the fixed units of its row 0,
# in islands covered by a metal 2 shield on vss. Each group's plate trunk
# rises in the column gap between its NMOS island (left) and its PMOS and
# hold island (right), and the plates reach it at the top of the islands.
# Inside an island only local interconnect and metal 1 are used; every
# other net leaves at the exit line below the island and drops on metal 2
# to its bus.
set exits {}
set hops {}
set island_top  4.7
set exit_y      -6.8
set shield_low  -6.3

proc exit_at {net x} {
    global exits exit_y
    via1 $x $exit_y
    lappend exits [list $net $x]
}

# Plate connection of a device at the side of its island, recorded for the
# trunk that it joins
proc hop {net x y} {
    global hops
    lappend hops [list $net $x $y]
}

# Two cuts side by side where a track lands on a wide trunk
proc via1_pair {x y} {
    frect m1 [expr {$x-0.29}] [expr {$y-0.16}] [expr {$x+0.29}] [expr {$y+0.16}]
    frect m2 [expr {$x-0.32}] [expr {$y-0.13}] [expr {$x+0.32}] [expr {$y+0.13}]
    frect via1 [expr {$x-0.29}] [expr {$y-0.13}] [expr {$x+0.29}] [expr {$y+0.13}]
}

# One switch with its plate strap at y_pl: plate stripes (odd) up to the
# strap, bottom stripes (even) down to a strap whose stubs leave at the
# exit line, gate pads joined on local interconnect and brought down on the
# left. The bottom leaves at every fourth NMOS and every second PMOS stripe,
# which keeps the vias out of the switch's resistance. Returns the strap's
# ends and the device's right edge.
proc switch_device {key g xl y_pl} {
    global dev exit_y
    lassign $dev($key) kind cell w nf
    set pitch [expr {$kind eq "n" ? 0.48 : 0.64}]
    set dh [expr {$pitch*$nf/2.0 + 0.145}]
    set xc [expr {$xl + 0.5 + $dh}]
    set s_top [expr {$y_pl - 0.7}]
    set s_bot [expr {$s_top - $w}]
    if {$kind eq "n"} {
        set yd [expr {$s_top - $w/2.0}]
        set pads [list [expr {$s_top + 0.275}] [expr {$s_bot - 0.275}]]
        set gate tn$g
    } else {
        set yd [expr {$s_top - $w/2.0 + 0.18}]
        set pads [list [expr {$s_top + 0.32}]]
        set gate tp$g
    }
    place $cell $xc $yd

    # source and drain straps
    set x0s [expr {$xc - $pitch*$nf/2.0}]
    set y_bt [expr {$s_bot - 0.7}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0s + $pitch*$k}]
        if {$k % 2} {
            vwire m1 $x $s_top [expr {$y_pl + 0.2}] 0.23
        } else {
            vwire m1 $x [expr {$y_bt - 0.2}] $s_bot 0.23
        }
    }
    set x_fp [expr {$x0s + $pitch}]
    set x_lp [expr {$x0s + $pitch*($nf % 2 ? $nf : $nf - 1)}]
    set x_lb [expr {$x0s + $pitch*($nf % 2 ? $nf - 1 : $nf)}]
    hwire m1 $y_pl [expr {$x_fp - 0.115}] [expr {$x_lp + 0.115}] 0.4
    hwire m1 $y_bt [expr {$x0s - 0.115}] [expr {$x_lb + 0.115}] 0.4
    set step [expr {$kind eq "n" ? 4 : 2}]
    for {set k $step} {$k <= $nf} {incr k $step} {
        set x [expr {$x0s + $pitch*$k}]
        vwire m1 $x $exit_y $y_bt 0.3
        exit_at bottom $x
    }
    vwire m1 $x0s $exit_y $y_bt 0.3

    # gate pads and their line
    set x_gate [expr {$xc - $dh - 0.35}]
    foreach y $pads {
        frect locali [expr {$x_gate - 0.1}] [expr {$y - 0.085}] [expr {$xc + $dh - 0.2}] [expr {$y + 0.085}]
    }
    frect locali [expr {$x_gate - 0.1}] $exit_y [expr {$x_gate + 0.1}] [expr {[lindex $pads 0] + 0.085}]
    li_via $x_gate $exit_y

    exit_at bottom $x0s
    exit_at $gate $x_gate
    return [list $x_fp $x_lp [expr {$xc + $dh + 0.15}]]
}

proc device_width {key} {
    global dev
    lassign $dev($key) kind cell w nf
    set pitch [expr {$kind eq "n" ? 0.48 : 0.64}]
    expr {$pitch*$nf + 0.29 + 0.65}
}

# Level of the k-th plate connection from the gap, and the strap level of
# an island with n connections
proc level {y0 k} { expr {$y0 + 0.6*$k} }
proc strap_level {n} { global island_top; expr {$island_top - 0.2 - 0.6*($n - 1)} }

# NMOS island on the left of its gap. Items run from the far side to the
# gap; the nearest plate joins at the strap level and each farther one a
# level higher, over the devices between.
proc n_island {items x_right} {
    global island_top shield_low exit_y
    set n [llength $items]
    set y0 [strap_level $n]
    set width 0.0
    foreach item $items { set width [expr {$width + [device_width [lindex $item 0]] + 0.4}] }
    set x [expr {$x_right - 0.3 - $width + 0.4}]
    set xl [expr {$x - 1.4}]

    # devices and their plates
    set k [expr {$n - 1}]
    foreach item $items {
        lassign $item key g
        lassign [switch_device $key $g $x $y0] x_fp x_lp x_edge
        set y [level $y0 $k]
        if {$k > 0} {
            vwire m1 $x_lp $y0 [expr {$y + 0.15}] 0.3
        }
        hwire m1 $y $x_lp $x_right [expr {$k > 0 ? 0.3 : 0.4}]
        hop plate$g $x_right $y
        set x [expr {$x_edge + 0.4}]
        incr k -1
    }

    # tap strip down the far side, shield and its tail to vss
    set xt [expr {$xl + 0.5}]
    tap_strip psc $xt [expr {$xt + 0.5}] [expr {$shield_low + 0.3}] [expr {$island_top - 0.1}]
    for {set y [expr {$shield_low + 0.8}]} {$y < $island_top - 0.3} {set y [expr {$y + 2.0}]} {
        via1 [expr {$xt + 0.25}] $y
    }
    set xr [expr {$x_right - 0.5}]
    frect m2 $xl $shield_low $xr $island_top
    set x_tail [expr {$xl + 0.15}]
    vwire m2 $x_tail $exit_y $shield_low 0.3
    via1 $x_tail $exit_y
    lappend ::exits [list vss $x_tail]
}

# PMOS and hold island on the right of its gap, in one n-well. The PMOS
# switches come first from the gap, then the holds, each standing on its
# end with its plate on the upper end, vcm on the lower end and its gate
# down its right side.
proc ph_island {pitems hitems x_left} {
    global island_top shield_low exit_y hold
    set n [expr {[llength $pitems] + [llength $hitems]}]
    set y0 [strap_level $n]
    set k 0
    set x [expr {$x_left + 0.3}]
    foreach item $pitems {
        lassign $item key g
        lassign [switch_device $key $g $x $y0] x_fp x_lp x_edge
        set y [level $y0 $k]
        if {$k > 0} {
            vwire m1 $x_fp $y0 [expr {$y + 0.15}] 0.3
        }
        hwire m1 $y $x_left $x_fp [expr {$k > 0 ? 0.3 : 0.4}]
        hop plate$g $x_left $y
        set x [expr {$x_edge + 0.4}]
        incr k
    }

    # holds, drawn on their ends so that each fits beside the switches
    set yd [expr {$exit_y + 0.5 + 4.26}]
    set x [expr {$x + 0.5}]
    foreach g $hitems {
        place $hold $x $yd 90
        set y [level $y0 $k]
        vwire m1 [expr {$x - 0.18}] [expr {$yd + 4.03}] [expr {$y + 0.15}] 0.3
        hwire m1 $y $x_left [expr {$x - 0.03}] 0.3
        hop plate$g $x_left $y
        vwire m1 [expr {$x - 0.18}] $exit_y [expr {$yd - 4.03}] 0.3
        exit_at vcm [expr {$x - 0.18}]
        set x_gate [expr {$x + 0.75}]
        frect locali [expr {$x + 0.265}] [expr {$yd - 4.5}] [expr {$x + 0.435}] [expr {$yd + 3.9}]
        frect locali [expr {$x + 0.265}] [expr {$yd - 4.67}] [expr {$x_gate + 0.1}] [expr {$yd - 4.33}]
        frect locali [expr {$x_gate - 0.1}] $exit_y [expr {$x_gate + 0.1}] [expr {$yd - 4.33}]
        li_via $x_gate $exit_y
        exit_at tn$g $x_gate
        set x [expr {$x + 1.5}]
        incr k
    }

    # tap strip on the far side to quiet, n-well, shield and its tail
    set xt [expr {$x - 0.3}]
    tap_strip nsc $xt [expr {$xt + 0.5}] [expr {$shield_low + 0.3}] [expr {$island_top - 0.1}]
    vwire m1 [expr {$xt + 0.25}] $exit_y [expr {$shield_low + 0.3}] 0.3
    exit_at quiet [expr {$xt + 0.25}]
    set xr [expr {$xt + 1.2}]
    frect nwell [expr {$x_left + 0.15}] [expr {$shield_low - 0.4}] [expr {$xt + 0.7}] [expr {$island_top + 0.2}]
    frect m2 [expr {$x_left + 0.5}] $shield_low $xr $island_top
    set x_tail [expr {$xr - 0.15}]
    vwire m2 $x_tail $exit_y $shield_low 0.3
    via1 $x_tail $exit_y
    lappend ::exits [list vss $x_tail]
}

# ============================================================================
# Bus lane and trunks
# ============================================================================

# Below row 0 of each half: its bottom bus, fed by the bottom trunk on its
# left and the bottom line on its right, then the gate and supply buses fed
# by the bundle on the left edge of the pair.
set lane_nets {bottom tn4 tn3 tn2 tn1 tn0 tp4 tp3 tp2 tp1 tp0 vcm quiet vss}
set bus_width(bottom) 0.6
set bus_y(bottom) -7.6
set y [expr {$bus_y(bottom) - 0.3}]
foreach net [lrange $lane_nets 1 end] {
    set bus_width($net) 0.23
    set bus_y($net) [expr {$y - 0.27 - 0.115}]
    set y [expr {$y - 0.5}]
}

# Plate trunks in the column gaps beside their islands. Groups 1 and 0
# share the gap between columns 7 and 8, where the narrow trunks carry the
# current of three units at most.
array set trunk_x [list \
    plate4 [expr {[ux 1] + $h + 1.1}] \
    plate3 [expr {[ux 3] + $h + 1.1}] \
    plate2 [expr {[ux 5] + $h + 1.1}] \
    plate1 [expr {[ux 7] + $h + 0.7}] \
    plate0 [expr {[ux 7] + $h + 1.3}]]

# Bottom trunk of a half on its left; outside it run the half's top trunk on
# metal 4, the bottom line of the other half and the bundle of shared lines.
set trunk_x(bottom) [expr {$x0 - $h - 1.5}]
set top_trunk_x [expr {$trunk_x(bottom) - 1.3}]
set far_x       [expr {$trunk_x(bottom) - 2.6}]
set right_x     [expr {2.0*$cx - $far_x}]

# Bundle of the shared lines on the left edge of the pair, in real
# coordinates; the innermost line feeds the highest shared bus
set shared_nets [lrange $lane_nets 1 end]
set k 0
foreach net $shared_nets {
    set bundle_x($net) [expr {$far_x - 0.9 - $k*0.5}]
    incr k
}

# ============================================================================
# One half
# ============================================================================

proc draw_half {} {
    global h px py full_rows inner slot margin_track via_dx side_nets \
        trunk_x bus_y bus_width shared_nets bundle_x top_trunk_x right_x \
        lane_nets exits hops frame cx top_inset
    set exits {}
    set hops {}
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
    # net under its row. Plate tracks run to their group's trunk; a fixed
    # unit runs to the nearer of the bottom trunk and the bottom line on the
    # right.
    foreach r $full_rows {
        array unset lo
        array unset hi
        foreach u $units($r) {
            lassign $u c role
            set net [net_of $role]
            set x [expr {[ux $c] + $via_dx}]
            via2 $x [expr {[uy $r] + $slot($net)}]
            if {$net eq "bottom"} {
                set net [expr {$c > 5 ? "right" : "bottom"}]
            }
            if {![info exists lo($net)] || $x < $lo($net)} { set lo($net) $x }
            if {![info exists hi($net)] || $x > $hi($net)} { set hi($net) $x }
        }
        foreach net [array names lo] {
            if {$net eq "right"} {
                set y [expr {[uy $r] + $slot(bottom)}]
                hwire m2 $y [expr {$lo(right) - 0.14}] [expr {$right_x + 0.32}] 0.4
                via1_pair $right_x $y
                lappend span(right) $y
                continue
            }
            set y [expr {[uy $r] + $slot($net)}]
            set x1 [expr {min($lo($net) - 0.14, $trunk_x($net) - 0.32)}]
            set x2 [expr {max($hi($net) + 0.14, $trunk_x($net) + 0.32)}]
            hwire m2 $y $x1 $x2 0.4
            if {$net in {plate1 plate0}} {
                via1 $trunk_x($net) $y
            } else {
                via1_pair $trunk_x($net) $y
            }
            lappend span($net) $y
        }
    }
    set y [expr {[uy 11] - $margin_track}]
    foreach u $units(11) {
        via2 [expr {[ux [lindex $u 0]] + $via_dx}] $y
    }
    hwire m2 $y [expr {$trunk_x(bottom) - 0.32}] [expr {[ux 9] + $via_dx + 0.14}] 0.4
    via1_pair $trunk_x(bottom) $y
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
    set ::exit_y [expr {[uy 0] - 6.8}]
    set ::island_top [expr {[uy 0] + 4.7}]
    set ::shield_low [expr {[uy 0] - 6.3}]
    n_island {{n4 4}} [expr {[ux 1] + $h + 0.5}]
    ph_island {{p4 4}} {4} [expr {[ux 2] - $h - 0.2}]
    n_island {{n3 3}} [expr {[ux 3] + $h + 0.5}]
    ph_island {{p3 3}} {3} [expr {[ux 4] - $h - 0.2}]
    n_island {{n2 2}} [expr {[ux 5] + $h + 0.5}]
    ph_island {{p2 2}} {2} [expr {[ux 6] - $h - 0.2}]
    n_island {{n1 1} {n0 0}} [expr {[ux 7] + $h + 0.15}]
    ph_island {{p0 0} {p1 1}} {0 1} [expr {[ux 8] - $h - 0.15}]

    # ---- plate trunks ------------------------------------------------------------------
    # A plate joins its trunk on metal 1, or over metal 2 where the other
    # trunk of a shared gap lies between.
    foreach e $hops {
        lassign $e net x y
        set xt $trunk_x($net)
        set crossed 0
        foreach other [lrange $side_nets 1 end] {
            if {$other eq $net} { continue }
            set xo $trunk_x($other)
            if {($xo - $x)*($xo - $xt) < 0} { set crossed 1 }
        }
        if {$crossed} {
            via1 $x $y
            hwire m2 $y [expr {min($x, $xt) - 0.16}] [expr {max($x, $xt) + 0.16}] 0.26
            via1 $xt $y
        } else {
            hwire m1 $y [expr {min($x, $xt) - 0.13}] [expr {max($x, $xt) + 0.13}] 0.4
        }
        lappend span($net) $y
    }
    foreach net [lrange $side_nets 1 end] {
        set ys [lsort -real $span($net)]
        set w [expr {$net in {plate1 plate0} ? 0.3 : 0.6}]
        vwire m1 $trunk_x($net) [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}] $w
    }

    # ---- bottom trunk, bottom line, buses and exits --------------------------------------
    set ys [lsort -real $span(bottom)]
    vwire m1 $trunk_x(bottom) [expr {$bus_y(bottom) - 0.3}] [expr {[lindex $ys end] + 0.2}] 0.6
    set ys [lsort -real $span(right)]
    vwire m1 $right_x [expr {$bus_y(bottom) - 0.3}] [expr {[lindex $ys end] + 0.2}] 0.6
    hwire m1 $bus_y(bottom) [expr {$trunk_x(bottom) - 0.3}] [expr {$right_x + 0.3}] 0.6

    foreach e $exits {
        lassign $e net x
        if {![info exists xlo($net)] || $x < $xlo($net)} { set xlo($net) $x }
        if {![info exists xhi($net)] || $x > $xhi($net)} { set xhi($net) $x }
        vwire m2 $x $bus_y($net) [expr {[uy 0] - 6.8}] 0.3
        via1 $x $bus_y($net)
    }
    foreach net $shared_nets {
        set xb [X $bundle_x($net)]
        set x1 [expr {min($xb, $xlo($net) - 0.3)}]
        set x2 [expr {max($xb, $xhi($net) + 0.3)}]
        hwire m1 $bus_y($net) $x1 $x2 $bus_width($net)
    }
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
