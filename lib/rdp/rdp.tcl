package provide rdp 0.1

namespace eval rdp {
    variable libdir [file dirname [file normalize [info script]]]
    variable grid 0.005
    variable outdir build/prims
}

# option checks

# Line breaks in a quoted value are folded, so that the error stays one line.
proc rdp::fail {generator message} {
    error "$generator: [regsub -all {\s*[\n\r]\s*} $message { }]" {} RDP
}

proc rdp::cell_name {generator args} {
    set name [lindex $args 0]
    if {$name eq "" || [string index $name 0] eq "-"} {
        rdp::fail $generator "missing cell name"
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        rdp::fail $generator "cell name '$name' is not a plain identifier"
    }
    if {[string tolower $name] in [rdp::kit_devices $generator]} {
        rdp::fail $generator "cell name '$name' is a device of the kit, so ngspice would refuse its netlist"
    }
    return $name
}

# A subcircuit named like a kit device clashes with that device in ngspice,
# so every subcircuit and model name of the kit's model files is kept, in
# lower case as SPICE reads it.
proc rdp::kit_devices {generator} {
    variable kit_devices
    if {[info exists kit_devices]} {
        return $kit_devices
    }
    if {![info exists ::env(PDK_ROOT)]} {
        rdp::fail $generator "PDK_ROOT is not set, so the kit's device names cannot be read"
    }
    set folder [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set files [lsort [glob -nocomplain -types f -directory $folder *]]
    if {![llength $files]} {
        rdp::fail $generator "no model files in $folder, so the kit's device names cannot be read"
    }
    set names {}
    foreach path $files {
        if {[catch {
            set channel [open $path]
            set text [read $channel]
            close $channel
        } reason]} {
            rdp::fail $generator "cannot read the kit's model file $path: $reason"
        }
        foreach {line name} [regexp -all -inline -line -nocase {^\s*\.(?:subckt|model)\s+(\S+)} $text] {
            lappend names [string tolower $name]
        }
    }
    set names [lsort -unique $names]

    # a kit missing a device that the generators draw is taken as unreadable
    foreach device {sg13_lv_nmos sg13_hv_nmos sg13_hv_pmos npn13g2 rppd} {
        if {$device ni $names} {
            rdp::fail $generator "the model files in $folder have no $device, so the list of the kit's devices is incomplete"
        }
    }
    set kit_devices $names
    return $kit_devices
}

# Each entry of spec is {name kind default low high}. Kinds are um (a length
# on the 5 nm grid), int, even (a positive even count), choice (one of the
# words listed in low), and groups and ratios (lists checked by the
# generator, each number with rdp::check_number).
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
    set given {}
    foreach {key value} $words {
        set name [string range $key 1 end]
        if {[string index $key 0] ne "-" || $name ni $known} {
            rdp::fail $generator "unknown option $key"
        }
        if {$name in $given} {
            rdp::fail $generator "option $key is given twice"
        }
        lappend given $name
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

# Tcl's own tests take 010 for octal, 0x10 for hex and Inf or NaN for a
# double, so every option number must match a plain decimal form first. A
# leading zero is refused rather than read in base 10, because 010 means eight
# to Tcl and ten to most readers.
proc rdp::is_whole {text} {
    return [regexp {^[+-]?(0|[1-9][0-9]*)$} $text]
}

proc rdp::is_decimal {text} {
    return [regexp {^[+-]?(0|[1-9][0-9]*)(\.[0-9]*)?([eE][+-]?[0-9]+)?$} $text]
}

proc rdp::check_value {generator name kind value low high} {
    switch -- $kind {
        groups - ratios {
            return $value
        }
        choice {
            if {$value ni $low} {
                rdp::fail $generator "option -$name: '$value' is not one of [join $low {, }]"
            }
            return $value
        }
    }
    return [rdp::check_number $generator "option -$name" $kind $value $low $high]
}

# A number too large for a double reads as Inf, so the range is checked
# before the grid, where Inf has no step count. Kinds are um, decimal, int and
# even, and label starts each message, as in "option -width".
proc rdp::check_number {generator label kind value low high} {
    variable grid
    switch -- $kind {
        um - decimal {
            if {![rdp::is_decimal $value]} {
                set form [expr {$kind eq "um" ? "a length in um, a decimal number" : "a decimal number"}]
                rdp::fail $generator "$label: '$value' is not $form with no leading zero"
            }
            set number [expr {double($value)}]
        }
        int - even {
            if {![rdp::is_whole $value]} {
                rdp::fail $generator "$label: '$value' is not a whole number, decimal digits with no leading zero"
            }
            set number [expr {$value + 0}]
            if {$kind eq "even" && $number % 2} {
                rdp::fail $generator "$label: $value is odd, a matched pair takes an even count per side"
            }
        }
    }
    if {$number < $low - 1e-9 || $number > $high + 1e-9} {
        rdp::fail $generator "$label: $value is outside $low to $high"
    }
    if {$kind eq "um"} {
        set steps [expr {$number / $grid}]
        if {abs($steps - round($steps)) > 1e-6} {
            rdp::fail $generator "$label: $value um is off the 5 nm grid"
        }
        # counted in nm, so that 11.2 does not come out as 11.200000000000001
        set number [expr {round($steps) * round($grid * 1000) / 1000.0}]
    }
    return $number
}

# KLayout prints a Python exception as "ERROR: Type: reason" and then the
# traceback's locations, so the exception's own line is taken in preference
# to the last line.
proc rdp::failure_reason {output} {
    set exception {}
    set last {}
    foreach line [split $output \n] {
        set line [string trimright $line]
        regsub {^ERROR: } $line {} line
        if {[string trim $line] in {"" "child process exited abnormally"}} continue
        if {[regexp {^([A-Za-z_]\w*\.)*\w*(Error|Exception|Exit|Interrupt|Iteration)(:|$)} $line]} {
            set exception $line
        }
        set last [string trim $line]
    }
    if {$exception ne ""} {
        return $exception
    }
    if {$last ne ""} {
        return $last
    }
    return "it gave no reason"
}

# drawing

proc rdp::um {value} {
    return [format %.3fum $value]
}

proc rdp::rect {layer x1 y1 x2 y2} {
    box values [rdp::um $x1] [rdp::um $y1] [rdp::um $x2] [rdp::um $y2]
    paint $layer
}

# a bar centred on x and a track centred on y
proc rdp::bar {layer x width y1 y2} {
    rdp::rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

proc rdp::track {layer x1 x2 y width} {
    rdp::rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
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
# that stops half way leaves no file behind. Other views, such as a unit
# array's switching order, come as suffix and text pairs, and finish is a
# command that completes the GDS before it is renamed.
proc rdp::write_cell {name spice {views {}} {finish {}}} {
    variable outdir
    set files [dict create gds [file join $outdir $name.gds]]
    dict set views spice $spice
    select top cell
    gds write [dict get $files gds].part
    if {$finish ne ""} {
        if {[catch {{*}$finish [dict get $files gds].part} message]} {
            file delete -force [dict get $files gds].part
            error $message {} RDP
        }
    }
    dict for {suffix text} $views {
        set path [file join $outdir $name.$suffix]
        dict set files $suffix $path
        set handle [open $path.part w]
        puts -nonewline $handle $text
        close $handle
    }
    dict for {suffix path} $files {
        file rename -force $path.part $path
    }
}

source [file join $rdp::libdir guard_ring.tcl]
source [file join $rdp::libdir npn_pair.tcl]
source [file join $rdp::libdir unit_array.tcl]
source [file join $rdp::libdir cascode_mirror.tcl]
source [file join $rdp::libdir rppd_pair.tcl]
