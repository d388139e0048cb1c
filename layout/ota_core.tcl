# OTA core layout

# Grid and spacing
set tap_width 0.5
set track_pitch 0.6
set track_width 0.3
set spine_pitch 0.8
set row_gap 1.2
set segment_gap 0.4
set device_margin 1.0

# Name the same net on the other side of the pair
proc partner {net} {
    set pairs {xp xn outp outn sensep sensen foldp foldn gatep gaten sinkp sinkn boostp boostn}
    set index [lsearch $pairs $net]
    if {$index >= 0} {return [lindex $pairs [expr {$index ^ 1}]]}
    if {[regexp {^(.*)_([pn])$} $net -> stem side]} {
        return ${stem}_[expr {$side eq "p" ? "n" : "p"}]
    }
    return $net
}

# Spine columns, nearest to the rows first
# The right columns are the left ones with every net swapped for its partner,
# so each spine has the mirror image of its neighbours on the other side. The
# shared nets have a spine on both sides, and the tail runs up the centre line
# between its symmetric stubs. The folding nodes run over the rows, just
# outside their outermost stub. The top plate and the sense port come next,
# so that their spines sit beside the narrow rows they serve and their
# tracks stay short. The sink and NMOS booster spines come last, outside the
# wide sink row, so that they do not push the others out. The sense node has
# two spines on each side, because the sinks in the top row return their
# 60 uA through it to the sense devices at the bottom.
set near_left {foldp xp sensep gatep outp sidea_p sideb_p btail_p mirror_p boostp sinkp}
set far_left {sense sense refsense vocm icm vfold vbn vbpc vbp vdd vss}
set near_right [lmap net $near_left {partner $net}]
set far_right [lmap net $far_left {partner $net}]
set inner {foldp foldn}
set centre {tail}
set ports {vdd vss xp xn outp outn sensep sensen vocm vbp vbpc vfold vbn icm}
set probes {tail foldp foldn sinkp sinkn gatep gaten sense}

# Paint one rectangle
proc rect {layer x0 y0 x1 y1} {
    box values [format %.3f $x0] [format %.3f $y0] [format %.3f $x1] [format %.3f $y1]
    paint $layer
}

