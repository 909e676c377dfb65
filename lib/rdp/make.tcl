set rdp_root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $rdp_root
package require rdp

proc cell {name generator args} {
    if {$name eq $::env(RDP_CELL)} {
        $generator $name {*}$args
        set ::rdp_found 1
    }
}

drc off
set rdp_found 0
if {[catch {
    if {[info exists env(RDP_OUT)]} {set rdp::outdir $env(RDP_OUT)}
    if {[info exists env(RDP_CALL)]} {
        {*}$env(RDP_CALL)
    } else {
        source [file join $rdp_root rdp cells.tcl]
        if {!$rdp_found} {error "no cell $env(RDP_CELL) in the size list"}
    }
} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt
