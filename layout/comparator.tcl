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
    xbiasn  n bias_n     pbias  ibias  vss
    xbiasp  p bias_p     pbias  pbias  vdd
    xltail  n latch_tail lt     lat_d  vss
    xlinp   n latch_in   qp     dp     lt
    xlinn   n latch_in   qn     dn     lt
    xlnup   n latch_neut lat_d  dp     lat_d
    xlnun   n latch_neut lat_d  dn     lat_d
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

# The band-limiting capacitor is two antiparallel halves side by side in
# the gap between the two upper capacitors, above the ends of the dp and
# dn columns, so that dp and dn each carry one bottom plate.  The half
# with its bottom plate on dp stands on the left.
set band {xcbandp cband dn dp xcbandn cband dp dn}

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
    set track_partner($left) $right
    set track_partner($right) $left
}

# Nets drawn as their own mirror image.  The clocks among them that reach
# both halves also get a mirrored pair of columns, so that the plate nets
# of both halves pass the same clock wiring.
set symmetric_nets {lat_d lt tail ibias p1e_b p1e_d p1_b p1_d p2_b p2_d}
set mirrored_columns {lat_d p1_b p1_d p2_b p2_d}

# Any other net with a track in the latch, in the switch rows, is drawn
# symmetric too, because it loads the latch nodes.
set latch {
    xltail xlinp xlinn xlnup xlnun xlxnp xlxnn xlxpp xlxpn xlprsp xlprsn xlprqp xlprqn
    xoivp xoivpp xoivn xoivnp xonpa xonpb xonpc xonpd xonna xonnb xonnc xonnd
    xshinn xshrfn xshinp xshrfp
}
set symmetric_channels {r0.sd r0.g r1.sd r1.g}

# diode-connected transistors and the channel of their net
array set diodes {xloadp sd xloadn sd xbias g xbiasp g}

# Rows from the bottom.  A leading minus mirrors a transistor, exchanging
# its drain and source sides.  The two switch rows are mirror images about
# x = 0 with the partner of every device opposite it, and the switch rows
# are centred on the marker "axis".  The guard-ringed pair row is centred on
# the ring, and the load row on the bias transistor marked with a caret,
# which stands between the two loads.
#
# The pfets of the input and reference switches of each side stand in an
# n-well of their own, from well:NET to well, whose body is NET, the input
# pin of that side, and whose tap stands at tap.  With the body at the pin
# in place of vdd the switches keep their conductance at 1.60 V and -40 C,
# and the edges of their gates kick the pin rather than a plate.
set rows {
    n {xip1ea xip1ec xip1a xip1c space -xsrfpn -xsinpn -xonpb xonpa -xoivn xshinn
       xlxnp xlinp xlnup xltail -xlnun -xlinn -xlxnn xshrfn xoivp -xonna xonnb xsinnn
       xsrfnn space xip2c xip2a xilatc xilata}
    p {xip1eb xip1ed xip1b xip1d space well:vinp tap -xsrfpp -xsinpp well xonpd xonpc
       -xoivnp -xlxpp xlprsp xshinp -xlprqp axis xlprqn xshrfp -xlprsn xlxpn xoivpp
       -xonnc -xonnd well:vinn xsinnp xsrfnp tap well space xip2d xip2b xilatd xilatb}
    n {xazpn xtail ring xbias xbiasn -xaznn}
    p {xazpp xbleedp xloadd1 -xloadp ^xbiasp xloadn xloadd2 -xbleedn -xaznp}
}
set mirrored_rows {0 1}

# devices placed outside the capacitor block
set pinned {xazpn xaznn xazpp xaznp}

# gates wired by gate_strap
set strapped {xazpn xazpp xaznn xaznp}

# Spacing of the capacitors.  The gap between the two columns carries dp
# and dn, 1.34 um (capm.11) clear of the capacitors on either side, and
# the gap between the rows is centred on the track of xp and xn.  The band
# capacitor can widen the gap.
set capacitor_gap_x 760
set capacitor_gap_y 520

# Columns outside the block, by distance from the bottom plates: the
# summing node lies between its two bottom plates, so that it sees both
# alike.  The p row bias has one column on the right.  A grounded shield
# parts the input plate from the auto-zero clocks, whose edge would
# otherwise kick the input pins through the plate's column at the sampling
# instant.
set side_columns {bp 114 xp 254 ap 394 p1e_d 674 p1e_b 814}
set pbias_offset 954

# Mirror pairs that cross over in a twist on the axis, and the channel of
# the twist.  The plate shorts join the two halves, so every plate net has
# a twist.  Each clock with mirrored columns joins them in one channel.
set crossings {sp r0.sd sn r0.sd ap r0.sd an r0.sd bp r0.sd bn r0.sd}
set clock_bridges {p1e_d r1.g p1e_b r1.g p1_b r1.g p1_d r0.g p2_b r1.g p2_d r0.g}