# Draw a via with its metal pads
proc via {level x y} {
    set lower [lindex {m1 m2 m3 m4} [expr {$level - 1}]]
    set upper [lindex {m2 m3 m4 m5} [expr {$level - 1}]]
    rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Place one generator device with its gate contacts on top
# The generator puts the cell's lower left corner at the box, and a PMOS cell
# starts at its n-well, 0.31 um out from the diffusion, so offset by that.
# Finger width w is per finger. Diffusion contact j sits at x + 0.15 + j (l + 0.38).
proc segment {name kind x diff_bottom w l fingers} {
    set well [expr {$kind eq "pmos" ? 0.31 : 0.0}]
    set x0 [expr {$x - $well}]
    set y0 [expr {$diff_bottom - max(0.18, $well)}]
    box values [format %.3f $x0] [format %.3f $y0] [format %.3f $x0] [format %.3f $y0]
    magic::gencell sg13g2::sg13_lv_$kind $name w $w l $l nf $fingers \
        guard 0 gate_ring 0 conn_gates 0 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 full_metal 1 doports 0
    return [expr {$x + $fingers * ($l + 0.38) + 0.3}]
}

# Width of a row with its tap ring
proc row_width {segments} {
    global tap_width device_margin segment_gap
    set width [expr {2 * ($tap_width + $device_margin) - $segment_gap}]
    foreach segment $segments {
        lassign $segment w l gates
        set width [expr {$width + [llength $gates] * ($l + 0.38) + 0.3 + $segment_gap}]
    }
    return $width
}

# Leftmost and rightmost stub of every net in a row, from the row centre
proc stub_reach {segments reach_name} {
    global tap_width device_margin segment_gap
    upvar $reach_name reach
    set x [expr {-[row_width $segments] / 2.0 + $tap_width + $device_margin}]
    foreach segment $segments {
        lassign $segment w l gates diffs
        set pitch [expr {$l + 0.38}]
        set j 0
        foreach net $diffs {
            set xc [expr {$x + 0.15 + $j * $pitch}]
            lappend reach($net) $xc
            incr j
        }
        set j 0
        foreach net $gates {
            lappend reach($net) [expr {$x + 0.15 + ($l / 2.0 + 0.19) + $j * $pitch}]
            incr j
        }
        set x [expr {$x + [llength $gates] * $pitch + 0.3 + $segment_gap}]
    }
}

# Draw a tap ring
proc tap_ring {kind x0 y0 x1 y1} {
    global tap_width
    if {$kind eq "nmos"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    set inset [expr {($tap_width - 0.26) / 2.0}]
    set sides [list \
        $x0 $y0 $x1 [expr {$y0 + $tap_width}] \
        $x0 [expr {$y1 - $tap_width}] $x1 $y1 \
        $x0 $y0 [expr {$x0 + $tap_width}] $y1 \
        [expr {$x1 - $tap_width}] $y0 $x1 $y1]
    foreach {a0 b0 a1 b1} $sides {
        rect $diffusion $a0 $b0 $a1 $b1
        rect m1 $a0 $b0 $a1 $b1
    }
    foreach {a0 b0 a1 b1} $sides {
        rect $contact [expr {$a0 + $inset}] [expr {$b0 + $inset}] \
            [expr {$a1 - $inset}] [expr {$b1 - $inset}]
    }
}

# Reach of a track over its stubs, out to its spines
proc span {net x_first x_last} {
    global spine_x
    if {[info exists spine_x($net)]} {
        foreach x $spine_x($net) {
            set x_first [expr {min($x_first, $x)}]
            set x_last [expr {max($x_last, $x)}]
        }
    }
    return [list $x_first $x_last]
}

# Run a Metal2 track and tie it to the spines of its net
proc track {net y x_first x_last} {
    global spine_x spine_ends track_width
    if {[info exists spine_x($net)]} {
        foreach x $spine_x($net) {
            via 2 $x $y
            lappend spine_ends($net,$x) $y
        }
    }
    rect m2 [expr {$x_first - 0.15}] [expr {$y - $track_width / 2.0}] \
        [expr {$x_last + 0.15}] [expr {$y + $track_width / 2.0}]
}

# Stack the track nets of a row in slots
# A slot is one track height. It holds one net, or a net and its partner where
# their tracks stay on their own sides. Nets missing from the given order are
# added after it, each with its partner.
proc stack {order segments position} {
    set all {}
    foreach segment $segments {
        lappend all {*}[lindex $segment $position]
    }
    set slots $order
    set placed [concat {*}$order]
    foreach net $all {
        foreach each [list $net [partner $net]] {
            if {$each ni $all || $each in $placed} continue
            lappend slots $each
            lappend placed $each
        }
    }
    return $slots
}

# How far the stubs of each net run from the devices
# Where two partners sit in different slots, every stub that reaches the
# nearer of the two runs on to the farther one, so that the stubs of each
# side cross the same tracks as those of the other.
proc stub_ends {heights_name sign} {
    upvar $heights_name height
    foreach net [array names height] {
        set end($net) [expr {$sign * $height($net)}]
    }
    set changed 1
    while {$changed} {
        set changed 0
        foreach net [array names height] {
            set twin [partner $net]
            if {$twin eq $net || ![info exists height($twin)]} continue
            set near [expr {min($sign * $height($net), $sign * $height($twin))}]
            set far [expr {max($sign * $height($net), $sign * $height($twin))}]
            foreach other [array names end] {
                if {$end($other) > $near - 0.001 && $end($other) < $far - 0.001} {
                    set end($other) $far
                    set changed 1
                }
            }
        }
    }
    foreach net [array names end] {
        set end($net) [expr {$sign * $end($net)}]
    }
    return [array get end]
}

# Length over which two tracks lie side by side
proc beside {a b} {
    lassign $a a0 a1
    lassign $b b0 b1
    return [expr {max(0.0, min($a1, $b1) - max($a0, $b0))}]
}

# Compare the neighbours of every sided track with those of its partner
# Each net must have the partner of every neighbour of its partner's track, over
# the same length, in the next slots. Two slots away, behind a track that
# shields most of the field, a difference is only printed.
proc check_mirror {name slots reach_name} {
    upvar $reach_name reach
    set count [llength $slots]
    set faults {}
    set done {}
    for {set k 0} {$k < $count} {incr k} {
        foreach net [lindex $slots $k] {
            set twin [partner $net]
            if {$twin eq $net || $twin in $done} continue
            lappend done $net
            foreach side [list $net $twin] {
                set m -1
                for {set j 0} {$j < $count} {incr j} {
                    if {$side in [lindex $slots $j]} {set m $j}
                }
                if {$m < 0} break
                foreach distance {1 2} {
                    set near($side,$distance) {}
                    foreach j [list [expr {$m - $distance}] [expr {$m + $distance}]] {
                        if {$j < 0 || $j >= $count} continue
                        foreach other [lindex $slots $j] {
                            if {$other eq [partner $side]} continue
                            set length [beside $reach($m,$side) $reach($j,$other)]
                            if {$length <= 0} continue
                            set key [expr {$side eq $net ? $other : [partner $other]}]
                            if {[dict exists $near($side,$distance) $key]} {
                                set length [expr {$length + [dict get $near($side,$distance) $key]}]
                            }
                            dict set near($side,$distance) $key $length
                        }
                    }
                }
            }
            if {$m < 0} continue
            foreach distance {1 2} {
                set keys [lsort -unique [concat [dict keys $near($net,$distance)] [dict keys $near($twin,$distance)]]]
                foreach key $keys {
                    set a [expr {[dict exists $near($net,$distance) $key] ? [dict get $near($net,$distance) $key] : 0.0}]
                    set b [expr {[dict exists $near($twin,$distance) $key] ? [dict get $near($twin,$distance) $key] : 0.0}]
                    if {abs($a - $b) <= 0.05} continue
                    set text [format "%s: %s and %s differ beside %s, %d slot(s) away: %.2f against %.2f um" \
                        $name $net $twin $key $distance $a $b]
                    if {$distance == 1} {
                        lappend faults $text
                    } else {
                        puts "note: $text"
                    }
                }
            }
        }
    }
    return $faults
}

# Place a row of segments inside its own tap ring, centred on x = 0
# A segment is {w l gates diffusions}, with w per finger, one gate net for every
# finger and one diffusion net for every contact column, left to right.
# Diffusion nets get Metal2 tracks below the devices, the first slot next to
# the ring, and gate nets above, the first slot next to the devices. A supply
# may take more than one slot. Its stubs go to the slot nearest the devices,
# and the others are quiet tracks from spine to spine.
proc row {name kind y0 segments} {
    global tap_width track_pitch segment_gap device_margin row_gap gate_order diff_order mirror_faults
    set supply [expr {$kind eq "nmos" ? "vss" : "vdd"}]
    set row_x [expr {-[row_width $segments] / 2.0}]
    set x1 [expr {-$row_x}]
    puts "placing row $name"

    # Stack the tracks
    set diff_slots [stack [expr {[info exists diff_order($name)] ? $diff_order($name) : {}}] $segments 3]
    set gate_slots [stack [expr {[info exists gate_order($name)] ? $gate_order($name) : {}}] $segments 2]
    set w_max 0
    foreach segment $segments {
        lassign $segment w l gates diffs
        if {[llength $diffs] != [llength $gates] + 1} {
            error "$name: [llength $gates] gates need [expr {[llength $gates] + 1}] diffusions"
        }
        if {$w > $w_max} {set w_max $w}
    }

    # Set track and device heights
    set first_track [expr {$y0 + $tap_width + 0.6}]
    set k 0
    foreach slot $diff_slots {
        foreach net $slot {set diff_y($net) [expr {$first_track + $k * $track_pitch}]}
        incr k
    }
    set diff_bottom [expr {$first_track + ([llength $diff_slots] - 1) * $track_pitch + 0.8}]
    set poly_top [expr {$diff_bottom + $w_max + 0.37}]
    set k [llength $gate_slots]
    foreach slot [lreverse $gate_slots] {
        incr k -1
        foreach net $slot {set gate_y($net) [expr {$poly_top + 0.5 + $k * $track_pitch}]}
    }
    set y1 [expr {$poly_top + 0.5 + ([llength $gate_slots] - 1) * $track_pitch + 0.6 + $tap_width}]
    array set diff_end [stub_ends diff_y -1]
    array set gate_end [stub_ends gate_y 1]

    # Place segments and draw stubs
    set x [expr {$row_x + $tap_width + $device_margin}]
    set index 0
    foreach segment $segments {
        lassign $segment w l gates diffs
        set pitch [expr {$l + 0.38}]
        set x_next [segment ${name}_$index $kind $x $diff_bottom $w $l [llength $gates]]
        set j 0
        foreach net $diffs {
            set xc [expr {$x + 0.15 + $j * $pitch}]
            set yt $diff_y($net)
            rect m1 [expr {$xc - 0.13}] [expr {$diff_end($net) - 0.15}] [expr {$xc + 0.13}] [expr {$diff_bottom + 0.3}]
            via 1 $xc $yt
            lappend diff_x($net) $xc
            incr j
        }
        set j 0
        foreach net $gates {
            set xc [expr {$x + 0.15 + ($l / 2.0 + 0.19) + $j * $pitch}]
            set yt $gate_y($net)
            rect m1 [expr {$xc - 0.13}] [expr {$diff_bottom + $w + 0.14}] [expr {$xc + 0.13}] [expr {$gate_end($net) + 0.15}]
            via 1 $xc $yt
            lappend gate_x($net) $xc
            incr j
        }
        set x [expr {$x_next + $segment_gap}]
        incr index
    }

    # Find the reach of every track
    # Each track also covers the mirror image of its partner's reach, so that
    # a net lies beside every neighbour over the same length as its partner,
    # even where a common-centroid row puts the two sides' stubs apart.
    foreach kind_of {diff gate} base [list $first_track [expr {$poly_top + 0.5}]] {
        set k 0
        foreach slot [set ${kind_of}_slots] {
            set y [expr {$base + $k * $track_pitch}]
            foreach net $slot {
                set stubs [lindex [array get ${kind_of}_x $net] 1]
                set stub_y [lindex [array get ${kind_of}_y $net] 1]
                if {$stubs ne {} && abs($y - $stub_y) < 0.001} {
                    set own($kind_of,$net) [span $net [tcl::mathfunc::min {*}$stubs] [tcl::mathfunc::max {*}$stubs]]
                    set slot_of($kind_of,$net) $k
                } elseif {$net in {vdd vss}} {
                    set reach($kind_of,$k,$net) [span $net $row_x $x1]
                } else {
                    error "$name: $net has a slot but no stubs there"
                }
                set height($kind_of,$k,$net) $y
            }
            incr k
        }
    }
    foreach key [array names own] {
        lassign [split $key ,] kind_of net
        lassign $own($key) x_first x_last
        set twin [partner $net]
        if {[info exists own($kind_of,$twin)]} {
            lassign $own($kind_of,$twin) twin_first twin_last
            set x_first [expr {min($x_first, -$twin_last)}]
            set x_last [expr {max($x_last, -$twin_first)}]
        }
        set reach($kind_of,$slot_of($key),$net) [list $x_first $x_last]
    }

    # Check the slots and the mirror
    foreach kind_of {diff gate} {
        set slots [set ${kind_of}_slots]
        set k 0
        foreach slot $slots {
            foreach a $slot {
                foreach b $slot {
                    if {$a ne $b && [string compare $a $b] < 0} {
                        lassign $reach($kind_of,$k,$a) a0 a1
                        lassign $reach($kind_of,$k,$b) b0 b1
                        if {min($a1, $b1) - max($a0, $b0) > -0.6} {
                            error "$name: $a and $b share a slot but their tracks meet"
                        }
                    }
                }
            }
            incr k
        }
        array unset local
        foreach key [array names reach $kind_of,*] {
            set local([join [lrange [split $key ,] 1 end] ,]) $reach($key)
        }
        lappend mirror_faults {*}[check_mirror "$name $kind_of" $slots local]
    }

    # Run tracks to the spines
    foreach key [array names reach] {
        lassign [split $key ,] kind_of k net
        track $net $height($key) {*}$reach($key)
    }

    # Draw the tap ring and tie it to the supply spine
    tap_ring $kind $row_x $y0 $x1 $y1
    set ring_y [expr {$y0 + $tap_width / 2.0}]
    set ring_left [expr {$row_x + $tap_width / 2.0}]
    set ring_right [expr {$x1 - $tap_width / 2.0}]
    via 1 $ring_left $ring_y
    via 1 $ring_right $ring_y
    track $supply $ring_y {*}[span $supply $ring_left $ring_right]
    if {$kind eq "pmos"} {
        set margin [expr {$row_gap / 2.0}]
        rect nwell [expr {$row_x - $margin}] [expr {$y0 - $margin}] [expr {$x1 + $margin}] [expr {$y1 + $margin}]
    }
    return $y1
}

# Place a MIM capacitor beside the spine of its top plate net
# The top plate steps down from TopMetal1 to the spine through a Metal5
# island, and the bottom plate leaves through a tab to the vss spine on Metal4.
# Via4 keeps 0.81 um from the MIM (MIM.i), so it sits on the tab, not the plate.
proc mim {name net side w yc} {
    global spine_x spine_ends
    set s [expr {$side eq "left" ? 1.0 : -1.0}]
    set x [lindex $spine_x($net) 0]
    set plate [expr {$w + 1.2}]
    set near [expr {$x + $s * 2.3}]
    set far [expr {$near + $s * $plate}]
    set x0 [expr {min($near, $far)}]
    set y0 [expr {$yc - $plate / 2.0}]

    # Place the capacitor
    box values [format %.3f $x0] [format %.3f $y0] [format %.3f $x0] [format %.3f $y0]
    magic::gencell sg13g2::cap_cmim $name w $w l $w doports 0

    # Step the top plate down to its spine
    rect m3 [expr {$x - 0.15}] [expr {$yc - 0.15}] [expr {$x + 0.15}] [expr {$yc + 0.15}]
    via 3 $x $yc
    set x4 [expr {$x + $s * 0.5}]
    rect m4 [expr {min($x, $x4) - 0.15}] [expr {$yc - 0.15}] [expr {max($x, $x4) + 0.15}] [expr {$yc + 0.15}]
    via 4 $x4 $yc
    set x5 [expr {$x + $s * 1.21}]
    rect m5 [expr {min($x4, $x5) - 0.31}] [expr {$yc - 0.31}] [expr {max($x4, $x5) + 0.31}] [expr {$yc + 0.31}]
    set cap_inner [expr {$near + $s * 0.8 + $s * 0.5}]
    rect m6 [expr {min($x5, $cap_inner) - 0.82}] [expr {$yc - 0.82}] [expr {max($x5, $cap_inner) + 0.82}] [expr {$yc + 0.82}]
    rect via5 [expr {$x5 - 0.31}] [expr {$yc - 0.31}] [expr {$x5 + 0.31}] [expr {$yc + 0.31}]
    lappend spine_ends($net,$x) $yc

    # Tie the bottom plate to vss
    set tab [expr {$near - $s * 1.0}]
    set yb [expr {$y0 + 0.5}]
    rect m5 [expr {min($near, $tab)}] $y0 [expr {max($near, $tab)}] [expr {$y0 + 1.0}]
    set xv [expr {$near - $s * 0.5}]
    via 4 $xv $yb
    foreach xs $spine_x(vss) {
        if {$xs * $s < 0} break
    }
    rect m4 [expr {min($xs, $xv) - 0.15}] [expr {$yb - 0.15}] [expr {max($xs, $xv) + 0.15}] [expr {$yb + 0.15}]
    via 3 $xs $yb
    lappend spine_ends(vss,$xs) $yb
}

# Draw every spine and label its net on the first one
# A spine runs as far as the mirror image of its partner's, so that the two
# lie beside the same neighbours.
proc spines {} {
    global ports probes spine_x spine_ends
    foreach net [lsort [array names spine_x]] {
        set first 1
        foreach x $spine_x($net) {
            if {![info exists spine_ends($net,$x)]} continue
            set ys $spine_ends($net,$x)
            set twin [partner $net]
            set twin_x [format %.3f [expr {-$x}]]
            foreach each [lindex [array get spine_x $twin] 1] {
                if {[format %.3f $each] eq $twin_x && [info exists spine_ends($twin,$each)]} {
                    lappend ys {*}$spine_ends($twin,$each)
                }
            }
            set ys [lsort -real $ys]
            rect m3 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.8}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.15}]

            # Label clear of the vias, since Magic moves a label that lands on a via onto the via layer
            if {$first && ($net in $ports || $net in $probes)} {
                set y [expr {[lindex $ys 0] - 0.5}]
                box values [format %.3f $x] [format %.3f $y] [format %.3f $x] [format %.3f $y]
                label $net c m3
                if {$net in $ports} {port make}
            }
            set first 0
        }
    }
}

