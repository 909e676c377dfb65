namespace eval rdp {}

proc rdp::unit_array_spec {} {
    return {
        {rows int {} 3 15}
        {columns int {} 3 17}
        {width um 1.5 1.0 4.0}
        {length um 5.0 2.0 8.0}
        {groups groups {} 0 0}
        {placement choice spread {spread rows}}
        {ring um 0.6 0.3 5.0}
    }
}

# Groups are name and weight pairs. Each even group is placed in pairs
# mirrored through the array centre, so only an odd by odd array has a centre
# cell for the one odd group. A weight leaves at least one unit to the others.
proc rdp::check_groups {generator groups rows columns} {
    if {![string is list $groups]} {
        rdp::fail $generator "option -groups: '$groups' is not a list of names and weights"
    }
    if {[llength $groups] < 4 || [llength $groups] % 2} {
        rdp::fail $generator "option -groups: give at least two name and weight pairs"
    }
    set most [expr {$rows * $columns - 1}]
    set total 0
    set odd {}
    set seen [dict create]
    set checked {}
    foreach {name weight} $groups {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            rdp::fail $generator "option -groups: '$name' is not a usable port name"
        }

        # SPICE reads names without case, so vss would join the port VSS
        set port [lsearch -inline -exact -nocase {VB VSS} $name]
        if {$port ne ""} {
            rdp::fail $generator "option -groups: group $name would be one node with the port $port"
        }
        set key [string tolower $name]
        if {[dict exists $seen $key]} {
            set other [dict get $seen $key]
            if {$other eq $name} {
                rdp::fail $generator "option -groups: group $name is given twice"
            }
            rdp::fail $generator "option -groups: groups $other and $name differ only in case and would be one node"
        }
        dict set seen $key $name

        set weight [rdp::check_number $generator "option -groups, weight of $name" int $weight 1 $most]
        lappend checked $name $weight
        incr total $weight
        if {$weight % 2} {lappend odd $name}
    }
    if {$total != $rows * $columns} {
        rdp::fail $generator "option -groups: the weights add up to $total, not the $rows x $columns = [expr {$rows * $columns}] units"
    }
    if {[llength $odd] > 1} {
        rdp::fail $generator "option -groups: groups [join $odd {, }] are odd, only one group may be odd and own the centre"
    }
    return $checked
}

# Pairs are taken in row order from the lower left and filled group after
# group, which keeps each group in few rows and the routing channel short.
proc rdp::fill_rows {groups rows columns} {
    set count [expr {$rows * $columns}]
    set owner [lrepeat $count {}]
    set index 0
    foreach {name weight} $groups {
        if {$weight % 2} {
            lset owner [expr {($count - 1) / 2}] $name
        }
        for {set k 0} {$k < $weight / 2} {incr k} {
            lset owner $index $name
            lset owner [expr {$count - 1 - $index}] $name
            incr index
        }
    }
    return $owner
}

# groups of each row in the order of their first unit from the left, which is
# the order of their tracks above the row
proc rdp::row_groups {owner rows columns} {
    set tracks {}
    for {set r 0} {$r < $rows} {incr r} {
        set present {}
        foreach group [lrange $owner [expr {$r * $columns}] [expr {($r + 1) * $columns - 1}]] {
            if {$group ni $present} {lappend present $group}
        }
        lappend tracks $present
    }
    return $tracks
}

proc rdp::row_tracks {owner rows columns} {
    return [tcl::mathfunc::max {*}[lmap present [rdp::row_groups $owner $rows $columns] {llength $present}]]
}

proc rdp::assign_units {groups rows columns {placement spread}} {
    set owner [rdp::fill_rows $groups $rows $columns]
    if {$placement eq "spread"} {
        set limit [rdp::row_tracks $owner $rows $columns]
        set owner [rdp::spread_units $owner $groups $rows $columns $limit]
    }
    return $owner
}