# Fixed track order in the pair row.  The bias line lies under the
# summing nodes, so that its stubs cross neither of them.  In the
# source-drain channel the tail is drawn on both sides of the dn and dp
# pair, which then see the same neighbours.  Anything that kicks dp and dn
# unequally at the sampling edge is stored on the capacitors as offset.
set track_order(r2.g) {ibias xn xp}

# The plate twists in the switch-row channel are drawn to one length, and
# the reference pair has its wide half on the near track.  The latch clock
# takes the track next to the transistors, so that the stubs of the kick
# neutralisers, whose source and drain are lat_d, cross no plate.
set near_wide(r0.sd) {bp}
set near_tracks(r0.sd) {lat_d}
set equal_twists(r0.sd) {an ap bn bp}
set track_order(r2.sd) {tail dn dp tail pbias}
set overlap_hull {r2.sd}

# sizes
foreach key {w l nf wf} {
    foreach {name kind group drain gate source} $devices {
        if {![info exists size($group.$key)]} {
            error "build/sizing/comparator.tcl has no size($group.$key)"
        }
    }
}
foreach {name group top_plate bottom_plate} [concat $capacitors $band] {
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
        set a [draw_device xpairp xpairp_[expr {$k + 1}] [expr {1 - $k % 2}] 1]
        set b [draw_device xpairn xpairn_[expr {$k + 1}] [expr {$k % 2}] 1]
        if {$k % 2 == 0} {
            lappend row {*}$a {*}$b
        } else {
            lappend row {*}$b {*}$a
        }
    }
    lappend row {*}[draw_device xpaird2 xpaird2 1]
    return $row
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
# The band capacitor is turned a quarter counterclockwise, so that its
# bottom-plate contact faces up and its plates fit the gap.
proc quarter_turn {r} {
    lassign $r x1 y1 x2 y2
    return [list [expr {-$y2}] $x1 [expr {-$y1}] $x2]
}

foreach {band_name band_group band_top band_bottom} $band {
    set cell [generate $band_name sky130_fd_pr__cap_mim_m3_1 \
        [list w $size($band_group.w) l $size($band_group.l)]]
}
set shapes $cell_shapes($cell)
set band_capm [bounds [lmap r [dict get $shapes mimcap] {quarter_turn $r}]]
set band_plate [bounds [lmap r [dict get $shapes metal3] {quarter_turn $r}]]
set band_all [bounds [lmap r [concat {*}[dict values $shapes]] {quarter_turn $r}]]
set plate [dict get $shapes mimcapcontact]
foreach r [dict get $shapes metal4] {
    if {[overlaps $r [bounds [dict get $shapes mimcap]]]} {
        lappend plate $r
    }
}
set band_top_plate [bounds [lmap r $plate {quarter_turn $r}]]

# A bottom plate stands 1.2 um from other metal 3 (capm.2b) and a capm
# 1.34 um from unrelated metal 3 (capm.11), so the halves stand 1.2 um
# apart and the gap widens to take them.
lassign $band_plate px1 - px2
lassign $band_capm cx1 - cx2
set band_inner 120
set band_reach [expr {max($band_inner + $px2 - $px1 + 280, $band_inner + $cx2 - $px1 + 308)}]
set capacitor_gap_x [expr {max($capacitor_gap_x, 2 * $band_reach)}]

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
set block_right [expr {-$block_left}]
foreach {name group top_plate bottom_plate} $capacitors {
    lassign $capacitor($name,capm) - y1 - y2
    set capm_height($group) [expr {$y2 - $y1}]
}

# auto-zero switches, outside the block under the columns of ap and an
set pinned_distance [expr {-$block_left + [dict get $side_columns ap] + 34}]

# placement along x