# Track order where both sides share a row
# Nets that stay on their own side share a slot with their partner. Where both
# sides run across the row, their part of the order reads the same from either
# end with the sides swapped, and a quiet track or a shared net lies between
# the two sides. A row whose two sides differ in neighbours fails to build.
# The common-centroid row pairs (input, source, cascode) swap the sides from one
# row to the next, so that each side gets the same distance to the devices and
# to the ring in all. The sense gates sit either side of vocm, and the input
# gates have vss on both sides, with vss between each of them and vfold.
set gate_order(cmfb_sense) {vss sensep vocm sensen vss}
set diff_order(booster_tail) {vss {btail_p btail_n}}
set gate_order(input_abba) {vss xp vss vfold vss xn vss {foldp foldn}}
set diff_order(input_abba) {{sidea_p sidea_n} {btail_p btail_n} {sideb_p sideb_n} vss foldp tail foldn vss}
set gate_order(input_baab) {vss xn vss xp vss}
set diff_order(input_baab) {vss foldn tail foldp vss}
set diff_order(source_a) {vdd foldp vdd foldn vdd {boostp boostn}}
set diff_order(source_b) {vdd foldn vdd foldp vdd}
set gate_order(cascode_a) {vdd gatep gaten vdd}
set diff_order(cascode_a) {foldp outp vdd outn foldn}
set gate_order(cascode_b) {vdd gaten gatep vdd}
set diff_order(cascode_b) {foldn outn vdd outp foldp}
set diff_order(booster_pmos) {vdd {sidea_p sidea_n} {sideb_p sideb_n} {gatep gaten} {mirror_p mirror_n}}
set gate_order(nmos_cascode) {vss {mirror_p mirror_n} {boostp boostn}}
set diff_order(nmos_cascode) {vss {gatep gaten} {mirror_p mirror_n} {sinkp sinkn} {outp outn}}
set gate_order(sink) {{sinkp sinkn} vss icm}
set diff_order(sink) {vss sinkp sense sinkn vss {boostp boostn}}

