proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# vias, centred on a point

proc via1_at {x y} {
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    rect m1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    rect m2 [expr {$x - 32}] [expr {$y - 26}] [expr {$x + 32}] [expr {$y + 26}]
}

proc rail_via1_at {x y} {
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    rect m1 [expr {$x - 32}] [expr {$y - 26}] [expr {$x + 32}] [expr {$y + 26}]
    rect m2 [expr {$x - 32}] [expr {$y - 26}] [expr {$x + 32}] [expr {$y + 26}]
}

proc via2_at {x y} {
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
    rect m2 [expr {$x - 37}] [expr {$y - 28}] [expr {$x + 37}] [expr {$y + 28}]
    rect m3 [expr {$x - 34}] [expr {$y - 34}] [expr {$x + 34}] [expr {$y + 34}]
}

proc via3_at {x y} {
    rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    rect m3 [expr {$x - 32}] [expr {$y - 38}] [expr {$x + 32}] [expr {$y + 38}]
    rect m4 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
}

# substrate and well taps

proc tap_types {kind} {
    if {$kind eq "n"} {
        return {psd psc}
    }
    return {nsd nsc}
}

# Tap strips are 0.41 um wide, which leaves 0.12 um of tap round the
# contact row on every side.
proc tap_row {kind x1 x2 yc} {
    lassign [tap_types $kind] diffusion contact
    rect $diffusion $x1 [expr {$yc - 41}] $x2 [expr {$yc + 41}]
    rect $contact [expr {$x1 + 24}] [expr {$yc - 17}] [expr {$x2 - 24}] [expr {$yc + 17}]
    rect li [expr {$x1 + 8}] [expr {$yc - 17}] [expr {$x2 - 8}] [expr {$yc + 17}]
    rect mcon [expr {$x1 + 24}] [expr {$yc - 17}] [expr {$x2 - 24}] [expr {$yc + 17}]
    rect m1 [expr {$x1 + 12}] [expr {$yc - 34}] [expr {$x2 - 12}] [expr {$yc + 34}]
}

# A tap on the rail of a row, in a well of another body: its local
# interconnect rises under the rail to a contact 0.14 um above the rail's
# metal 1, where the stub of its pin lands.
proc rail_tap {kind xc yc} {
    lassign [tap_types $kind] diffusion contact
    rect $diffusion [expr {$xc - 41}] [expr {$yc - 41}] [expr {$xc + 41}] [expr {$yc + 41}]
    rect $contact [expr {$xc - 17}] [expr {$yc - 17}] [expr {$xc + 17}] [expr {$yc + 17}]
    rect li [expr {$xc - 33}] [expr {$yc - 33}] [expr {$xc + 33}] [expr {$yc + 108}]
    rect mcon [expr {$xc - 17}] [expr {$yc + 74}] [expr {$xc + 17}] [expr {$yc + 108}]
}

proc tap_column {kind xc y1 y2} {
    lassign [tap_types $kind] diffusion contact
    rect $diffusion [expr {$xc - 41}] $y1 [expr {$xc + 41}] $y2
    rect $contact [expr {$xc - 17}] [expr {$y1 + 24}] [expr {$xc + 17}] [expr {$y2 - 24}]
    rect li [expr {$xc - 17}] [expr {$y1 + 8}] [expr {$xc + 17}] [expr {$y2 - 8}]
    rect mcon [expr {$xc - 17}] [expr {$y1 + 24}] [expr {$xc + 17}] [expr {$y2 - 24}]
    rect m1 [expr {$xc - 34}] [expr {$y1 + 12}] [expr {$xc + 34}] [expr {$y2 - 12}]
}

# The ring is drawn on its centre line.  Tap, li and metal 1 run unbroken
# round all four sides; the contact rows stop short of the corners so that
# no contact area is L-shaped.
proc guard_ring {x1 y1 x2 y2} {
    tap_row n [expr {$x1 - 41}] [expr {$x2 + 41}] $y1
    tap_row n [expr {$x1 - 41}] [expr {$x2 + 41}] $y2
    foreach x [list $x1 $x2] {
        tap_column n $x [expr {$y1 + 41}] [expr {$y2 - 41}]
        rect li [expr {$x - 17}] [expr {$y1 - 17}] [expr {$x + 17}] [expr {$y2 + 17}]
        rect m1 [expr {$x - 34}] [expr {$y1 - 34}] [expr {$x + 34}] [expr {$y2 + 34}]
    }
}

