namespace eval rdp {}

proc rdp::cascode_mirror_spec {} {
    return {
        {polarity choice nmos {nmos pmos}}
        {topology choice stacked {stacked wide}}
        {fingers int {} 1 16}
        {ratios ratios 1 0 0}
        {width um 1.5 0.5 10.0}
        {length um 10.0 0.5 10.0}
        {cascode choice sg13_hv_nmos {sg13_lv_nmos sg13_hv_nmos sg13_hv_pmos}}
        {cascode_width um 2.0 0.5 10.0}
        {cascode_length um 1.0 0.5 10.0}
        {dummies int 1 1 4}
        {ring um 0.6 0.3 5.0}
    }
}

# Each output has the reference's fingers times its ratio. A row of fingers
# mirrored about its centre has an exact common centroid only when at most one
# group has an odd count, and that group owns the centre finger. A ratio
# outside 1/16 to 32 gives an output no whole count from 1 to 32 fingers.
proc rdp::check_ratios {generator ratios fingers} {
    if {![string is list $ratios] || [llength $ratios] < 1 || [llength $ratios] > 2} {
        rdp::fail $generator "option -ratios: '$ratios' is not one or two output ratios"
    }
    set counts [list $fingers]
    foreach ratio $ratios {
        set number [rdp::check_number $generator "option -ratios" decimal $ratio 0.0625 32]
        set count [expr {$fingers * $number}]
        if {abs($count - round($count)) > 1e-9} {
            rdp::fail $generator "option -ratios: ratio $ratio of $fingers reference fingers is not a whole number of fingers"
        }
        set count [expr {round($count)}]
        if {$count > 32} {
            rdp::fail $generator "option -ratios: ratio $ratio gives $count fingers, more than 32"
        }
        lappend counts $count
    }
    set total [tcl::mathop::+ {*}$counts]
    if {$total > 48} {
        rdp::fail $generator "option -ratios: the reference and outputs take $total fingers, more than 48"
    }
    set odd [lmap count $counts {expr {$count % 2 ? $count : [continue]}}]
    if {[llength $odd] > 1} {
        rdp::fail $generator "option -ratios: finger counts [join $counts {, }] have more than one odd count, so no common centroid is exact"
    }
    return $counts
}

# The half row takes each group in proportion to its share, and the other
# half is its mirror image. An odd group keeps its last finger for the centre.
proc rdp::interdigitate {names counts} {
    set total [tcl::mathop::+ {*}$counts]
    set half [expr {$total / 2}]
    set centre {}
    foreach name $names count $counts {
        set want($name) [expr {$count / 2}]
        set placed($name) 0
        if {$count % 2} {set centre $name}
    }
    set row {}
    for {set p 0} {$p < $half} {incr p} {
        set best {}
        foreach name $names {
            if {$placed($name) >= $want($name)} continue
            set lag [expr {($p + 1) * $want($name) / double($half) - $placed($name)}]
            if {$best eq "" || $lag > $best_lag + 1e-12} {
                set best $name
                set best_lag $lag
            }
        }
        lappend row $best
        incr placed($best)
    }
    set mirror [lreverse $row]
    if {$centre ne ""} {lappend row $centre}
    return [concat $row $mirror]
}

# Magic's generator puts a device's lower left corner at the box. The offsets
# take it from there to the lower left of the Activ; the thick-oxide pmos
# carries its own n-well 0.62 um around.
proc rdp::place_mos {device name w l x y gate} {
    if {$gate eq "up"} {
        set contacts {topc 1 botc 0}
        set below 0.18
    } else {
        set contacts {topc 0 botc 1}
        set below 0.37
    }
    set well [expr {$device eq "sg13_hv_pmos" ? 0.62 : 0.0}]
    if {$well > 0} {set below $well}
    set left [expr {$x - $l / 2 - 0.34 - $well}]
    set bottom [expr {$y - $w / 2 - $below}]
    box values [rdp::um $left] [rdp::um $bottom] [rdp::um $left] [rdp::um $bottom]
    magic::gencell sg13g2::$device $name w $w l $l nf 1 m 1 guard 0 {*}$contacts \
        full_metal 1 doports 0 viasrc 0 viadrn 0 viagate 0
}

