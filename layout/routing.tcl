# pitches and margins
set track_pitch 96
set track_margin 60
set column_pitch 130

# Half length of the metal 3 jog in a twist, and the room it needs.
set twist_reach 90
set twist_keepout 220

# Intervals reach 40 beyond their outermost pin or column, and the metal
# drawn for them at most 37, so ends closer than 24 would break m2.2.
set interval_gap 24

proc add_pin {net channel x edge kind row owner} {
    global pins
    lappend pins [dict create net $net channel $channel x $x edge $edge kind $kind \
        row $row owner $owner]
}

# Mirror image of a net, for the purpose of track planning.
proc image {net} {
    global track_partner
    if {[info exists track_partner($net)]} {
        return $track_partner($net)
    }
    return $net
}

proc net_channels {net} {
    global pins channel_index
    set indices {}
    foreach pin $pins {
        if {[dict get $pin net] eq $net && [dict get $pin kind] ne "rail"} {
            lappend indices $channel_index([dict get $pin channel])
        }
    }
    return [lsort -integer -unique $indices]
}

proc net_pin_xs {net {side 0}} {
    global pins
    set xs {}
    foreach pin $pins {
        if {[dict get $pin net] ne $net || [dict get $pin kind] eq "rail"} {
            continue
        }
        set x [dict get $pin x]
        if {$side == 0 || $side * $x > 0} {
            lappend xs $x
        }
    }
    return [lsort -integer $xs]
}

proc median {xs} {
    if {$xs eq ""} {
        return 0
    }
    return [lindex $xs [expr {[llength $xs] / 2}]]
}

# columns

proc column_free {x low high {net ""}} {
    global columns keepouts column_pitch net_keepouts
    foreach other [array names columns] {
        foreach column $columns($other) {
            lassign $column cx clow chigh
            if {$low <= $chigh && $clow <= $high && abs($x - $cx) < $column_pitch} {
                return 0
            }
        }
    }
    set all $keepouts
    if {[info exists net_keepouts($net)]} {
        lappend all {*}$net_keepouts($net)
    }
    foreach keepout $all {
        lassign $keepout kx1 kx2 klow khigh
        if {$low <= $khigh && $klow <= $high && $x > $kx1 && $x < $kx2} {
            return 0
        }
    }
    return 1
}

proc add_column {net x low high} {
    global columns
    if {![column_free $x $low $high]} {
        error "the column of $net at $x collides with another column"
    }
    lappend columns($net) [list $x $low $high]
}

# Columns stand on a grid of slots mirrored about x = 0, so that free room
# is not cut into pieces too narrow for a column.  The search takes the
# free slot nearest the target, and with mirror set also needs -x free.
proc find_column {target low high xmin xmax mirror {net ""}} {
    global column_pitch columns
    set slots {}
    for {set x [expr {$column_pitch / 2}]} {$x <= max(-$xmin, $xmax)} {incr x $column_pitch} {
        lappend slots [list [expr {abs($x - $target)}] $x] [list [expr {abs(-$x - $target)}] -$x]
    }
    foreach slot [lsort -integer -index 0 $slots] {
        set x [lindex $slot 1]
        if {$x < $xmin || $x > $xmax || ![column_free $x $low $high $net]} {
            continue
        }
        if {$mirror && ![column_free [expr {-$x}] $low $high $net]} {
            continue
        }
        return $x
    }
    error "no room for a column between channels $low and $high near $target"
}