# generated cells

# Magic leaves out the magscale line when a cell fits the 10 nm grid, and the
# coordinates are then in 10 nm units rather than the internal 5 nm.
proc read_cell {path} {
    set shapes [dict create]
    set layer ""
    set lines {}
    set scale 2
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            if {2 * $numerator % $denominator != 0} {
                error "$path: magscale $numerator $denominator is not a whole number of 5 nm units"
            }
            set scale [expr {2 * $numerator / $denominator}]
        }
        lappend lines $line
    }
    close $handle
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            set layer $name
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    return $shapes
}

proc bounds {shapes} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $shapes {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list [expr {int($x1)}] [expr {int($y1)}] [expr {int($x2)}] [expr {int($y2)}]]
}

# Magic may store one contact as several stacked rectangles.
proc merge_columns {shapes} {
    set merged {}
    foreach r [lsort -integer -index 1 [lsort -integer -index 0 $shapes]] {
        lassign $r x1 y1 x2 y2
        set joined 0
        for {set k 0} {$k < [llength $merged]} {incr k} {
            lassign [lindex $merged $k] mx1 my1 mx2 my2
            if {$mx1 == $x1 && $mx2 == $x2 && $my2 >= $y1 && $my1 <= $y2} {
                lset merged $k [list $x1 [expr {min($my1, $y1)}] $x2 [expr {max($my2, $y2)}]]
                set joined 1
                break
            }
        }
        if {!$joined} {
            lappend merged $r
        }
    }
    return $merged
}

proc overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
}

# Each generated cell is written to build/mag and read back, so that later
# coordinates come from the drawn geometry.  Every instance starts in a place
# of its own because Magic refuses to put a cell on top of a copy of itself.
set staging 0
proc generate {instance device parameters} {
    global cell_shapes staging
    incr staging 40000
    box values $staging -400000 $staging -400000
    magic::gencell sky130::$device $instance {*}$parameters
    set cell [instance list celldef $instance]
    if {$cell eq ""} {
        error "the generator drew no cell for $instance"
    }
    if {![info exists cell_shapes($cell)]} {
        cellname filepath $cell build/mag
        writeall force $cell
        set cell_shapes($cell) [read_cell build/mag/$cell.mag]
    }
    set all {}
    dict for {layer layer_shapes} $cell_shapes($cell) {
        lappend all {*}$layer_shapes
    }
    set outline [bounds $all]
    select cell $instance
    lassign [box values] bx1 by1 bx2 by2
    lassign $outline cx1 cy1 cx2 cy2
    if {$bx2 - $bx1 != $cx2 - $cx1 || $by2 - $by1 != $cy2 - $cy1} {
        error "cell $cell of $instance reads back as $outline, Magic has [box values]"
    }
    return $cell
}

# transistor terminals
proc mos_terminals {cell} {
    global cell_shapes
    set shapes $cell_shapes($cell)
    set gates {}
    set contacts {}
    set polycont {}
    if {[dict exists $shapes polycont]} {
        set polycont [dict get $shapes polycont]
    }
    foreach r [merge_columns [dict get $shapes viali]] {
        lassign $r x1 y1 x2 y2
        set on_poly 0
        foreach p $polycont {
            if {[overlaps $r $p]} {
                set on_poly 1
            }
        }
        set xc [expr {($x1 + $x2) / 2}]
        if {$on_poly} {
            lappend gates [list $xc [expr {$x1 - 12}] [expr {$y1 - 6}] [expr {$x2 + 12}] [expr {$y2 + 6}]]
        } else {
            lappend contacts [list $xc [expr {$x1 - 6}] [expr {$y1 - 12}] [expr {$x2 + 6}] [expr {$y2 + 12}]]
        }
    }
    set core {}
    dict for {layer layer_shapes} $shapes {
        if {$layer ne "nwell"} {
            lappend core {*}$layer_shapes
        }
    }
    return [dict create contacts [lsort -integer -index 0 $contacts] \
        gates [lsort -integer -index 0 $gates] core [bounds $core]]
}