proc rdp::cascode_mirror {args} {
    set generator rdp::cascode_mirror
    set name [rdp::cell_name $generator {*}$args]
    set words [lrange $args 1 end]
    # a pmos mirror takes sg13_hv_pmos cascodes unless told otherwise
    set at [lsearch -exact $words -polarity]
    if {"-cascode" ni $words && $at >= 0 && [lindex $words $at+1] eq "pmos"} {
        lappend words -cascode sg13_hv_pmos
    }
    set opts [rdp::options $generator [rdp::cascode_mirror_spec] $words]
    dict with opts {}

    # devices
    if {$polarity eq "nmos"} {
        set device sg13_lv_nmos
        if {$cascode ni {sg13_lv_nmos sg13_hv_nmos}} {
            rdp::fail $generator "option -cascode: $cascode does not fit an nmos mirror, which takes sg13_lv_nmos or sg13_hv_nmos"
        }
        set rail VSS
    } else {
        set device sg13_hv_pmos
        if {$cascode ne "sg13_hv_pmos"} {
            rdp::fail $generator "option -cascode: $cascode does not fit a pmos mirror, which takes sg13_hv_pmos"
        }
        set rail VDD
    }
    set counts [rdp::check_ratios $generator $ratios $fingers]
    set groups [lrange {R A B} 0 [llength $counts]-1]
    set order [rdp::interdigitate $groups $counts]

    # nets of each group
    if {$topology eq "stacked"} {
        set mirror_gate VB
        set middle [dict create R VB A N1 B N2]
    } else {
        set mirror_gate IN
        set middle [dict create R NR A N1 B N2]
    }
    set top [dict create R IN A OUT1 B OUT2]

    # pitches
    set a [expr {$width / 2}]
    set c [expr {$cascode_width / 2}]
    set longest [expr {max($length, $cascode_length)}]
    set pitch [expr {ceil(($longest + 1.1) / 0.05) * 0.05}]
    set track_pitch 0.55
    set columns [expr {[llength $order] + 2 * $dummies}]
    set tracks [llength $groups]

    # heights
    set mirror_y [expr {1.0 + $a}]
    set middle_y [expr {$mirror_y + $a + 1.3}]
    set cascode_y [expr {$middle_y + ($tracks - 1) * $track_pitch + 0.15 + 0.75 + $c}]
    set top_y [expr {$cascode_y + $c + 0.9}]
    set y1 0.0
    set y2 [expr {$top_y + ($tracks - 1) * $track_pitch + 0.15 + 1.0}]

    # widths
    set first_x 0.0
    set last_x [expr {($columns - 1) * $pitch}]
    set outer_edge [expr {$longest / 2 + 0.34}]
    set x1 [expr {$first_x - $outer_edge - 1.0}]
    set cascode_jumper [expr {$last_x + $outer_edge + 0.8}]
    set mirror_jumper [expr {$cascode_jumper + 0.8}]
    set x2 [expr {$mirror_jumper + 0.2 + 1.0}]

    rdp::new_cell $name
    if {$polarity eq "pmos"} {
        set tap 1.0
        set well [expr {$tap + 0.62}]
        rdp::rect nwell [expr {$x1 - $well}] [expr {$y1 - $well}] [expr {$x2 + $well}] [expr {$y2 + $well}]
    }

    # fingers
    set netlist {}
    set index [dict create R 0 A 0 B 0]
    set active_left {}
    set active_right {}
    for {set j 0} {$j < $columns} {incr j} {
        set x [expr {$j * $pitch}]
        set k [expr {$j - $dummies}]
        if {$k < 0 || $k >= [llength $order]} {
            rdp::place_mos $device dm$j $width $length $x $mirror_y down
            rdp::rect m1 [expr {$x - $length / 2 - 0.32}] $y1 [expr {$x + $length / 2 + 0.32}] [expr {$mirror_y - $a + 0.3}]
            rdp::place_mos $cascode dc$j $cascode_width $cascode_length $x $cascode_y up
            rdp::rect m1 [expr {$x - $cascode_length / 2 - 0.32}] [expr {$cascode_y + $c - 0.3}] \
                [expr {$x + $cascode_length / 2 + 0.32}] $y2
            lappend netlist "XD$j $rail $rail $rail $rail $device w=${width}u l=${length}u ng=1 m=1"
            lappend netlist "XDC$j $rail $rail $rail $rail $cascode w=${cascode_width}u l=${cascode_length}u ng=1 m=1"
            continue
        }
        set group [lindex $order $k]
        dict incr index $group
        set n [dict get $index $group]
        set t [lsearch $groups $group]
        set low_net [dict get $middle $group]
        set high_net [dict get $top $group]
        if {$active_left eq ""} {set active_left $x}
        set active_right $x

        # mirror finger, source down to the rail
        rdp::place_mos $device m$j $width $length $x $mirror_y up
        set source_x [expr {$x + $length / 2 + 0.17}]
        rdp::bar m1 $source_x 0.3 $y1 $mirror_y
        set drain_x [expr {$x - $length / 2 - 0.19}]
        set track [expr {$middle_y + $t * $track_pitch}]
        rdp::bar via1 $drain_x 0.26 [expr {$mirror_y - 0.13}] [expr {$mirror_y + 0.13}]
        rdp::bar m2 $drain_x 0.26 [expr {$mirror_y - 0.3}] [expr {$track + 0.15}]
        rdp::bar via2 $drain_x 0.26 [expr {$track - 0.13}] [expr {$track + 0.13}]
        lappend netlist "X$group$n $low_net $mirror_gate $rail $rail $device w=${width}u l=${length}u ng=1 m=1"

        # cascode finger, source down to its middle track and drain up
        rdp::place_mos $cascode c$j $cascode_width $cascode_length $x $cascode_y up
        set source_x [expr {$x + $cascode_length / 2 + 0.19}]
        rdp::bar via1 $source_x 0.26 [expr {$cascode_y - 0.13}] [expr {$cascode_y + 0.13}]
        rdp::bar m2 $source_x 0.26 [expr {$track - 0.15}] [expr {$cascode_y + 0.3}]
        rdp::bar via2 $source_x 0.26 [expr {$track - 0.13}] [expr {$track + 0.13}]
        set drain_x [expr {$x - $cascode_length / 2 - 0.19}]
        set track [expr {$top_y + $t * $track_pitch}]
        rdp::bar via1 $drain_x 0.26 [expr {$cascode_y - 0.13}] [expr {$cascode_y + 0.13}]
        rdp::bar m2 $drain_x 0.26 [expr {$cascode_y - 0.3}] [expr {$track + 0.15}]
        rdp::bar via2 $drain_x 0.26 [expr {$track - 0.13}] [expr {$track + 0.13}]
        lappend netlist "X${group}C$n $high_net IN $low_net $rail $cascode w=${cascode_width}u l=${cascode_length}u ng=1 m=1"
    }

    # gate rails and their jumpers
    # The jumper leaves the rail over the last source column, clear of the
    # drain stubs, and runs above the cascode's source stub.
    foreach {row_y half l jumper target} [list \
            $mirror_y $a $length $mirror_jumper [expr {$mirror_gate eq "VB" ? $middle_y : $top_y}] \
            $cascode_y $c $cascode_length $cascode_jumper $top_y] {
        set low [expr {$row_y + $half + 0.14}]
        set column [expr {$active_right + $l / 2 + 0.19}]
        rdp::rect m1 [expr {$active_left - $l / 2 + 0.02}] $low [expr {$active_right + $l / 2 - 0.02}] [expr {$low + 0.16}]
        rdp::rect m1 $active_right $low [expr {$column + 0.13}] [expr {$low + 0.65}]
        rdp::bar via1 $column 0.26 [expr {$low + 0.32}] [expr {$low + 0.58}]
        rdp::rect m2 [expr {$column - 0.135}] [expr {$low + 0.25}] [expr {$jumper + 0.2}] [expr {$low + 0.65}]
        rdp::rect m2 [expr {$jumper - 0.2}] [expr {$low + 0.25}] [expr {$jumper + 0.2}] [expr {$target + 0.15}]
        rdp::bar via2 $jumper 0.26 [expr {$target - 0.13}] [expr {$target + 0.13}]
    }

    # tracks and pins
    set track_left [expr {$active_left - $longest / 2 - 0.5}]
    set track_right [expr {$mirror_jumper + 0.2}]
    foreach group $groups {
        set t [lsearch $groups $group]
        foreach {base nets} [list $middle_y $middle $top_y $top] {
            set track [expr {$base + $t * $track_pitch}]
            rdp::track m3 $track_left $track_right $track 0.3
            set net [dict get $nets $group]
            if {$net in {IN OUT1 OUT2 VB}} {
                rdp::pin $net metal3 $track_left [expr {$track - 0.15}] [expr {$track_left + 0.6}] [expr {$track + 0.15}]
            }
        }
    }

    # rings
    if {$polarity eq "pmos"} {
        rdp::ring_shapes $x1 $y1 $x2 $y2 $tap hvnsd hvnsc VDD
        set gap [expr {$well + 1.0}]
        rdp::ring_shapes [expr {$x1 - $gap}] [expr {$y1 - $gap}] [expr {$x2 + $gap}] [expr {$y2 + $gap}] $ring
    } else {
        rdp::ring_shapes $x1 $y1 $x2 $y2 $ring
    }

    # netlist from the options
    set ports [list IN]
    if {$topology eq "stacked"} {lappend ports VB}
    lappend ports {*}[lrange {OUT1 OUT2} 0 [llength $ratios]-1]
    if {$polarity eq "pmos"} {lappend ports VDD}
    lappend ports VSS
    set spice ".subckt $name [join $ports]\n[join $netlist \n]\n.ends $name\n"
    rdp::write_cell $name $spice
}