# Rows, bottom to top
# Each row lists its segments left to right, with the outp side on the left.
set rows {}

# CMFB sense devices and reference
# XM2 and XM3 (4.8 um in 4 fingers each) pair up on the four sense drains, ABBA
# twice, and XM5 (4.8 um in 4) takes the outer drains, so all three share one
# centroid.
lappend rows cmfb_sense nmos {
    {1.2 1.0
        {vss vocm vocm sensep sensen sensen sensep sensep sensen sensen sensep vocm vocm vss}
        {vss vss refsense vss sense vss sense vss sense vss sense vss refsense vss vss}}
}

# CMFB tail XM1 and its copy XM4
# Both are 96 um in 16 fingers, A BB AA BB A over B AA BB AA B in two-finger
# units. The diffusion breaks where the sources differ.
lappend rows cmfb_tail_a nmos {
    {6.0 2.0 {vss} {vss vss}}
    {6.0 2.0 {icm icm} {sense tail sense}}
    {6.0 2.0 {icm icm icm icm} {refsense icm refsense icm refsense}}
    {6.0 2.0 {icm icm icm icm} {sense tail sense tail sense}}
    {6.0 2.0 {icm icm icm icm} {refsense icm refsense icm refsense}}
    {6.0 2.0 {icm icm} {sense tail sense}}
    {6.0 2.0 {vss} {vss vss}}
}
lappend rows cmfb_tail_b nmos {
    {6.0 2.0 {vss} {vss vss}}
    {6.0 2.0 {icm icm} {refsense icm refsense}}
    {6.0 2.0 {icm icm icm icm} {sense tail sense tail sense}}
    {6.0 2.0 {icm icm icm icm} {refsense icm refsense icm refsense}}
    {6.0 2.0 {icm icm icm icm} {sense tail sense tail sense}}
    {6.0 2.0 {icm icm} {refsense icm refsense}}
    {6.0 2.0 {vss} {vss vss}}
}