set gap 56
set buffer_space 390
set ring_gap 80
# Diffusions in two wells stand 0.18 + 1.27 + 0.18 um apart (difftap.8,
# nwell.2a).  A well's tap stands on the rail, 0.3 um beyond the devices,
# at the end of the well where the row list puts it.
set well_enclosure 36
set well_spacing 254
set tap_offset 60
set tap_reach [expr {$tap_offset + 41 + $well_enclosure}]
set row_index 0
set placed {}
foreach {kind items} $rows {
    set row r$row_index
    set row_kind($row) $kind
    set cursor 0
    set anchor ""
    set members {}
    set spaces {}
    set islands($row) {}
    set well_taps($row) {}
    set last_edge ""
    set well_edge ""
    foreach item $items {
        if {[regexp {^well:(\w+)$} $item -> body]} {
            if {[info exists opened]} {
                error "row $row opens a well inside another"
            }
            set opened [dict create body $body left "" tap ""]
            continue
        }
        if {$item eq "tap"} {
            if {![info exists opened]} {
                error "row $row has a tap outside a well"
            }
            dict set opened tap [expr {[dict get $opened left] eq "" ? "first" : "last"}]
            continue
        }
        if {$item eq "well"} {
            if {![info exists opened] || [dict get $opened left] eq ""} {
                error "row $row closes a well that it did not open or fill"
            }
            set body [dict get $opened body]
            if {[dict get $opened tap] eq "last"} {
                lappend well_taps($row) [list $body [expr {$cursor + $tap_offset}]]
                set well_edge [expr {$cursor + $tap_reach}]
            } else {
                set well_edge [expr {$cursor + $well_enclosure}]
            }
            lappend islands($row) [list $body [dict get $opened left] $well_edge]
            unset opened
            continue
        }
        if {$item eq "space"} {
            lappend spaces [list $cursor [expr {$cursor + $buffer_space + $gap}]]
            incr cursor $buffer_space
            continue
        }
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
        set centred [string match ^* $item]
        set item [string trimleft $item ^]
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
        # a device that opens a well, or follows one, keeps the wells apart
        set margin ""
        if {[info exists opened] && [dict get $opened left] eq ""} {
            set margin [expr {[dict get $opened tap] eq "first" ? $tap_reach : $well_enclosure}]
            if {$last_edge ne ""} {
                set cursor [expr {max($cursor, $last_edge + $well_enclosure + $well_spacing + $margin - $gap)}]
            }
        } elseif {$well_edge ne ""} {
            set cursor [expr {max($cursor, $well_edge + $well_spacing + $well_enclosure - $gap)}]
        }
        set well_edge ""
        set start $cursor
        set left ""
        foreach part [draw_device $name $name $flip] {
            set core [dict get $part terminals core]
            dict set part x [expr {$cursor + ([llength $members] == 0 ? 0 : $gap) - [lindex $core 0]}]
            set cursor [expr {[dict get $part x] + [lindex $core 2]}]
            if {$left eq ""} {
                set left [expr {[dict get $part x] + [lindex $core 0]}]
            }
            lappend members $part
        }
        if {$margin ne ""} {
            dict set opened left [expr {$left - $margin}]
            if {[dict get $opened tap] eq "first"} {
                lappend well_taps($row) [list [dict get $opened body] [expr {$left - $tap_offset}]]
            }
        }
        set last_edge $cursor
        if {$centred} {
            set anchor [expr {($start + $gap + $cursor) / 2}]
        }
    }
    if {$anchor eq ""} {
        set anchor [expr {$cursor / 2}]
    }
    # Pinned devices move outwards when the rest of the row needs the room.
    set reach 0
    foreach part $members {
        if {[lsearch $pinned [dict get $part device]] < 0} {
            lassign [dict get $part terminals core] cx1 - cx2
            set x [expr {[dict get $part x] - $anchor}]
            set reach [expr {max($reach, -($x + $cx1), $x + $cx2)}]
        }
    }
    if {[info exists ring($row)]} {
        lassign $ring($row) left right
        set reach [expr {max($reach, $anchor - $left + 41 + $ring_gap - $gap, $right - $anchor + 41 + $ring_gap - $gap)}]
    }
    set shifted {}
    foreach part $members {
        dict set part x [expr {[dict get $part x] - $anchor}]
        set name [dict get $part device]
        if {[lsearch $pinned $name] >= 0} {
            set side [expr {[dict get $part x] < 0 ? -1 : 1}]
            set half [lindex [dict get $part terminals core] 2]
            dict set part x [expr {$side * max($pinned_distance, $reach + $gap + $half)}]
        }
        lappend shifted $part
    }
    if {[info exists ring($row)]} {
        lassign $ring($row) left right
        set ring($row) [list [expr {$left - $anchor}] [expr {$right - $anchor}]]
        lappend placed xpairp xpairn xpaird1 xpaird2
    }
    set spans {}
    foreach part $shifted {
        if {[string match xpair* [dict get $part device]]} {
            continue
        }
        lassign [dict get $part terminals core] cx1 - cx2
        lappend spans [list [expr {[dict get $part x] + $cx1}] [expr {[dict get $part x] + $cx2}] [dict get $part instance]]
    }
    if {[info exists ring($row)]} {
        lassign $ring($row) left right
        lappend spans [list [expr {$left - 41}] [expr {$right + 41}] ring]
    }
    if {[info exists opened]} {
        error "row $row leaves a well open"
    }
    set islands($row) [lmap well $islands($row) {
        lassign $well body left right
        list $body [expr {$left - $anchor}] [expr {$right - $anchor}]
    }]
    set well_taps($row) [lmap tap $well_taps($row) {
        lassign $tap body x
        list $body [expr {$x - $anchor}]
    }]
    set spans [lsort -integer -index 0 $spans]
    for {set k 1} {$k < [llength $spans]} {incr k} {
        if {[lindex $spans $k 0] < [lindex $spans [expr {$k - 1}] 1] + $gap} {
            error "[lindex $spans $k 2] is too close to [lindex $spans [expr {$k - 1}] 2] in row $row"
        }
    }
    set row_members($row) $shifted
    set row_spaces($row) [lmap span $spaces {lmap x $span {expr {$x - $anchor}}}]
    lappend row_names $row
    incr row_index
}

foreach {name kind group drain gate source} $devices {
    if {[lsearch $placed $name] < 0} {
        error "device $name is in no row"
    }
}

