package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "size_dac: $message"
    exit 1
}

# Tcl's own tests would take Inf, NaN, 0x10 and octal 010 as numbers. A
# leading zero is refused rather than read in base 10, and so is a decimal
# that overflows a double to Inf.
proc is_number {text} {
    return [expr {[regexp {^[+-]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]
        && abs(double($text)) < Inf}]
}

proc is_whole {text} {
    return [regexp {^[+-]?(0|[1-9][0-9]*)$} $text]
}

# A quoted field doubles its own quotes, and a bare field holds none.
proc csv_fields {line} {
    set fields {}
    set rest $line
    while 1 {
        if {[regexp {^"((?:[^"]|"")*)"(,|$)(.*)$} $rest -> quoted comma rest]} {
            lappend fields [string map {{""} {"}} $quoted]
        } elseif {[regexp {^([^,"]*)(,|$)(.*)$} $rest -> bare comma rest]} {
            lappend fields $bare
        } else {
            error "a quote is left open or stands inside a bare field"
        }
        if {$comma eq ""} {
            return $fields
        }
    }
}

# options
set defaults {
    kit ihp-sg13g2
    pdk-root {}
    models {}
    full-scale-ma 1.0
    unit-width 1.5
    unit-length 5.0
    gm-id {}
    reference-area 240.0
    reference-length 10.0
    reference-gm-id {}
    splitter-width 10.0
    splitter-length 6.0
    splitter-fingers 4
    splitter-current-ua 34.2
    splitter-gm-id {}
    load-width 20.0
    load-length 38.4
    unit-sigma-max 1.5
    full-scale-sigma-max 0.3
    offset-sigma-max 0.06
    splitter-sigma-max 0.25
    pass-min 0.9
    phase-max-deg 0.7
    amplitude-max-db 0.2
    quantisation-deg 0.22
    ripple-db 0.08
    samples 40
    trials 2000
    seed 1
    measured {}
}
array set option $defaults
if {[info exists env(PDK_ROOT)]} {
    set option(pdk-root) $env(PDK_ROOT)
} else {
    set option(pdk-root) /opt/pdk
}

if {[llength $argv] % 2} {
    fail "options come as --name value pairs"
}
foreach {flag value} $argv {
    set name [string range $flag 2 end]
    if {[string range $flag 0 1] ne "--" || ![info exists option($name)]} {
        fail "unknown option $flag"
    }
    set option($name) $value
}

foreach name {full-scale-ma unit-width unit-length reference-area reference-length load-width load-length
              splitter-width splitter-length splitter-fingers splitter-current-ua
              unit-sigma-max full-scale-sigma-max offset-sigma-max splitter-sigma-max pass-min phase-max-deg
              amplitude-max-db trials samples} {
    if {![is_number $option($name)] || $option($name) <= 0} {
        fail "option --$name must be a positive number, not '$option($name)'"
    }
}
foreach name {quantisation-deg ripple-db} {
    if {![is_number $option($name)] || $option($name) < 0} {
        fail "option --$name must be zero or more, not '$option($name)'"
    }
}
foreach name {gm-id reference-gm-id splitter-gm-id} {
    if {$option($name) ne "" && (![is_number $option($name)] || $option($name) <= 0)} {
        fail "option --$name must be a positive number, not '$option($name)'"
    }
}
foreach name {samples trials seed splitter-fingers} {
    if {![is_whole $option($name)]} {
        fail "option --$name must be a whole number, not '$option($name)'"
    }
}
if {$option(pass-min) > 1} {
    fail "option --pass-min is a probability and cannot exceed 1"
}
if {$option(quantisation-deg) >= $option(phase-max-deg)} {
    fail "quantisation of $option(quantisation-deg) degree leaves nothing of the $option(phase-max-deg) degree phase row"
}
if {$option(ripple-db) >= $option(amplitude-max-db)} {
    fail "ripple of $option(ripple-db) dB leaves nothing of the $option(amplitude-max-db) dB amplitude row"
}
if {$option(load-width) < 2.0} {
    fail "option --load-width: rppd needs at least 2 um for precision use"
}

# signoff's values
# They are read before the Monte Carlo run, so that a wrong path fails at once.
if {$option(measured) ne ""} {
    set path $option(measured)
    if {![file exists $path]} {
        fail "signoff's values $path are missing, run signoff on signoff/prims.toml first"
    }
    if {![file isfile $path]} {
        fail "$path is not a file, --measured takes signoff's values.csv"
    }
    if {[catch {
        set channel [open $path]
        set text [read $channel]
        close $channel
    } reason]} {
        fail "cannot read signoff's values $path: $reason"
    }
    set found {}
    set line_number 0
    set header_fields {}
    foreach line [split $text \n] {
        incr line_number
        set line [string trimright $line \r]
        if {$line eq ""} continue
        if {[catch {csv_fields $line} fields]} {
            fail "$path line $line_number is not a CSV row: $fields"
        }
        if {$header_fields eq ""} {
            set header_fields [llength $fields]
        } elseif {[llength $fields] != $header_fields} {
            fail "$path line $line_number has [llength $fields] fields, the first line has $header_fields"
        }
        if {[lindex $fields 0] eq "unit_sigma"} {
            lappend found $fields
        }
    }
    if {[llength $found] > 1} {
        fail "$path has [llength $found] unit_sigma rows, not one"
    }
    if {![llength $found]} {
        fail "$path has no unit_sigma row"
    }
    set measured [lindex $found 0 2]
    if {![is_number $measured] || $measured <= 0} {
        fail "$path gives unit_sigma a garbled value '$measured'"
    }
}

# kit files
if {$option(kit) ne "ihp-sg13g2"} {
    fail "kit '$option(kit)' is not supported, the sizing reads the ihp-sg13g2 mismatch models"
}
set kit [file join $option(pdk-root) $option(kit)]
if {$option(models) eq ""} {
    set option(models) [file join $kit libs.tech ngspice models]
}

proc read_model {name} {
    set path [file join $::option(models) $name]
    if {![file readable $path]} {
        fail "model file $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc parameter {text pattern name file} {
    if {![regexp -line -nocase $pattern $text -> value]} {
        fail "$file has no $name"
    }
    if {![is_number $value] || $value <= 0} {
        fail "$file gives $name a garbled value '$value'"
    }
    return $value
}

proc subcircuit {text name file} {
    if {![regexp -indices -line "^\\.subckt\\s+$name\\s" $text start]} {
        fail "$file has no $name subcircuit"
    }
    set first [lindex $start 0]
    set last [string first .ends $text $first]
    if {$last < 0} {
        fail "$file does not close the $name subcircuit"
    }
    return [string range $text $first $last]
}

proc mismatch {device} {
    set family [string range $device 0 1]
    set file sg13g2_mos${family}_mismatch.lib
    set text [read_model $file]
    foreach {key name} {vt delvto_mm beta factuo_mm width dw_mm length dl_mm} {
        dict set coefficients $key [parameter $text \
            "^\\s*\\.param\\s+sg13g2_${device}_${name}\\s*=\\s*(\\S+)\\s*$" sg13g2_${device}_$name $file]
    }

    # The area scaling is checked because the coefficients alone do not say
    # whether the kit divides them by the gate area or by its square root.
    set file sg13g2_mos${family}_mod_mismatch.lib
    set text [read_model $file]
    set body [subcircuit $text sg13_$device $file]
    foreach {key expression} [list \
        delvto "delvto='agauss(0, sg13g2_${device}_delvto_mm/sqrt(m*l*w*1e12)" \
        factuo "factuo='agauss(1, sg13g2_${device}_factuo_mm/sqrt(m*l*w*1e12)" \
        w "w='agauss(w, sg13g2_${device}_dw_mm," \
        l "l='agauss(l, sg13g2_${device}_dl_mm," \
    ] {
        set assigned [regexp -all "\\m$key='" $body]
        set found 0
        set start 0
        while {[set start [string first $expression $body $start]] >= 0} {
            incr found
            incr start
        }
        if {$assigned == 0 || $found != $assigned} {
            fail "$file does not apply $key as $expression...' throughout sg13_$device, so the scaling is unknown"
        }
    }
    return $coefficients
}

array set mos [mismatch lv_nmos]
array set splitter_mos [mismatch hv_pmos]

set file resistors_mod_mismatch.lib
set text [read_model $file]
set body [subcircuit $text rppd $file]
foreach name {smm_rsh smm_w smm_l} {
    set rppd($name) [parameter $body "^\\s*\\+\\s*${name}\\s*=\\s*(\[^\\s;\]+)" "rppd $name" $file]
}

# gm/Id at the operating point
proc simulate_gm_id {name title library instance circuit} {
    global option root kit
    set folder [file join $root build sizing]
    file mkdir $folder
    set init [file join $kit libs.tech ngspice .spiceinit]
    if {![file readable $init]} {
        fail "$init is missing"
    }
    # the kit's start-up file leaves ngspice at two threads
    file copy -force $init [file join $folder .spiceinit]
    set channel [open [file join $folder .spiceinit] a]
    puts $channel "set num_threads=1"
    close $channel
    set deck [file join $folder ${name}_op.sp]
    set channel [open $deck w]
    puts $channel $title
    puts $channel ".lib [file join $option(models) $library] mos_tt"
    puts $channel ".temp 27"
    puts $channel [join $circuit \n]
    puts $channel ".control"
    puts $channel "op"
    puts $channel "let ratio = @n.$instance\[gm\] / @n.$instance\[ids\]"
    puts $channel "echo \"gm_id = \$&ratio\""
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    set log [file join $folder ${name}_op.log]
    set command [list env PDK=$option(kit) PDK_ROOT=$option(pdk-root) OMP_NUM_THREADS=1 ngspice -b ${name}_op.sp]
    set here [pwd]
    cd $folder
    catch {exec {*}$command > $log 2>@1}
    cd $here
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {![regexp -line {^gm_id = (\S+)$} $text -> ratio] || ![is_number $ratio] || $ratio <= 0} {
        fail "ngspice gave no gm/Id for the $name, see $log"
    }
    return $ratio
}

set units 255
set unit_current [expr {$option(full-scale-ma) * 1e-3 / $units}]
if {$option(gm-id) eq ""} {
    set option(gm-id) [simulate_gm_id unit "unit source at its bias, tt, 27 C" cornerMOSlv.lib xmunit.nsg13_lv_nmos [list \
        "Iunit 0 g $unit_current" \
        "XMunit g g 0 0 sg13_lv_nmos w=$option(unit-width)u l=$option(unit-length)u ng=1 m=1"]]
}

# The splitter's mirror device is simulated as a diode, which holds it in
# saturation as the budget assumes, one instance for each finger.
set splitter_current [expr {$option(splitter-current-ua) * 1e-6}]
if {$option(splitter-gm-id) eq ""} {
    set circuit [list "Vdd vdd 0 2.5" "Isplitter g 0 $splitter_current"]
    for {set finger 1} {$finger <= $option(splitter-fingers)} {incr finger} {
        lappend circuit "XM$finger g g vdd vdd sg13_hv_pmos w=$option(splitter-width)u l=$option(splitter-length)u ng=1 m=1"
    }
    set option(splitter-gm-id) [simulate_gm_id splitter "splitter mirror device at its current, tt, 27 C" \
        cornerMOShv.lib xm1.nsg13_hv_pmos $circuit]
}
if {$option(reference-gm-id) eq ""} {
    set option(reference-gm-id) $option(gm-id)
}

# device mismatch
# The coefficients are per square root of area in um2 while dw and dl are in
# metres, so widths and lengths are kept in um throughout.
set unit_width $option(unit-width)
set unit_length $option(unit-length)
set unit_area [expr {$unit_width * $unit_length}]

# The reference's fingers have the unit's width, so its width and length
# terms average over the fingers.
proc source_variance {area length gm_id_gate gm_id_factor} {
    global mos unit_width
    set fingers [expr {$area / ($unit_width * $length)}]
    set edges [expr {(($mos(width) * 1e6 / $unit_width) ** 2 + ($mos(length) * 1e6 / $length) ** 2) / $fingers}]
    set factor [expr {$gm_id_gate / $gm_id_factor}]
    return [expr {($gm_id_gate * $mos(vt)) ** 2 / $area + $factor ** 2 * ($mos(beta) ** 2 / $area + $edges)}]
}

set unit_sigma [expr {sqrt([source_variance $unit_area $unit_length $option(gm-id) $option(gm-id)])}]

# The reference sets VB, so its threshold error reaches the units through
# their own gm/Id and only its current factor error goes through its gm/Id.
set reference_area $option(reference-area)
set reference_length $option(reference-length)
set reference_sigma [expr {sqrt([source_variance $reference_area $reference_length $option(gm-id) $option(reference-gm-id)])}]

# splitter
# An output and the reference are equal mirror devices on one gate voltage,
# so an output's sigma against the reference is that of their difference, and
# so is the sigma of the two outputs against each other. The cascodes are left
# out. Their mismatch moves the mirror devices' drains, and a saturated mirror
# device passes that to its current only through its small output conductance.
set splitter_width $option(splitter-width)
set splitter_length $option(splitter-length)
set splitter_fingers $option(splitter-fingers)
set splitter_area [expr {$splitter_width * $splitter_length * $splitter_fingers}]
set splitter_edges [expr {(($splitter_mos(width) * 1e6 / $splitter_width) ** 2
    + ($splitter_mos(length) * 1e6 / $splitter_length) ** 2) / $splitter_fingers}]
set splitter_device_sigma [expr {sqrt((($option(splitter-gm-id) * $splitter_mos(vt)) ** 2
    + $splitter_mos(beta) ** 2) / $splitter_area + $splitter_edges)}]
set splitter_sigma [expr {sqrt(2) * $splitter_device_sigma}]

set load_width $option(load-width)
set load_length $option(load-length)
set load_sigma [expr {sqrt(($rppd(smm_rsh) / 100.0) ** 2 / ($load_width * $load_length)
    + ($rppd(smm_w) / $load_width) ** 2 / $load_length
    + ($rppd(smm_l) / $load_length) ** 2 / $load_width)}]

# A relative sigma near one would give negative currents, where the linear
# mismatch model and its Monte Carlo no longer hold.
foreach {name sigma} [list unit $unit_sigma reference $reference_sigma splitter $splitter_sigma load $load_sigma] {
    if {!($sigma < 0.5)} {
        fail "the sizes give a $name sigma of [format %.3g [expr {100 * $sigma}]] %, beyond the linear mismatch model"
    }
}

# budget
set midscale_sigma [expr {sqrt(16 + 15) * $unit_sigma}]
set inl_sigma [expr {$unit_sigma * sqrt(127.0 * 128.0 / $units)}]
set full_scale_sigma [expr {sqrt($unit_sigma ** 2 / $units + $reference_sigma ** 2 + $load_sigma ** 2 / 2)}]
set offset_sigma [expr {$load_sigma / sqrt(2)}]
set gain_sigma [expr {sqrt(2 * $full_scale_sigma ** 2 + $splitter_sigma ** 2)}]
set degree [expr {180 / acos(-1)}]
set gain_phase [expr {$gain_sigma / 2 * $degree}]
set offset_phase [expr {2 * $offset_sigma * $degree}]
set inl_phase [expr {$inl_sigma / 127.5 * $degree}]

# rotator Monte Carlo
# Directional sampling of the linearised model. Every trial draws one
# direction in the space of the normalised mismatch variables, finds how far
# along it a sample first breaks a row, and adds the chi-square probability of
# reaching that far, which resolves failure rates far below 1/trials.
proc gauss {} {
    return [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2 * acos(-1) * rand())}]
}

proc draw {sigma} {
    global draws
    set value [gauss]
    lappend draws $value
    return [expr {$sigma * $value}]
}

# sum of the binary groups that each of the 16 low codes turns on
proc binary_sums {binary} {
    set low {}
    for {set code 0} {$code < 16} {incr code} {
        set sum 0.0
        for {set bit 0} {$bit < 4} {incr bit} {
            if {$code >> $bit & 1} {
                set sum [expr {$sum + [lindex $binary $bit]}]
            }
        }
        lappend low $sum
    }
    return $low
}

# One DAC's deviation from its ideal weight at every code, in units of the
# peak output, linear in the group, reference, splitter and load errors. The
# splitter's own reference device moves both DACs alike and is left out.
proc dac_deviation {} {
    global unit_sigma reference_sigma splitter_device_sigma load_sigma units
    set prefix {0.0}
    set sum 0.0
    for {set k 0} {$k < 15} {incr k} {
        set sum [expr {$sum + [draw [expr {4.0 * $unit_sigma}]]}]
        lappend prefix $sum
    }
    set binary {}
    foreach weight {1 2 4 8} {
        lappend binary [draw [expr {sqrt($weight) * $unit_sigma}]]
    }
    set low [binary_sums $binary]
    set all [expr {[lindex $prefix 15] + [lindex $low 15]}]
    set gain [expr {[draw $reference_sigma] + [draw $splitter_device_sigma]}]
    set positive [draw $load_sigma]
    set negative [draw $load_sigma]
    set deviation {}
    for {set code 0} {$code < 256} {incr code} {
        set on [expr {[lindex $prefix [expr {$code >> 4}]] + [lindex $low [expr {$code & 15}]]}]
        lappend deviation [expr {($gain * (2 * $code - $units) + 2 * $on - $all
            + $code * $positive - ($units - $code) * $negative) / $units}]
    }
    return $deviation
}

# The ROM aims the codes at a circle of the peak radius, and its own
# quantisation is added to the worst mismatch error as if both met at one code.
set rom {}
for {set phase 0} {$phase < 256} {incr phase} {
    set angle [expr {2 * acos(-1) * $phase / 256}]
    set x [expr {min(255, max(0, round($units * (1 + cos($angle)) / 2)))}]
    set y [expr {min(255, max(0, round($units * (1 + sin($angle)) / 2)))}]
    set xvalue [expr {(2.0 * $x - $units) / $units}]
    set yvalue [expr {(2.0 * $y - $units) / $units}]
    set square [expr {$xvalue ** 2 + $yvalue ** 2}]
    lappend rom [list $x $y [expr {$xvalue / $square}] [expr {$yvalue / $square}]]
}

# worst ratio of a sample's error to its row, and the length of its draw
proc sample_ratio {phase_limit amplitude_limit} {
    global rom draws
    set draws {}
    set xdeviation [dac_deviation]
    set ydeviation [dac_deviation]
    set first {}
    set worst 0.0
    set high -1.0
    set low 1.0
    foreach code $rom {
        lassign $code x y xweight yweight
        set dx [lindex $xdeviation $x]
        set dy [lindex $ydeviation $y]
        set phase [expr {$xweight * $dy - $yweight * $dx}]
        set amplitude [expr {$xweight * $dx + $yweight * $dy}]
        if {$first eq ""} {
            set first $phase
        }
        set worst [expr {max($worst, abs($phase - $first))}]
        set high [expr {max($high, $amplitude)}]
        set low [expr {min($low, $amplitude)}]
    }
    set ratio [expr {max($worst / $phase_limit, 20 / log(10) * ($high - $low) / $amplitude_limit)}]
    set length 0.0
    foreach value $draws {
        set length [expr {$length + $value ** 2}]
    }
    return [list $ratio $length [llength $draws]]
}

# chi-square survival for an even number of degrees of freedom
proc chi_square_above {limit freedom} {
    set half [expr {$limit / 2.0}]
    set term 1.0
    set sum 1.0
    for {set k 1} {$k < $freedom / 2} {incr k} {
        set term [expr {$term * $half / $k}]
        set sum [expr {$sum + $term}]
    }
    return [expr {exp(-$half) * $sum}]
}

expr {srand($option(seed))}
set phase_limit [expr {($option(phase-max-deg) - $option(quantisation-deg)) / $degree}]
set amplitude_limit [expr {$option(amplitude-max-db) - $option(ripple-db)}]
set failure 0.0
for {set trial 0} {$trial < $option(trials)} {incr trial} {
    lassign [sample_ratio $phase_limit $amplitude_limit] ratio length freedom
    set failure [expr {$failure + [chi_square_above [expr {$length / $ratio ** 2}] $freedom]}]
}
set sample_pass [expr {1 - $failure / $option(trials)}]
set pass [expr {$sample_pass ** $option(samples)}]

# largest INL of one DAC
# A plain Monte Carlo of the end-point INL from the segment sums and the binary
# groups in unit currents. Gain, offset and the loads drop out of the INL.
proc largest_inl {} {
    global unit_sigma units
    set prefix {0.0}
    set sum 0.0
    for {set k 0} {$k < 15} {incr k} {
        set sum [expr {$sum + 16 + 4.0 * $unit_sigma * [gauss]}]
        lappend prefix $sum
    }
    set binary {}
    foreach weight {1 2 4 8} {
        lappend binary [expr {$weight + sqrt($weight) * $unit_sigma * [gauss]}]
    }
    set low [binary_sums $binary]
    set lsb [expr {([lindex $prefix 15] + [lindex $low 15]) / $units}]
    set largest 0.0
    for {set code 0} {$code < 256} {incr code} {
        set on [expr {[lindex $prefix [expr {$code >> 4}]] + [lindex $low [expr {$code & 15}]]}]
        set largest [expr {max($largest, abs($on / $lsb - $code))}]
    }
    return $largest
}

expr {srand($option(seed))}
set largest_total 0.0
for {set trial 0} {$trial < $option(trials)} {incr trial} {
    set largest_total [expr {$largest_total + [largest_inl]}]
}
set largest_inl_mean [expr {$largest_total / $option(trials)}]

# figures
proc figure {name value} {
    puts [format "%s = %.4g" $name $value]
}
figure gm_id_per_v $option(gm-id)
figure unit_sigma_pct [expr {100 * $unit_sigma}]
figure midscale_step_sigma_pct [expr {100 * $midscale_sigma}]
figure inl_sigma_lsb $inl_sigma
figure largest_inl_mean_lsb $largest_inl_mean
figure reference_sigma_pct [expr {100 * $reference_sigma}]
figure load_sigma_pct [expr {100 * $load_sigma}]
figure full_scale_sigma_pct [expr {100 * $full_scale_sigma}]
figure offset_sigma_pct [expr {100 * $offset_sigma}]
figure splitter_gm_id_per_v $option(splitter-gm-id)
figure splitter_sigma_pct [expr {100 * $splitter_sigma}]
figure xy_gain_sigma_pct [expr {100 * $gain_sigma}]
figure gain_phase_deg $gain_phase
figure offset_phase_deg $offset_phase
figure inl_phase_deg $inl_phase
figure sample_pass_probability $sample_pass
figure pass_probability $pass

# targets
if {$unit_sigma * 100 > $option(unit-sigma-max)} {
    set area [expr {$unit_area * ($unit_sigma * 100 / $option(unit-sigma-max)) ** 2}]
    fail "unit sigma [format %.3g [expr {100 * $unit_sigma}]] % exceeds --unit-sigma-max $option(unit-sigma-max) %, a unit of about [format %.3g $area] um2 would be needed"
}
if {$full_scale_sigma * 100 > $option(full-scale-sigma-max)} {
    set target [expr {$option(full-scale-sigma-max) / 100}]
    set rest [expr {$target ** 2 - $unit_sigma ** 2 / $units - $load_sigma ** 2 / 2}]
    if {$rest <= 0} {
        fail "full-scale sigma target $option(full-scale-sigma-max) % is below what the units and loads alone give, no reference reaches it"
    }
    set area [expr {$reference_area * $reference_sigma ** 2 / $rest}]
    fail "full-scale sigma [format %.3g [expr {100 * $full_scale_sigma}]] % exceeds --full-scale-sigma-max $option(full-scale-sigma-max) %, a reference of about [format %.3g $area] um2 would be needed"
}
if {$offset_sigma * 100 > $option(offset-sigma-max)} {
    fail "offset sigma [format %.3g [expr {100 * $offset_sigma}]] % exceeds --offset-sigma-max $option(offset-sigma-max) %"
}
if {$splitter_sigma * 100 > $option(splitter-sigma-max)} {
    set area [expr {$splitter_area * ($splitter_sigma * 100 / $option(splitter-sigma-max)) ** 2}]
    fail "splitter sigma [format %.3g [expr {100 * $splitter_sigma}]] % exceeds --splitter-sigma-max $option(splitter-sigma-max) %, mirror devices of about [format %.3g $area] um2 would be needed"
}
if {$pass < $option(pass-min)} {
    fail "probability [format %.3g $pass] that all $option(samples) samples pass is below --pass-min $option(pass-min)"
}

# Monte Carlo agreement
if {$option(measured) ne ""} {
    set ratio [expr {$measured / (100 * $unit_sigma)}]
    figure measured_unit_sigma_pct $measured
    figure measured_ratio $ratio
    if {abs($ratio - 1) > 0.2} {
        fail "measured unit sigma $measured % is [format %.0f [expr {100 * abs($ratio - 1)}]] % from the predicted [format %.3g [expr {100 * $unit_sigma}]] %, more than 20 %"
    }
}