# Booster tails
# XB3 of each booster is 9 um in 3 fingers, the two sharing ground.
lappend rows booster_tail nmos {
    {3.0 2.0 {vss} {vss vss}}
    {3.0 2.0 {vbn vbn vbn vbn vbn vbn} {btail_p vss btail_p vss btail_n vss btail_n}}
    {3.0 2.0 {vss} {vss vss}}
}

# Input pair cross-quad and booster input pairs
# XM1 and XM2 are 20 um in 4 fingers, ABBA over BAAB. XB1 and XB2 of each
# booster share their tail at the ends of the upper row, XB1 outside.
lappend rows input_abba nmos {
    {6.0 0.5 {vss} {vss vss}}
    {6.0 0.5 {foldp vfold} {sidea_p btail_p sideb_p}}
    {5.0 0.3 {vss} {vss vss}}
    {5.0 0.3 {xp xn xn xp} {foldp tail foldn tail foldp}}
    {5.0 0.3 {vss} {vss vss}}
    {6.0 0.5 {vfold foldn} {sideb_n btail_n sidea_n}}
    {6.0 0.5 {vss} {vss vss}}
}
lappend rows input_baab nmos {
    {5.0 0.3 {vss} {vss vss}}
    {5.0 0.3 {xn xp xp xn} {foldn tail foldp tail foldn}}
    {5.0 0.3 {vss} {vss vss}}
}