set symmetric_zone 0
foreach row $row_names {
    foreach part $row_members($row) {
        if {[lsearch $latch [dict get $part device]] >= 0} {
            set edge [expr {abs([dict get $part x]) + [lindex [dict get $part terminals core] 2] + $gap}]
            set symmetric_zone [expr {max($symmetric_zone, $edge)}]
        }
    }
}

# The mirrored rows must be exact mirror images, device outline for
# device outline, or the parasitics of the two halves differ.
foreach index $mirrored_rows {
    set outlines {}
    foreach part $row_members(r$index) {
        lassign [dict get $part terminals core] cx1 cy1 cx2 cy2
        set x [dict get $part x]
        lappend outlines [list [expr {$x + $cx1}] [expr {$x + $cx2}] $cy1 $cy2]
    }
    foreach outline $outlines {
        lassign $outline x1 x2 y1 y2
        if {[lsearch $outlines [list [expr {-$x2}] [expr {-$x1}] $y1 $y2]] < 0} {
            error "row r$index is not a mirror image about x = 0 at $x1..$x2"
        }
    }
    foreach island $islands(r$index) {
        lassign $island body x1 x2
        if {![info exists partner($body)]
                || [lsearch $islands(r$index) [list $partner($body) [expr {-$x2}] [expr {-$x1}]]] < 0} {
            error "the well of $body in row r$index has no mirror image"
        }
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
set straps {}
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
        set diode ""
        if {[info exists diodes($name)]} {
            set diode $diodes($name)
            set gates [dict get $terminals gates]
            set drains {}
            foreach {drain_contact source_contact} $contacts {
                lappend drains $drain_contact
            }

            # The generator gives every finger a gate contact of its own, and
            # the fingers' gates are not joined in poly, so every gate is
            # strapped to the drain beside it.  That also reaches every drain.
            foreach gate_contact $gates {
                set distances [lmap d $drains {list [expr {abs([lindex $d 0] - [lindex $gate_contact 0])}] $d}]
                set nearest [lindex [lsort -real -index 0 $distances] 0 1]
                lappend straps [list $row $x $base $nearest $gate_contact]
            }
        }
        set k 0
        foreach contact $contacts {
            set net [expr {$k % 2 == 0 ? $drain : $source}]
            set pin_kind [expr {$net eq $supply ? "rail" : "track"}]
            if {!($diode eq "g" && $k % 2 == 0)} {
                add_pin $net $row.sd [expr {$x + [lindex $contact 0]}] \
                    [expr {[lindex $contact 2] - $base}] $pin_kind $row $name
            }
            incr k
        }
        if {$diode eq "sd"} {
            continue
        }
        set pin_kind [expr {[lsearch $strapped $name] >= 0 ? "strap" : "track"}]
        foreach contact [dict get $terminals gates] {
            add_pin $gate $row.g [expr {$x + [lindex $contact 0]}] \
                [expr {[lindex $contact 4] - $base}] $pin_kind $row $name
        }
    }
}

# Each well tap is a pin of its body in the source-drain channel.
foreach row $row_names {
    foreach tap $well_taps($row) {
        lassign $tap body x
        add_pin $body $row.sd $x 0 tap $row tap_$body
    }
}

# columns

set keepouts {}
foreach {net channel} [concat $crossings $clock_bridges] {
    set bridges($net,$channel) 1
}

# Bottom plates, summing nodes and the auto-zero clocks leave the block on
# its sides.  The auto-zero clocks get full mirrored columns: their edge is
# the sampling instant, so the bottom plates of both sides must see them
# alike.
foreach {net offset} $side_columns {
    set channels [lsort -integer -unique [concat [net_channels $net] [net_channels [image $net]]]]
    if {[lsearch {ap bp} $net] >= 0} {
        set channels [list $channel_index(r2.sd)]
    }
    set x [expr {$block_left - $offset}]
    set mate [expr {[info exists partner($net)] ? $partner($net) : $net}]
    add_column $net $x [lindex $channels 0] [lindex $channels end]
    add_column $mate [expr {-$x}] [lindex $channels 0] [lindex $channels end]
    set side_column($net) $x
    set side_column($mate) [expr {-$x}]
}
set channels [net_channels pbias]
add_column pbias [expr {$block_right + $pbias_offset}] [lindex $channels 0] [lindex $channels end]

# dp and dn down the middle of the block
add_column dp -65 $channel_index(r0.g) $channel_index(r3.sd)
add_column dn 65 $channel_index(r0.g) $channel_index(r3.sd)
proc column_x {net} {
    global columns
    return [lindex $columns($net) 0 0]
}

set core_left 1e9
set core_right -1e9
foreach row $row_names {
    set core_left [expr {min($core_left, $row_left($row))}]
    set core_right [expr {max($core_right, $row_right($row))}]
}
set core_right [expr {int(max(-$core_left, $core_right, $block_right + $pbias_offset))}]
set core_left [expr {-$core_right}]

