# ----------------------------------------------------------------------------
# draw.tcl   drawing helpers of the layout scripts
# ----------------------------------------------------------------------------

array set tap_diff {psc psd nsc nsd}

proc q {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# Each via gets the extra end enclosure of the rules on one axis of each metal.
proc via1 {x y} {
    rect m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect m2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x-0.14}] [expr {$y-0.19}] [expr {$x+0.14}] [expr {$y+0.19}]
    rect m3 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x-0.16}] [expr {$y-0.19}] [expr {$x+0.16}] [expr {$y+0.19}]
    rect m4 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# Tap ring of width w on metal 1. Contacts stop short of the corners and
# stay 0.06 inside the metal for its enclosure.
proc ring {x1 y1 x2 y2 w tap} {
    global tap_diff
    foreach {a b c d} [list \
            $x1 $y1 $x2 [expr {$y1+$w}] \
            $x1 [expr {$y2-$w}] $x2 $y2 \
            $x1 $y1 [expr {$x1+$w}] $y2 \
            [expr {$x2-$w}] $y1 $x2 $y2] {
        rect $tap_diff($tap) $a $b $c $d
        rect locali $a $b $c $d
        rect m1 $a $b $c $d
    }
    set e [expr {$w + 0.2}]
    foreach {a b c d} [list \
            [expr {$x1+$e}] $y1 [expr {$x2-$e}] [expr {$y1+$w}] \
            [expr {$x1+$e}] [expr {$y2-$w}] [expr {$x2-$e}] $y2 \
            $x1 [expr {$y1+$e}] [expr {$x1+$w}] [expr {$y2-$e}] \
            [expr {$x2-$w}] [expr {$y1+$e}] $x2 [expr {$y2-$e}]] {
        rect $tap $a $b $c $d
        rect viali [expr {$a+0.06}] [expr {$b+0.06}] [expr {$c-0.06}] [expr {$d-0.06}]
    }
}

# Tap strip across a ring, joined to it on local interconnect only
proc tap_strip {y x1 x2 w tap} {
    global tap_diff
    hwire $tap_diff($tap) $y $x1 $x2 $w
    hwire locali $y $x1 $x2 $w
    hwire $tap $y [expr {$x1 + 1.0}] [expr {$x2 - 1.0}] $w
}

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [q $x]um [q $y]um
}

proc device {args} {
    box values 0 0 0 0
    magic::gencell {*}$args
    set cell [instance list celldef [lindex $args 1]]
    delete
    return $cell
}

# Metal straps of different nets on one layer closer than 0.3 um, each strap
# given as {layer net x1 x2 y width}; every clash is reported
proc strap_clash {straps} {
    set clash 0
    foreach a $straps {
        lassign $a la na xa1 xa2 ya wa
        foreach b $straps {
            lassign $b lb nb xb1 xb2 yb wb
            if {$la ne $lb || $na eq $nb} { continue }
            set gap [expr {abs($ya - $yb) - ($wa + $wb)/2.0}]
            if {$gap >= 0.3} { continue }
            set lo_a [expr {min($xa1,$xa2)}]; set hi_a [expr {max($xa1,$xa2)}]
            set lo_b [expr {min($xb1,$xb2)}]; set hi_b [expr {max($xb1,$xb2)}]
            if {$hi_a + 0.3 < $lo_b || $hi_b + 0.3 < $lo_a} { continue }
            puts stderr "strap clash: $la $na at $ya and $nb at $yb"
            set clash 1
        }
    }
    return $clash
}