# PMOS folding sources and booster loads
# XM3 and XM4 are 96 um in 12 fingers of 8 um, ABBAAB over BAABBA in
# two-finger units. XM13 and XM14 are 4.8 um in 1 finger, one at each end.
lappend rows source_a pmos {
    {4.8 1.0 {vbp} {boostp vdd}}
    {4.8 1.0 {vdd} {vdd vdd}}
    {8.0 1.0
        {vdd vbp vbp vbp vbp vbp vbp vbp vbp vbp vbp vbp vbp vdd}
        {vdd vdd foldp vdd foldn vdd foldn vdd foldp vdd foldp vdd foldn vdd vdd}}
    {4.8 1.0 {vdd} {vdd vdd}}
    {4.8 1.0 {vbp} {vdd boostn}}
}
lappend rows source_b pmos {
    {8.0 1.0
        {vdd vbp vbp vbp vbp vbp vbp vbp vbp vbp vbp vbp vbp vdd}
        {vdd vdd foldn vdd foldp vdd foldp vdd foldn vdd foldn vdd foldp vdd vdd}}
}

# PMOS cascodes
# XM5 and XM6 are 48 um in 12 fingers of 4 um, A BB AA B over B AA BB A in
# two-finger units.
lappend rows cascode_a pmos {
    {4.0 0.3 {vdd} {vdd vdd}}
    {4.0 0.3 {gatep gatep} {foldp outp foldp}}
    {4.0 0.3 {gaten gaten gaten gaten} {foldn outn foldn outn foldn}}
    {4.0 0.3 {gatep gatep gatep gatep} {foldp outp foldp outp foldp}}
    {4.0 0.3 {gaten gaten} {foldn outn foldn}}
    {4.0 0.3 {vdd} {vdd vdd}}
}
lappend rows cascode_b pmos {
    {4.0 0.3 {vdd} {vdd vdd}}
    {4.0 0.3 {gaten gaten} {foldn outn foldn}}
    {4.0 0.3 {gatep gatep gatep gatep} {foldp outp foldp outp foldp}}
    {4.0 0.3 {gaten gaten gaten gaten} {foldn outn foldn outn foldn}}
    {4.0 0.3 {gatep gatep} {foldp outp foldp}}
    {4.0 0.3 {vdd} {vdd vdd}}
}