# keep-outs: the capacitor block, the shield slots between the input
# plates and the auto-zero clocks, and the twists on the axis
lappend keepouts [list [expr {$block_left - 60}] [expr {$block_right + 60}] $channel_index(r2.sd) 99]
set slot [expr {([dict get $side_columns ap] + [dict get $side_columns p1e_d]) / 2}]
lappend keepouts [list [expr {$block_left - $slot - $column_pitch}] [expr {$block_left - $slot + $column_pitch}] 0 99]
lappend keepouts [list [expr {$block_right + $slot - $column_pitch}] [expr {$block_right + $slot + $column_pitch}] 0 99]

# Each switch row leaves a space between its switches and its clock
# buffers.  A grounded column lands on the rail of the n row, on the slot
# nearest the switches that reaches into the space of the p row and keeps
# clear of the buffers of both rows, so that it may pass over the edge of
# the outer switch of either row.  Without such a slot the columns of twin
# nets still keep to the switch side of the buffers.
lassign [lindex $row_spaces(r0) end] low high
lassign [lindex $row_spaces(r1) end] p_from p_to
set high [expr {min($high, $p_to)}]
set shielded 0
for {set x [expr {$column_pitch / 2}]} {$x + 34 <= $high} {incr x $column_pitch} {
    if {$x + 34 > $p_from} {
        set buffer_shield $x
        set shielded 1
        break
    }
}
if {!$shielded} {
    set buffer_shield [expr {$column_pitch / 2 + int(min($low, $high) / $column_pitch) * $column_pitch}]
}
foreach x [list -$buffer_shield $buffer_shield] {
    lappend keepouts [list [expr {$x - $column_pitch}] [expr {$x + $column_pitch}] \
        $channel_index(r0.sd) $channel_index(r1.g)]
}
foreach channel [lsort -unique [lmap {net channel} $crossings {set channel}]] {
    lappend keepouts [list -$twist_keepout $twist_keepout $channel_index($channel) $channel_index($channel)]
}

# The latch clock and its buffer nets switch at the decision, so their
# columns stay out of the latch.
foreach net {lat lat_b} {
    lappend net_keepouts($net) [list -$symmetric_zone $symmetric_zone 0 99]
}

# Clock inputs and the latch clock's first phase stay on one side, so
# their columns keep to the buffer side of the grounded columns.
foreach net {p1 p1e p2 lat lat_b} {
    lappend net_keepouts($net) [list -$buffer_shield $buffer_shield 0 99]
}

# The switch clocks too: a clock column beside a plate column on the
# switch side couples into one plate only, which unbalances the input and
# the reference plates and shifts the trip point.
foreach net {p1_d p1_b p2_d p2_b} {
    lappend net_keepouts($net) [list -$buffer_shield $buffer_shield 0 99]
}

# Twin nets keep their columns in the switch rows inside the grounded
# columns, away from the one-sided buffers.
foreach net [array names partner] {
    lappend net_keepouts($net) [list -1e9 [expr {$column_pitch - $buffer_shield}] 0 $channel_index(r1.g)]
    lappend net_keepouts($net) [list [expr {$buffer_shield - $column_pitch}] 1e9 0 $channel_index(r1.g)]
}

# Small devices and small capacitors can leave the core too narrow for
# every column.  The core is then widened by one column slot on each side
# and the columns are planned again.
set fixed_columns [array get columns]
for {set attempt 0} {1} {incr attempt} {
    if {![catch {

        # The latch nodes have a column for their own side and one for the
        # gates across the axis, and the two meet only in the twist.
        set low $channel_index(r0.sd)
        set high $channel_index(r1.g)
        foreach side {-1 1} {
            set x [find_column [median [net_pin_xs sp $side]] $low $high $core_left $core_right 1 sp]
            add_column sp $x $low $high
            add_column sn [expr {-$x}] $low $high
        }

        # The inner pin of each plate short in the p row drops to the twist
        # in r0.sd on a column of its own, and the twin plate gets the image
        # of that column.
        set low $channel_index(r0.sd)
        set high $channel_index(r1.sd)
        foreach {net owner} {an xshinp bp xshrfp} {
            set xs {}
            foreach pin $pins {
                if {[dict get $pin net] eq $net && [dict get $pin owner] eq $owner} {
                    lappend xs [dict get $pin x]
                }
            }
            set x [find_column [median $xs] $low $high $core_left $core_right 1 $net]
            add_column $net $x $low $high
            add_column $partner($net) [expr {-$x}] $low $high
        }

        # The plate columns beside the block stop above the switch rows, so
        # that no plate wiring passes over the one-sided clock buffers.  Each
        # plate reaches its switches on a column beside them instead: the
        # reference plates straight down from their own plate when a slot
        # under it is free, the input plates through a jog above the rows.
        set high $channel_index(r1.g)
        set jogged {ap}
        foreach {net owners} {bp {xsrfpn xsrfpp} ap {xsinpn xsinpp}} {
            set xs {}
            foreach pin $pins {
                if {[dict get $pin net] eq $net && [lsearch $owners [dict get $pin owner]] >= 0} {
                    lappend xs [dict get $pin x]
                }
            }
            lassign [capacitor_rect xcrfp plate] px1 - px2
            if {$net ne "bp" || [catch {
                set x [find_column [median $xs] $low $high [expr {$px1 + 34}] [expr {$px2 - 34}] 1 $net]
            }]} {
                set x [find_column [median $xs] $low $high $core_left $core_right 1 $net]
                if {$net eq "bp"} {
                    set jogged {bp ap}
                }
            }
            add_column $net $x $low $high
            add_column $partner($net) [expr {-$x}] $low $high
            set switch_column($net) $x
            set switch_column($partner($net)) [expr {-$x}]
        }

        plan_columns $core_left $core_right
    } message]} {
        break
    }
    if {![string match "no room for a column*" $message] || $attempt == 40} {
        error $message
    }
    array unset columns
    array set columns $fixed_columns
    set core_right [expr {$core_right + $column_pitch}]
    set core_left [expr {-$core_right}]
}
plan_tracks