# Every net with pins in more than one channel and no column yet gets one.
# Mirror partners are placed together about x = 0.  A net drawn as its own
# mirror image gets a column on the axis, or a mirrored pair of columns.
proc plan_columns {xmin xmax} {
    global columns partner mirrored_columns pins
    set wanted {}
    foreach pin $pins {
        set net [dict get $pin net]
        if {[dict get $pin kind] ne "rail" && [lsearch $wanted $net] < 0} {
            lappend wanted $net
        }
    }
    set order {}
    foreach net $wanted {
        set indices [net_channels $net]
        if {[llength $indices] < 2 || [info exists columns($net)]} {
            continue
        }
        lappend order [list [expr {[lindex $indices end] - [lindex $indices 0]}] $net]
    }
    set twins {}
    set mirrored {}
    set single {}
    foreach item [lsort -integer -decreasing -index 0 $order] {
        set net [lindex $item 1]
        if {[info exists partner($net)]} {
            lappend twins $item
        } elseif {[lsearch $mirrored_columns $net] >= 0} {
            lappend mirrored $item
        } else {
            lappend single $item
        }
    }
    foreach item [concat $twins $mirrored $single] {
        set net [lindex $item 1]
        if {[info exists columns($net)]} {
            continue
        }
        set indices [net_channels $net]
        set low [lindex $indices 0]
        set high [lindex $indices end]
        if {[lsearch $mirrored_columns $net] >= 0} {
            if {[column_free 0 $low $high]} {
                add_column $net 0 $low $high
            } else {
                set xs [lmap x [net_pin_xs $net] {expr {abs($x)}}]
                set x [find_column [expr {-[median [lsort -integer $xs]]}] $low $high $xmin $xmax 1 $net]
                add_column $net $x $low $high
                add_column $net [expr {-$x}] $low $high
            }
        } elseif {[info exists partner($net)] && ![info exists columns($partner($net))]} {
            set mate $partner($net)
            set mate_channels [net_channels $mate]
            set low [expr {min($low, [lindex $mate_channels 0])}]
            set high [expr {max($high, [lindex $mate_channels end])}]
            set x [find_column [median [net_pin_xs $net]] $low $high $xmin $xmax 1 $net]
            add_column $net $x $low $high
            add_column $mate [expr {-$x}] $low $high
        } else {
            add_column $net [find_column [median [net_pin_xs $net]] $low $high $xmin $xmax 0 $net] $low $high
        }
    }
}

# segments

proc hull {xs} {
    set xs [lsort -integer $xs]
    return [list [expr {[lindex $xs 0] - 40}] [expr {[lindex $xs end] + 40}]]
}

proc mirrored {interval} {
    lassign $interval low high
    return [list [expr {-$high}] [expr {-$low}]]
}

proc merge_intervals {intervals} {
    set merged {}
    foreach interval [lsort -integer -index 0 $intervals] {
        lassign $interval low high
        if {$merged ne "" && $low <= [lindex $merged end 1] + 40} {
            lset merged end 1 [expr {max([lindex $merged end 1], $high)}]
        } else {
            lappend merged [list $low $high]
        }
    }
    return $merged
}

proc overlapping {a b} {
    global interval_gap
    lassign $a alow ahigh
    lassign $b blow bhigh
    return [expr {$alow < $bhigh + $interval_gap && $blow < $ahigh + $interval_gap}]
}

# Intervals of each net in one channel.  Pins go to the nearest column that
# passes the channel, except in a bridge channel, where one interval joins
# every column of the net.
proc channel_intervals {channel} {
    global pins columns channel_index bridges symmetric_nets anchors
    set index $channel_index($channel)
    set xs [dict create]
    foreach pin $pins {
        if {[dict get $pin channel] eq $channel && [dict get $pin kind] ne "rail"} {
            dict lappend xs [dict get $pin net] [dict get $pin x]
        }
    }
    foreach key [array names bridges] {
        lassign [split $key ,] net bridge_channel
        if {$bridge_channel eq $channel && ![dict exists $xs $net]} {
            dict set xs $net {}
        }
    }
    set result [dict create]
    dict for {net net_xs} $xs {
        set present {}
        if {[info exists columns($net)]} {
            foreach column $columns($net) {
                lassign $column x low high
                if {$low <= $index && $index <= $high} {
                    lappend present $x
                }
            }
        }
        set anchors($channel,$net) [concat $net_xs $present]
        set bridge [info exists bridges($net,$channel)]
        if {!$bridge && [lsearch $symmetric_nets $net] >= 0 && [llength $present] > 1} {
            foreach x $net_xs {
                set nearest [lindex [lsort -real [lmap cx $present {expr {abs($x - $cx)}}]] 0]
                if {abs($x) < $nearest} {
                    set bridge 1
                }
            }
        }
        if {$bridge || [llength $present] <= 1} {
            dict set result $net [list [hull [concat $net_xs $present]]]
            continue
        }
        set groups [dict create]
        foreach x $net_xs {
            set best ""
            foreach cx $present {
                if {$best eq "" || abs($x - $cx) < abs($x - $best)} {
                    set best $cx
                }
            }
            dict lappend groups $best $x
        }
        set intervals {}
        dict for {cx group} $groups {
            lappend intervals [hull [concat $group $cx]]
        }
        dict set result $net [merge_intervals $intervals]
    }
    return $result
}

