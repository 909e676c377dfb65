namespace eval rdp {
    variable npn_pitch 5.8

    # npn13G2 PCell edges
    variable npn_collector_edge 1.01
    variable npn_base_edge -1.01
}

# The SG13_dev npn13G2 has a fixed 0.07 x 0.9 um emitter, the only size the
# kit's model covers, so the emitter length option takes that one value.
proc rdp::npn_pair_spec {} {
    return {
        {devices even {} 2 16}
        {emitter_length um 0.9 0.9 0.9}
        {dummies int 1 1 4}
        {ring um 0.6 0.3 5.0}
    }
}

proc rdp::npn_device {generator le} {
    variable libdir
    variable outdir
    if {![info exists ::env(PDK_ROOT)]} {
        rdp::fail $generator "PDK_ROOT is not set, so klayout cannot find the SG13_dev library"
    }
    set cell rdp_npn13g2
    set gds [file join $outdir pcell.[pid] $cell.gds]
    file mkdir [file dirname $gds]

    # The kit's PCell library writes its preprocessed modules under fixed
    # names in the temporary folder, so parallel runs each get their own.
    if {[catch {exec env KLAYOUT_PATH=$::env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
            TMPDIR=[file normalize [file dirname $gds]] \
            klayout -zz -rd out=$gds -rd cell=$cell -rd le=$le \
            -r [file join $libdir pcell.py] 2>@1} message] || ![file exists $gds]} {
        file delete -force [file dirname $gds]
        rdp::fail $generator "klayout could not draw the npn13G2: [rdp::failure_reason $message]"
    }
    gds readonly true
    gds read $gds
    return [list $cell $gds]
}

# A B B A order repeated, so both sides share one centroid
proc rdp::abba {count} {
    set order {}
    for {set i 0} {$i < 2 * $count} {incr i} {
        lappend order [lindex {A B B A} [expr {$i % 4}]]
    }
    return $order
}

# Two buses that swap tracks at x = middle. The net that starts on the inner
# track crosses over on metal3, the other jogs on metal2 beneath it.
proc rdp::twisted_buses {first last middle inner outer width starts_inner starts_outer} {
    set half [expr {$width / 2}]
    set jog [expr {$middle - 2 * $width}]
    set landing [expr {$middle + 2 * $width}]

    rdp::track m2 [expr {$first - $half}] [expr {$jog + $half}] $inner $width
    rdp::bar via2 $jog $width [expr {$inner - $half}] [expr {$inner + $half}]
    rdp::bar m3 $jog $width [expr {min($inner, $outer) - $half}] [expr {max($inner, $outer) + $half}]
    rdp::track m3 [expr {$jog - $half}] [expr {$landing + $half}] $outer $width
    rdp::bar via2 $landing $width [expr {$outer - $half}] [expr {$outer + $half}]
    rdp::track m2 [expr {$landing - $half}] [expr {$last + $half}] $outer $width

    rdp::track m2 [expr {$first - $half}] [expr {$middle + $half}] $outer $width
    rdp::bar m2 $middle $width [expr {min($inner, $outer) - $half}] [expr {max($inner, $outer) + $half}]
    rdp::track m2 [expr {$middle - $half}] [expr {$last + $half}] $inner $width

    rdp::pin $starts_inner metal2 $first [expr {$inner - $half}] [expr {$first + $half}] [expr {$inner + $half}]
    rdp::pin $starts_outer metal2 $first [expr {$outer - $half}] [expr {$first + $half}] [expr {$outer + $half}]
}

