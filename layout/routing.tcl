# pitches and margins
set track_pitch 96
set track_margin 60
set column_pitch 140

proc add_pin {net channel x edge kind row owner} {
    global pins
    lappend pins [dict create net $net channel $channel x $x edge $edge kind $kind \
        row $row owner $owner]
}

proc net_channels {} {
    global pins channel_index
    set channels [dict create]
    foreach pin $pins {
        set net [dict get $pin net]
        if {[dict get $pin kind] eq "rail"} {
            continue
        }
        if {![dict exists $channels $net] || [lsearch [dict get $channels $net] [dict get $pin channel]] < 0} {
            dict lappend channels $net [dict get $pin channel]
        }
    }
    return $channels
}

proc channel_span {channels} {
    global channel_index
    set indices {}
    foreach channel $channels {
        lappend indices $channel_index($channel)
    }
    set indices [lsort -integer $indices]
    return [list [lindex $indices 0] [lindex $indices end]]
}

proc column_free {x low high} {
    global columns keepouts column_pitch
    foreach {net column} [array get columns] {
        lassign $column cx clow chigh
        if {$low <= $chigh && $clow <= $high && abs($x - $cx) < $column_pitch} {
            return 0
        }
    }
    foreach keepout $keepouts {
        lassign $keepout kx1 kx2 klow khigh
        if {$low <= $khigh && $klow <= $high && $x > $kx1 && $x < $kx2} {
            return 0
        }
    }
    return 1
}

proc fix_column {net x low high} {
    global columns
    if {![column_free $x $low $high]} {
        error "the column of $net at $x collides with another column"
    }
    set columns($net) [list $x $low $high]
}

# Columns of the most constrained nets are placed first, each as close to
# the middle of its pins as the other columns and the keep-outs allow.  A
# net with a mirror partner is placed together with it, mirrored about x = 0.
proc plan_columns {xmin xmax} {
    global pins columns partner column_pitch
    set wanted [dict create]
    dict for {net channel_list} [net_channels] {
        if {[llength $channel_list] < 2} {
            continue
        }
        set xs {}
        foreach pin $pins {
            if {[dict get $pin net] eq $net && [dict get $pin kind] ne "rail"} {
                lappend xs [dict get $pin x]
            }
        }
        set xs [lsort -integer $xs]
        set middle [lindex $xs [expr {[llength $xs] / 2}]]
        lassign [channel_span $channel_list] low high
        dict set wanted $net [list [expr {$high - $low}] [expr {$middle / 10 * 10}] $low $high]
    }
    set order [lsort -integer -decreasing -stride 2 -index {1 0} $wanted]
    foreach {net item} $order {
        if {[info exists columns($net)]} {
            continue
        }
        lassign $item span middle low high
        set mate ""
        if {[info exists partner($net)] && [dict exists $wanted $partner($net)]
                && ![info exists columns($partner($net))]} {
            set mate $partner($net)
            lassign [dict get $wanted $mate] - - mate_low mate_high
        }
        set placed 0
        for {set step 0} {$step < 4000 && !$placed} {incr step} {
            foreach x [list [expr {$middle + 10 * $step}] [expr {$middle - 10 * $step}]] {
                if {$x < $xmin || $x > $xmax || ![column_free $x $low $high]} {
                    continue
                }
                if {$mate ne ""} {
                    set mirror [expr {-$x}]
                    if {$mirror < $xmin || $mirror > $xmax
                            || ![column_free $mirror $mate_low $mate_high]
                            || ($low <= $mate_high && $mate_low <= $high
                                && abs($x - $mirror) < $column_pitch)} {
                        continue
                    }
                    set columns($mate) [list $mirror $mate_low $mate_high]
                }
                set columns($net) [list $x $low $high]
                set placed 1
                break
            }
        }
        if {!$placed} {
            error "no room for the column of $net"
        }
    }
}

proc fits {track low high} {
    foreach interval $track {
        lassign $interval other_low other_high
        if {$low < $other_high + 40 && $other_low < $high + 40} {
            return 0
        }
    }
    return 1
}