# track planning

proc mirror_columned {net} {
    global columns
    if {![info exists columns($net)]} {
        return 0
    }
    set xs [lmap c $columns($net) {lindex $c 0}]
    foreach x $xs {
        if {[lsearch $xs [expr {-$x}]] < 0} {
            return 0
        }
    }
    return 1
}

proc anchored {channel net interval} {
    global anchors
    if {![info exists anchors($channel,$net)]} {
        return 0
    }
    lassign $interval low high
    foreach x $anchors($channel,$net) {
        if {$x >= $low && $x <= $high} {
            return 1
        }
    }
    return 0
}

proc fits {track low high} {
    global interval_gap
    foreach interval $track {
        lassign $interval other_low other_high
        if {$low < $other_high + $interval_gap && $other_low < $high + $interval_gap} {
            return 0
        }
    }
    return 1
}

# Pieces are {net low high track}.  A twist is {first second low high
# track}, with the first net on the track for x < 0 and on the next track
# for x > 0.
proc plan_channel {channel} {
    global tracks twists track_count bridges symmetric_nets track_order overlap_hull anchors
    global symmetric_zone symmetric_channels near_wide equal_twists near_tracks
    set intervals [channel_intervals $channel]

    # Symmetric images.  A net with a single column becomes one interval
    # across the axis, so that its image is connected and not left floating.
    # Any other net that reaches into the latch is made symmetric as well.
    foreach net [dict keys $intervals] {
        set list [dict get $intervals $net]
        if {[lsearch $symmetric_nets $net] >= 0} {
            set list [merge_intervals [concat $list [lmap i $list {mirrored $i}]]]
            if {![mirror_columned $net]} {
                set list [list [list [lindex $list 0 0] [lindex $list end 1]]]
            }
            set kept {}
            foreach i $list {
                if {[anchored $channel $net $i]} {
                    lappend kept $i
                }
            }
            set list $kept
        } elseif {[image $net] eq $net && [lsearch $symmetric_channels $channel] >= 0} {
            set widened {}
            foreach i $list {
                if {[overlapping $i [list -$symmetric_zone $symmetric_zone]]} {
                    set reach [expr {max(-[lindex $i 0], [lindex $i 1])}]
                    set i [list -$reach $reach]
                }
                lappend widened $i
            }
            set list [merge_intervals $widened]
        }
        dict set intervals $net $list
    }
    set done {}
    set units {}
    foreach net [lsort [dict keys $intervals]] {
        set mate [image $net]
        if {$mate eq $net || [lsearch $done $net] >= 0} {
            continue
        }
        lappend done $net $mate
        set own [dict get $intervals $net]
        set other {}
        if {[dict exists $intervals $mate]} {
            set other [dict get $intervals $mate]
        }
        set joined [merge_intervals [concat $own [lmap i $other {mirrored $i}]]]
        set kept {}
        foreach interval $joined {
            if {[anchored $channel $net $interval] && [anchored $channel $mate [mirrored $interval]]} {
                lappend kept $interval
            } else {
                puts stderr "layout/routing.tcl: in $channel, $net is not the image of $mate near $interval"
                if {[anchored $channel $net $interval]} {
                    lappend units [list single $net $interval]
                }
                if {[anchored $channel $mate [mirrored $interval]]} {
                    lappend units [list single $mate [mirrored $interval]]
                }
            }
        }
        set joined $kept
        dict set intervals $net $joined
        dict set intervals $mate [lmap i $joined {mirrored $i}]
        foreach interval $joined {
            set image_interval [mirrored $interval]
            if {![overlapping $interval $image_interval]} {
                lappend units [list pair $net $interval $mate $image_interval]
            } elseif {[info exists bridges($net,$channel)] || [info exists bridges($mate,$channel)]} {
                if {[info exists near_wide($channel)] && $mate in $near_wide($channel)} {
                    lappend units [list twist $mate $net [mirrored $interval]]
                } else {
                    lappend units [list twist $net $mate $interval]
                }
            } elseif {[lsearch $overlap_hull $channel] >= 0} {
                set reach [expr {max(-[lindex $interval 0], [lindex $interval 1])}]
                lappend units [list single $net [list -$reach $reach]]
                lappend units [list single $mate [list -$reach $reach]]
            } else {
                lappend units [list single $net $interval]
                lappend units [list single $mate $image_interval]
            }
        }
    }
    foreach net [lsort [dict keys $intervals]] {
        if {[image $net] ne $net} {
            continue
        }
        set list [dict get $intervals $net]
        foreach interval $list {
            lassign $interval low high
            set image_interval [mirrored $interval]
            set paired [expr {$low + $high != 0 && [lsearch $list $image_interval] >= 0}]
            if {!$paired} {
                lappend units [list single $net $interval]
            } elseif {$high < 0} {
                lappend units [list pair $net $interval $net $image_interval]
            }
        }
    }

    # The twists of the nets in equal_twists are stretched to one common
    # length on either track, so that a track beside them sees each pair alike.
    if {[info exists equal_twists($channel)]} {
        set wide 0
        set narrow 0
        foreach unit $units {
            lassign $unit kind first second interval
            if {$kind eq "twist" && $first in $equal_twists($channel)} {
                lassign $interval low high
                set wide [expr {max($wide, -$low, $high)}]
                set narrow [expr {max($narrow, min(-$low, $high))}]
            }
        }
        set stretched {}
        foreach unit $units {
            lassign $unit kind first second interval
            if {$kind eq "twist" && $first in $equal_twists($channel)} {
                lassign $interval low high
                if {-$low >= $high} {
                    set unit [list twist $first $second [list -$wide $narrow]]
                } else {
                    set unit [list twist $first $second [list -$narrow $wide]]
                }
            }
            lappend stretched $unit
        }
        set units $stretched
    }

    # The nets of near_tracks first, next to the transistors, then twists,
    # then the nets with a fixed track, then the rest by length, each on the
    # first track with room.
    set packing {}
    set order {}
    if {[info exists track_order($channel)]} {
        set order $track_order($channel)
    }
    foreach net [lsort -unique $order] {
        set ranks [lsearch -all $order $net]
        if {[llength $ranks] > 1} {
            foreach unit $units {
                if {[lindex $unit 1] eq $net && [lindex $unit 0] eq "single"} {
                    lappend units [list again {*}[lrange $unit 1 end]]
                }
            }
        }
    }
    set ranked {}
    foreach unit $units {
        set kind [lindex $unit 0]
        set net [lindex $unit 1]
        set rank [lsearch $order $net]
        if {$kind eq "again"} {
            set rank [lindex [lsearch -all $order $net] end]
        }
        if {[info exists near_tracks($channel)] && $net in $near_tracks($channel) && $kind eq "single"} {
            set key [list -1 [lsearch $near_tracks($channel) $net] 0]
        } elseif {$kind eq "twist"} {
            set key [list 0 0 0]
        } elseif {$rank >= 0} {
            set key [list 1 $rank 0]
        } else {
            set width 0
            foreach {part_net interval} [lrange $unit 1 end] {
                set width [expr {max($width, [lindex $interval 1] - [lindex $interval 0])}]
            }
            set key [list 2 0 [expr {-$width}]]
        }
        lappend ranked [list $key $unit]
    }
    set ranked [lsort -command {apply {{a b} {
        foreach x [lindex $a 0] y [lindex $b 0] {
            if {$x != $y} {return [expr {$x < $y ? -1 : 1}]}
        }
        return 0
    }}} $ranked]
    set last_twist -10
    foreach item $ranked {
        lassign $item key unit
        set kind [lindex $unit 0]
        if {$kind eq "twist"} {
            lassign $unit - first second interval
            lassign $interval low high
            set low_track [list [list $low [expr {-$low}]]]
            set high_track [list [list [expr {-$high}] $high]]
            for {set t [expr {max(0, $last_twist + 3)}]} {1} {incr t} {
                if {[fits [lindex $packing $t] $low [expr {-$low}]]
                        && [fits [lindex $packing [expr {$t + 1}]] [expr {-$high}] $high]} {
                    break
                }
            }
            while {[llength $packing] < $t + 2} {
                lappend packing {}
            }
            lset packing $t [concat [lindex $packing $t] $low_track]
            lset packing [expr {$t + 1}] [concat [lindex $packing [expr {$t + 1}]] $high_track]
            lappend twists($channel) [list $first $second $low $high $t]
            set last_twist $t
            continue
        }
        set parts [lrange $unit 1 end]
        if {$kind in {single again}} {
            set parts [lrange $unit 1 2]
        }
        set rank [lindex $key 1]
        set start [expr {[lindex $key 0] == 1 ? $rank : 0}]
        for {set t $start} {1} {incr t} {
            set free 1
            foreach {part_net interval} $parts {
                if {![fits [lindex $packing $t] {*}$interval]} {
                    set free 0
                }
            }
            if {$free} {
                break
            }
        }
        while {[llength $packing] <= $t} {
            lappend packing {}
        }
        foreach {part_net interval} $parts {
            lset packing $t [concat [lindex $packing $t] [list $interval]]
            lappend tracks($channel) [list $part_net {*}$interval $t]
        }
    }
    set track_count($channel) [llength $packing]
}

