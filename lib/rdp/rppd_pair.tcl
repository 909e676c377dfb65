namespace eval rdp {
    # rppd heads from Magic's generator, each end of the body
    variable rppd_head 0.43
}

# Magic's generator draws the segment narrower than 2 um only for circuits
# that need no precision, so the width starts there.
proc rdp::rppd_pair_spec {} {
    return {
        {segments even {} 2 16}
        {width um 2.0 2.0 20.0}
        {length um 10.0 1.0 50.0}
        {dummies int 1 1 4}
        {ring um 0.6 0.3 5.0}
    }
}

# The Thue-Morse order A B B A B A A B ... gives both sides one centroid and
# also equal second moments, so that the drop along a bus, which grows with
# the square of the distance from its pin, reaches both sides alike.
proc rdp::thue_morse {count} {
    set order {}
    for {set i 0} {$i < 2 * $count} {incr i} {
        set ones 0
        for {set bits $i} {$bits} {set bits [expr {$bits >> 1}]} {
            incr ones [expr {$bits & 1}]
        }
        lappend order [lindex {A B} [expr {$ones % 2}]]
    }
    return $order
}

proc rdp::place_rppd {name w l x} {
    box values [rdp::um [expr {$x - $w / 2}]] 0um [rdp::um [expr {$x - $w / 2}]] 0um
    magic::gencell sg13g2::rppd $name w $w l $l m 1 nx 1 guard 0 bar 0 vias 0 \
        full_metal 1 doports 0
}

proc rdp::rppd_pair {args} {
    variable rppd_head
    set generator rdp::rppd_pair
    set name [rdp::cell_name $generator {*}$args]
    set opts [rdp::options $generator [rdp::rppd_pair_spec] [lrange $args 1 end]]
    dict with opts {}

    # Magic's rppd generator rounds a segment to 10 nm, so a width or length
    # between steps would be drawn other than the netlist says.
    foreach option {width length} {
        set steps [expr {[set $option] / 0.01}]
        if {abs($steps - round($steps)) > 1e-6} {
            rdp::fail $generator "option -$option: [set $option] um is off the 10 nm grid of the rppd generator"
        }
    }

    set order [concat [lrepeat $dummies D] [rdp::thue_morse $segments] [lrepeat $dummies D]]
    set count [llength $order]
    set pitch [expr {$width + 1.2}]
    set top [expr {$length + 2 * $rppd_head}]

    # bus heights
    set bus 2.0
    set riser [expr {min($width - 0.04, 3.0)}]
    set inner [expr {$top + 1.0}]
    set outer [expr {$inner + $bus + 0.6}]
    set first [expr {$dummies * $pitch}]
    set last [expr {($count - $dummies - 1) * $pitch}]
    set gap 0.6
    set x1 [expr {-$width / 2 - 0.18 - $gap}]
    set x2 [expr {($count - 1) * $pitch + $width / 2 + 0.18 + $gap}]
    set y1 [expr {-($outer - $top) - $bus / 2 - $gap}]
    set y2 [expr {$outer + $bus / 2 + $gap}]

    rdp::new_cell $name

    # Side A takes the inner bus above the row and the outer one below, and
    # side B the reverse, so every segment has one short and one long riser.
    set high_track {A inner B outer}
    set low_track {A outer B inner}

    # segments and risers
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$k * $pitch}]
        set side [lindex $order $k]
        rdp::place_rppd r$k $width $length $x
        if {$side eq "D"} {
            rdp::bar m1 $x $riser [expr {$top - 0.3}] $y2
            rdp::bar m1 $x $riser $y1 0.3
            continue
        }
        set high [set [dict get $high_track $side]]
        set low [expr {$top - [set [dict get $low_track $side]]}]
        rdp::bar m1 $x $riser [expr {$top - 0.3}] [expr {$high + $bus / 2}]
        rdp::bar via1 $x $riser [expr {$high - $bus / 2 + 0.05}] [expr {$high + $bus / 2 - 0.05}]
        rdp::bar m1 $x $riser [expr {$low - $bus / 2}] 0.3
        rdp::bar via1 $x $riser [expr {$low - $bus / 2 + 0.05}] [expr {$low + $bus / 2 - 0.05}]
    }

    # buses on metal2, pins at the left end
    set left [expr {$first - $riser / 2}]
    set right [expr {$last + $riser / 2}]
    foreach {net y} [list A1 $inner B1 $outer B2 [expr {$top - $inner}] A2 [expr {$top - $outer}]] {
        rdp::track m2 $left $right $y $bus
        rdp::pin $net metal2 $left [expr {$y - $bus / 2}] [expr {$left + $bus}] [expr {$y + $bus / 2}]
    }

    rdp::ring_shapes $x1 $y1 $x2 $y2 $ring

    # netlist from the options
    set spice ".subckt $name A1 A2 B1 B2 VSS\n"
    set model "rppd w=${width}u l=${length}u b=0 m=1"
    set index 0
    foreach side $order {
        incr index
        if {$side eq "D"} {
            append spice "XD$index VSS VSS VSS $model\n"
        } else {
            append spice "XR$index ${side}1 ${side}2 VSS $model\n"
        }
    }
    append spice ".ends $name\n"
    rdp::write_cell $name $spice {} [list rdp::add_extblock $generator]
}

proc rdp::add_extblock {generator gds} {
    variable libdir
    if {[catch {exec klayout -zz -rd gds=$gds -r [file join $libdir extblock.py] 2>@1} message]} {
        rdp::fail $generator "klayout could not add EXTBlock: [rdp::failure_reason $message]"
    }
}