# In the pair gate channel xn leaves the ring on the track of xp, so that
# the two summing nodes run out to their columns as mirror images.
set jogs {}
foreach piece $tracks(r2.g) {
    lassign $piece net low high t
    if {$net eq "xp"} {
        set exit_track $t
        set exit_end $high
    }
}
set pieces {}
foreach piece $tracks(r2.g) {
    lassign $piece net low high t
    if {$net eq "xn" && $t != $exit_track} {
        set jog [expr {$exit_end + 160}]
        lappend pieces [list xn $low [expr {$jog + 40}] $t] [list xn [expr {$jog - 40}] $high $exit_track]
        lappend jogs [list r2.g $jog $t $exit_track]
    } else {
        lappend pieces $piece
    }
}
set tracks(r2.g) $pieces

# placement along y

# The pair row is raised until its gate channel lies in the middle of the
# gap between the capacitors and the lower capacitors clear the switch rows.
proc place_rows {raise} {
    global row_names rail_y row_base channel_edge row_top channel_top ring ring_top rows_top jog_space
    set y 100
    foreach row $row_names {
        if {$row eq "r2"} {
            incr y [expr {$raise + $jog_space}]
        }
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
}

# The plate jogs run above the switch rows, clear of the rail of the pair
# row, and their landings on metal 3 stay 1.34 um from the capm of the
# reference capacitors.  They are drawn in metal 4, because a jog in metal 2
# couples to the top track of the switch gate channel, a clock, which the
# other plate pair does not pass.
set jog_rise 60
set jog_pitch 160
set jog_room [expr {$jog_rise + ([llength $jogged] - 1) * $jog_pitch + 40 + 268 - 300}]
set jog_space [expr {$jog_rise + $track_pitch + ([llength $jogged] - 1) * $jog_pitch}]

proc clearance {} {
    global channel_top capacitor_gap_y capm_height exit_track jog_room
    set bottom [expr {[track_position r2.g $exit_track] - $capacitor_gap_y / 2 - $capm_height(cref)}]
    return [expr {$bottom - $channel_top(r1) - 300 - $jog_room}]
}

place_rows 0
set raise [expr {max(0, -[clearance])}]
place_rows $raise
if {[clearance] < 0} {
    error "the lower capacitors overlap the switch rows"
}
set gap_middle [track_position r2.g $exit_track]

check_connections

foreach {name group top_plate bottom_plate} $capacitors {
    lassign $capacitor($name,capm) mx1 my1 mx2 my2
    if {$group eq "cref"} {
        set capacitor($name,y) [expr {$gap_middle - $capacitor_gap_y / 2 - $capm_height(cref) - $my1}]
    } else {
        set capacitor($name,y) [expr {$gap_middle + $capacitor_gap_y / 2 - $my1}]
    }
}

# The halves sit in the gap of the upper capacitors, mirror images about
# x = 0, their plates 1.2 um above the ends of the dp and dn columns.
set column_top -1e9
foreach net {dp dn} {
    foreach piece [net_pieces r3.sd $net] {
        set column_top [expr {max($column_top, [lindex $piece 2])}]
    }
}
set band_x [expr {$band_inner - [lindex $band_plate 0]}]
set band_y [expr {$column_top + 34 + 240 - [lindex $band_plate 1]}]
proc band_rect {which {side 1}} {
    global band_x band_y
    lassign $which x1 y1 x2 y2
    set a [expr {$side * ($x1 + $band_x)}]
    set b [expr {$side * ($x2 + $band_x)}]
    return [list [expr {min($a, $b)}] [expr {$y1 + $band_y}] [expr {max($a, $b)}] [expr {$y2 + $band_y}]]
}
foreach name {xcinp xcinn} side {-1 1} {
    lassign [capacitor_rect $name capm] mx1 - mx2
    lassign [capacitor_rect $name plate] px1 - px2
    lassign [band_rect $band_capm $side] bx1 - bx2
    lassign [band_rect $band_plate $side] qx1 - qx2
    if {min(abs($mx1 - $qx2), abs($qx1 - $mx2), abs($px1 - $bx2), abs($bx1 - $px2)) < 268
            || min(abs($px1 - $qx2), abs($qx1 - $px2)) < 240} {
        error "the band capacitor does not fit the gap beside $name"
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

foreach {band_name band_group band_top band_bottom} $band side {-1 1} {
    select cell $band_name
    clockwise 270
    select cell $band_name
    if {$side < 0} {
        sideways
    }
    lassign [band_rect $band_all $side] x1 y1
    move to $x1 $y1
}

# taps, ring, wells, spines

set spine_left [expr {$core_left - 100}]
set spine_right [expr {$core_right + 100}]
set layout_top [expr {max($rows_top, [lindex [capacitor_rect xcinp plate] 3], [lindex [capacitor_rect xcrfp plate] 3],
    [lindex [band_rect $band_plate] 3])}]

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

        # The rail runs on over the wells of other bodies, and its tap strip
        # stops short of them.
        set from $x1
        foreach island [lsort -integer -index 1 $islands($row)] {
            lassign $island body left right
            tap_row $row_kind($row) $from [expr {$left - $well_spacing - $well_enclosure}] $yc
            set from [expr {$right + $well_spacing + $well_enclosure}]
        }
        tap_row $row_kind($row) $from $x2 $yc
        rect m1 [expr {$x1 + 12}] [expr {$yc - 34}] [expr {$x2 - 12}] [expr {$yc + 34}]
    }
    if {$row_kind($row) eq "p"} {
        set from [expr {$x1 - $well_enclosure}]
        foreach island [lsort -integer -index 1 $islands($row)] {
            lassign $island body left right

            # a well of another body stops 0.18 um above its devices
            set top $row_base($row)
            foreach part $row_members($row) {
                if {[dict get $part x] > $left && [dict get $part x] < $right} {
                    lassign [dict get $part terminals core] - - - cy2
                    set top [expr {max($top, $row_base($row) - [dict get $part base] + $cy2 + $well_enclosure)}]
                }
            }
            rect nwell $from [expr {$yc - 77}] [expr {$left - $well_spacing}] $channel_top($row)
            rect nwell $left [expr {$yc - 77}] $right $top
            set from [expr {$right + $well_spacing}]
        }
        rect nwell $from [expr {$yc - 77}] [expr {$x2 + $well_enclosure}] $channel_top($row)
    }
    foreach tap $well_taps($row) {
        lassign $tap body x
        rail_tap $row_kind($row) $x $yc
    }
}

rect m1 [expr {$spine_left - 100}] [expr {$rail_y(r0.sd) - 34}] $spine_left $layout_top
rect m1 $spine_right [expr {$rail_y(r0.sd) - 34}] [expr {$spine_right + 100}] $layout_top

foreach tiedown $tiedowns {
    lassign $tiedown row x1 x2 top
    rect m1 $x1 $rail_y($row.sd) $x2 [expr {$row_base($row) + $top}]
}

# diode straps
foreach strap $straps {
    lassign $strap row x base contact gate
    set dy [expr {$row_base($row) - $base}]
    lassign $contact - cx1 cy1 cx2 cy2
    lassign $gate - gx1 gy1 gx2 gy2
    rect m1 [expr {$x + $cx1}] [expr {$dy + $cy2 - 12}] [expr {$x + $cx2}] [expr {$dy + $gy2}]
    rect m1 [expr {$x + min($cx1, $gx1)}] [expr {$dy + $gy1}] [expr {$x + max($cx2, $gx2)}] [expr {$dy + $gy2}]
}

# wiring

draw_tracks
foreach jog $jogs {
    lassign $jog channel x near far
    rect m2 [expr {$x - 14}] [track_position $channel $near] [expr {$x + 14}] [track_position $channel $far]
}
draw_pins

# auto-zero switch gates
gate_strap xazpn p1e_d
gate_strap xazpp p1e_b
gate_strap xaznn p1e_d
gate_strap xaznp p1e_b

# bottom plates to their columns
foreach {name side column} {xcinp left ap xcrfp left bp xcinn right an xcrfn right bn} {
    lassign [capacitor_rect $name plate] x1 y1 x2 y2
    set yc [expr {($y1 + $y2) / 2}]
    set x $side_column($column)
    if {$side eq "left"} {
        rect m3 [expr {$x - 34}] [expr {$yc - 40}] $x1 [expr {$yc + 40}]
    } else {
        rect m3 $x2 [expr {$yc - 40}] [expr {$x + 34}] [expr {$yc + 40}]
    }
    lappend column_ends($column,$x) $yc
}

# top plates to their via3, in the middle of the gap
foreach {upper lower net side} {xcinp xcrfp xp left xcinn xcrfn xn right} {
    lassign [capacitor_rect $upper top] ux1 uy1 ux2 uy2
    lassign [capacitor_rect $lower top] lx1 ly2 lx2 ly2
    lassign [capacitor_rect $lower top] lx1 ly1 lx2 ly2
    set x1 [expr {max($ux1, $lx1)}]
    set x2 [expr {min($ux2, $lx2)}]
    set yc [expr {($ly2 + $uy1) / 2}]
    set x $side_column($net)

    # The plates are joined by a narrow bar at their outer edge, because
    # metal 4 across the gap would couple the summing node to dp and dn.
    if {$side eq "left"} {
        rect m4 $x1 $ly2 [expr {$x1 + 160}] $uy1
        rect m4 [expr {$x - 40}] [expr {$yc - 40}] [expr {$x1 + 40}] [expr {$yc + 40}]
    } else {
        rect m4 [expr {$x2 - 160}] $ly2 $x2 $uy1
        rect m4 [expr {$x2 - 40}] [expr {$yc - 40}] [expr {$x + 40}] [expr {$yc + 40}]
    }
    via3_at $x $yc
    lappend column_ends($net,$x) $yc
}

# Band capacitor halves.  Each bottom plate rises in metal 3 from the top
# of its own column, and each top plate is strapped in metal 4 across the
# axis to a via3 on the other column.  The two straps cross the axis at
# different heights, so they never meet.
foreach {band_name band_group band_top band_bottom} $band side {-1 1} drop {130 290} {
    lassign [band_rect $band_plate $side] qx1 plate_bottom qx2
    set x [expr {($qx1 + $qx2) / 2}]
    set own [column_x $band_bottom]
    rect m3 [expr {min($x, $own) - 34}] [expr {$column_top - 34}] [expr {max($x, $own) + 34}] [expr {$column_top + 34}]
    rect m3 [expr {$x - 34}] [expr {$column_top - 34}] [expr {$x + 34}] [expr {$plate_bottom + 34}]

    set other [column_x $band_top]
    set y [expr {$column_top - $drop}]
    via3_at $other $y
    rect m4 [expr {min($x, $other) - 40}] [expr {$y - 40}] [expr {max($x, $other) + 40}] [expr {$y + 40}]
    rect m4 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {[lindex [band_rect $band_top_plate $side] 1] + 80}]
}