proc plan_tracks {} {
    global channel_index tracks twists
    foreach channel [array names channel_index] {
        set tracks($channel) {}
        set twists($channel) {}
        plan_channel $channel
    }
}

proc channel_height {channel} {
    global track_count track_pitch track_margin
    set count [expr {max($track_count($channel), 1)}]
    return [expr {2 * $track_margin + ($count - 1) * $track_pitch}]
}

proc track_position {channel t} {
    global channel_edge channel_side track_pitch track_margin
    if {$channel_side($channel) eq "down"} {
        return [expr {$channel_edge($channel) - $track_margin - $t * $track_pitch}]
    }
    return [expr {$channel_edge($channel) + $track_margin + $t * $track_pitch}]
}

# Pieces of a net in a channel as {low high y group}.  The two halves of a
# twisted net share a group.
proc net_pieces {channel net} {
    global tracks twists twist_reach
    set pieces {}
    set k 0
    foreach piece $tracks($channel) {
        lassign $piece piece_net low high t
        if {$piece_net eq $net} {
            lappend pieces [list $low $high [track_position $channel $t] "$channel,$k"]
        }
        incr k
    }
    foreach twist $twists($channel) {
        lassign $twist first second low high t
        set near [track_position $channel $t]
        set far [track_position $channel [expr {$t + 1}]]
        set group "$channel,twist$k"
        if {$net eq $first} {
            lappend pieces [list $low -$twist_reach $near $group] [list $twist_reach $high $far $group]
        } elseif {$net eq $second} {
            lappend pieces [list -$high -$twist_reach $far $group] [list $twist_reach [expr {-$low}] $near $group]
        }
        incr k
    }
    return $pieces
}

