# ------------------------------------------------------------------------------
# ramp_source.tcl  layout of the ramp source from the kit's generators
# ------------------------------------------------------------------------------
# Run by make layout, in build/layout:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#         ../../layout/ramp_source.tcl
# It draws four cells and the top that joins them, and writes
# ramp_source.gds:
#   ramp_source_array  the diode, the seven trim legs and the bias feed,
#                      17 x 25 units of 6/6 um in common centroid inside a
#                      ring of dummies, the three fine legs west of the
#                      ring, and the trim switches with their inverters
#   ramp_source_base   the 190 base units as one compact block
#   ramp_source_core   the cascode in its own well tied to S, the boost
#                      amplifier with its input quad and compensation, the
#                      bias sinks, the comparator bias mirror and the reset
#                      switch with its drivers
#   ramp_source_kick   the start-up kick on IBIAS with its sense mirror
#   ramp_source        the four placed, the channel of metal4 tracks
#                      between them, the S spine on metal5 and the ports
# Every device comes from the kit's generators; this script only places and
# wires them.

# ==============================================================================
# Mirror array and base block
# ==============================================================================
namespace eval ramp_array {
    variable pitch_x 7.0
    variable pitch_y 7.4

    # Unit 6/6 um pfet with guard 0 and only the top gate contact, relative to
    # its origin
    variable drn_x    3.145
    variable gate_y   3.14

    # Row tracks on metal2, relative to the unit origin
    variable ibias_lo 2.98
    variable ibias_hi 3.30
    variable track_0  2.66
    variable track_dy 0.71
    variable tap_y   -3.75

    # Vias waiting to be painted
    variable vias {}
}

# ==============================================================================
# Drawing primitives
# ==============================================================================

proc ramp_array::um {value} {
    return "[format %.3f [expr {round($value * 200.0) / 200.0}]]um"
}

proc ramp_array::rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc ramp_array::label_net {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name FreeSans 0.3um 0 0 0 c $layer
}

proc ramp_array::label_pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name FreeSans 0.4um 0 0 0 c $layer
    port make
}

# Vias are queued and painted after all metal, so no later wire paints over
# a cut. The metal1 pad runs along y on drain strips and along x on gates.
proc ramp_array::via1 {x y {along y}} {
    variable vias
    if {$along eq "y"} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    lappend vias [list via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]]
}

proc ramp_array::via2 {x y} {
    variable vias
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    lappend vias [list via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]]
}

proc ramp_array::via3 {x y} {
    variable vias
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    lappend vias [list via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]]
}

proc ramp_array::stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc ramp_array::paint_vias {} {
    variable vias
    foreach via $vias {
        rect {*}$via
    }
    set vias {}
}

# Horizontal tap strip with contacts and metal1 along its length
proc ramp_array::tap_strip {type x1 x2 yc} {
    if {$type eq "n"} {
        set diff nsubdiff
        set cont nsubdiffcont
    } else {
        set diff psubdiff
        set cont psubdiffcont
    }
    rect $diff    $x1 [expr {$yc - 0.2}] $x2 [expr {$yc + 0.2}]
    rect locali   [expr {$x1 + 0.1}] [expr {$yc - 0.11}] [expr {$x2 - 0.1}] [expr {$yc + 0.11}]
    rect $cont    [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
    rect mcon     [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
    rect metal1   [expr {$x1 + 0.1}] [expr {$yc - 0.13}] [expr {$x2 - 0.1}] [expr {$yc + 0.13}]
}

# Vertical tap column, the same cross-section turned by 90 degrees
proc ramp_array::tap_column {type xc y1 y2} {
    if {$type eq "n"} {
        set diff nsubdiff
        set cont nsubdiffcont
    } else {
        set diff psubdiff
        set cont psubdiffcont
    }
    rect $diff  [expr {$xc - 0.17}]  $y1 [expr {$xc + 0.17}]  $y2
    rect locali [expr {$xc - 0.11}]  [expr {$y1 + 0.1}] [expr {$xc + 0.11}]  [expr {$y2 - 0.1}]
    rect $cont  [expr {$xc - 0.085}] [expr {$y1 + 0.2}] [expr {$xc + 0.085}] [expr {$y2 - 0.2}]
    rect mcon   [expr {$xc - 0.085}] [expr {$y1 + 0.2}] [expr {$xc + 0.085}] [expr {$y2 - 0.2}]
    rect metal1 [expr {$xc - 0.13}]  [expr {$y1 + 0.1}] [expr {$xc + 0.13}]  [expr {$y2 - 0.1}]
}

# ==============================================================================
# Devices
# ==============================================================================

# Generates one device in the edit cell, removes the instance again and
# returns the name of the generated cell, so that copies can be placed with
# getcell.
proc ramp_array::device {type w l args} {
    set params [sky130::sky130_fd_pr__${type}_01v8_defaults]
    dict set params w $w
    dict set params l $l
    dict set params guard 0
    dict set params botc 0
    foreach {key value} $args {
        dict set params $key $value
    }
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 ramp_array_seed {*}$params
    select cell ramp_array_seed
    set cell [instance list celldef]
    delete
    select clear
    return $cell
}

# A fresh cell in memory. A plain load would read an older layout of the same
# name from disk and draw over it.
proc ramp_array::new_cell {name} {
    if {[cellname list exists $name] ne "0"} {
        cellname delete $name
    }
    cellname create $name
    load $name
}

proc ramp_array::place {cell name x y args} {
    box 0 0 0 0
    getcell $cell {*}$args child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# ==============================================================================
# Unit grid
# ==============================================================================

# Pairs of grid positions mirrored through the grid centre, nearest first.
# Each pair is {c r c' r'}.
proc ramp_array::mirror_pairs {cols rows} {
    variable pitch_x
    variable pitch_y
    set half_c [expr {($cols - 1) / 2.0}]
    set half_r [expr {($rows - 1) / 2.0}]
    set found {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set i [expr {$c - $half_c}]
            set j [expr {$r - $half_r}]
            if {$i > 0 || ($i == 0 && $j > 0)} {
                lappend found [list [expr {hypot($i * $pitch_x, $j * $pitch_y)}] $c $r]
            }
        }
    }
    set pairs {}
    foreach entry [lsort -real -index 0 $found] {
        lassign $entry distance c r
        lappend pairs [list $c $r [expr {$cols - 1 - $c}] [expr {$rows - 1 - $r}]]
    }
    return $pairs
}

proc ramp_array::track_y {index} {
    variable track_0
    variable track_dy
    return [expr {$track_0 - ($index - 1) * $track_dy}]
}

# Places the units of a grid with a dummy ring and connects each one locally.
# The array named by netvar maps "c,r" to a drain net or to dummy. Sources,
# diodes and dummies are strapped on metal1, gate and drain vias land on the
# row tracks. Returns, per row and net, the x of every gate or drain via.
proc ramp_array::draw_units {cell cols rows x0 y0 netvar trackvar} {
    variable pitch_x
    variable pitch_y
    variable drn_x
    variable gate_y
    upvar $netvar net
    upvar $trackvar track
    set hits [dict create]

    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set x [expr {$x0 + $c * $pitch_x}]
            set y [expr {$y0 + $r * $pitch_y}]
            place $cell unit_${r}_${c} $x $y
            set drain $net($c,$r)

            # Sources down to the row's tap strip
            rect metal1 [expr {$x - 3.26}] [expr {$y - 3.62}] [expr {$x - 3.03}] [expr {$y - 3.18}]

            if {$drain eq "dummy"} {
                rect metal1 [expr {$x + 3.03}] [expr {$y - 3.62}] [expr {$x + 3.26}] [expr {$y - 3.18}]
                rect metal1 [expr {$x - 3.26}] [expr {$y + 2.80}] [expr {$x - 2.90}] [expr {$y + 3.255}]
                continue
            }

            via1 $x [expr {$y + $gate_y}] x
            dict lappend hits "$r IBIAS" $x
            if {$drain eq "IBIAS"} {
                rect metal1 [expr {$x + 2.90}] [expr {$y + 2.80}] [expr {$x + 3.26}] [expr {$y + 3.255}]
                continue
            }
            via1 [expr {$x + $drn_x}] [expr {$y + [track_y $track($drain)]}]
            dict lappend hits "$r $drain" [expr {$x + $drn_x}]
        }
    }
    return $hits
}

# Metal2 track of one net along one row, from x1 to x2
proc ramp_array::track {row_y index x1 x2} {
    variable ibias_lo
    variable ibias_hi
    if {$index == 0} {
        rect metal2 $x1 [expr {$row_y + $ibias_lo}] $x2 [expr {$row_y + $ibias_hi}]
    } else {
        set yc [expr {$row_y + [track_y $index]}]
        rect metal2 $x1 [expr {$yc - 0.15}] $x2 [expr {$yc + 0.15}]
    }
}

# An n-tap strip under each row, strapped in metal1 to two VDDA via stacks
# east of the units
proc ramp_array::tap_rows {rows x0 y0 x_west x_vdda1 x_vdda2} {
    variable pitch_y
    variable tap_y
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$y0 + $r * $pitch_y + $tap_y}]
        tap_strip n [expr {$x0 - 3.3}] $x_west $y
        rect metal1 [expr {$x_west - 0.2}] [expr {$y - 0.13}] [expr {$x_vdda2 + 0.4}] [expr {$y + 0.13}]
        stack $x_vdda1 $y
        stack $x_vdda2 $y
    }
}

# The IBIAS gate track of every inner row, from the west edge to a via on
# the IBIAS bus at x_ibias
proc ramp_array::gate_tracks {hits rows y0 x_ibias} {
    variable pitch_y
    variable gate_y
    for {set r 1} {$r < $rows - 1} {incr r} {
        set y [expr {$y0 + $r * $pitch_y}]
        set xs_row [dict get $hits "$r IBIAS"]
        track $y 0 [expr {[tcl::mathfunc::min {*}$xs_row] - 0.3}] [expr {$x_ibias + 0.3}]
        via2 $x_ibias [expr {$y + $gate_y}]
    }
}