# The row fill is improved by swapping the owners of two mirrored pairs, which
# keeps every centroid exact. A swap is kept when it lowers the cost, which
# weighs each group's second moments x^2, y^2 and x y against its share of the
# array, the balance of its pairs between the two diagonals, the number of
# rows that each unary segment spans against a common target, the routing
# tracks of each row beyond the limit, and rows shared by the two smallest
# groups, whose drain tracks must not run side by side. Every segment then has
# as many full-width tracks, and so the same drain capacitance.
proc rdp::spread_units {owner groups rows columns limit} {
    set count [expr {$rows * $columns}]
    set half_x [expr {max(1.0, ($columns - 1) / 2.0)}]
    set half_y [expr {max(1.0, ($rows - 1) / 2.0)}]
    set by_weight [lsort -integer -index 1 [lmap {name weight} $groups {list $name $weight}]]
    set smallest [lmap entry [lrange $by_weight 0 1] {lindex $entry 0}]
    set largest [lindex $by_weight end 1]
    set span [expr {min($rows, 2 * int(ceil(sqrt($largest / 4.0))))}]

    # pairs and their moments
    set pairs {}
    for {set i 0} {$i < $count} {incr i} {
        set mirror [expr {$count - 1 - $i}]
        if {$i >= $mirror} continue
        set r [expr {$i / $columns}]
        set x [expr {($i % $columns - ($columns - 1) / 2.0) / $half_x}]
        set y [expr {($r - ($rows - 1) / 2.0) / $half_y}]
        lappend pairs $i
        set moment($i) [list [expr {2 * $x * $x}] [expr {2 * $y * $y}] [expr {2 * $x * $y}]]
        set side($i) [expr {$x * $y > 1e-9 ? 1 : ($x * $y < -1e-9 ? -1 : 0)}]
        set pair_rows($i) [list $r [expr {$mirror / $columns}]]
    }

    # group sums
    set total {0.0 0.0 0.0}
    foreach i $pairs {
        set total [lmap t $total m $moment($i) {expr {$t + $m}}]
    }
    foreach {name weight} $groups {
        set sum($name) {0.0 0.0 0.0}
        set balance($name) 0
        set share($name) [lmap t $total {expr {$t * $weight / double($count)}}]
        set size($name) $weight
    }
    foreach i $pairs {
        set group [lindex $owner $i]
        set sum($group) [lmap s $sum($group) m $moment($i) {expr {$s + $m}}]
        incr balance($group) $side($i)
    }
    for {set r 0} {$r < $rows} {incr r} {
        foreach {name weight} $groups {set in($r,$name) 0}
    }
    for {set i 0} {$i < $count} {incr i} {
        incr in([expr {$i / $columns}],[lindex $owner $i])
    }

    # search
    set rounds 0
    while {$rounds < 40} {
        incr rounds
        set improved 0
        set length [llength $pairs]
        for {set a 0} {$a < $length} {incr a} {
            set p [lindex $pairs $a]
            for {set b [expr {$a + 1}]} {$b < $length} {incr b} {
                set q [lindex $pairs $b]
                set first [lindex $owner $p]
                set second [lindex $owner $q]
                if {$first eq $second} continue
                set touched [lsort -unique [concat $pair_rows($p) $pair_rows($q)]]
                set before [expr {[rdp::group_cost $sum($first) $share($first) $size($first) $balance($first)]
                    + [rdp::group_cost $sum($second) $share($second) $size($second) $balance($second)]
                    + [rdp::span_cost in $rows [list $first $second] size $largest $span]
                    + [rdp::row_cost in $touched $groups $limit $smallest]}]
                rdp::swap_pair $p $q $first $second
                set after [expr {[rdp::group_cost $sum($first) $share($first) $size($first) $balance($first)]
                    + [rdp::group_cost $sum($second) $share($second) $size($second) $balance($second)]
                    + [rdp::span_cost in $rows [list $first $second] size $largest $span]
                    + [rdp::row_cost in $touched $groups $limit $smallest]}]
                if {$after < $before - 1e-12} {
                    set improved 1
                } else {
                    rdp::swap_pair $p $q $second $first
                }
            }
        }
        if {!$improved} break
    }
    return $owner
}