proc piece_y {channel net x} {
    foreach piece [net_pieces $channel $net] {
        lassign $piece low high y
        if {$x >= $low && $x <= $high} {
            return $y
        }
    }
    error "net $net has no track at x = $x in channel $channel"
}

proc draw_tracks {} {
    global tracks twists twist_reach
    foreach channel [array names tracks] {
        foreach piece $tracks($channel) {
            lassign $piece net low high t
            set y [track_position $channel $t]
            rect m2 [expr {$low + 8}] [expr {$y - 28}] [expr {$high - 8}] [expr {$y + 28}]
        }
        foreach twist $twists($channel) {
            lassign $twist first second low high t
            draw_twist [track_position $channel $t] [track_position $channel [expr {$t + 1}]] \
                $low $high
        }
    }
}

# The first net changes track through a metal 3 jog, the second through a
# short metal 2 jog on the axis.
proc draw_twist {near far low high} {
    global twist_reach
    set c $twist_reach
    rect m2 [expr {$low + 8}] [expr {$near - 28}] -$c [expr {$near + 28}]
    rect m2 $c [expr {$far - 28}] [expr {$high - 8}] [expr {$far + 28}]
    via2_at -$c $near
    via2_at $c $far
    rect m3 [expr {-$c - 34}] [expr {$near - 34}] [expr {$c + 34}] [expr {$near + 34}]
    rect m3 [expr {$c - 34}] [expr {min($near, $far) - 34}] [expr {$c + 34}] [expr {max($near, $far) + 34}]
    rect m2 [expr {8 - $high}] [expr {$far - 28}] 14 [expr {$far + 28}]
    rect m2 -14 [expr {min($near, $far)}] 14 [expr {max($near, $far)}]
    rect m2 -14 [expr {$near - 28}] [expr {-$low - 8}] [expr {$near + 28}]
}

