if {[catch {

crashbackups stop
drc off
undo disable

# Coordinates are integers in Magic's internal unit of 5 nm.
units internal
snap internal

source layout/cells.tcl
source layout/routing.tcl
source build/sizing/comparator.tcl
file mkdir build/mag build/gds build/lef

# devices: name, kind, size group, drain, gate, source
set devices {
    xip1a   n clk_n      p1_b   p1     vss
    xip1b   p clk_p      p1_b   p1     vdd
    xip1c   n clk_n      p1_d   p1_b   vss
    xip1d   p clk_p      p1_d   p1_b   vdd
    xip1ea  n clk_n      p1e_b  p1e    vss
    xip1eb  p clk_p      p1e_b  p1e    vdd
    xip1ec  n clk_n      p1e_d  p1e_b  vss
    xip1ed  p clk_p      p1e_d  p1e_b  vdd
    xip2a   n clk_n      p2_b   p2     vss
    xip2b   p clk_p      p2_b   p2     vdd
    xip2c   n clk_n      p2_d   p2_b   vss
    xip2d   p clk_p      p2_d   p2_b   vdd
    xilata  n clk_n      lat_b  lat    vss
    xilatb  p clk_p      lat_b  lat    vdd
    xilatc  n clk_n      lat_d  lat_b  vss
    xilatd  p clk_p      lat_d  lat_b  vdd
    xsinpn  n sw_n       vinp   p1_d   ap
    xsinpp  p sw_p       vinp   p1_b   ap
    xsinnn  n sw_n       vinn   p1_d   an
    xsinnp  p sw_p       vinn   p1_b   an
    xsrfpn  n sw_n       refn   p1_d   bp
    xsrfpp  p sw_p       refn   p1_b   bp
    xsrfnn  n sw_n       refp   p1_d   bn
    xsrfnp  p sw_p       refp   p1_b   bn
    xshinn  n sw_n       ap     p2_d   an
    xshinp  p sw_p       ap     p2_b   an
    xshrfn  n sw_n       bp     p2_d   bn
    xshrfp  p sw_p       bp     p2_b   bn
    xazpn   n az_n       xp     p1e_d  dp
    xazpp   p az_p       xp     p1e_b  dp
    xaznn   n az_n       xn     p1e_d  dn
    xaznp   p az_p       xn     p1e_b  dn
    xpairp  n pair       dp     xp     tail
    xpairn  n pair       dn     xn     tail
    xpaird1 n pair_dummy vss    vss    vss
    xpaird2 n pair_dummy vss    vss    vss
    xtail   n tail       tail   ibias  vss
    xloadp  p load       dp     dp     vdd
    xloadn  p load       dn     dn     vdd
    xloadd1 p load_dummy vdd    vdd    vdd
    xloadd2 p load_dummy vdd    vdd    vdd
    xbleedp p bleed      dp     pbias  vdd
    xbleedn p bleed      dn     pbias  vdd
    xbias   n mirror     ibias  ibias  vss
    xbiasn  n mirror     pbias  ibias  vss
    xbiasp  p bias_p     pbias  pbias  vdd
    xltail  n latch_tail lt     lat_d  vss
    xlinp   n latch_in   qp     dp     lt
    xlinn   n latch_in   qn     dn     lt
    xlxnp   n latch_xn   sp     sn     qp
    xlxnn   n latch_xn   sn     sp     qn
    xlxpp   p latch_xp   sp     sn     vdd
    xlxpn   p latch_xp   sn     sp     vdd
    xlprsp  p latch_pre  sp     lat_d  vdd
    xlprsn  p latch_pre  sn     lat_d  vdd
    xlprqp  p latch_pre  qp     lat_d  vdd
    xlprqn  p latch_pre  qn     lat_d  vdd
    xoivp   n out_inv_n  sp_b   sp     vss
    xoivpp  p out_inv_p  sp_b   sp     vdd
    xoivn   n out_inv_n  sn_b   sn     vss
    xoivnp  p out_inv_p  sn_b   sn     vdd
    xonpa   n out_nor_n  outp   sp     vss
    xonpb   n out_nor_n  outp   sn_b   vss
    xonpc   p out_nor_p  op_m   sp     vdd
    xonpd   p out_nor_p  outp   sn_b   op_m
    xonna   n out_nor_n  outn   sn     vss
    xonnb   n out_nor_n  outn   sp_b   vss
    xonnc   p out_nor_p  on_m   sn     vdd
    xonnd   p out_nor_p  outn   sp_b   on_m
}

# capacitors: name, size group, top plate, bottom plate
set capacitors {
    xcinp cin  xp ap
    xcrfp cref xp bp
    xcinn cin  xn an
    xcrfn cref xn bn
}

set ports {vinp vinn refp refn p1 p1e p2 lat outp outn ibias vdd vss}
set inputs {vinp vinn refp refn p1 p1e p2 lat ibias}
set internal_nets {xp xn dp dn ap an bp bn tail sp sn}

# mirrored net pairs
foreach {left right} {
    xp xn  ap an  bp bn  dp dn  qp qn  sp sn  sp_b sn_b  outp outn
    op_m on_m  vinp vinn  refn refp
} {
    set partner($left) $right
    set partner($right) $left
}

# Rows from the bottom.  A leading minus mirrors a transistor, exchanging
# its drain and source sides.  The guard-ringed pair row is centred on the
# axis, other rows on their own middle or on the marker "axis".
set rows {
    n {xsrfpn xsinpn xazpn xip1a xip1c xip1ea xip1ec xonpb xonpa xoivp
       xlxnp xlinp xshinn xltail xshrfn -xlinn -xlxnn -xoivn -xonna -xonnb
       xip2a xip2c xilata xilatc -xaznn -xsinnn -xsrfnn}
    p {xsrfpp xsinpp xazpp xip1b xip1d xip1eb xip1ed xonpd xonpc xoivpp
       xlprqp xlxpp xlprsp xshinp xshrfp -xlprsn -xlxpn -xlprqn -xoivnp
       -xonnc -xonnd xip2b xip2d xilatb xilatd -xaznp -xsinnp -xsrfnp}
    n {xtail ring xbias xbiasn}
    p {xbleedp xloadd1 xloadp axis -xloadn xloadd2 -xbleedn xbiasp}
}

# first row under the capacitors
set capacitor_row 2

# gates wired by gate_strap
set strapped {xazpn xazpp xaznn xaznp}

# sizes
foreach key {w l nf wf} {
    foreach {name kind group drain gate source} $devices {
        if {![info exists size($group.$key)]} {
            error "build/sizing/comparator.tcl has no size($group.$key)"
        }
    }
}
foreach {name group top_plate bottom_plate} $capacitors {
    foreach key {w l} {
        if {![info exists size($group.$key)]} {
            error "build/sizing/comparator.tcl has no size($group.$key)"
        }
    }
}

foreach {name kind group drain gate source} $devices {
    set device($name) [list $kind $group $drain $gate $source]
}

cellname create comparator
load comparator

# device cells

# Fingers shorter than 0.26 um get alternating gate contacts from the
# generator, so such a device is drawn as single-finger transistors.
proc draw_device {name instance flip {nf ""}} {
    global device size
    lassign $device($name) kind group
    set generator sky130_fd_pr__${kind}fet_01v8
    set dummy [expr {[string match *_dummy $group]}]
    set contacts [expr {$dummy ? {topc 0 botc 1} : {topc 1 botc 0}}]
    if {$nf eq ""} {
        set nf $size($group.nf)
    }
    set length $size($group.l)
    set parts {}
    if {$nf > 1 && $length < 0.26} {
        for {set k 1} {$k <= $nf} {incr k} {
            lappend parts ${instance}_$k 1
        }
    } else {
        lappend parts $instance $nf
    }
    set drawn {}
    foreach {part fingers} $parts {
        set cell [generate $part $generator [list w $size($group.wf) l $length \
            nf $fingers guard 0 {*}$contacts]]
        lappend drawn [dict create instance $part device $name cell $cell \
            flip $flip dummy $dummy terminals [mos_terminals $cell]]
    }
    return $drawn
}

# ABBA pair row
proc pair_row {} {
    global size
    set row [draw_device xpaird1 xpaird1 0]
    for {set k 0} {$k < $size(pair.nf)} {incr k} {
        set a [draw_device xpairp xpairp_[expr {$k + 1}] [expr {$k % 2}] 1]
        set b [draw_device xpairn xpairn_[expr {$k + 1}] [expr {1 - $k % 2}] 1]
        if {$k % 2 == 0} {
            lappend row {*}$a {*}$b
        } else {
            lappend row {*}$b {*}$a
        }
    }
    lappend row {*}[draw_device xpaird2 xpaird2 1]
    return $row
}

# placement along x

set gap 56
set ring_gap 80
set row_index 0
set placed {}
foreach {kind items} $rows {
    set row r$row_index
    set row_kind($row) $kind
    set cursor 0
    set anchor ""
    set members {}
    foreach item $items {
        if {$item eq "axis"} {
            set anchor [expr {$cursor + $gap / 2}]
            continue
        }
        if {$item eq "ring"} {
            set outer [expr {$cursor + ([llength $members] == 0 ? 0 : $ring_gap)}]
            set ring_left [expr {$outer + 41}]
            set cursor [expr {$ring_left + 41 + $ring_gap - $gap}]
            set inside [pair_row]
            foreach part $inside {
                set core [dict get $part terminals core]
                dict set part x [expr {$cursor + $gap - [lindex $core 0]}]
                set cursor [expr {[dict get $part x] + [lindex $core 2]}]
                lappend members $part
            }
            set ring_right [expr {$cursor + $ring_gap + 41}]
            set ring($row) [list $ring_left $ring_right]
            set cursor [expr {$ring_right + 41 + $ring_gap - $gap}]
            set anchor [expr {($ring_left + $ring_right) / 2}]
            continue
        }
        set flip [string match -* $item]
        set name [string trimleft $item -]
        if {![info exists device($name)]} {
            error "row $row names an unknown device $name"
        }
        if {[lsearch $placed $name] >= 0} {
            error "device $name is placed twice"
        }
        lappend placed $name
        if {[lindex $device($name) 0] ne $kind} {
            error "device $name does not belong in a $kind row"
        }
        foreach part [draw_device $name $name $flip] {
            set core [dict get $part terminals core]
            dict set part x [expr {$cursor + ([llength $members] == 0 ? 0 : $gap) - [lindex $core 0]}]
            set cursor [expr {[dict get $part x] + [lindex $core 2]}]
            lappend members $part
        }
    }
    if {$anchor eq ""} {
        set anchor [expr {$cursor / 2}]
    }
    set shifted {}
    foreach part $members {
        dict set part x [expr {[dict get $part x] - $anchor}]
        lappend shifted $part
    }
    if {[info exists ring($row)]} {
        lassign $ring($row) left right
        set ring($row) [list [expr {$left - $anchor}] [expr {$right - $anchor}]]
        lappend placed xpairp xpairn xpaird1 xpaird2
    }
    set row_members($row) $shifted
    lappend row_names $row
    incr row_index
}

foreach {name kind group drain gate source} $devices {
    if {[lsearch $placed $name] < 0} {
        error "device $name is in no row"
    }
}

# row extents, channels and pins

set index 0
foreach row $row_names {
    set channel_index($row.sd) $index
    set channel_side($row.sd) down
    set channel_index($row.g) [expr {$index + 1}]
    set channel_side($row.g) up
    incr index 2

    set left 1e9
    set right -1e9
    set top 0
    set members {}
    foreach part $row_members($row) {
        set x [dict get $part x]
        set terminals [dict get $part terminals]
        lassign [dict get $terminals core] cx1 cy1 cx2 cy2
        set left [expr {min($left, $x + $cx1)}]
        set right [expr {max($right, $x + $cx2)}]
        set base [lindex [lsort -integer [lmap c [dict get $terminals contacts] {lindex $c 2}]] 0]
        dict set part base $base
        lappend members $part
        set top [expr {max($top, $cy2 - $base)}]
    }
    set row_members($row) $members
    if {[info exists ring($row)]} {
        lassign $ring($row) ring_left ring_right
        set left [expr {min($left, $ring_left - 41)}]
        set right [expr {max($right, $ring_right + 41)}]
    }
    set row_left($row) [expr {int($left)}]
    set row_right($row) [expr {int($right)}]
    set row_top($row) $top
}

set pins {}
set tiedowns {}
foreach row $row_names {
    set supply [expr {$row_kind($row) eq "n" ? "vss" : "vdd"}]
    foreach part $row_members($row) {
        set x [dict get $part x]
        set base [dict get $part base]
        set terminals [dict get $part terminals]
        set contacts [dict get $terminals contacts]
        set name [dict get $part device]
        lassign $device($name) - - drain gate source
        if {[dict get $part dummy]} {
            set x1 [expr {$x + [lindex $contacts 0 1]}]
            set x2 [expr {$x + [lindex $contacts end 3]}]
            set top [expr {max([lindex $contacts 0 4], [lindex $contacts end 4]) - $base}]
            lappend tiedowns [list $row $x1 $x2 $top]
            continue
        }
        if {[dict get $part flip]} {
            set contacts [lreverse $contacts]
        }
        set k 0
        foreach contact $contacts {
            set net [expr {$k % 2 == 0 ? $drain : $source}]
            set pin_kind [expr {$net eq $supply ? "rail" : "track"}]
            add_pin $net $row.sd [expr {$x + [lindex $contact 0]}] \
                [expr {[lindex $contact 2] - $base}] $pin_kind $row $name
            incr k
        }
        set pin_kind [expr {[lsearch $strapped $name] >= 0 ? "strap" : "track"}]
        foreach contact [dict get $terminals gates] {
            add_pin $gate $row.g [expr {$x + [lindex $contact 0]}] \
                [expr {[lindex $contact 4] - $base}] $pin_kind $row $name
        }
    }
}

# capacitor cells

foreach {name group top_plate bottom_plate} $capacitors {
    set cell [generate $name sky130_fd_pr__cap_mim_m3_1 \
        [list w $size($group.w) l $size($group.l)]]
    set shapes $cell_shapes($cell)
    set capacitor($name,capm) [bounds [dict get $shapes mimcap]]
    set capacitor($name,plate) [bounds [dict get $shapes metal3]]
    set capacitor($name,all) [bounds [concat {*}[dict values $shapes]]]
    set plate [dict get $shapes mimcapcontact]
    foreach r [dict get $shapes metal4] {
        if {[overlaps $r $capacitor($name,capm)]} {
            lappend plate $r
        }
    }
    set capacitor($name,top) [bounds $plate]
}

# The left column of capacitors is mirrored so that the bottom-plate
# contacts face outwards on both sides.
proc capacitor_x {name x} {
    global capacitor
    if {$capacitor($name,flip)} {
        return [expr {$capacitor($name,x) - $x}]
    }
    return [expr {$capacitor($name,x) + $x}]
}

proc capacitor_rect {name which} {
    global capacitor
    lassign $capacitor($name,$which) x1 y1 x2 y2
    set a [capacitor_x $name $x1]
    set b [capacitor_x $name $x2]
    return [list [expr {min($a, $b)}] [expr {$y1 + $capacitor($name,y)}] \
        [expr {max($a, $b)}] [expr {$y2 + $capacitor($name,y)}]]
}

set capacitor_gap_x 320
set capacitor_gap_y 360
foreach {name group top_plate bottom_plate} $capacitors {
    lassign $capacitor($name,capm) mx1 my1 mx2 my2
    set capacitor($name,flip) [expr {$top_plate eq "xp"}]
    if {$capacitor($name,flip)} {
        set capacitor($name,x) [expr {-$capacitor_gap_x / 2 + $mx1}]
    } else {
        set capacitor($name,x) [expr {$capacitor_gap_x / 2 - $mx1}]
    }
    set capacitor($name,y) 0
}
set block_left [expr {min([lindex [capacitor_rect xcinp plate] 0], [lindex [capacitor_rect xcrfp plate] 0])}]
set block_right [expr {max([lindex [capacitor_rect xcinn plate] 2], [lindex [capacitor_rect xcrfn plate] 2])}]

set keepouts [list [list [expr {$block_left - 114}] [expr {$block_right + 114}] \
    [expr {2 * $capacitor_row}] 99]]

set channels [net_channels]
foreach {net x} [list bp [expr {$block_left - 114}] ap [expr {$block_left - 254}] \
        xp [expr {$block_left - 394}] bn [expr {$block_right + 114}] \
        an [expr {$block_right + 254}] xn [expr {$block_right + 394}]] {
    lassign [channel_span [dict get $channels $net]] low high
    fix_column $net $x $low 99
}

set core_left 1e9
set core_right -1e9
foreach row $row_names {
    set core_left [expr {min($core_left, $row_left($row))}]
    set core_right [expr {max($core_right, $row_right($row))}]
}
set core_left [expr {int(min($core_left, $block_left - 394))}]
set core_right [expr {int(max($core_right, $block_right + 394))}]

plan_columns $core_left $core_right
plan_tracks

# placement along y

set y 100
foreach row $row_names {
    set rail_y($row.sd) $y
    set channel_bottom [expr {$y + 62}]
    set row_base($row) [expr {$channel_bottom + [channel_height $row.sd]}]
    set channel_edge($row.sd) $row_base($row)
    set channel_edge($row.g) [expr {$row_base($row) + $row_top($row)}]
    set channel_top($row) [expr {$channel_edge($row.g) + [channel_height $row.g]}]
    set y [expr {$channel_top($row) + 100}]
    if {[info exists ring($row)]} {
        set ring_top($row) $y
        set y [expr {$y + 200}]
    }
}
set rows_top [expr {$y - 100}]

# The lower capacitors start 1.5 um above the row below them, so that the
# metal 3 columns ending in that row keep the 1.34 um of capm.11.
set below_block [lindex $row_names [expr {$capacitor_row - 1}]]
set capacitor_bottom [expr {$channel_top($below_block) + 300}]
foreach {name group top_plate bottom_plate} $capacitors {
    lassign $capacitor($name,capm) mx1 my1 mx2 my2
    if {$group eq "cref"} {
        set capacitor($name,y) [expr {$capacitor_bottom - $my1}]
    }
}
set reference_top [lindex [capacitor_rect xcrfp capm] 3]
foreach {name group top_plate bottom_plate} $capacitors {
    lassign $capacitor($name,capm) mx1 my1 mx2 my2
    if {$group eq "cin"} {
        set capacitor($name,y) [expr {$reference_top + $capacitor_gap_y - $my1}]
    }
}

# instances

foreach row $row_names {
    foreach part $row_members($row) {
        set cell [dict get $part cell]
        lassign [bounds [concat {*}[dict values $cell_shapes($cell)]]] bx1 by1
        select cell [dict get $part instance]
        move to [expr {[dict get $part x] + $bx1}] \
            [expr {$row_base($row) - [dict get $part base] + $by1}]
    }
}

foreach {name group top_plate bottom_plate} $capacitors {
    select cell $name
    if {$capacitor($name,flip)} {
        sideways
    }
    lassign [capacitor_rect $name all] x1 y1
    move to $x1 $y1
}

# taps, ring, wells, spines

set spine_left [expr {$core_left - 100}]
set spine_right [expr {$core_right + 100}]
set layout_top [expr {max($rows_top, [lindex [capacitor_rect xcinp plate] 3])}]

foreach row $row_names {
    set yc $rail_y($row.sd)
    if {$row_kind($row) eq "n"} {
        set x1 [expr {$spine_left - 100}]
        set x2 [expr {$row_right($row) + 60}]
    } else {
        set x1 [expr {$row_left($row) - 60}]
        set x2 [expr {$spine_right + 64}]
    }
    if {[info exists ring($row)]} {
        lassign $ring($row) ring_left ring_right
        guard_ring $ring_left $yc $ring_right $ring_top($row)

        # The tap strip stops short of the ring on both sides and is joined
        # to it in metal 2, so that the ring stays a closed rectangle of its own.
        tap_row n $x1 [expr {$ring_left - 101}] $yc
        rect m2 [expr {$ring_left - 160}] [expr {$yc - 26}] [expr {$ring_left + 32}] [expr {$yc + 26}]
        rail_via1_at [expr {$ring_left - 140}] $yc
        rail_via1_at $ring_left $yc
        if {$x2 > $ring_right + 400} {
            tap_row n [expr {$ring_right + 101}] $x2 $yc
            rect m2 [expr {$ring_right - 32}] [expr {$yc - 26}] [expr {$ring_right + 160}] [expr {$yc + 26}]
            rail_via1_at $ring_right $yc
            rail_via1_at [expr {$ring_right + 140}] $yc
        }
    } else {
        tap_row $row_kind($row) $x1 $x2 $yc
    }
    if {$row_kind($row) eq "p"} {
        rect nwell [expr {$x1 - 36}] [expr {$yc - 77}] [expr {$x2 + 36}] $channel_top($row)
    }
}

rect m1 [expr {$spine_left - 100}] [expr {$rail_y(r0.sd) - 34}] $spine_left $layout_top
rect m1 $spine_right [expr {$rail_y(r0.sd) - 34}] [expr {$spine_right + 100}] $layout_top

foreach tiedown $tiedowns {
    lassign $tiedown row x1 x2 top
    rect m1 $x1 $rail_y($row.sd) $x2 [expr {$row_base($row) + $top}]
}

# wiring

draw_tracks
draw_pins

# auto-zero switch gates
gate_strap xazpn p1e_d
gate_strap xazpp p1e_b
gate_strap xaznn p1e_d
gate_strap xaznp p1e_b

# bottom plates to columns
foreach {name side column} {xcinp left ap xcrfp left bp xcinn right an xcrfn right bn} {
    lassign [capacitor_rect $name plate] x1 y1 x2 y2
    set yc [expr {($y1 + $y2) / 2}]
    set x [lindex $columns($column) 0]
    if {$side eq "left"} {
        rect m3 [expr {$x - 34}] [expr {$yc - 40}] $x1 [expr {$yc + 40}]
    } else {
        rect m3 $x2 [expr {$yc - 40}] [expr {$x + 34}] [expr {$yc + 40}]
    }
    set column_ends($column) $yc
}

# top plates to their via3
foreach {upper lower net side} {xcinp xcrfp xp left xcinn xcrfn xn right} {
    lassign [capacitor_rect $upper top] ux1 uy1 ux2 uy2
    lassign [capacitor_rect $lower top] lx1 ly1 lx2 ly2
    set x1 [expr {max($ux1, $lx1)}]
    set x2 [expr {min($ux2, $lx2)}]
    rect m4 $x1 $ly2 $x2 $uy1
    set yc [expr {($ly2 + $uy1) / 2}]
    set x [lindex $columns($net) 0]
    if {$side eq "left"} {
        rect m4 [expr {$x - 40}] [expr {$yc - 40}] [expr {$x1 + 40}] [expr {$yc + 40}]
    } else {
        rect m4 [expr {$x2 - 40}] [expr {$yc - 40}] [expr {$x + 40}] [expr {$yc + 40}]
    }
    via3_at $x $yc
    set column_ends($net) $yc
}

draw_columns

# labels and ports

set number 1
foreach net $ports {
    if {$net eq "vss"} {
        box values [expr {$spine_left - 100}] [expr {$rail_y(r0.sd) - 34}] $spine_left [expr {$rail_y(r0.sd) + 66}]
        label vss c m1
    } elseif {$net eq "vdd"} {
        box values $spine_right [expr {$rail_y(r0.sd) - 34}] [expr {$spine_right + 100}] [expr {$rail_y(r0.sd) + 66}]
        label vdd c m1
    } else {
        label_net $net
    }
    port make $number
    if {$net eq "vdd"} {
        port use power
        port class inout
    } elseif {$net eq "vss"} {
        port use ground
        port class inout
    } elseif {[lsearch $inputs $net] >= 0} {
        port use signal
        port class input
    } else {
        port use signal
        port class output
    }
    incr number
}
foreach net $internal_nets {
    label_net $net
}

# views

select top cell
lassign [box values] x1 y1 x2 y2
puts "comparator: [expr {($x2 - $x1) / 200.0}] um x [expr {($y2 - $y1) / 200.0}] um,\
 [expr {($x2 - $x1) * ($y2 - $y1) / 40000.0}] um^2"

# The device cells were written while the top cell was being drawn, so
# the top cell gets a newer timestamp before it is written.
set newest 0
foreach path [glob build/mag/*.mag] {
    set newest [expr {max($newest, [file mtime $path])}]
}
cellname timestamp comparator [expr {$newest + 1}]
cellname filepath comparator build/mag
writeall force comparator
gds write build/gds/comparator.gds
lef write build/lef/comparator.lef

} err]} {
    puts stderr "layout/comparator.tcl: $err"
    exit 1
}
quit -noprompt