# swap_pair and the cost procs run in the caller's frame, on its arrays
proc rdp::swap_pair {p q first second} {
    upvar owner owner sum sum balance balance in in moment moment side side pair_rows pair_rows columns columns count count
    foreach {from to unit} [list $first $second $p $second $first $q] {
        set sum($from) [lmap s $sum($from) m $moment($unit) {expr {$s - $m}}]
        set sum($to) [lmap s $sum($to) m $moment($unit) {expr {$s + $m}}]
        incr balance($from) [expr {-$side($unit)}]
        incr balance($to) $side($unit)
        foreach r $pair_rows($unit) {
            incr in($r,$from) -1
            incr in($r,$to)
        }
        lset owner $unit $to
        lset owner [expr {$count - 1 - $unit}] $to
    }
}

# The diagonal balance weighs a tenth of a moment, enough to spread every
# segment over the four quadrants without holding the moments back.
proc rdp::group_cost {sum share weight balance} {
    set cost [expr {0.1 * $balance * $balance}]
    foreach s $sum t $share {
        set cost [expr {$cost + ($s - $t) ** 2 / $weight}]
    }
    return $cost
}

proc rdp::span_cost {name rows changed sizes largest span} {
    upvar $name in $sizes size
    set cost 0
    foreach group $changed {
        if {$size($group) != $largest} continue
        set used 0
        for {set r 0} {$r < $rows} {incr r} {
            if {$in($r,$group)} {incr used}
        }
        set cost [expr {$cost + ($used - $span) ** 2}]
    }
    return $cost
}

proc rdp::row_cost {name rows groups limit smallest} {
    upvar $name in
    set cost 0
    foreach r $rows {
        set present 0
        foreach {group weight} $groups {
            if {$in($r,$group)} {incr present}
        }
        if {$present > $limit} {
            set cost [expr {$cost + ($present - $limit) ** 2}]
        }
        if {[llength $smallest] == 2 && $in($r,[lindex $smallest 0]) && $in($r,[lindex $smallest 1])} {
            incr cost
        }
    }
    return $cost
}

# The groups of the largest weight are the unary segments. Each is switched
# next when that keeps the running sum of the segments' moment errors closest
# to its straight line, so a quadratic gradient does not build up into INL.
proc rdp::switching_order {owner groups rows columns} {
    set count [expr {$rows * $columns}]
    set half_x [expr {max(1.0, ($columns - 1) / 2.0)}]
    set half_y [expr {max(1.0, ($rows - 1) / 2.0)}]
    set largest [tcl::mathfunc::max {*}[lmap {name weight} $groups {set weight}]]
    set segments [lmap {name weight} $groups {expr {$weight == $largest ? $name : [continue]}}]

    foreach name $segments {set error($name) {0.0 0.0 0.0}}
    set mean {0.0 0.0 0.0}
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {($i % $columns - ($columns - 1) / 2.0) / $half_x}]
        set y [expr {($i / $columns - ($rows - 1) / 2.0) / $half_y}]
        set moment [list [expr {$x * $x}] [expr {$y * $y}] [expr {$x * $y}]]
        set mean [lmap m $mean v $moment {expr {$m + $v / $count}}]
        set group [lindex $owner $i]
        if {[info exists error($group)]} {
            set error($group) [lmap e $error($group) v $moment {expr {$e + $v}}]
        }
    }
    set average {0.0 0.0 0.0}
    foreach name $segments {
        set error($name) [lmap e $error($name) m $mean {expr {$e - $largest * $m}}]
        set average [lmap a $average e $error($name) {expr {$a + $e / [llength $segments]}}]
    }

    set order {}
    set running {0.0 0.0 0.0}
    set left $segments
    while {[llength $left]} {
        set steps [expr {[llength $order] + 1}]
        set best {}
        foreach name $left {
            set worst 0.0
            foreach r $running e $error($name) a $average {
                set worst [expr {max($worst, abs($r + $e - $steps * $a))}]
            }
            if {$best eq "" || $worst < $best_worst - 1e-12} {
                set best $name
                set best_worst $worst
            }
        }
        lappend order $best
        set running [lmap r $running e $error($best) {expr {$r + $e}}]
        set left [lsearch -all -inline -not -exact $left $best]
    }
    return $order
}

# A p+ tap rail in every row gap keeps each n+ Activ within the 20 um of
# LU.b, which the guard ring alone cannot do across a wide array.
proc rdp::tap_rail {x1 y1 x2 y2} {
    rdp::rect psd $x1 $y1 $x2 $y2
    rdp::rect psc $x1 [expr {$y1 + 0.07}] $x2 [expr {$y2 - 0.07}]
    rdp::rect m1 $x1 $y1 $x2 $y2
}