proc stub {x from to} {
    rect m1 [expr {$x - 23}] $from [expr {$x + 23}] $to
}

proc draw_pin {pin} {
    global rail_y row_base
    set x [dict get $pin x]
    set edge [expr {$row_base([dict get $pin row]) + [dict get $pin edge]}]
    set channel [dict get $pin channel]
    if {[dict get $pin kind] eq "tap"} {
        set edge [expr {$rail_y($channel) + 62}]
    }
    if {[dict get $pin kind] eq "rail"} {
        stub $x $rail_y($channel) $edge
        return
    }
    set ys [piece_ys $channel [dict get $pin net] $x]
    set far [lindex $ys 0]
    foreach y $ys {
        if {abs($y - $edge) > abs($far - $edge)} {
            set far $y
        }
        via1_at $x $y
    }
    stub $x $far $edge
}

# A net drawn on two tracks of a channel has a via on each at every pin.
proc piece_ys {channel net x} {
    set ys {}
    foreach piece [net_pieces $channel $net] {
        lassign $piece low high y
        if {$x >= $low && $x <= $high} {
            lappend ys $y
        }
    }
    if {$ys eq ""} {
        error "net $net has no track at x = $x in channel $channel"
    }
    return $ys
}

proc draw_pins {} {
    global pins
    foreach pin $pins {
        if {[dict get $pin kind] ne "strap"} {
            draw_pin $pin
        }
    }
}

proc gate_strap {name net} {
    global pins row_base
    set found 0
    foreach pin $pins {
        if {[dict get $pin owner] eq $name && [dict get $pin kind] eq "strap"} {
            set x [dict get $pin x]
            set y [piece_y [dict get $pin channel] $net $x]
            stub $x [expr {$row_base([dict get $pin row]) + [dict get $pin edge]}] $y
            via1_at $x $y
            incr found
        }
    }
    if {!$found} {
        error "$name has no gate to strap"
    }
}