# reference plates straight down to their own plate, input plates through
# a jog above the switch rows
foreach {net name} {bp xcrfp bn xcrfn} {
    if {[lsearch $jogged bp] >= 0} {
        break
    }
    set x $switch_column($net)
    lassign [capacitor_rect $name plate] px1 py1 px2
    if {$x - 34 < $px1 || $x + 34 > $px2} {
        error "the switch column of $net at $x misses its plate"
    }
    lappend column_ends($net,$x) [expr {$py1 + 34}]
}
foreach net {ap an bp bn} {
    if {[lsearch $jogged $net] < 0 && [lsearch $jogged $partner($net)] < 0} {
        continue
    }
    set y [expr {$channel_top(r1) + $jog_rise + ($net in {bp bn} ? $jog_pitch : 0)}]
    set outer $side_column($net)
    set inner $switch_column($net)
    rect m4 [expr {min($outer, $inner) - 40}] [expr {$y - 40}] [expr {max($outer, $inner) + 40}] [expr {$y + 40}]
    via3_at $outer $y
    via3_at $inner $y
    lappend column_ends($net,$outer) $y
    lappend column_ends($net,$inner) $y
}

# The bottom-plate columns beside xp and xn cover the whole length of the
# summing-node column, so that both plates see the same length of it.
foreach {summing reference input} {xp bp ap xn bn an} {
    set x $side_column($summing)
    set ys $column_ends($summing,$x)
    foreach channel [array names channel_index] {
        foreach piece [net_pieces $channel $summing] {
            lassign $piece low high y
            if {$x >= $low && $x <= $high} {
                lappend ys $y
            }
        }
    }
    set ys [lsort -integer $ys]
    foreach net [list $reference $input] {
        lappend column_ends($net,$side_column($net)) [expr {[lindex $ys 0] - 20}] [expr {[lindex $ys end] + 20}]
    }
}