proc rdp::place_unit {name w l x y gate} {
    if {$gate eq "up"} {
        set contacts {topc 1 botc 0}
    } else {
        set contacts {topc 0 botc 1}
    }
    box values [rdp::um [expr {$x - $l / 2 - 0.34}]] [rdp::um [expr {$y - $w / 2 - 0.275}]] \
        [rdp::um [expr {$x - $l / 2 - 0.34}]] [rdp::um [expr {$y - $w / 2 - 0.275}]]
    magic::gencell sg13g2::sg13_lv_nmos $name w $w l $l nf 1 m 1 guard 0 {*}$contacts \
        full_metal 1 doports 0 viasrc 0 viadrn 0 viagate 0
}

# Trunks alternate between the largest and the smallest groups, so that the
# small binary groups never run side by side.
proc rdp::trunk_order {groups} {
    set sorted [lmap entry [lsort -integer -decreasing -index 1 [lmap {name weight} $groups {list $name $weight}]] {
        lindex $entry 0
    }]
    set order {}
    while {[llength $sorted]} {
        lappend order [lindex $sorted 0]
        set sorted [lrange $sorted 1 end]
        if {[llength $sorted]} {
            lappend order [lindex $sorted end]
            set sorted [lrange $sorted 0 end-1]
        }
    }
    return $order
}

proc rdp::via_stack {x1 y1 x2 y2 top} {
    set layers {m1 via1 m2 via2 m3 via3 m4 via4 m5}
    foreach layer [lrange $layers 0 [lsearch $layers $top]] {
        rdp::rect $layer $x1 $y1 $x2 $y2
    }
}