# Mirror pairs are packed first, so that the two nets of a pair share a
# track where their spans allow.  Track 0 lies next to the row.
proc plan_tracks {} {
    global pins columns channel_index tracks track_count partner
    foreach channel [array names channel_index] {
        set spans [dict create]
        foreach pin $pins {
            if {[dict get $pin channel] ne $channel || [dict get $pin kind] eq "rail"} {
                continue
            }
            dict lappend spans [dict get $pin net] [dict get $pin x]
        }
        set intervals [dict create]
        set points [dict create]
        dict for {net xs} $spans {
            if {[info exists columns($net)]} {
                lappend xs [lindex $columns($net) 0]
            }
            set xs [lsort -integer -unique $xs]
            dict set intervals $net [list [expr {[lindex $xs 0] - 40}] [expr {[lindex $xs end] + 40}]]
            dict set points $net $xs
        }
        set pairs {}
        set singles {}
        dict for {net interval} $intervals {
            lassign $interval low high
            if {[info exists partner($net)] && [dict exists $intervals $partner($net)]} {
                lassign [dict get $intervals $partner($net)] mate_low mate_high
                if {$high + 40 <= $mate_low} {
                    lappend pairs [list $low $net $partner($net)]
                }
                if {$high + 40 <= $mate_low || $mate_high + 40 <= $low} {
                    continue
                }
            }
            lappend singles [list $low $net]
        }
        set packing {}
        foreach item [concat [lsort -integer -index 0 $pairs] [lsort -integer -index 0 $singles]] {
            set nets [lrange $item 1 end]
            for {set t 0} {$t <= [llength $packing]} {incr t} {
                set track [lindex $packing $t]
                set free 1
                foreach net $nets {
                    lassign [dict get $intervals $net] low high
                    if {![fits $track $low $high]} {
                        set free 0
                    }
                }
                if {$free} {
                    break
                }
            }
            foreach net $nets {
                lassign [dict get $intervals $net] low high
                lappend track [list $low $high]
                set tracks($channel,$net) [list $t $low $high [dict get $points $net]]
            }
            if {$t == [llength $packing]} {
                lappend packing $track
            } else {
                lset packing $t $track
            }
        }
        set track_count($channel) [llength $packing]
    }
}

proc channel_height {channel} {
    global track_count track_pitch track_margin
    set count [expr {max($track_count($channel), 1)}]
    return [expr {2 * $track_margin + ($count - 1) * $track_pitch}]
}

# track position
proc track_y {channel net} {
    global tracks channel_edge channel_side track_pitch track_margin
    set t [lindex $tracks($channel,$net) 0]
    if {$channel_side($channel) eq "down"} {
        return [expr {$channel_edge($channel) - $track_margin - $t * $track_pitch}]
    }
    return [expr {$channel_edge($channel) + $track_margin + $t * $track_pitch}]
}

proc draw_tracks {} {
    global tracks
    foreach key [array names tracks] {
        lassign [split $key ,] channel net
        lassign $tracks($key) t low high
        set y [track_y $channel $net]
        rect m2 [expr {$low + 8}] [expr {$y - 28}] [expr {$high - 8}] [expr {$y + 28}]
    }
}

proc stub {x from to} {
    rect m1 [expr {$x - 23}] $from [expr {$x + 23}] $to
}

proc draw_pin {pin} {
    global rail_y row_base
    set x [dict get $pin x]
    set edge [expr {$row_base([dict get $pin row]) + [dict get $pin edge]}]
    set channel [dict get $pin channel]
    if {[dict get $pin kind] eq "rail"} {
        stub $x $rail_y($channel) $edge
        return
    }
    set y [track_y $channel [dict get $pin net]]
    stub $x $y $edge
    via1_at $x $y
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
            set y [track_y [dict get $pin channel] $net]
            stub $x [expr {$row_base([dict get $pin row]) + [dict get $pin edge]}] $y
            via1_at $x $y
            incr found
        }
    }
    if {!$found} {
        error "$name has no gate to strap"
    }
}

proc draw_columns {} {
    global columns tracks column_ends
    foreach net [array names columns] {
        set x [lindex $columns($net) 0]
        set ys {}
        foreach key [array names tracks *,$net] {
            set channel [lindex [split $key ,] 0]
            set y [track_y $channel $net]
            lappend ys $y
            via2_at $x $y
        }
        if {[info exists column_ends($net)]} {
            lappend ys {*}$column_ends($net)
        }
        set ys [lsort -integer $ys]
        rect m3 [expr {$x - 34}] [expr {[lindex $ys 0] - 34}] [expr {$x + 34}] [expr {[lindex $ys end] + 34}]
    }
}

# net label on bare metal 2
proc label_net {net} {
    global tracks
    set keys [lsort [array names tracks *,$net]]
    if {$keys eq ""} {
        error "net $net has no track to carry its label"
    }
    set channel [lindex [split [lindex $keys 0] ,] 0]
    set xs [lindex $tracks([lindex $keys 0]) 3]
    set x [lindex $xs 0]
    if {[llength $xs] > 1} {
        set x [expr {($x + [lindex $xs 1]) / 2}]
    }
    set y [track_y $channel $net]
    box values [expr {$x - 4}] [expr {$y - 20}] [expr {$x + 4}] [expr {$y + 20}]
    label $net c m2
}
