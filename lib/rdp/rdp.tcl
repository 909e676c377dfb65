package provide rdp 0.1

namespace eval rdp {
    variable libdir [file dirname [file normalize [info script]]]
    variable grid 0.005
    variable outdir build/prims
}

# option checks

proc rdp::fail {generator message} {
    error "$generator: $message" {} RDP
}

proc rdp::cell_name {generator args} {
    set name [lindex $args 0]
    if {$name eq "" || [string index $name 0] eq "-"} {
        rdp::fail $generator "missing cell name"
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        rdp::fail $generator "cell name '$name' is not a plain identifier"
    }
    return $name
}

# Each entry of spec is {name kind default low high}. Kinds are um (a length
# on the 5 nm grid), int, even (a positive even count) and groups (name and
# weight pairs, checked by the generator).
proc rdp::options {generator spec words} {
    set values [dict create]
    set known {}
    foreach entry $spec {
        lassign $entry name kind default
        lappend known $name
        if {$default ne ""} {dict set values $name $default}
    }
    if {[llength $words] % 2} {
        rdp::fail $generator "option [lindex $words end] has no value"
    }
    foreach {key value} $words {
        set name [string range $key 1 end]
        if {[string index $key 0] ne "-" || $name ni $known} {
            rdp::fail $generator "unknown option $key"
        }
        dict set values $name $value
    }
    foreach entry $spec {
        lassign $entry name kind default low high
        if {![dict exists $values $name]} {
            rdp::fail $generator "option -$name is missing"
        }
        dict set values $name [rdp::check_value $generator $name $kind [dict get $values $name] $low $high]
    }
    return $values
}

proc rdp::check_value {generator name kind value low high} {
    variable grid
    switch -- $kind {
        groups {
            return $value
        }
        um {
            if {![string is double -strict $value]} {
                rdp::fail $generator "option -$name: '$value' is not a length in um"
            }
            set steps [expr {$value / $grid}]
            if {abs($steps - round($steps)) > 1e-6} {
                rdp::fail $generator "option -$name: $value um is off the 5 nm grid"
            }
            set value [expr {round($steps) * $grid}]
        }
        int - even {
            if {![string is integer -strict $value]} {
                rdp::fail $generator "option -$name: '$value' is not a whole number"
            }
            if {$kind eq "even" && $value % 2} {
                rdp::fail $generator "option -$name: $value is odd, a matched pair takes an even count per side"
            }
        }
    }
    if {$value < $low - 1e-9 || $value > $high + 1e-9} {
        rdp::fail $generator "option -$name: $value is outside $low to $high"
    }
    return $value
}

# drawing

proc rdp::um {value} {
    return [format %.3fum $value]
}

proc rdp::rect {layer x1 y1 x2 y2} {
    box values [rdp::um $x1] [rdp::um $y1] [rdp::um $x2] [rdp::um $y2]
    paint $layer
}

proc rdp::pin {name layer x1 y1 x2 y2} {
    box values [rdp::um $x1] [rdp::um $y1] [rdp::um $x2] [rdp::um $y2]
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}

proc rdp::new_cell {name} {
    variable outdir
    file mkdir $outdir
    if {[cellname list exists $name]} {
        cellname delete $name
    }
    load $name -silent
    box values 0 0 0 0
}

# The cell is written to temporary names and renamed, so that a generator
# that stops half way leaves no file behind.
proc rdp::write_cell {name spice} {
    variable outdir
    set gds [file join $outdir $name.gds]
    set net [file join $outdir $name.spice]
    select top cell
    gds write $gds.part
    set handle [open $net.part w]
    puts -nonewline $handle $spice
    close $handle
    file rename -force $gds.part $gds
    file rename -force $net.part $net
}

source [file join $rdp::libdir guard_ring.tcl]
source [file join $rdp::libdir npn_pair.tcl]
source [file join $rdp::libdir unit_array.tcl]