proc rdp::unit_array {args} {
    set generator rdp::unit_array
    set name [rdp::cell_name $generator {*}$args]
    set opts [rdp::options $generator [rdp::unit_array_spec] [lrange $args 1 end]]
    dict with opts {}
    set groups [rdp::check_groups $generator $groups $rows $columns]
    set owner [rdp::assign_units $groups $rows $columns $placement]
    if {$placement eq "spread"} {
        set order [rdp::switching_order $owner $groups $rows $columns]
    } else {
        set largest [tcl::mathfunc::max {*}[dict values $groups]]
        set order [lmap {group weight} $groups {expr {$weight == $largest ? $group : [continue]}}]
    }

    # routing tracks
    set tracks [rdp::row_groups $owner $rows $columns]
    set most [rdp::row_tracks $owner $rows $columns]

    # pitches
    set a [expr {$width / 2}]
    set half [expr {$length / 2}]
    set track_pitch 0.55
    set column_pitch [expr {$length + 1.1}]
    set row_pitch [expr {max($a + 0.935 + $most * $track_pitch, 2 * $a + 1.8) + 0.1}]
    set row_pitch [expr {ceil($row_pitch / 0.05) * 0.05}]
    set total_rows [expr {$rows + 2}]
    set total_columns [expr {$columns + 2}]

    rdp::new_cell $name

    # units, tap rails and source straps
    set netlist {}
    set trunk_pitch 0.7
    set trunks [rdp::trunk_order $groups]
    set left [expr {-$half - 0.34}]
    set right [expr {($total_columns - 1) * $column_pitch + $half + 0.34}]
    set x1 [expr {$left - 0.8 - [llength $trunks] * $trunk_pitch}]
    set vb_x [expr {$right + 0.8}]
    set x2 [expr {$vb_x + 0.8}]
    set y1 [expr {-$a - 0.9 - 0.4}]
    set y2 [expr {($total_rows - 1) * $row_pitch + $a + 0.275 + 0.4}]
    set frame 4.0
    set strap [expr {$row_pitch - 1.0}]
    set vb_low {}
    set vb_high {}

    for {set i 0} {$i < $total_rows} {incr i} {
        set y [expr {$i * $row_pitch}]
        rdp::tap_rail $x1 [expr {$y - $a - 0.9}] $x2 [expr {$y - $a - 0.6}]
        set active_row [expr {$i > 0 && $i < $total_rows - 1}]
        set r [expr {$i - 1}]

        for {set j 0} {$j < $total_columns} {incr j} {
            set x [expr {$j * $column_pitch}]
            set c [expr {$j - 1}]
            set dummy [expr {!$active_row || $j == 0 || $j == $total_columns - 1}]
            # a dummy has its gate contact below, and is drawn 0.19 um lower
            # so that its channel lines up with the active units' channels
            if {$dummy} {
                rdp::place_unit d${i}_$j $width $length $x [expr {$y - 0.19}] down
                rdp::rect m1 [expr {$x - $half - 0.32}] [expr {$y - $a - 0.9}] \
                    [expr {$x + $half + 0.32}] [expr {$y - $a + 0.3}]
                lappend netlist "XD${i}_$j VSS VSS VSS VSS"
                continue
            }

            rdp::place_unit m${r}_$c $width $length $x $y up
            set group [lindex $owner [expr {$r * $columns + $c}]]
            lappend netlist "XM${r}_$c $group VB VSS VSS"

            # The source rises to the metal4 strap of its row. It stays off
            # the tap rail below, which extraction would merge with the
            # substrate and so hide the strap's resistance.
            set source_x [expr {$x + $half + 0.19}]
            foreach layer {via1 via2 via3} {
                rdp::bar $layer $source_x 0.26 [expr {$y - 0.13}] [expr {$y + 0.13}]
            }
            foreach layer {m2 m3} {
                rdp::bar $layer $source_x 0.26 [expr {$y - 0.3}] [expr {$y + 0.3}]
            }

            # drain up to its track
            set k [lsearch [lindex $tracks $r] $group]
            set track_y [expr {$y + $a + 0.9 + $k * $track_pitch}]
            set stub_left [expr {$x - $half - 0.32}]
            set stub_right [expr {$x - $half - 0.06}]
            rdp::rect via1 $stub_left [expr {$y - 0.225}] $stub_right [expr {$y + 0.035}]
            rdp::rect m2 $stub_left [expr {$y - 0.275}] $stub_right [expr {$track_y + 0.15}]
            rdp::rect via2 $stub_left [expr {$track_y - 0.15}] $stub_right [expr {$track_y + 0.15}]
        }

        if {!$active_row} continue
        rdp::track m4 [expr {$x1 - $ring}] [expr {$x2 + $ring}] $y $strap

        # gate rail and its jumper over the right dummy
        set gate_low [expr {$y + $a + 0.045}]
        set first_x [expr {$column_pitch - $half + 0.02}]
        set last_x [expr {$columns * $column_pitch}]
        rdp::rect m1 $first_x $gate_low [expr {$last_x + $half - 0.02}] [expr {$y + $a + 0.205}]
        rdp::rect m1 [expr {$last_x - 0.2}] $gate_low [expr {$last_x + 0.2}] [expr {$gate_low + 0.4}]
        rdp::rect via1 [expr {$last_x - 0.2}] $gate_low [expr {$last_x + 0.2}] [expr {$gate_low + 0.4}]
        rdp::rect m2 [expr {$last_x - 0.2}] $gate_low [expr {$vb_x + 0.2}] [expr {$gate_low + 0.4}]
        rdp::rect via1 [expr {$vb_x - 0.2}] $gate_low [expr {$vb_x + 0.2}] [expr {$gate_low + 0.4}]
        rdp::rect m1 [expr {$vb_x - 0.2}] $gate_low [expr {$vb_x + 0.2}] [expr {$gate_low + 0.4}]
        if {$vb_low eq ""} {set vb_low $gate_low}
        set vb_high [expr {$gate_low + 0.4}]
    }

    # group tracks and trunks
    # Every track runs the whole row and every trunk the whole array, so that
    # a group's drain capacitance follows the number of its tracks.
    set track_end [expr {$columns * $column_pitch - $half - 0.06 + 0.1}]
    set places {}
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {($r + 1) * $row_pitch}]
        foreach group [lindex $tracks $r] {
            set k [lsearch [lindex $tracks $r] $group]
            lappend places [list $group [expr {$y + $a + 0.9 + $k * $track_pitch}]]
        }
    }
    set heights [lmap place $places {lindex $place 1}]
    set low [expr {[tcl::mathfunc::min {*}$heights] - 0.15}]
    set high [expr {[tcl::mathfunc::max {*}$heights] + 0.15}]
    set index 0
    foreach group $trunks {
        set trunk_x [expr {$left - 0.8 - $index * $trunk_pitch}]
        foreach place $places {
            lassign $place owner track_y
            if {$owner ne $group} continue
            rdp::rect m3 [expr {$trunk_x - 0.2}] [expr {$track_y - 0.15}] $track_end [expr {$track_y + 0.15}]
            rdp::rect via2 [expr {$trunk_x - 0.15}] [expr {$track_y - 0.15}] \
                [expr {$trunk_x + 0.15}] [expr {$track_y + 0.15}]
        }
        rdp::rect m2 [expr {$trunk_x - 0.15}] [expr {$low - 0.1}] [expr {$trunk_x + 0.15}] [expr {$high + 0.1}]
        rdp::pin $group metal2 [expr {$trunk_x - 0.15}] [expr {$high - 0.2}] [expr {$trunk_x + 0.15}] [expr {$high + 0.1}]
        incr index
    }
    rdp::rect m2 [expr {$vb_x - 0.2}] $vb_low [expr {$vb_x + 0.2}] $vb_high
    rdp::pin VB metal2 [expr {$vb_x - 0.2}] [expr {$vb_high - 0.4}] [expr {$vb_x + 0.2}] $vb_high

    rdp::ring_shapes $x1 $y1 $x2 $y2 $ring

    # VSS frame
    # The straps end on a metal4 and metal5 frame over the guard ring, which
    # is tied to the ring only at the middle of each side, where the VSS pins
    # are. Elsewhere the frame's resistance stays visible to extraction.
    set outer_left [expr {$x1 - $ring}]
    set outer_right [expr {$x2 + $ring}]
    set outer_bottom [expr {$y1 - $ring}]
    set outer_top [expr {$y2 + $ring}]
    foreach {layers inset} {{m4 m5} 0 via4 0.1} {
        foreach layer $layers {
            rdp::rect $layer [expr {$outer_left + $inset}] [expr {$outer_bottom + $inset}] \
                [expr {$outer_left + $frame - $inset}] [expr {$outer_top - $inset}]
            rdp::rect $layer [expr {$outer_right - $frame + $inset}] [expr {$outer_bottom + $inset}] \
                [expr {$outer_right - $inset}] [expr {$outer_top - $inset}]
            rdp::rect $layer [expr {$outer_left + $inset}] [expr {$outer_bottom + $inset}] \
                [expr {$outer_right - $inset}] [expr {$outer_bottom + $frame - $inset}]
            rdp::rect $layer [expr {$outer_left + $inset}] [expr {$outer_top - $frame + $inset}] \
                [expr {$outer_right - $inset}] [expr {$outer_top - $inset}]
        }
    }
    set middle_x [expr {($outer_left + $outer_right) / 2}]
    set middle_y [expr {($outer_bottom + $outer_top) / 2}]
    set inset 0.05
    set ties [list \
        [list $outer_left [expr {$middle_y - 1.0}] $x1 [expr {$middle_y + 1.0}]] \
        [list $x2 [expr {$middle_y - 1.0}] $outer_right [expr {$middle_y + 1.0}]] \
        [list [expr {$middle_x - 1.0}] $outer_bottom [expr {$middle_x + 1.0}] $y1] \
        [list [expr {$middle_x - 1.0}] $y2 [expr {$middle_x + 1.0}] $outer_top]]
    foreach tie $ties {
        lassign $tie tx1 ty1 tx2 ty2
        rdp::via_stack [expr {$tx1 + $inset}] [expr {$ty1 + $inset}] [expr {$tx2 - $inset}] [expr {$ty2 - $inset}] via4
        rdp::pin VSS metal5 $tx1 $ty1 $tx2 $ty2
    }

    # netlist from the options
    set device "sg13_lv_nmos w=${width}u l=${length}u ng=1 m=1"
    set spice ".subckt $name [join [dict keys $groups]] VB VSS\n"
    foreach line $netlist {
        append spice "$line $device\n"
    }
    append spice ".ends $name\n"
    rdp::write_cell $name $spice [dict create order "[join $order \n]\n"]
}