proc ramp_array::centroids {netvar cols rows} {
    upvar $netvar net
    set half_c [expr {($cols - 1) / 2.0}]
    set half_r [expr {($rows - 1) / 2.0}]
    set names {}
    foreach key [array names net] {
        lassign [split $key ,] c r
        set name $net($key)
        if {$name eq "dummy"} {
            continue
        }
        if {$name ni $names} {
            lappend names $name
            set count($name) 0
            set sum_c($name) 0.0
            set sum_r($name) 0.0
        }
        incr count($name)
        set sum_c($name) [expr {$sum_c($name) + $c - $half_c}]
        set sum_r($name) [expr {$sum_r($name) + $r - $half_r}]
    }
    foreach name [lsort -dictionary $names] {
        puts [format "%-6s %4d units  centroid %+.3f %+.3f pitches from the centre" \
            $name $count($name) [expr {$sum_c($name) / $count($name)}] \
            [expr {$sum_r($name) / $count($name)}]]
    }
}

# Connects the units of one net that sit on a ring around the array centre
# by a tree that follows the ring. Neighbouring drains of a row form a
# cluster on one metal2 track, and every cluster hops on metal3 to the
# nearest cluster in the next row towards the centre row. Clusters with no
# such neighbour are roots and hop to y_link, where they take a via to
# metal4. Every hop of a net is offset from a drain by the same amount, so
# hops of different nets never share an x. Returns the x of the root hops.
proc ramp_array::collect_tree {hits name index rows centre_row y0 offset y_link} {
    variable pitch_x
    variable pitch_y

    # Clusters, each a list {row xs}
    set clusters {}
    for {set r 1} {$r < $rows - 1} {incr r} {
        if {![dict exists $hits "$r $name"]} {
            continue
        }
        set group {}
        foreach x [lsort -real [dict get $hits "$r $name"]] {
            if {[llength $group] > 0 && $x - [lindex $group end] > 2.5 * $pitch_x} {
                lappend clusters [list $r $group]
                set group {}
            }
            lappend group $x
        }
        lappend clusters [list $r $group]
    }

    # Parent of each cluster and the x of its hop
    set ends [dict create]
    set hops {}
    set roots {}
    for {set number 0} {$number < [llength $clusters]} {incr number} {
        lassign [lindex $clusters $number] r xs
        dict lappend ends $number {*}$xs
        set lo [lindex $xs 0]
        set hi [lindex $xs end]
        set step [expr {$r < $centre_row ? 1 : -1}]
        set parent -1
        set gap 1e9
        if {$r != $centre_row} {
            for {set other 0} {$other < [llength $clusters]} {incr other} {
                lassign [lindex $clusters $other] r_other xs_other
                if {$r_other != $r + $step} {
                    continue
                }
                set distance [expr {max([lindex $xs_other 0] - $hi, $lo - [lindex $xs_other end], 0)}]
                if {$distance < $gap} {
                    set gap $distance
                    set parent $other
                    set parent_xs $xs_other
                }
            }
        }
        if {$parent < 0} {
            set x_hop [expr {[lindex $xs end] + $offset}]
            lappend roots $number $x_hop
            continue
        }
        set best [lindex $xs 0]
        foreach x [concat $xs $parent_xs] {
            set to_child  [expr {max($lo - $x, $x - $hi, 0)}]
            set to_parent [expr {max([lindex $parent_xs 0] - $x, $x - [lindex $parent_xs end], 0)}]
            set to_best_child  [expr {max($lo - $best, $best - $hi, 0)}]
            set to_best_parent [expr {max([lindex $parent_xs 0] - $best, $best - [lindex $parent_xs end], 0)}]
            if {$to_child + $to_parent < $to_best_child + $to_best_parent} {
                set best $x
            }
        }
        set x_hop [expr {$best + $offset}]
        lappend hops $number $parent $x_hop
    }

    # Tracks, hops between rows and hops up to the link
    foreach {child parent x_hop} $hops {
        dict lappend ends $child $x_hop
        dict lappend ends $parent $x_hop
    }
    foreach {number x_hop} $roots {
        dict lappend ends $number $x_hop
    }
    dict for {number xs} $ends {
        set r [lindex $clusters $number 0]
        track [expr {$y0 + $r * $pitch_y}] $index [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    }
    set x_roots {}
    foreach {child parent x_hop} $hops {
        set y1 [expr {$y0 + [lindex $clusters $child 0] * $pitch_y + [track_y $index]}]
        set y2 [expr {$y0 + [lindex $clusters $parent 0] * $pitch_y + [track_y $index]}]
        hop $x_hop $y1 $y2
    }
    foreach {number x_hop} $roots {
        set y1 [expr {$y0 + [lindex $clusters $number 0] * $pitch_y + [track_y $index]}]
        hop $x_hop $y1 $y_link link
        lappend x_roots $x_hop
    }
    return $x_roots
}

# Metal3 from a metal2 track to another track, or up to a metal4 link
proc ramp_array::hop {x y1 y2 {to track}} {
    rect metal3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
    via2 $x $y1
    if {$to eq "track"} {
        via2 $x $y2
    } else {
        via3 $x $y2
    }
}

# ==============================================================================
# ramp_source_array
# ==============================================================================

proc draw_ramp_array {} {
    set px $ramp_array::pitch_x
    set py $ramp_array::pitch_y

    # Grid of 17 x 25 units inside one ring of dummies
    set cols 19
    set rows 27
    set x0 3.6
    set y0 5.7
    set cc [expr {($cols - 1) / 2}]
    set rc [expr {($rows - 1) / 2}]
    set yc [expr {$y0 + $rc * $py}]

    ramp_array::new_cell ramp_source_array
    set unit   [ramp_array::device pfet 6 6]
    set switch [ramp_array::device pfet 0.42 0.5]
    set inv_p  [ramp_array::device pfet 1 0.15]
    set inv_n  [ramp_array::device nfet 0.5 0.15]

    # Point-symmetric placement
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set net($c,$r) dummy
        }
    }
    set net($cc,$rc) leg0
    set order {}
    foreach k {1 2 3 4 5 6} {
        lappend order leg$k [expr {1 << ($k - 1)}]
    }
    lappend order nbias 16 IBIAS 127
    set pairs [ramp_array::mirror_pairs [expr {$cols - 2}] [expr {$rows - 2}]]
    set next 0
    foreach {name count} $order {
        for {set n 0} {$n < $count} {incr n} {
            lassign [lindex $pairs $next] c1 r1 c2 r2
            set net([expr {$c1 + 1}],[expr {$r1 + 1}]) $name
            set net([expr {$c2 + 1}],[expr {$r2 + 1}]) $name
            incr next
        }
    }
    ramp_array::centroids net $cols $rows

    # Track of each drain net within a row. The first track stays empty to
    # keep the legs off the gate track, and legs of neighbouring rings are
    # not put on neighbouring tracks.
    set track(IBIAS) 0
    foreach {name index} {leg3 2 leg6 3 leg2 4 leg5 5 leg1 6 leg4 7 leg0 8 nbias 9} {
        set track($name) $index
    }

    # East side, west to east
    set x_array [expr {$x0 + ($cols - 1) * $px + 3.6}]
    set x_ibias [expr {$x_array + 1.35}]
    set x_nbias [expr {$x_array + 3.2}]
    set x_vdda1 [expr {$x_array + 5.0}]
    set x_vdda2 [expr {$x_array + 6.6}]
    set xs      [expr {$x_array + 8.8}]
    set x_east  [expr {$xs + 5.3}]
    set y_bottom [expr {$y0 - 5.7}]
    set y_top    [expr {$y0 + ($rows - 1) * $py + 4.7}]

    # Units
    set hits [ramp_array::draw_units $unit $cols $rows $x0 $y0 net track]

    # Fine legs west of the ring, each one device turned by 90 degrees, so
    # that its channel runs along y and its gate contact faces the ring. Each
    # row gives the leg, w and l, the tap strip that takes its source and
    # the side of the device it lies on, the row whose gate track reaches
    # the gate, and the x of the drain's riser.
    set fine_legs {
        0  2  20   8  below   9  -1.6
        2  6  7.5  11 below   11 -4.4
        1  6  15   15 above   13 -3.0
    }
    # Turned, the generator's device has its diffusion 0.18 um west of its
    # origin and the centre of its gate contact w/2 + 0.14 um east of it.
    # The three gate contacts share one x, 1.16 um west of the tap strips.
    set x_gate [expr {$x0 - 4.46}]
    set y_ends {}
    foreach {leg w l tap_row tap_side gate_row x_riser} $fine_legs {
        set cell [ramp_array::device pfet $w $l]
        set y_tap [expr {$y0 + $tap_row * $py + $ramp_array::tap_y}]
        set sign  [expr {$tap_side eq "below" ? 1 : -1}]
        set x [expr {$x_gate - 0.14 - $w / 2.0}]
        set y [expr {$y_tap + $sign * (0.5 + $l / 2.0)}]
        ramp_array::place $cell xfine$leg $x $y 90
        set x_left  [expr {$x - $w / 2.0 - 0.18}]
        set x_right [expr {$x + $w / 2.0 - 0.18}]
        lappend y_ends [expr {$y - $l / 2.0}] [expr {$y + $l / 2.0}]

        # Gate onto the row's IBIAS track
        ramp_array::via1 $x_gate [expr {$y0 + $gate_row * $py + $ramp_array::gate_y}]
        dict lappend hits "$gate_row IBIAS" $x_gate

        # Source out past the gate contact's end, then along the tap strip
        set y_source [expr {$y - $sign * ($l / 2.0 + 0.145)}]
        set y_strap [expr {$y_tap - $sign * 0.13}]
        ramp_array::rect metal1 $x_left [expr {min($y_source, $y_strap)}] $x_right [expr {max($y_source, $y_strap)}]
        ramp_array::rect metal1 $x_left [expr {$y_tap - 0.13}] [expr {$x0 - 3.1}] [expr {$y_tap + 0.13}]

        # Drain up the riser to the link of its switch
        set y_drain [expr {$y + $sign * ($l / 2.0 + 0.145)}]
        set y_link  [expr {$yc + (3 - 7 - $leg) * 2.0 - 0.58}]
        ramp_array::via1 $x_riser $y_drain x
        ramp_array::hop $x_riser $y_drain $y_link link
        ramp_array::rect metal4 [expr {$x_riser - 0.2}] [expr {$y_link - 0.2}] [expr {$xs - 0.195}] [expr {$y_link + 0.2}]
        ramp_array::via3 [expr {$xs - 0.395}] $y_link
        ramp_array::rect metal3 [expr {$xs - 0.9}] [expr {$y_link - 0.2}] [expr {$xs - 0.2}] [expr {$y_link + 0.2}]
        ramp_array::label_net fine$leg metal4 [expr {$xs - 1.2}] [expr {$y_link - 0.2}] [expr {$xs - 0.8}] [expr {$y_link + 0.2}]
    }
    ramp_array::rect nwell [expr {$x0 - 11.6}] [expr {[tcl::mathfunc::min {*}$y_ends] - 1.0}] \
        [expr {$x0 - 3.5}] [expr {[tcl::mathfunc::max {*}$y_ends] + 1.0}]

    # Taps and well
    ramp_array::tap_rows $rows $x0 $y0 [expr {$x_array - 0.11}] $x_vdda1 $x_vdda2
    ramp_array::rect nwell [expr {$x0 - 3.6}] [expr {$y0 - 4.3}] [expr {$xs + 2.8}] [expr {$y0 + ($rows - 1) * $py + 3.5}]

    # Gate tracks to the IBIAS bus
    ramp_array::gate_tracks $hits $rows $y0 $x_ibias

    # Trim legs and feed. One metal4 line per net joins the roots of its
    # tree, spaced well apart from the others to keep the coupling between
    # legs low, and runs on to the switch or to the nbias bus.
    foreach k {0 1 2 3 4 5 6} {
        set y_link [expr {$yc + (3 - $k) * 2.0 - 0.58}]
        set roots [ramp_array::collect_tree $hits leg$k $track(leg$k) $rows $rc $y0 \
            [expr {0.8 * ($k - 4)}] $y_link]
        ramp_array::rect metal4 [expr {[tcl::mathfunc::min {*}$roots] - 0.2}] [expr {$y_link - 0.2}] \
            [expr {$xs - 0.195}] [expr {$y_link + 0.2}]
        ramp_array::via3 [expr {$xs - 0.395}] $y_link
        ramp_array::rect metal3 [expr {$xs - 0.9}] [expr {$y_link - 0.2}] [expr {$xs - 0.2}] [expr {$y_link + 0.2}]
        ramp_array::label_net leg$k metal4 [expr {$xs - 1.2}] [expr {$y_link - 0.2}] [expr {$xs - 0.8}] [expr {$y_link + 0.2}]
    }

    set y_nbias [expr {$yc + 7.42}]
    set roots [ramp_array::collect_tree $hits nbias $track(nbias) $rows $rc $y0 2.4 $y_nbias]
    ramp_array::rect metal4 [expr {[tcl::mathfunc::min {*}$roots] - 0.2}] [expr {$y_nbias - 0.2}] \
        [expr {$x_nbias + 0.2}] [expr {$y_nbias + 0.2}]
    ramp_array::via3 $x_nbias $y_nbias

    # Trim switches and inverters, one slice per bit, the fine bits below
    for {set k 0} {$k < 10} {incr k} {
        set y [expr {$yc + (3 - $k) * 2.0 - 0.40}]
        if {$k < 7} {
            lassign [list xsw$k xt$k trim_n$k TRIM$k] switch_name inverter gate_net pin
        } else {
            set j [expr {$k - 7}]
            lassign [list xfsw$j xf$j ftrim_n$j FTRIM$j] switch_name inverter gate_net pin
        }
        ramp_array::place $switch $switch_name $xs $y
        ramp_array::place $inv_p ${inverter}_p [expr {$xs + 1.3}] [expr {$y + 0.15}]
        ramp_array::place $inv_n ${inverter}_n [expr {$xs + 4.3}] [expr {$y + 0.42}]

        # Leg in, S out
        ramp_array::rect metal1 [expr {$xs - 0.525}] [expr {$y - 0.34}] [expr {$xs - 0.265}] [expr {$y - 0.02}]
        ramp_array::stack [expr {$xs - 0.395}] [expr {$y - 0.18}]
        ramp_array::rect metal1 [expr {$xs + 0.265}] [expr {$y - 0.34}] [expr {$xs + 0.525}] [expr {$y - 0.02}]
        ramp_array::stack [expr {$xs + 0.395}] [expr {$y - 0.18}]

        # trim_n: switch gate, inverter drains
        ramp_array::rect metal1 [expr {$xs - 0.23}] [expr {$y + 0.235}] [expr {$xs + 1.195}] [expr {$y + 0.465}]
        ramp_array::via1 [expr {$xs + 1.08}] [expr {$y - 0.30}]
        ramp_array::rect metal2 [expr {$xs + 0.92}] [expr {$y - 0.45}] [expr {$xs + 4.65}] [expr {$y - 0.15}]
        ramp_array::rect metal2 [expr {$xs + 4.39}] [expr {$y - 0.45}] [expr {$xs + 4.65}] [expr {$y + 0.425}]
        ramp_array::via1 [expr {$xs + 4.52}] [expr {$y + 0.265}]
        ramp_array::label_net $gate_net metal2 [expr {$xs + 2.8}] [expr {$y - 0.45}] [expr {$xs + 3.2}] [expr {$y - 0.15}]

        # TRIM input to both gates and out to the east edge
        ramp_array::rect metal1 [expr {$xs + 1.14}] [expr {$y + 0.66}] [expr {$xs + 1.46}] [expr {$y + 0.92}]
        ramp_array::rect metal1 [expr {$xs + 4.14}] [expr {$y + 0.66}] [expr {$xs + 4.46}] [expr {$y + 0.92}]
        ramp_array::via1 [expr {$xs + 1.3}] [expr {$y + 0.79}] x
        ramp_array::via1 [expr {$xs + 4.3}] [expr {$y + 0.79}] x
        ramp_array::rect metal2 [expr {$xs + 1.14}] [expr {$y + 0.64}] $x_east [expr {$y + 0.94}]
        ramp_array::label_pin $pin metal2 [expr {$x_east - 0.6}] [expr {$y + 0.64}] $x_east [expr {$y + 0.94}]

        # Supplies from the tap columns
        ramp_array::rect metal1 [expr {$xs + 1.405}] [expr {$y - 0.53}] [expr {$xs + 2.22}] [expr {$y - 0.20}]
        ramp_array::rect metal1 [expr {$xs + 3.37}] [expr {$y + 0.015}] [expr {$xs + 4.195}] [expr {$y + 0.515}]
    }
    set y_low  [expr {$yc - 12.98}]
    set y_high [expr {$yc + 6.80}]
    ramp_array::tap_column n [expr {$xs + 2.22}] $y_low $y_high
    ramp_array::tap_column p [expr {$xs + 3.37}] $y_low $y_high
    ramp_array::rect metal1 [expr {$xs + 2.09}] [expr {$y_high - 0.5}] [expr {$xs + 2.35}] [expr {$yc + 9.7}]
    ramp_array::rect metal1 [expr {$xs + 3.24}] [expr {$yc - 15.7}] [expr {$xs + 3.50}] [expr {$y_low + 0.5}]
    ramp_array::stack [expr {$xs + 2.22}] [expr {$yc + 9.5}]
    ramp_array::stack [expr {$xs + 3.37}] [expr {$yc - 15.5}]

    # Buses and pins
    ramp_array::rect metal3 [expr {$x_array + 0.6}] [expr {$y0 + $py + 2.4}] [expr {$x_array + 2.1}] $y_top
    ramp_array::via2 $x_ibias [expr {$y_top - 0.5}]
    ramp_array::rect metal2 [expr {$x_array + 0.6}] [expr {$y_top - 1.0}] $x_east $y_top
    ramp_array::label_pin IBIAS metal2 [expr {$x_east - 1.0}] [expr {$y_top - 1.0}] $x_east $y_top

    ramp_array::rect metal3 [expr {$x_array + 2.7}] $y_bottom [expr {$x_array + 3.7}] [expr {$y_nbias + 0.3}]
    ramp_array::via2 $x_nbias [expr {$y_bottom + 0.5}]
    ramp_array::rect metal2 [expr {$x_array + 2.7}] $y_bottom $x_east [expr {$y_bottom + 1.0}]
    ramp_array::label_pin nbias metal2 [expr {$x_east - 1.0}] $y_bottom $x_east [expr {$y_bottom + 1.0}]

    ramp_array::rect metal3 [expr {$x_array + 4.3}] [expr {$y0 - 4.1}] [expr {$x_array + 7.3}] \
        [expr {$y0 + ($rows - 1) * $py - 3.4}]
    ramp_array::rect metal3 [expr {$x_array + 4.3}] [expr {$yc + 8.5}] $x_east [expr {$yc + 10.5}]
    ramp_array::label_pin VDDA metal3 [expr {$x_east - 2.0}] [expr {$yc + 8.5}] $x_east [expr {$yc + 10.5}]

    ramp_array::rect metal3 [expr {$xs + 2.9}] [expr {$yc - 16.5}] $x_east [expr {$yc - 14.5}]
    ramp_array::label_pin VSSA metal3 [expr {$x_east - 2.0}] [expr {$yc - 16.5}] $x_east [expr {$yc - 14.5}]

    ramp_array::rect metal3 [expr {$xs + 0.225}] [expr {$yc - 12.88}] [expr {$xs + 1.325}] [expr {$yc + 5.72}]
    ramp_array::rect metal3 [expr {$xs + 0.225}] $yc $x_east [expr {$yc + 1.2}]
    ramp_array::label_pin S metal3 [expr {$x_east - 1.2}] $yc $x_east [expr {$yc + 1.2}]

    ramp_array::paint_vias
    select top cell
    puts [format "ramp_source_array  %.2f x %.2f um" \
        [expr {[lindex [box values] 2] / 200.0 - [lindex [box values] 0] / 200.0}] \
        [expr {[lindex [box values] 3] / 200.0 - [lindex [box values] 1] / 200.0}]]
    select clear
}