draw_columns

# Grounded metal 3 in the slot beside each input-plate column, over the
# whole run of the auto-zero clock beyond it and of the plate column, tied
# to the vss rail of the pair row.
foreach side {-1 1} {
    set x [expr {$side * (-$block_left + $slot)}]
    set clock_x $side_column(p1e_d)
    if {$side * $clock_x < 0} {
        set clock_x [expr {-$clock_x}]
    }
    set ys [lsort -integer [list $rail_y(r2.sd) {*}[column_tracks p1e_d $clock_x 0 99] \
        {*}$column_ends(ap,$side_column(ap))]]
    rect m3 [expr {$x - 34}] [expr {[lindex $ys 0] - 100}] [expr {$x + 34}] [expr {[lindex $ys end] + 100}]
    via2_at $x $rail_y(r2.sd)
    via1_at $x $rail_y(r2.sd)
}

# grounded columns beside the clock buffers
set top [track_position r1.g [expr {max($track_count(r1.g), 1) - 1}]]
foreach x [expr {$shielded ? [list -$buffer_shield $buffer_shield] : {}}] {
    rect m3 [expr {$x - 34}] [expr {$rail_y(r0.sd) - 34}] [expr {$x + 34}] [expr {$top + 34}]
    via2_at $x $rail_y(r0.sd)
    via1_at $x $rail_y(r0.sd)
}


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