# Booster loads and cascodes
# XB4 and XB5 are 24 um in 3 fingers of 8 um side by side, XB6 and XB7
# 12 um in 3 fingers of 4 um. The outp booster is the mirror image of the outn one.
lappend rows booster_pmos pmos {
    {8.0 1.0 {vdd} {vdd vdd}}
    {8.0 1.0 {vbp vbp vbp vbp vbp vbp} {sidea_p vdd sidea_p vdd sideb_p vdd sideb_p}}
    {4.0 0.5 {vbpc vbpc vbpc} {gatep sidea_p gatep sidea_p}}
    {4.0 0.5 {vbpc vbpc vbpc} {mirror_p sideb_p mirror_p sideb_p}}
    {4.0 0.5 {vdd} {vdd vdd}}
    {4.0 0.5 {vdd} {vdd vdd}}
    {4.0 0.5 {vbpc vbpc vbpc} {sideb_n mirror_n sideb_n mirror_n}}
    {4.0 0.5 {vbpc vbpc vbpc} {sidea_n gaten sidea_n gaten}}
    {8.0 1.0 {vbp vbp vbp vbp vbp vbp} {sideb_n vdd sideb_n vdd sidea_n vdd sidea_n}}
    {8.0 1.0 {vdd} {vdd vdd}}
}