proc rdp::npn_pair {args} {
    variable npn_pitch
    variable npn_collector_edge
    variable npn_base_edge
    set generator rdp::npn_pair
    set name [rdp::cell_name $generator {*}$args]
    set opts [rdp::options $generator [rdp::npn_pair_spec] [lrange $args 1 end]]
    dict with opts {}

    lassign [rdp::npn_device $generator $emitter_length] device source
    rdp::new_cell $name

    # row of devices
    set order [concat [lrepeat $dummies D] [rdp::abba $devices] [lrepeat $dummies D]]
    set count [llength $order]
    for {set k 0} {$k < $count} {incr k} {
        box values [rdp::um [expr {$k * $npn_pitch}]] 0um [rdp::um [expr {$k * $npn_pitch}]] 0um
        getcell $device child 0 0
        identify q$k
    }

    # bus heights
    set bus 0.5
    set inner 4.6
    set outer 5.6
    set first [expr {$dummies * $npn_pitch}]
    set last [expr {($count - $dummies - 1) * $npn_pitch}]
    set middle [expr {($first + $last) / 2}]
    set left -3.35
    set right [expr {($count - 1) * $npn_pitch + 3.35}]
    set gap 0.4
    set x1 [expr {$left - $gap}]
    set x2 [expr {$right + $gap}]
    set y1 [expr {-$outer - $bus / 2 - $gap}]
    set y2 [expr {$outer + $bus / 2 + $gap}]

    # The two buses of each terminal swap tracks at the row centre, so that
    # each side has as many risers to the inner track as to the outer one and
    # crosses the other side's bus as often.
    set collector_track {A {inner outer} B {outer inner}}
    set base_track {A {outer inner} B {inner outer}}

    # collector and base risers
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$k * $npn_pitch}]
        set side [lindex $order $k]
        if {$side eq "D"} {
            rdp::bar m1 $x $bus $npn_collector_edge $y2
            rdp::bar m1 $x $bus $y1 $npn_base_edge
            continue
        }
        set half [expr {$x < $middle ? 0 : 1}]
        set top [set [lindex [dict get $collector_track $side] $half]]
        set bottom [expr {-[set [lindex [dict get $base_track $side] $half]]}]
        rdp::bar m1 $x $bus $npn_collector_edge [expr {$top + $bus / 2}]
        rdp::bar via1 $x $bus [expr {$top - $bus / 2}] [expr {$top + $bus / 2}]
        rdp::bar m1 $x $bus [expr {$bottom - $bus / 2}] $npn_base_edge
        rdp::bar via1 $x $bus [expr {$bottom - $bus / 2}] [expr {$bottom + $bus / 2}]
    }

    # buses on metal2
    rdp::twisted_buses $first $last $middle $inner $outer $bus CA CB
    rdp::twisted_buses $first $last $middle -$inner -$outer $bus BB BA
    rdp::rect m2 [expr {$first - 0.5}] -0.3 [expr {$last + 0.5}] 0.3
    rdp::pin E metal2 $first -0.3 [expr {$first + 0.3}] 0.3

    # dummy emitters to the ring
    rdp::rect m2 $x1 -0.3 [expr {$first - $npn_pitch + 0.5}] 0.3
    rdp::rect m2 [expr {$last + $npn_pitch - 0.5}] -0.3 $x2 0.3
    rdp::rect via1 [expr {$x1 - $ring + 0.05}] -0.25 [expr {$x1 - 0.05}] 0.25
    rdp::rect via1 [expr {$x2 + 0.05}] -0.25 [expr {$x2 + $ring - 0.05}] 0.25
    rdp::rect m2 [expr {$x1 - $ring + 0.05}] -0.3 $x1 0.3
    rdp::rect m2 $x2 -0.3 [expr {$x2 + $ring - 0.05}] 0.3

    rdp::ring_shapes $x1 $y1 $x2 $y2 $ring

    # netlist from the options
    set spice ".subckt $name CA CB BA BB E VSS\n"
    set model "npn13G2 Nx=1 le=${emitter_length}u we=0.07u"
    set index 0
    foreach side $order {
        incr index
        if {$side eq "D"} {
            append spice "XD$index VSS VSS VSS VSS $model\n"
        } else {
            append spice "XQ$index C$side B$side E VSS $model\n"
        }
    }
    append spice ".ends $name\n"
    rdp::write_cell $name $spice
    file delete -force [file dirname $source]
}
