namespace eval rdp {}

# Contacts are placed along every side, because LU.d1 allows a substrate tie
# to run at most 6 um beyond its nearest contact. The same ring in other
# diffusion serves as an n-well tap.
proc rdp::ring_shapes {x1 y1 x2 y2 ring {diffusion psd} {contact psc} {net VSS}} {
    set inset 0.07
    foreach {layer grow} [list $diffusion 0 m1 0 $contact -$inset] {
        set a [expr {$ring + $grow}]
        set b [expr {-$grow}]
        rdp::rect $layer [expr {$x1 - $a}] [expr {$y1 - $a}] [expr {$x2 + $a}] [expr {$y1 - $b}]
        rdp::rect $layer [expr {$x1 - $a}] [expr {$y2 + $b}] [expr {$x2 + $a}] [expr {$y2 + $a}]
        rdp::rect $layer [expr {$x1 - $a}] [expr {$y1 - $b}] [expr {$x1 - $b}] [expr {$y2 + $b}]
        rdp::rect $layer [expr {$x2 + $b}] [expr {$y1 - $b}] [expr {$x2 + $a}] [expr {$y2 + $b}]
    }
    rdp::pin $net metal1 [expr {$x1 - $ring}] [expr {$y1 - $ring}] $x1 $y1
}

proc rdp::guard_ring_spec {} {
    return {
        {width um {} 1.0 500.0}
        {height um {} 1.0 500.0}
        {ring um 0.6 0.3 5.0}
    }
}

proc rdp::guard_ring {args} {
    set name [rdp::cell_name rdp::guard_ring {*}$args]
    set opts [rdp::options rdp::guard_ring [rdp::guard_ring_spec] [lrange $args 1 end]]
    dict with opts {}

    rdp::new_cell $name
    rdp::ring_shapes 0 0 $width $height $ring
    rdp::write_cell $name ".subckt $name VSS\n.ends $name\n"
}