# NMOS cascodes and booster mirrors
# XM7 and XM8 are 9 um in 3 fingers, mirrored about the row centre. XB8 and
# XB9 are 3 um in 1 finger on a shared ground, at the ends.
lappend rows nmos_cascode nmos {
    {3.0 1.0 {vss} {vss vss}}
    {3.0 1.0 {mirror_p mirror_p} {gatep vss mirror_p}}
    {3.0 0.5 {vss} {vss vss}}
    {3.0 0.5 {boostp boostp boostp} {sinkp outp sinkp outp}}
    {3.0 0.5 {boostn boostn boostn} {outn sinkn outn sinkn}}
    {3.0 0.5 {vss} {vss vss}}
    {3.0 1.0 {mirror_n mirror_n} {mirror_n vss gaten}}
    {3.0 1.0 {vss} {vss vss}}
}

# Output sinks and cascode boosters
# The CMFB sinks XM6 and XM7 are 48 um in 8 fingers of 6 um, ABBAABBA in
# two-finger units on the sense node. XM11 and XM12 are 3 um in 1 finger of
# 2 um length, one at each end.
lappend rows sink nmos {
    {3.0 2.0 {sinkp} {boostp vss}}
    {3.0 2.0 {vss} {vss vss}}
    {6.0 2.0 {vss} {vss vss}}
    {6.0 2.0
        {icm icm icm icm icm icm icm icm icm icm icm icm icm icm icm icm}
        {sense sinkp sense sinkn sense sinkn sense sinkp sense sinkp sense sinkn sense sinkn sense sinkp sense}}
    {6.0 2.0 {vss} {vss vss}}
    {3.0 2.0 {vss} {vss vss}}
    {3.0 2.0 {sinkn} {vss boostn}}
}

# Assign spines
# A near spine sits just outside the widest row that its net enters, and each
# column keeps its spines in order and apart.
foreach {name kind segments} $rows {
    set width [row_width $segments]
    stub_reach $segments reach
    foreach segment $segments {
        foreach net [concat [lindex $segment 2] [lindex $segment 3]] {
            if {![info exists net_width($net)] || $net_width($net) < $width} {
                set net_width($net) $width
            }
        }
    }
    set all_width [expr {max([info exists all_width] ? $all_width : 0, $width)}]
}
foreach {column side} [list $near_left -1 $near_right 1] {
    set x 0.0
    foreach net $column {
        if {$net in $inner} {
            set edge [expr {[tcl::mathfunc::max {*}[lmap each $reach($net) {expr {$side * $each}}]] + 0.5}]
        } else {
            set edge [expr {$net_width($net) / 2.0 + 1.0}]
        }
        set x [expr {max($x + $spine_pitch, $edge)}]
        set spine_x($net) [expr {$side * $x}]
    }
    set near_edge($side) $x
}
set far_start [expr {max($near_edge(-1), $near_edge(1), $all_width / 2.0 + 1.0 - $spine_pitch)}]
foreach {column side} [list $far_left -1 $far_right 1] {
    set x $far_start
    foreach net $column {
        set x [expr {$x + $spine_pitch}]
        lappend spine_x($net) [expr {$side * $x}]
    }
}
foreach net $centre {
    set spine_x($net) 0.0
}

set mirror_faults {}
cellname create ota_core
load ota_core

# Place the rows
set y 0.0
foreach {name kind segments} $rows {
    set row_bottom($name) $y
    set y [expr {[row $name $kind $y $segments] + $row_gap}]
    set row_top($name) [expr {$y - $row_gap}]
}

# Place the MIM capacitors over the upper rows
# XC1 of each booster (11.5 um) holds gatep or gaten, XC4 and XC5 (5 um) the
# NMOS cascode gates. Only Metal1 to Metal4 run under them.
set y [expr {$row_bottom(booster_pmos) + 0.5}]
foreach {net w} {gate 11.5 boost 5.0} {
    set yc [expr {$y + ($w + 1.2) / 2.0}]
    mim mim_${net}p ${net}p left $w $yc
    mim mim_${net}n ${net}n right $w $yc
    set y [expr {$y + $w + 1.2 + 3.0}]
}

# Draw spines and labels
spines

# Stop on a row whose two sides differ
if {[llength $mirror_faults] > 0} {
    puts [join $mirror_faults \n]
    error "[llength $mirror_faults] track(s) differ from their partners"
}

# Write the GDS
select top cell
lassign [box values] x0 y0 x1 y1
puts [format "ota_core: %.2f x %.2f um, %.0f um2" [expr {$x1 - $x0}] [expr {$y1 - $y0}] \
    [expr {($x1 - $x0) * ($y1 - $y0)}]]
gds write ota_core
puts "wrote ota_core.gds"
quit -noprompt