# Each column has a via2 on every piece of its net that it crosses in the
# channels of its span, and reaches the extra points in column_ends.
# The track positions of a net that a column at x meets in the channels
# from low to high.
proc column_tracks {net x low high} {
    global channel_index
    set ys {}
    foreach channel [array names channel_index] {
        set index $channel_index($channel)
        if {$index < $low || $index > $high} {
            continue
        }
        foreach piece [net_pieces $channel $net] {
            lassign $piece plow phigh y
            if {$x >= $plow && $x <= $phigh} {
                lappend ys $y
            }
        }
    }
    return $ys
}

proc draw_columns {} {
    global columns column_ends
    foreach net [array names columns] {
        foreach column $columns($net) {
            lassign $column x low high
            set ys [column_tracks $net $x $low $high]
            foreach y $ys {
                via2_at $x $y
            }
            if {[info exists column_ends($net,$x)]} {
                lappend ys {*}$column_ends($net,$x)
            }
            if {[llength $ys] < 2} {
                error "the column of $net at $x reaches [llength $ys] of its tracks"
            }
            set ys [lsort -integer $ys]
            rect m3 [expr {$x - 34}] [expr {[lindex $ys 0] - 34}] [expr {$x + 34}] [expr {[lindex $ys end] + 34}]
        }
    }
}

proc group_root {parent key} {
    while {[dict get $parent $key] ne $key} {
        set key [dict get $parent $key]
    }
    return $key
}

proc join_groups {parent keys} {
    set first [group_root $parent [lindex $keys 0]]
    foreach key [lrange $keys 1 end] {
        set root [group_root $parent $key]
        if {$root ne $first} {
            dict set parent $root $first
        }
    }
    return $parent
}

# Every piece of a net must end up in one connected group, through its
# columns, its pins and its jogs.  A net split by the planner is an error,
# not a silent open.
proc check_connections {} {
    global pins columns channel_index jogs
    foreach net [lsort -unique [lmap pin $pins {dict get $pin net}]] {
        set parent [dict create]
        set items {}
        foreach channel [array names channel_index] {
            foreach piece [net_pieces $channel $net] {
                lappend items [list $channel {*}$piece]
                dict set parent [lindex $piece 3] [lindex $piece 3]
            }
        }
        if {$items eq ""} {
            continue
        }
        set links {}
        if {[info exists columns($net)]} {
            foreach column $columns($net) {
                lassign $column x low high
                lappend links [list $x $low $high {}]
            }
        }
        foreach pin $pins {
            if {[dict get $pin net] eq $net && [dict get $pin kind] ne "rail"} {
                set index $channel_index([dict get $pin channel])
                lappend links [list [dict get $pin x] $index $index {}]
            }
        }
        foreach jog $jogs {
            lassign $jog channel x near far
            set index $channel_index($channel)
            lappend links [list $x $index $index \
                [list [track_position $channel $near] [track_position $channel $far]]]
        }
        foreach link $links {
            lassign $link x low high ys
            set keys {}
            foreach item $items {
                lassign $item channel plow phigh y group
                set index $channel_index($channel)
                if {$index >= $low && $index <= $high && $x >= $plow && $x <= $phigh
                        && ($ys eq "" || [lsearch $ys $y] >= 0)} {
                    lappend keys $group
                }
            }
            if {[llength $keys] > 1} {
                set parent [join_groups $parent $keys]
            }
        }
        set roots [lsort -unique [lmap item $items {group_root $parent [lindex $item 4]}]]
        if {[llength $roots] > 1} {
            error "net $net is drawn in [llength $roots] separate parts"
        }
    }
}

# net label on bare metal 2, over the via of a pin
proc label_net {net} {
    global pins
    foreach pin [lsort -command {apply {{a b} {string compare [dict get $a channel] [dict get $b channel]}}} $pins] {
        if {[dict get $pin net] ne $net || [dict get $pin kind] ne "track"} {
            continue
        }
        set x [dict get $pin x]
        set y [piece_y [dict get $pin channel] $net $x]
        box values [expr {$x - 4}] [expr {$y - 20}] [expr {$x + 4}] [expr {$y + 20}]
        label $net c m2
        return
    }
    error "net $net has no pin on a track to carry its label"
}