# ==============================================================================
# ramp_source_base
# ==============================================================================

proc draw_ramp_base {} {
    set px $ramp_array::pitch_x
    set py $ramp_array::pitch_y

    # 14 x 14 grid, 190 units and six dummies in the corners, inside a ring
    set cols 16
    set rows 16
    set x0 3.6
    set y0 7.7

    ramp_array::new_cell ramp_source_base
    set unit [ramp_array::device pfet 6 6]

    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set net($c,$r) dummy
        }
    }
    set pairs [ramp_array::mirror_pairs [expr {$cols - 2}] [expr {$rows - 2}]]
    foreach pair [lrange $pairs 0 94] {
        lassign $pair c1 r1 c2 r2
        set net([expr {$c1 + 1}],[expr {$r1 + 1}]) S
        set net([expr {$c2 + 1}],[expr {$r2 + 1}]) S
    }
    set track(S) 9

    set x_array [expr {$x0 + ($cols - 1) * $px + 3.6}]
    set x_ibias [expr {$x_array + 1.1}]
    set x_vdda1 [expr {$x_array + 2.7}]
    set x_vdda2 [expr {$x_array + 3.7}]
    set x_s     [expr {$x_array + 5.3}]
    set x_east  [expr {$x_array + 5.8}]
    set y_bottom [expr {$y0 - 7.7}]
    set y_top    [expr {$y0 + ($rows - 1) * $py + 4.7}]

    set hits [ramp_array::draw_units $unit $cols $rows $x0 $y0 net track]

    ramp_array::tap_rows $rows $x0 $y0 [expr {$x_array - 0.11}] $x_vdda1 $x_vdda2
    ramp_array::rect nwell 0 [expr {$y0 - 4.3}] [expr {$x_array + 0.2}] [expr {$y0 + ($rows - 1) * $py + 3.5}]

    # Gate tracks to the IBIAS bus, drain tracks to the S bus
    ramp_array::gate_tracks $hits $rows $y0 $x_ibias
    for {set r 1} {$r < $rows - 1} {incr r} {
        set y [expr {$y0 + $r * $py}]
        set xs_row [dict get $hits "$r S"]
        ramp_array::track $y $track(S) [expr {[tcl::mathfunc::min {*}$xs_row] - 0.3}] [expr {$x_s + 0.3}]
        ramp_array::via2 $x_s [expr {$y + [ramp_array::track_y $track(S)]}]
    }

    # Buses and pins
    ramp_array::rect metal3 [expr {$x_array + 0.6}] [expr {$y0 + $py + 2.4}] [expr {$x_array + 1.6}] $y_top
    ramp_array::via2 $x_ibias [expr {$y_top - 0.5}]
    ramp_array::rect metal2 [expr {$x_array + 0.6}] [expr {$y_top - 1.0}] $x_east $y_top
    ramp_array::label_pin IBIAS metal2 [expr {$x_east - 1.0}] [expr {$y_top - 1.0}] $x_east $y_top

    ramp_array::rect metal3 [expr {$x_array + 2.2}] $y_bottom [expr {$x_array + 4.2}] \
        [expr {$y0 + ($rows - 1) * $py - 3.4}]
    ramp_array::via2 $x_vdda1 [expr {$y_bottom + 1.0}]
    ramp_array::via2 $x_vdda2 [expr {$y_bottom + 1.0}]
    ramp_array::rect metal2 [expr {$x_array + 2.2}] $y_bottom $x_east [expr {$y_bottom + 2.0}]
    ramp_array::label_pin VDDA metal2 [expr {$x_east - 1.0}] $y_bottom $x_east [expr {$y_bottom + 2.0}]

    set y_s1 [expr {$y0 + $py + [ramp_array::track_y $track(S)] - 0.3}]
    set y_s2 [expr {$y0 + ($rows - 2) * $py + [ramp_array::track_y $track(S)] + 0.3}]
    ramp_array::rect metal3 [expr {$x_array + 4.8}] $y_s1 $x_east $y_s2
    ramp_array::label_pin S metal3 [expr {$x_array + 4.8}] [expr {($y_s1 + $y_s2) / 2 - 0.5}] \
        $x_east [expr {($y_s1 + $y_s2) / 2 + 0.5}]

    ramp_array::paint_vias
    select top cell
    puts [format "ramp_source_base   %.2f x %.2f um" \
        [expr {[lindex [box values] 2] / 200.0 - [lindex [box values] 0] / 200.0}] \
        [expr {[lindex [box values] 3] / 200.0 - [lindex [box values] 1] / 200.0}]]
    select clear
}

