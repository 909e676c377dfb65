namespace eval rdp {}

proc rdp::unit_array_spec {} {
    return {
        {rows int {} 3 15}
        {columns int {} 3 17}
        {width um 1.5 1.0 4.0}
        {length um 5.0 2.0 8.0}
        {groups groups {} 0 0}
        {ring um 0.6 0.3 5.0}
    }
}

# Groups are name and weight pairs. Each even group is placed in pairs
# mirrored through the array centre, so only an odd by odd array has a centre
# cell for the one odd group.
proc rdp::check_groups {generator groups rows columns} {
    if {[llength $groups] < 4 || [llength $groups] % 2} {
        rdp::fail $generator "option -groups: give at least two name and weight pairs"
    }
    set total 0
    set odd {}
    set names {}
    foreach {name weight} $groups {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name] || $name in {VB VSS}} {
            rdp::fail $generator "option -groups: '$name' is not a usable port name"
        }
        if {$name in $names} {
            rdp::fail $generator "option -groups: group $name is given twice"
        }
        lappend names $name
        if {![string is integer -strict $weight] || $weight < 1} {
            rdp::fail $generator "option -groups: weight '$weight' of $name is not a positive whole number"
        }
        incr total $weight
        if {$weight % 2} {lappend odd $name}
    }
    if {$total != $rows * $columns} {
        rdp::fail $generator "option -groups: the weights add up to $total, not the $rows x $columns = [expr {$rows * $columns}] units"
    }
    if {[llength $odd] > 1} {
        rdp::fail $generator "option -groups: groups [join $odd {, }] are odd, only one group may be odd and own the centre"
    }
    return $groups
}

# Pairs are taken in row order from the lower left and filled group after
# group, which keeps each group in few rows and the routing channel short.
proc rdp::assign_units {groups rows columns} {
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

# A p+ tap under every source rail keeps each n+ Activ within the 20 um of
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

proc rdp::unit_array {args} {
    set generator rdp::unit_array
    set name [rdp::cell_name $generator {*}$args]
    set opts [rdp::options $generator [rdp::unit_array_spec] [lrange $args 1 end]]
    dict with opts {}
    rdp::check_groups $generator $groups $rows $columns
    set owner [rdp::assign_units $groups $rows $columns]

    # routing tracks
    set tracks {}
    set most 0
    for {set r 0} {$r < $rows} {incr r} {
        set present {}
        for {set c 0} {$c < $columns} {incr c} {
            set group [lindex $owner [expr {$r * $columns + $c}]]
            if {$group ni $present} {lappend present $group}
        }
        lappend tracks $present
        set most [expr {max($most, [llength $present])}]
    }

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

    # units and rails
    set netlist {}
    set trunk_pitch 0.7
    set group_names [dict keys $groups]
    set left [expr {-$half - 0.34}]
    set right [expr {($total_columns - 1) * $column_pitch + $half + 0.34}]
    set x1 [expr {$left - 0.8 - [llength $group_names] * $trunk_pitch}]
    set vb_x [expr {$right + 0.8}]
    set x2 [expr {$vb_x + 0.8}]
    set y1 [expr {-$a - 0.9 - 0.4}]
    set y2 [expr {($total_rows - 1) * $row_pitch + $a + 0.275 + 0.4}]
    set extent [dict create]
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

            # source to the rail
            rdp::rect m1 [expr {$x + $half + 0.06}] [expr {$y - $a - 0.9}] \
                [expr {$x + $half + 0.32}] [expr {$y - $a}]

            # drain up to its track
            set k [lsearch [lindex $tracks $r] $group]
            set track_y [expr {$y + $a + 0.9 + $k * $track_pitch}]
            set stub_left [expr {$x - $half - 0.32}]
            set stub_right [expr {$x - $half - 0.06}]
            rdp::rect via1 $stub_left [expr {$y - 0.225}] $stub_right [expr {$y + 0.035}]
            rdp::rect m2 $stub_left [expr {$y - 0.275}] $stub_right [expr {$track_y + 0.15}]
            rdp::rect via2 $stub_left [expr {$track_y - 0.15}] $stub_right [expr {$track_y + 0.15}]
            set key $r,$group
            if {![dict exists $extent $key] || [dict get $extent $key] < $stub_right} {
                dict set extent $key $stub_right
            }
        }

        if {!$active_row} continue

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
    set index 0
    foreach group $group_names {
        set trunk_x [expr {$left - 0.8 - $index * $trunk_pitch}]
        set low {}
        set high {}
        for {set r 0} {$r < $rows} {incr r} {
            if {![dict exists $extent $r,$group]} continue
            set y [expr {($r + 1) * $row_pitch}]
            set k [lsearch [lindex $tracks $r] $group]
            set track_y [expr {$y + $a + 0.9 + $k * $track_pitch}]
            rdp::rect m3 [expr {$trunk_x - 0.2}] [expr {$track_y - 0.15}] \
                [expr {[dict get $extent $r,$group] + 0.1}] [expr {$track_y + 0.15}]
            rdp::rect via2 [expr {$trunk_x - 0.15}] [expr {$track_y - 0.15}] \
                [expr {$trunk_x + 0.15}] [expr {$track_y + 0.15}]
            if {$low eq ""} {set low [expr {$track_y - 0.15}]}
            set high [expr {$track_y + 0.15}]
        }
        rdp::rect m2 [expr {$trunk_x - 0.15}] [expr {$low - 0.1}] [expr {$trunk_x + 0.15}] [expr {$high + 0.1}]
        rdp::pin $group metal2 [expr {$trunk_x - 0.15}] [expr {$high - 0.2}] [expr {$trunk_x + 0.15}] [expr {$high + 0.1}]
        incr index
    }
    rdp::rect m2 [expr {$vb_x - 0.2}] $vb_low [expr {$vb_x + 0.2}] $vb_high
    rdp::pin VB metal2 [expr {$vb_x - 0.2}] [expr {$vb_high - 0.4}] [expr {$vb_x + 0.2}] $vb_high

    rdp::ring_shapes $x1 $y1 $x2 $y2 $ring

    # netlist from the options
    set device "sg13_lv_nmos w=${width}u l=${length}u ng=1 m=1"
    set spice ".subckt $name [join $group_names] VB VSS\n"
    foreach line $netlist {
        append spice "$line $device\n"
    }
    append spice ".ends $name\n"
    rdp::write_cell $name $spice
}