# ==============================================================================
# Core: cascode, boost amplifier, bias sinks and reset
# ==============================================================================
proc draw_ramp_core {} {
    load ramp_source_core -silent
    box values 0 0 0 0

    # --------------------------------------------------------------------------
    # Painting helpers
    # --------------------------------------------------------------------------
    set rect {{layer x0 y0 x1 y1} {
        box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
        paint $layer
    }}
    # Metal pads are painted first, so that the cut is the last type in the box
    set via {{kind x y} {
        set pads [dict create \
            v1 {m1 0.13 0.18  m2 0.18 0.15  via1 0.13 0.13} \
            v2 {m2 0.19 0.15  m3 0.20 0.20  via2 0.14 0.14} \
            v3 {m3 0.30 0.30  m4 0.30 0.30  via3 0.20 0.20}]
        foreach {layer dx dy} [dict get $pads $kind] {
            box [format %.3fum [expr {$x - $dx}]] [format %.3fum [expr {$y - $dy}]] \
                [format %.3fum [expr {$x + $dx}]] [format %.3fum [expr {$y + $dy}]]
            paint $layer
        }
    }}

    # --------------------------------------------------------------------------
    # Unit devices
    # --------------------------------------------------------------------------
    # Geometry of each generated unit, relative to its origin:
    # hx diffusion half width, cx column centre, pb/pt gate pad bottom/top,
    # dt diffusion top. Every unit has its gate contact below the channel.
    set units {
        n05l2   nfet {w 0.5  l 2}    {1.29  1.145 -0.485 -0.255 0.405}
        n2l2    nfet {w 2    l 2}    {1.29  1.145 -1.235 -1.005 1.155}
        n2l1    nfet {w 2    l 1}    {0.79  0.645 -1.235 -1.005 1.155}
        n042l4  nfet {w 0.42 l 4}    {2.29  2.145 -0.445 -0.215 0.365}
        n05l015 nfet {w 0.5  l 0.15} {0.365 0.22  -0.485 -0.255 0.405}
        n1l05   nfet {w 1    l 0.5}  {0.54  0.395 -0.735 -0.505 0.655}
        p2l2    pfet {w 2    l 2}    {1.29  1.145 -1.255 -1.025 1.18}
        p4l1    pfet {w 4    l 1}    {0.79  0.645 -2.255 -2.025 2.18}
        p042l4  pfet {w 0.42 l 4}    {2.29  2.145 -0.465 -0.235 0.39}
        p1l015  pfet {w 1    l 0.15} {0.365 0.22  -0.755 -0.525 0.68}
    }
    set cell [dict create]
    set geometry [dict create]
    foreach {unit device sizes dims} $units {
        set params [sky130::sky130_fd_pr__${device}_01v8_defaults]
        dict set params guard 0
        dict set params topc 0
        dict set params botc 1
        foreach {key value} $sizes { dict set params $key $value }
        magic::gencell sky130::sky130_fd_pr__${device}_01v8 scratch {*}$params
        dict set cell $unit [instance list celldef scratch]
        select cell scratch
        delete
        dict set geometry $unit $dims
    }

    # --------------------------------------------------------------------------
    # Rows
    # --------------------------------------------------------------------------
    # Each row has a gate channel below the devices and a drain channel above,
    # both with one metal2 track per net. Supply terminals run in metal1 to the
    # rail below (gates) or above (sources and drains). The amplifier's own
    # bias node is nbias_a, kept apart from the sinks' nbias.
    set pitch  0.6
    set gap    0.6
    set rail   1.0

    # Sink row, interleaved about the diode
    set sinks {}
    set count [dict create]
    set kinds {
        d {xsink_dummy VSSA  VSSA}
        r {xnref       ref   nbias}
        a {xnamp       ibamp nbias}
        c {xncmp       cmp_d nbias}
        n {xndiode     nbias nbias}
    }
    foreach code {d r a c a r a c a r n r a c a r a c a r d} {
        lassign [dict get $kinds $code] prefix drain gate
        dict incr count $code
        lappend sinks [list ${prefix}_[dict get $count $code] n05l2 $gate VSSA $drain]
    }

    # Folded-cascode sources, alternating sides
    set mirror_sources {}
    for {set i 0} {$i < 3} {incr i} {
        lappend mirror_sources [list xsrc_l_$i p2l2 ibamp fold_l VDDA] \
                               [list xsrc_r_$i p2l2 ibamp VDDA fold_r]
    }
    # Comparator mirror with its diode in the middle
    set comparator_bias {}
    for {set i 0} {$i < 10} {incr i} {
        lappend comparator_bias [list xcmp_$i p2l2 cmp_d IBCMP VDDA]
        if {$i == 4} { lappend comparator_bias {xcmpd p2l2 cmp_d cmp_d VDDA} }
    }

    # kind, first x, units {name unit gate left right}, gate tracks, drain tracks
    set rows [list \
        [list n 7.5 {
            {xreset       n1l05   rst_g RAMP   VSSA}
            {xquad_dummy0 n2l1    VSSA  VSSA   VSSA}
            {xinp_0       n2l1    ref   fold_l tail}
            {xinn_0       n2l1    S     tail   fold_r}
            {xinn_1       n2l1    S     fold_r tail}
            {xinp_1       n2l1    ref   tail   fold_l}
            {xquad_dummy1 n2l1    VSSA  VSSA   VSSA}
            {xr2_n        n05l015 rst_n rst_g  VSSA}
            {xr1_n        n05l015 RST   rst_n  VSSA}
            {xncdiode     n042l4  vcn   vcn    VSSA}
            {xncas_l      n2l1    vcn   mirror sink_l}
            {xncas_r      n2l1    vcn   sink_r OUT}
        } {S ref vcn RST rst_n rst_g} \
          {RAMP rst_g rst_n vcn fold_l tail fold_r mirror sink_l sink_r OUT}] \
        [list n 4.0 {
            {xamp_dummy0  n2l2 VSSA    VSSA    VSSA}
            {xamp_ndiode0 n2l2 nbias_a VSSA    nbias_a}
            {xamp_ndiode1 n2l2 nbias_a nbias_a VSSA}
            {xncgen       n2l2 nbias_a VSSA    vcp}
            {xtail_0      n2l2 nbias_a tail    VSSA}
            {xtail_1      n2l2 nbias_a VSSA    tail}
            {xtail_2      n2l2 nbias_a tail    VSSA}
            {xtail_3      n2l2 nbias_a VSSA    tail}
            {xsink_l      n2l2 mirror  sink_l  VSSA}
            {xsink_r      n2l2 mirror  VSSA    sink_r}
            {xamp_dummy1  n2l2 VSSA    VSSA    VSSA}
        } {nbias_a mirror} {nbias_a vcp tail sink_l sink_r}] \
        [list n 4.0 $sinks {nbias} {nbias ref ibamp cmp_d}] \
        [list p 4.0 [concat {
            {xpbias_dummy0 p2l2 VDDA  VDDA    VDDA}
            {xpdiode_0     p2l2 ibamp VDDA    ibamp}
            {xpdiode_1     p2l2 ibamp ibamp   VDDA}
            {xpfeed_0      p2l2 ibamp VDDA    nbias_a}
            {xpfeed_1      p2l2 ibamp nbias_a VDDA}
            {xpcgen        p2l2 ibamp VDDA    vcn}
        } $mirror_sources {{xpbias_dummy1 p2l2 VDDA VDDA VDDA}}] \
          {ibamp} {ibamp nbias_a vcn fold_l fold_r}] \
        [list p 4.0 [concat {{xcmp_dummy0 p2l2 VDDA VDDA VDDA}} $comparator_bias \
                            {{xcmp_dummy1 p2l2 VDDA VDDA VDDA}}] \
          {cmp_d} {cmp_d IBCMP}] \
        [list p 4.0 {
            {xpcas_l  p4l1    vcp   fold_l mirror}
            {xpcas_r  p4l1    vcp   OUT    fold_r}
            {xpcdiode p042l4  vcp   vcp    VDDA}
            {xr1_p    p1l015  RST   rst_n  VDDA}
            {xr2_p    p1l015  rst_n rst_g  VDDA}
        } {vcp RST rst_n} {fold_l mirror OUT fold_r vcp rst_n rst_g}] \
    ]

    set segments {}
    set rails {}
    set wells {}
    set right 0
    set ybase $rail
    set railx 6.2
    lappend rails [list 0 VSSA $railx]
    set previous n
    foreach row $rows {
        lassign $row kind xstart members gate_nets drain_nets
        set supply [expr {$kind eq "n" ? "VSSA" : "VDDA"}]
        if {$kind ne $previous} {
            set ybase [expr {$ybase + 1.0}]
            lappend rails [list $ybase $supply 0]
            set ybase [expr {$ybase + $rail}]
        }
        set previous $kind
        set ybottom [expr {$ybase - $rail}]

        set depth 0
        set height 0
        foreach member $members {
            lassign [dict get $geometry [lindex $member 1]] hx cx pb pt dt
            set depth  [expr {max($depth, -$pb)}]
            set height [expr {max($height, $dt)}]
        }
        set gate_y [dict create]
        set y [expr {$ybase + 0.5}]
        foreach net $gate_nets {
            dict set gate_y $net $y
            set y [expr {$y + $pitch}]
        }
        set ydevice [expr {$y - $pitch + 0.5 + $depth}]
        set drain_y [dict create]
        set y [expr {$ydevice + $height + $pitch}]
        foreach net $drain_nets {
            dict set drain_y $net $y
            set y [expr {$y + $pitch}]
        }
        set ytop [expr {$y - $pitch + 0.5}]

        set x $xstart
        set reach [dict create]
        foreach member $members {
            lassign $member name unit gate left right_net
            lassign [dict get $geometry $unit] hx cx pb pt dt
            set xc [expr {$x + $hx}]
            getcell [dict get $cell $unit] child 0 0 parent [format %.3fum $xc] [format %.3fum $ydevice]
            identify $name

            # Gate
            set ypad [expr {$ydevice + ($pb + $pt) / 2.0}]
            if {$gate eq $supply} {
                apply $rect m1 [expr {$xc - 0.13}] [expr {$ybase - 0.3}] [expr {$xc + 0.13}] $ypad
            } else {
                set yt [dict get $gate_y $gate]
                apply $rect m1 [expr {$xc - 0.13}] [expr {$yt - 0.18}] [expr {$xc + 0.13}] $ypad
                apply $via v1 $xc $yt
                dict lappend reach g.$gate $xc
            }

            # Source and drain
            foreach net [list $left $right_net] side {-1 1} {
                set xcol [expr {$xc + $side * $cx}]
                set ycol [expr {$ydevice + $dt - 0.1}]
                if {$net eq $supply} {
                    apply $rect m1 [expr {$xcol - 0.115}] $ycol [expr {$xcol + 0.115}] [expr {$ytop + 0.3}]
                } else {
                    set yt [dict get $drain_y $net]
                    apply $rect m1 [expr {$xcol - 0.115}] $ycol [expr {$xcol + 0.115}] [expr {$yt + 0.18}]
                    apply $via v1 $xcol $yt
                    dict lappend reach d.$net $xcol
                }
            }
            set x [expr {$xc + $hx + $gap}]
        }
        set right [expr {max($right, $x)}]

        dict for {key xs} $reach {
            lassign [split $key .] channel net
            set y [dict get [expr {$channel eq "g" ? $gate_y : $drain_y}] $net]
            lappend segments [list $net $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
        if {$kind eq "p"} {
            lappend wells [list $ybottom [expr {$ytop + $rail}]]
        }
        lappend rails [list $ytop $supply 0]
        set ybase [expr {$ytop + $rail}]
    }
    set ystack $ybase

    # --------------------------------------------------------------------------
    # Regulated cascode
    # --------------------------------------------------------------------------
    # Four fingers of 10 um in a well of its own on S, so that the source
    # carries no body effect. Columns alternate S, RAMP, S, RAMP, S.
    set xcasc 4.0
    set ycasc 6.0
    set params [sky130::sky130_fd_pr__pfet_01v8_defaults]
    foreach {key value} {w 10 l 0.25 nf 4 guard 0} { dict set params $key $value }
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 scratch {*}$params
    set cascode [instance list celldef scratch]
    select cell scratch
    delete
    getcell $cascode child 0 0 parent ${xcasc}um ${ycasc}um
    identify xcasc

    set yS [lindex [lsearch -index 0 -inline $segments S] 1]
    set yr [lindex [lsearch -index 0 -inline $segments RAMP] 1]
    foreach column {0 2 4} { apply $via v1 [expr {$xcasc - 1.08 + 0.54 * $column}] $yS }
    foreach column {1 3}   { apply $via v1 [expr {$xcasc - 1.08 + 0.54 * $column}] $yr }

    # Gate contacts alternate top and bottom, joined on the east side
    apply $rect m1 [expr {$xcasc - 0.955}] [expr {$ycasc - 5.435}] [expr {$xcasc + 1.75}] [expr {$ycasc - 5.205}]
    apply $rect m1 [expr {$xcasc - 0.415}] [expr {$ycasc + 5.205}] [expr {$xcasc + 1.75}] [expr {$ycasc + 5.435}]
    apply $rect m1 [expr {$xcasc + 1.45}]  [expr {$ycasc - 5.435}] [expr {$xcasc + 1.75}] [expr {$ycasc + 5.435}]

    # Well tap on S
    apply $rect nwell 1.3 [expr {$ycasc - 5.5}] [expr {$xcasc + 1.5}] [expr {$ycasc + 5.5}]
    apply $rect nsd 1.6 [expr {$ycasc - 4.8}] 2.1 [expr {$ycasc + 4.8}]
    apply $rect nsc 1.765 [expr {$ycasc - 4.6}] 1.935 [expr {$ycasc + 4.6}]
    apply $rect li 1.72 [expr {$ycasc - 4.7}] 1.98 [expr {$ycasc + 4.7}]
    apply $rect mcon 1.765 [expr {$ycasc - 4.6}] 1.935 [expr {$ycasc + 4.6}]
    apply $rect m1 1.72 [expr {$ycasc - 4.7}] 1.98 [expr {$ycasc + 4.7}]
    apply $via v1 1.85 $yS

    # S, RAMP and GC pins
    set nbias_y [tcl::mathfunc::min {*}[lmap segment $segments {
        if {[lindex $segment 0] ne "nbias"} continue
        lindex $segment 1
    }]]
    set segments [lmap segment $segments {
        lassign $segment net y x0 x1
        switch $net {
            S     { set x0 0.6 }
            RAMP  { set x0 [expr {$xcasc - 0.54}] }
            nbias { if {$y == $nbias_y} { set x0 0.18 } }
        }
        list $net $y $x0 $x1
    }]
    apply $via v2 0.6 $yS
    apply $rect m3 0 [expr {$yS - 0.6}] 1.2 [expr {$yS + 0.6}]
    set xramp [expr {$xcasc + 2.3}]
    apply $via v2 $xramp $yr
    apply $rect m3 [expr {$xramp - 0.3}] 0 [expr {$xramp + 0.3}] [expr {$yr + 0.2}]
    apply $rect m1 [expr {$xcasc - 0.15}] 0 [expr {$xcasc + 0.35}] [expr {$ycasc - 5.205}]

    # --------------------------------------------------------------------------
    # S reference resistor
    # --------------------------------------------------------------------------
    # Eight series segments of 31.75 um give the 254 um of the schematic. The
    # segments lie horizontal after rotation and are chained at alternate ends.
    set params [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    foreach {key value} {l 31.75 nx 8 guard 0} { dict set params $key $value }
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 scratch {*}$params
    set resistor [instance list celldef scratch]
    select cell scratch
    delete
    set xres [expr {4.0 + 18.1}]
    set yres [expr {$ystack + 1.5 + 3.2}]
    getcell $resistor 90 child 0 0 parent ${xres}um ${yres}um
    identify xrref

    set offsets {-2.905 -2.075 -1.245 -0.415 0.415 1.245 2.075 2.905}
    for {set i 0} {$i < 7} {incr i} {
        set xend [expr {$i % 2 == 0 ? $xres + 16.0 : $xres - 17.9}]
        apply $rect m1 $xend [expr {$yres + [lindex $offsets $i] - 0.125}] \
            [expr {$xend + 1.9}] [expr {$yres + [lindex $offsets [expr {$i + 1}]] + 0.125}]
    }
    set xpad [expr {$xres - 17.6}]
    apply $rect m1 [expr {$xpad - 0.2}] [expr {$ystack - 0.3}] [expr {$xpad + 0.2}] \
        [expr {$yres - 2.905 + 0.125}]
    set yref [expr {$yres + 2.905}]
    apply $via v1 [expr {$xpad + 0.6}] $yref
    lappend segments [list ref $yref [expr {$xpad + 0.6}] [expr {$xpad + 0.6}]]

    # --------------------------------------------------------------------------
    # Compensation capacitors
    # --------------------------------------------------------------------------
    # Each capacitor is a pair of 28 x 18 um plates, as a 28 x 36 um plate
    # would pass the generator's 30 um limit. The bottom plates reach their
    # rail through a via stack beside the top plate. Both top plates join
    # above the capacitors in metal4.
    set cap_w 28
    set cap_l 18
    set cap_ny 2
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    foreach {key value} [list w $cap_w l $cap_l ny $cap_ny] { dict set params $key $value }
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 scratch {*}$params
    set capacitor [instance list celldef scratch]
    select cell scratch
    delete
    # Half the height of the generated pair: two plates 1.6 um apart, and the
    # metal4 that joins their top plates 0.8 um beyond them
    set half [expr {($cap_ny * $cap_l + ($cap_ny - 1) * 1.6) / 2.0 + 0.8}]
    set ycap [expr {[lindex $rails 1 0] + $rail + 0.5 + $half}]
    set ybar [expr {$ycap + $half + 0.6}]
    set xcaps {17.93 49.19}
    foreach name {xcomp_n xcomp_p} xcap $xcaps supply {VSSA VDDA} {
        getcell $capacitor child 0 0 parent ${xcap}um ${ycap}um
        identify $name
        foreach r $rails {
            lassign $r y net
            if {$net eq $supply && $y > $ycap - $half + 0.5 && $y < $ycap + $half - 0.5} {
                apply $rect m2 [expr {$xcap + 13.4}] [expr {$y + 0.1}] [expr {$xcap + 14.75}] [expr {$y + 0.9}]
                apply $rect via1 [expr {$xcap + 13.45}] [expr {$y + 0.2}] [expr {$xcap + 13.95}] [expr {$y + 0.8}]
                apply $rect via2 [expr {$xcap + 14.15}] [expr {$y + 0.2}] [expr {$xcap + 14.65}] [expr {$y + 0.8}]
                break
            }
        }
        apply $rect m4 [expr {$xcap - 2.0}] [expr {$ycap + $half - 1.0}] [expr {$xcap + 2.0}] [expr {$ybar + 0.6}]
    }

    # --------------------------------------------------------------------------
    # Vertical lanes
    # --------------------------------------------------------------------------
    # Every net that spans rows meets its tracks on a metal3 lane east of the
    # rows. The last three lanes run down to the south edge as pins.
    set xlane [expr {$right + 1.0}]
    set lanes {nbias ref ibamp cmp_d nbias_a vcn vcp fold_l fold_r mirror tail
               sink_l sink_r rst_n rst_g RST IBCMP OUT}
    set xnet [dict create]
    set x [expr {$xlane + 2.8}]
    foreach net $lanes {
        dict set xnet $net $x
        set x [expr {$x + 1.0}]
    }
    set span [dict create]
    apply $rect m4 [expr {[lindex $xcaps 0] - 2.0}] $ybar [expr {[dict get $xnet OUT] + 0.3}] [expr {$ybar + 0.6}]
    apply $via v3 [dict get $xnet OUT] [expr {$ybar + 0.3}]
    dict lappend span OUT [expr {$ybar + 0.3}]

    foreach segment $segments {
        lassign $segment net y x0 x1
        if {[dict exists $xnet $net]} {
            set xl [dict get $xnet $net]
            apply $rect m2 [expr {$x0 - 0.18}] [expr {$y - 0.15}] [expr {$xl + 0.19}] [expr {$y + 0.15}]
            apply $via v2 $xl $y
            dict lappend span $net $y
        } else {
            apply $rect m2 [expr {$x0 - 0.18}] [expr {$y - 0.15}] [expr {$x1 + 0.18}] [expr {$y + 0.15}]
        }
    }
    dict for {net ys} $span {
        set y0 [expr {$net in {RST IBCMP OUT} ? 0 : [tcl::mathfunc::min {*}$ys] - 0.2}]
        set xl [dict get $xnet $net]
        apply $rect m3 [expr {$xl - 0.2}] $y0 [expr {$xl + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }

    # --------------------------------------------------------------------------
    # Rails, taps and wells
    # --------------------------------------------------------------------------
    # VSSA rails sit below the PMOS rows and VDDA rails above, so one supply
    # lane serves both.
    foreach r $rails {
        lassign $r y net x0
        set x1 [expr {$xlane + 2.3}]
        set tap [expr {$net eq "VSSA" ? "psd" : "nsd"}]
        set contact [expr {$net eq "VSSA" ? "psc" : "nsc"}]
        apply $rect m1 $x0 $y [expr {$x1 + 0.2}] [expr {$y + $rail}]
        apply $rect $tap [expr {$x0 + 0.3}] [expr {$y + 0.25}] [expr {$x1 - 0.3}] [expr {$y + 0.75}]
        apply $rect li [expr {$x0 + 0.35}] [expr {$y + 0.33}] [expr {$x1 - 0.35}] [expr {$y + 0.67}]
        apply $rect $contact [expr {$x0 + 0.45}] [expr {$y + 0.415}] [expr {$x1 - 0.45}] [expr {$y + 0.585}]
        apply $rect mcon [expr {$x0 + 0.45}] [expr {$y + 0.415}] [expr {$x1 - 0.45}] [expr {$y + 0.585}]
        apply $rect m2 [expr {$xlane + 0.1}] [expr {$y + 0.1}] [expr {$xlane + 2.1}] [expr {$y + 0.9}]
        apply $rect via1 [expr {$xlane + 0.2}] [expr {$y + 0.2}] [expr {$xlane + 0.8}] [expr {$y + 0.8}]
        apply $rect via2 [expr {$xlane + 1.3}] [expr {$y + 0.2}] [expr {$xlane + 2.0}] [expr {$y + 0.8}]
        dict lappend span $net $y
    }
    foreach net {VSSA VDDA} {
        set ys [dict get $span $net]
        apply $rect m3 $xlane [tcl::mathfunc::min {*}$ys] [expr {$xlane + 2.1}] \
            [expr {[tcl::mathfunc::max {*}$ys] + $rail}]
    }
    foreach well $wells {
        lassign $well y0 y1
        apply $rect nwell 0 $y0 [expr {$xlane + 2.3}] $y1
    }

    # --------------------------------------------------------------------------
    # Pin labels
    # --------------------------------------------------------------------------
    set vssa_y [lindex [lsearch -index 1 -inline [lrange $rails 1 end] VSSA] 0]
    set vdda_y [lindex [lsearch -index 1 -inline $rails VDDA] 0]
    apply $rect m1 0 [expr {$vssa_y - 1.0}] 2.5 [expr {$vssa_y + $rail}]
    apply $rect m1 0 $vdda_y 2.5 [expr {$vdda_y + 2.0}]
    set pins [list \
        VDDA  m1 0 $vdda_y 2.5 [expr {$vdda_y + 2.0}] \
        VSSA  m1 0 [expr {$vssa_y - 1.0}] 2.5 [expr {$vssa_y + $rail}] \
        nbias m2 0 [expr {$nbias_y - 0.15}] 1.0 [expr {$nbias_y + 0.15}] \
        S     m3 0 [expr {$yS - 0.6}] 1.2 [expr {$yS + 0.6}] \
        RAMP  m3 [expr {$xramp - 0.3}] 0 [expr {$xramp + 0.3}] 1.0 \
        GC    m1 [expr {$xcasc - 0.15}] 0 [expr {$xcasc + 0.35}] 0.5 \
    ]
    foreach net {RST IBCMP OUT} {
        set xl [dict get $xnet $net]
        lappend pins [expr {$net eq "OUT" ? "GB" : $net}] m3 [expr {$xl - 0.2}] 0 [expr {$xl + 0.2}] 1.0
    }
    foreach {name layer x0 y0 x1 y1} $pins {
        box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
        label $name FreeSans 0.4um 0 0 0 c $layer
        port make
    }
    select clear
}

# ==============================================================================
# ramp_source_kick
# ==============================================================================
# The start-up kick sits in the free top of the channel, under the IBIAS,
# VSSA and VDDA tracks, and the KICK track ends at its bottom edge. Three rows
# of devices (the sense mirror, the pull-down with its buffer NMOS, and the
# PMOS in their own well) and the two resistors meet on metal3 lanes, each
# under the channel track of its net where it has one.
namespace eval ramp_kick {
    variable lanes {
        IBIAS     13.5   kick_gate 14.5   kick_sense  15.5   KICK   16.45
        VSSA      18.0   kick_n    19.5   VDDA        21.5   kick_b 23.35
        kick_source 24.5
    }
    variable reach [dict create]
}

proc ramp_kick::lane_x {net} {
    variable lanes
    return [dict get $lanes $net]
}

# Metal2 track of a net at y from its terminals to its lane
proc ramp_kick::track {net y xs} {
    variable reach
    set x [lane_x $net]
    set xs [concat $xs $x]
    ramp_array::rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.15}]
    ramp_array::via2 $x $y
    dict lappend reach $net $y
}

# Source or drain column down to a track via, or to a rail at y_to
proc ramp_kick::column {x y_device y_to {via 1}} {
    if {$via} {
        ramp_array::via1 $x $y_to
    }
    ramp_array::rect metal1 [expr {$x - 0.115}] [expr {$y_to - 0.1}] [expr {$x + 0.115}] [expr {$y_device + 0.1}]
}

# Gate pad up to a track via
proc ramp_kick::gate {x y_pad y_to} {
    ramp_array::via1 $x $y_to
    ramp_array::rect metal1 [expr {$x - 0.13}] $y_pad [expr {$x + 0.13}] $y_to
}

# A generated res_high_po_0p35 of nx segments, as a cell to place
proc ramp_kick::resistor {l nx} {
    set params [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    foreach {key value} [list l $l nx $nx guard 0] { dict set params $key $value }
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 ramp_kick_seed {*}$params
    select cell ramp_kick_seed
    set cell [instance list celldef]
    delete
    select clear
    return $cell
}

proc draw_ramp_kick {} {
    set ramp_kick::reach [dict create]
    ramp_array::new_cell ramp_source_kick
    set mirror [ramp_array::device nfet 0.5 0.5 nf 31]
    set diode  [ramp_array::device nfet 2 0.5]
    set pull   [ramp_array::device nfet 1 0.5]
    set inv_n  [ramp_array::device nfet 0.5 0.15]
    set inv_p  [ramp_array::device pfet 1 0.15]
    set sense  [ramp_array::device pfet 16 1 nf 7]

    # --------------------------------------------------------------------------
    # Rails
    # --------------------------------------------------------------------------
    foreach y {0 4.0} {
        ramp_array::rect metal1 0.3 $y 26.7 [expr {$y + 1.0}]
        ramp_array::tap_strip p 0.5 26.5 [expr {$y + 0.5}]
        ramp_array::stack [ramp_kick::lane_x VSSA] [expr {$y + 0.5}]
    }
    # The PMOS well has a tap below and above the sense leg, which is too tall
    # for one tap to keep every diffusion within the latch-up distance.
    foreach y {52.5 73.0} {
        ramp_array::rect metal1 0.3 $y 22.2 [expr {$y + 1.0}]
        ramp_array::tap_strip n 0.5 13.0 [expr {$y + 0.5}]
        ramp_array::stack [ramp_kick::lane_x VDDA] [expr {$y + 0.5}]
    }
    ramp_array::rect nwell 0 52.0 13.8 74.3

    # --------------------------------------------------------------------------
    # Sense mirror, 31 fingers
    # --------------------------------------------------------------------------
    # Even columns on VSSA, odd columns on kick_gate, the gate pads joined on
    # metal1 above the device
    set y 2.6
    ramp_array::place $mirror xksm 13.5 $y
    set drains {}
    for {set i 0} {$i < 32} {incr i} {
        set x [expr {13.5 - 12.245 + 0.79 * $i}]
        if {$i % 2 == 0} {
            ramp_kick::column $x [expr {$y - 0.405}] 0.9 0
        } else {
            ramp_kick::column $x [expr {$y - 0.405}] 1.55
            lappend drains $x
        }
    }
    ramp_kick::track kick_gate 1.55 $drains
    ramp_array::rect metal1 1.42 [expr {$y + 0.255}] 25.58 [expr {$y + 0.485}]
    set x [ramp_kick::lane_x kick_sense]
    ramp_array::via1 $x [expr {$y + 0.37}] x
    ramp_kick::track kick_sense [expr {$y + 0.37}] $x

    # --------------------------------------------------------------------------
    # Pull-down, sense diode and KICK buffer NMOS
    # --------------------------------------------------------------------------
    # Diffusion bottoms at 8.1, drain tracks below, gate tracks above
    set bottom 8.1
    ramp_array::place $diode xksd 1.5 [expr {$bottom + 1.155}]
    ramp_kick::column 1.105 $bottom 4.9 0
    # Drain joined to the gate pad
    ramp_array::rect metal1 1.5 [expr {$bottom + 1.9}] 2.01 [expr {$bottom + 2.39}]
    ramp_kick::gate 1.5 [expr {$bottom + 2.16}] 11.1
    ramp_kick::track kick_sense 11.1 1.5

    ramp_array::place $pull xkick 3.5 [expr {$bottom + 0.655}]
    ramp_kick::column 3.105 $bottom 5.6
    ramp_kick::column 3.895 $bottom 6.2
    ramp_kick::gate 3.5 [expr {$bottom + 1.16}] 11.7
    ramp_kick::track kick_source 5.6 3.105
    ramp_kick::track IBIAS 6.2 3.895
    ramp_kick::track kick_gate 11.7 3.5

    ramp_array::place $inv_n xk1_n 5.3 [expr {$bottom + 0.405}]
    ramp_kick::column 5.08 $bottom 4.9 0
    ramp_kick::column 5.52 $bottom 6.8
    ramp_kick::gate 5.3 [expr {$bottom + 0.66}] 12.3
    ramp_array::place $inv_n xk2_n 6.8 [expr {$bottom + 0.405}]
    ramp_kick::column 6.58 $bottom 4.9 0
    ramp_kick::column 7.02 $bottom 7.4
    ramp_kick::gate 6.8 [expr {$bottom + 0.66}] 12.9
    ramp_kick::track kick_n 6.8 5.52
    ramp_kick::track kick_b 7.4 7.02
    ramp_kick::track KICK 12.3 5.3
    ramp_kick::track kick_n 12.9 6.8

    # --------------------------------------------------------------------------
    # Resistors
    # --------------------------------------------------------------------------
    # The pull-up in eight segments of 31.75 um chained at alternate ends, both
    # ends at the bottom. The source resistor stands on the VSSA rail.
    ramp_array::place [ramp_kick::resistor 31.75 8] xrup 4.0 32.5
    for {set i 0} {$i < 7} {incr i} {
        set x1 [expr {4.0 - 2.905 + 0.83 * $i - 0.125}]
        set x2 [expr {$x1 + 0.83 + 0.25}]
        if {$i % 2 == 0} {
            ramp_array::rect metal1 $x1 49.3 $x2 50.425
        } else {
            ramp_array::rect metal1 $x1 14.575 $x2 15.7
        }
    }
    ramp_array::via1 1.095 16.2
    ramp_kick::track kick_b 16.2 1.095
    ramp_array::via1 6.905 15.4
    ramp_kick::track kick_gate 15.4 6.905

    ramp_array::place [ramp_kick::resistor 12 1] xrkick 9.5 22.6
    ramp_array::rect metal1 9.375 4.9 9.625 14.6
    ramp_array::via1 9.5 29.6
    ramp_kick::track kick_source 29.6 9.5
    ramp_array::label_net kick_source metal2 20.0 29.45 20.6 29.75

    # --------------------------------------------------------------------------
    # PMOS: sense leg and KICK buffer
    # --------------------------------------------------------------------------
    set bottom 55.8
    ramp_array::place $inv_p xk1_p 1.0 [expr {$bottom + 0.68}]
    ramp_kick::column 0.78 $bottom 53.4 0
    ramp_kick::column 1.22 $bottom 54.1
    ramp_kick::gate 1.0 [expr {$bottom + 1.205}] 57.9
    ramp_array::place $inv_p xk2_p 2.5 [expr {$bottom + 0.68}]
    ramp_kick::column 2.28 $bottom 53.4 0
    ramp_kick::column 2.72 $bottom 54.7
    ramp_kick::gate 2.5 [expr {$bottom + 1.205}] 58.5

    # Even columns are the sources on kick_b, odd ones the drains
    set y [expr {$bottom + 8.18}]
    ramp_array::place $sense xksense 8.6 $y
    set sources {2.72}
    set drains {}
    for {set i 0} {$i < 8} {incr i} {
        set x [expr {8.6 - 4.515 + 1.29 * $i}]
        if {$i % 2 == 0} {
            ramp_kick::column $x $bottom 54.7
            lappend sources $x
        } else {
            ramp_kick::column $x $bottom 55.3
            lappend drains $x
        }
    }
    ramp_array::rect metal1 4.25 [expr {$y + 8.025}] 12.95 [expr {$y + 8.255}]
    ramp_array::via1 12.5 [expr {$y + 8.14}] x
    ramp_kick::track IBIAS [expr {$y + 8.14}] 12.5

    ramp_kick::track kick_n 54.1 1.22
    ramp_kick::track kick_b 54.7 $sources
    ramp_kick::track kick_sense 55.3 $drains
    ramp_kick::track KICK 57.9 1.0
    ramp_kick::track kick_n 58.5 2.5

    # --------------------------------------------------------------------------
    # Lanes and labels
    # --------------------------------------------------------------------------
    # KICK comes up from the channel track at the bottom edge, IBIAS drops
    # from its track at y 40.
    dict lappend ramp_kick::reach KICK 0.5
    dict lappend ramp_kick::reach IBIAS 40.0
    dict for {net ys} $ramp_kick::reach {
        set x [ramp_kick::lane_x $net]
        ramp_array::rect metal3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
            [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }
    foreach net {VSSA VDDA} y1 {0.1 52.5} y2 {4.9 74.0} {
        set x [ramp_kick::lane_x $net]
        ramp_array::rect metal3 [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] $y2
    }
    foreach {net y} {kick_gate 1.55 kick_sense 11.1 kick_b 7.4 kick_n 6.8 IBIAS 6.2} {
        set x [expr {[ramp_kick::lane_x $net] - 1.0}]
        ramp_array::label_net $net metal2 [expr {$x - 0.3}] [expr {$y - 0.15}] $x [expr {$y + 0.15}]
    }

    ramp_array::paint_vias
    select top cell
    puts [format "ramp_source_kick   %.2f x %.2f um" \
        [expr {[lindex [box values] 2] / 200.0 - [lindex [box values] 0] / 200.0}] \
        [expr {[lindex [box values] 3] / 200.0 - [lindex [box values] 1] / 200.0}]]
    select clear
}

# ==============================================================================
# Top cell
# ==============================================================================
# The array sits on the west side and the core on the east, with the base
# block above the core, turned so that its pins face the array. Every net
# between them crosses one channel of vertical metal4 tracks, and every port
# leaves the block at its south edge. S alone runs on metal5, so that it
# crosses the tracks without a jog.
namespace eval ramp_top {
    variable array_width 147.3
    variable core_x      175.0
    variable base_y      72.0

    # Track centres and widths in the channel
    variable tracks {
        FTRIM2 {147.4 0.4}  FTRIM1 {148.3 0.4}  FTRIM0 {149.1 0.4}
        TRIM6 {150.0 0.6}   TRIM5 {151.5 0.6}   TRIM4 {153.0 0.6}   TRIM3 {154.5 0.6}
        TRIM2 {156.0 0.6}   TRIM1 {157.5 0.6}   TRIM0 {159.0 0.6}
        IBIAS {161.0 0.8}   nbias {163.0 0.8}   KICK  {163.95 0.4}
        VSSA  {165.5 2.0}   VDDA  {169.0 2.0}
    }
    variable spine_x 172.3

    # Start-up kick in the top of the channel
    variable kick_x 147.5
    variable kick_y 114.0
}

proc ramp_top::track_x {net} {
    variable tracks
    return [lindex [dict get $tracks $net] 0]
}

proc ramp_top::track {net y1 y2} {
    variable tracks
    lassign [dict get $tracks $net] x width
    ramp_array::rect metal4 [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

# Magic's via4 area is the cut with its metal4 enclosure, so it is drawn 1.2 um
# wide for one 0.8 um cut
proc ramp_top::via4 {x y} {
    ramp_array::rect metal4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    ramp_array::rect metal5 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
    lappend ramp_array::vias [list via4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]]
}

# A metal2 wire onto its track, with the cuts up to metal4 a little apart
proc ramp_top::m2_to_track {net x_from y} {
    set x [track_x $net]
    ramp_array::rect metal2 [expr {min($x_from, $x)}] [expr {$y - 0.15}] [expr {max($x_from, $x) + 0.2}] [expr {$y + 0.15}]
    ramp_array::via2 $x $y
    ramp_array::rect metal3 [expr {$x - 0.2}] [expr {$y - 0.8}] [expr {$x + 0.2}] $y
    ramp_array::via3 $x [expr {$y - 0.6}]
}

proc ramp_top::m1_to_track {net x_from y1 y2} {
    set x [track_x $net]
    set y [expr {($y1 + $y2) / 2}]
    ramp_array::rect metal1 [expr {$x - 0.5}] $y1 $x_from $y2
    ramp_array::via1 $x [expr {$y - 0.5}] x
    ramp_array::rect metal2 [expr {$x - 0.2}] [expr {$y - 0.7}] [expr {$x + 0.2}] [expr {$y + 0.7}]
    ramp_array::via2 $x [expr {$y + 0.5}]
    ramp_array::rect metal3 [expr {$x - 0.2}] [expr {$y - 0.7}] [expr {$x + 0.2}] [expr {$y + 0.7}]
    ramp_array::via3 $x [expr {$y - 0.5}]
}

proc ramp_top::m3_to_track {net x_from y1 y2} {
    set x [track_x $net]
    ramp_array::rect metal3 $x_from $y1 [expr {$x + 0.2}] $y2
    ramp_array::via3 $x [expr {($y1 + $y2) / 2}]
}

proc ramp_top::pin {name layer x1 y1 x2 y2} {
    box values [ramp_array::um $x1] [ramp_array::um $y1] [ramp_array::um $x2] [ramp_array::um $y2]
    paint $layer
    label $name FreeSans 0.4um 0 0 0 c $layer
    port make
}

proc draw_ramp_source {} {
    set spine_x $ramp_top::spine_x
    set xa $ramp_top::array_width
    set xc $ramp_top::core_x
    set yb $ramp_top::base_y

    ramp_array::new_cell ramp_source

    # --------------------------------------------------------------------------
    # Placement
    # --------------------------------------------------------------------------
    ramp_array::place ramp_source_array array 0 0
    ramp_array::place ramp_source_core core $xc 0
    ramp_array::place ramp_source_base base $xc $yb
    select cell base
    sideways
    select clear
    ramp_array::place ramp_source_kick kick $ramp_top::kick_x $ramp_top::kick_y

    # --------------------------------------------------------------------------
    # Trim inputs and bias
    # --------------------------------------------------------------------------
    set k 0
    foreach net {TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 FTRIM0 FTRIM1 FTRIM2} {
        set y [expr {108.14 - 2 * $k + 0.15}]
        ramp_top::m2_to_track $net $xa $y
        ramp_top::track $net 0 [expr {$y + 0.2}]
        incr k
    }

    ramp_top::m2_to_track IBIAS $xa 202.3
    ramp_array::rect metal2 $xa 201.8 [ramp_top::track_x IBIAS] 202.8
    ramp_top::m2_to_track IBIAS $xc [expr {$yb + 122.9}]
    ramp_array::rect metal2 [ramp_top::track_x IBIAS] [expr {$yb + 122.4}] $xc [expr {$yb + 123.4}]
    ramp_top::track IBIAS 0 202.5

    ramp_top::m2_to_track nbias $xa 0.5
    ramp_array::rect metal2 $xa 0 [ramp_top::track_x nbias] 1.0
    ramp_top::m2_to_track nbias $xc 24.48
    ramp_top::track nbias 0 24.7

    # --------------------------------------------------------------------------
    # Supplies
    # --------------------------------------------------------------------------
    ramp_top::m3_to_track VSSA $xa 85.4 87.4
    ramp_top::m1_to_track VSSA $xc 13.49 15.49
    ramp_top::track VSSA 0 [expr {$ramp_top::kick_y + 5.5}]

    ramp_top::m3_to_track VDDA $xa 110.4 112.4
    ramp_top::m2_to_track VDDA $xc [expr {$yb + 0.7}]
    ramp_array::rect metal2 [ramp_top::track_x VDDA] $yb $xc [expr {$yb + 2.0}]
    ramp_top::m1_to_track VDDA $xc 30.77 32.77
    ramp_top::track VDDA 0 [expr {$ramp_top::kick_y + 53.5}]

    # --------------------------------------------------------------------------
    # Start-up kick
    # --------------------------------------------------------------------------
    # Each track drops onto the lane of its net in the kick cell
    set xk $ramp_top::kick_x
    set yk $ramp_top::kick_y
    ramp_top::track KICK 0 [expr {$yk + 0.8}]
    foreach {net x y} {KICK 16.45 0.5  VSSA 17.8 2.5  VSSA 18.2 3.5  VDDA 21.5 53.0  IBIAS 13.5 40.0} {
        ramp_array::via3 [expr {$xk + $x}] [expr {$yk + $y}]
    }

    # --------------------------------------------------------------------------
    # S spine
    # --------------------------------------------------------------------------
    # From the array's switches over the channel to the base block's drains,
    # and down to the cascode source in the core
    ramp_array::via3 146.5 102.5
    ramp_array::rect metal4 146.2 102.1 148.9 102.9
    ramp_top::via4 148.3 102.5
    ramp_array::via3 [expr {$xc + 0.5}] 104.2
    ramp_array::rect metal4 [expr {$xc - 0.1}] 101.9 [expr {$xc + 1.1}] 104.6
    ramp_top::via4 [expr {$xc + 0.5}] 102.5
    ramp_array::rect metal5 147.4 101.6 [expr {$xc + 1.4}] 103.4

    ramp_array::rect metal3 [expr {$spine_x - 0.4}] 0.9 $xc 2.1
    ramp_array::via3 $spine_x 1.5
    ramp_array::rect metal4 [expr {$spine_x - 0.6}] 1.1 [expr {$spine_x + 0.6}] 3.6
    ramp_top::via4 $spine_x 3.0
    ramp_array::rect metal5 [expr {$spine_x - 0.9}] 2.1 [expr {$spine_x + 0.9}] 103.4

    ramp_array::paint_vias

    # --------------------------------------------------------------------------
    # Ports
    # --------------------------------------------------------------------------
    # In the schematic's order, each on metal at the south edge
    set ports [list \
        VDDA  metal4 168.0 0 170.0 2.0 \
        VSSA  metal4 164.5 0 166.5 2.0 \
        IBIAS metal4 160.6 0 161.4 1.0]
    for {set k 0} {$k < 7} {incr k} {
        set x [ramp_top::track_x TRIM$k]
        lappend ports TRIM$k metal4 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 1.0
    }
    for {set k 0} {$k < 3} {incr k} {
        set x [ramp_top::track_x FTRIM$k]
        lappend ports FTRIM$k metal4 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.0
    }
    set x [ramp_top::track_x KICK]
    lappend ports KICK metal4 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.0
    lappend ports \
        RST   metal3 [expr {$xc + 89.38}] 0 [expr {$xc + 89.78}] 1.0 \
        RAMP  metal3 [expr {$xc + 6.0}]   0 [expr {$xc + 6.6}]   1.0 \
        GB    metal3 [expr {$xc + 91.38}] 0 [expr {$xc + 91.78}] 1.0 \
        GC    metal1 [expr {$xc + 3.85}]  0 [expr {$xc + 4.35}]  0.5 \
        IBCMP metal3 [expr {$xc + 90.38}] 0 [expr {$xc + 90.78}] 1.0
    foreach {name layer x1 y1 x2 y2} $ports {
        ramp_top::pin $name $layer $x1 $y1 $x2 $y2
    }
    select clear
}

# ==============================================================================
# Build
# ==============================================================================
draw_ramp_array
draw_ramp_base
draw_ramp_core
draw_ramp_kick
draw_ramp_source
load ramp_source
select top cell
puts "ramp_source bounding box [box values]"
gds write ramp_source.gds
quit -noprompt
