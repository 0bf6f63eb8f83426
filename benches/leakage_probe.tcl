#!/usr/bin/env tclsh
# -----------------------------------------------------------------------------
# leakage_probe.tcl   off current of single devices
# -----------------------------------------------------------------------------

namespace eval probe {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable command "tclsh benches/leakage_probe.tcl"

    # device, label, instances in the deck (upper device first)
    variable devices {
        nfet_01v8_l0p15
            {nfet_01v8, L 0.15 um}
            x1
        nfet_01v8_l0p50
            {nfet_01v8, L 0.50 um}
            x2
        nfet_01v8_stack2_l0p15
            {two nfet_01v8 in series, L 0.15 um}
            {x3a x3b}
        nfet_01v8_stack2_l0p15_least_contacted
            {two nfet_01v8 in series, L 0.15 um, least contacted drain}
            {x9a x9b}
        nfet_01v8_stack2_l0p15_least_shared
            {two nfet_01v8 in series, L 0.15 um, least shared contacted drain}
            {x12a x12b}
        nfet_01v8_stack2_l0p15_least_uncontacted
            {two nfet_01v8 in series, L 0.15 um, least uncontacted drain}
            {x10a x10b}
        pfet_01v8_l0p15
            {pfet_01v8, L 0.15 um}
            x4
        pfet_01v8_w0p70_l0p15
            {pfet_01v8, W 0.70 um, L 0.15 um}
            x13
        pfet_01v8_hvt_l0p15
            {pfet_01v8_hvt, L 0.15 um}
            x5
        pfet_01v8_hvt_l0p35
            {pfet_01v8_hvt, L 0.35 um}
            x6
        pfet_01v8_hvt_l0p35_least_contacted
            {pfet_01v8_hvt, L 0.35 um, least contacted drain}
            x7
        pfet_01v8_hvt_l0p35_least_shared
            {pfet_01v8_hvt, L 0.35 um, least shared contacted drain}
            x11
        pfet_01v8_hvt_l0p35_least_uncontacted
            {pfet_01v8_hvt, L 0.35 um, least uncontacted drain}
            x8
    }

    # devices drawn at the least drain the rules allow
    variable drains {
        nfet_01v8_stack2_l0p15_least_contacted    contacted
        nfet_01v8_stack2_l0p15_least_shared       shared
        nfet_01v8_stack2_l0p15_least_uncontacted  uncontacted
        pfet_01v8_hvt_l0p35_least_contacted       contacted
        pfet_01v8_hvt_l0p35_least_shared          shared
        pfet_01v8_hvt_l0p35_least_uncontacted     uncontacted
    }

    # kit layout rules in um
    variable rules {
        contact                         0.17
        contact_to_gate                 0.055
        diffusion_past_contact          0.04
        diffusion_past_contact_one_way  0.06
        poly_spacing                    0.21
        diffusion_past_gate             0.25
        hvt_to_standard_pfet            0.36
    }
    variable rule_text {
        contact                         licon.1   {Contact width}
        contact_to_gate                 licon.11  {Contact to gate}
        diffusion_past_contact          licon.5a  {Diffusion past the contact}
        diffusion_past_contact_one_way  licon.5c  {Diffusion past the contact on one pair of sides}
        poly_spacing                    poly.2    {Poly spacing}
        diffusion_past_gate             poly.7    {Diffusion past the gate}
        hvt_to_standard_pfet            hvtp.4    {pfet_01v8_hvt gate to pfet_01v8 gate}
    }

    # deck values are written to 0.0001
    variable geometry_tolerance 0.00005

    # table columns, model section and temperature in C
    variable columns {
        tt 27
        tt 125
        ss 125
        ff 125
        sf 125
        fs 125
    }

    variable bias 1.8
    variable factor 1.5
    variable hot 125

    # ngspice prints eight figures, so a drain-to-body part below a millionth
    # of the drain current cannot be told from rounding. Source currents near
    # 1e-17 A also move by about 4e-19 A when devices are added to the deck,
    # so nothing below the floor counts either.
    variable resolution 1e-6
    variable floor 1e-17
    variable witness {
        device   pfet_01v8_hvt_l0p15
        corner   tt
        celsius  27
    }
}

foreach part {bench report} {
    source [file join $probe::root char $part.tcl]
}

# =============================================================================
# Set-up
# =============================================================================

proc probe::library {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        error "model library $path is missing"
    }
    return $path
}

proc probe::corners {} {
    variable columns
    set result [dict create]
    foreach {corner celsius} $columns {
        dict lappend result $corner $celsius
    }
    return $result
}

# Instance parameters of the deck, in um and um^2 as written there.
proc probe::instances {deck} {
    set result [dict create]
    foreach line [split $deck \n] {
        if {![regexp -nocase {^(x\w+)\s} $line -> name]} {
            continue
        }
        set values [dict create]
        if {[regexp {^(?:\S+\s+)*?([^\s=]+)\s+\w+=} $line -> subckt]} {
            dict set values subckt $subckt
        }
        foreach {-> key value} [regexp -all -inline {(\w+)=(\S+)} $line] {
            dict set values [string tolower $key] $value
        }
        foreach key {subckt w l ad as pd ps} {
            if {![dict exists $values $key]} {
                error "instance $name in the deck has no $key"
            }
        }
        dict set result [string tolower $name] $values
    }
    return $result
}

# =============================================================================
# Results
# =============================================================================

proc probe::names {corner} {
    variable devices
    set names {}
    foreach celsius [dict get [corners] $corner] {
        foreach {device label instance} $devices {
            lappend names id_${device}_t$celsius is_${device}_t$celsius
        }
    }
    return $names
}

# Adds the currents of one corner's log to results.
proc probe::collect {results corner log} {
    set values [bench::values $log [names $corner] [dict get [corners] $corner]]
    dict for {name value} $values {
        if {$value <= 0} {
            error "$name is $value A in corner $corner, not a current of the expected sense"
        }
        regexp {^(i[ds])_(\w+)_t(\d+)$} $name -> kind device celsius
        dict set results $kind $device $corner $celsius $value
    }
    return $results
}

# Drain and source current of every device at every column, or an error
# naming the first gap.
proc probe::complete {results} {
    variable devices
    variable columns
    foreach {device label instance} $devices {
        foreach {corner celsius} $columns {
            foreach {kind what} {id result is "source current"} {
                if {![dict exists $results $kind $device $corner $celsius]} {
                    error "no $what for $device at $corner $celsius C"
                }
                set value [dict get $results $kind $device $corner $celsius]
                if {![string is double -strict $value] || !($value > 0)} {
                    error "$what for $device at $corner $celsius C is \"$value\""
                }
            }
        }
    }
}

# Drain less source current and its share of the drain current.
proc probe::drain_body {results device corner celsius} {
    variable resolution
    variable floor
    foreach kind {id is} {
        if {![dict exists $results $kind $device $corner $celsius]} {
            error "no $kind for $device at $corner $celsius C"
        }
        set value [dict get $results $kind $device $corner $celsius]
        if {![string is double -strict $value] || !($value > 0)} {
            error "$kind for $device at $corner $celsius C is \"$value\""
        }
        set $kind $value
    }
    set part [expr {double($id) - $is}]
    if {$part < max($resolution * $id, $floor)} {
        error [format "drain-to-body current of %s at %s %s C is not resolved\
                       (drain %.7e A, source %.7e A)" $device $corner $celsius $id $is]
    }
    return [list $part [expr {$part / $id}]]
}

# Columns at the hot temperature, in table order.
proc probe::hot_columns {} {
    variable columns
    variable hot
    set result {}
    foreach {corner celsius} $columns {
        if {$celsius == $hot} {
            lappend result $corner $celsius
        }
    }
    if {[llength $result] == 0} {
        error "no column at $hot C"
    }
    return $result
}

proc probe::describe {device} {
    variable devices
    foreach {name label instance} $devices {
        if {$name eq $device} {
            return [list $label $instance]
        }
    }
    error "unknown device $device"
}

# How the sf and fs sections skew the devices, read from the results at 125 C
# because the comment in the model library states the opposite of what the
# sections do.
proc probe::skew_note {results} {
    set nfet [dict get $results id nfet_01v8_l0p15]
    set pfet [dict get $results id pfet_01v8_l0p15]
    set fasterN [expr {[dict get $nfet sf 125] > [dict get $nfet fs 125]}]
    set fasterP [expr {[dict get $pfet sf 125] > [dict get $pfet fs 125]}]
    if {$fasterN && !$fasterP} {
        return "Note that the sf section gives the faster nfet and the slower pfet\
                (higher and lower off current), the opposite of the comment in the\
                library."
    } elseif {!$fasterN && $fasterP} {
        return "The sf section gives the slower nfet and the faster pfet, as the\
                comment in the library says."
    }
    return "The sf and fs sections do not skew the nfet and pfet in opposite\
            directions in these results."
}

# Three significant figures in fA, pA, nA or uA.
proc probe::format_current {amps} {
    if {![string is double -strict $amps] || !($amps > 0) || $amps == Inf} {
        error "cannot format \"$amps\" as a current"
    }
    set rounded [format %.3g $amps]
    foreach {scale unit} {1e-15 fA 1e-12 pA 1e-9 nA 1e-6 uA} {
        set value [expr {$rounded / $scale}]
        if {$value < 999.5} {
            break
        }
    }
    if {$value >= 100.0} {
        return [format "%.0f %s" $value $unit]
    } elseif {$value >= 10.0} {
        return [format "%.1f %s" $value $unit]
    }
    return [format "%.2f %s" $value $unit]
}

# A share as a percentage with three significant figures.
proc probe::format_share {share} {
    if {![string is double -strict $share] || !($share > 0) || $share > 1} {
        error "cannot format \"$share\" as a share"
    }
    set percent [format %.3g [expr {100.0 * $share}]]
    if {$percent >= 100.0} {
        return "100 %"
    }
    set places [expr {max(0, 2 - int(floor(log10($percent))))}]
    return [format "%.${places}f %%" $percent]
}

# =============================================================================
# Least drain
# =============================================================================

# Least drain length, area and perimeter (gate edge included) at a width.
# A contacted drain needs the one-way enclosure on one pair of sides, which
# goes across the width when the width leaves room for it. A shared node is
# split evenly between its two gates, so its cut is not perimeter.
proc probe::least_drain {rules width} {
    foreach key {contact contact_to_gate diffusion_past_contact
                 diffusion_past_contact_one_way poly_spacing diffusion_past_gate} {
        if {![dict exists $rules $key]} {
            error "no rule for $key"
        }
        set value [dict get $rules $key]
        if {![string is double -strict $value] || !($value > 0)} {
            error "rule $key is \"$value\""
        }
        set $key $value
    }
    if {![string is double -strict $width] || !($width > 0)} {
        error "width is \"$width\""
    }

    # lengths are compared to 1e-9 um so that 0.29 - 0.17 is not taken
    # for less than 0.12
    set across [expr {($width - $contact) / 2.0 + 1e-9}]
    if {$across < $diffusion_past_contact} {
        error "a contact does not fit a drain $width um wide"
    }
    set end $diffusion_past_contact
    if {$across < $diffusion_past_contact_one_way} {
        set end $diffusion_past_contact_one_way
    }
    set length [expr {max($contact_to_gate + $contact + $end, $diffusion_past_gate)}]
    set contacted [dict create length $length area [expr {$length * $width}] \
                       perimeter [expr {2.0 * ($length + $width)}]]

    set length [expr {max(2.0 * $contact_to_gate + $contact, $poly_spacing) / 2.0}]
    set shared [dict create length $length area [expr {$length * $width}] \
                    perimeter [expr {2.0 * $length + $width}]]

    set length [expr {$poly_spacing / 2.0}]
    set uncontacted [dict create length $length area [expr {$length * $width}] \
                         perimeter [expr {2.0 * $length + $width}]]

    return [dict create contacted $contacted shared $shared uncontacted $uncontacted]
}

# Refuses a least-drain device whose AD or PD in the deck is not the least.
proc probe::check_drains {geometry} {
    variable drains
    variable rules
    variable geometry_tolerance
    foreach {device kind} $drains {
        if {$kind ni {contacted shared uncontacted}} {
            error "drain kind of $device is \"$kind\""
        }
        set instance [lindex [lindex [describe $device] 1] 0]
        if {![dict exists $geometry $instance]} {
            error "deck has no instance $instance for $device"
        }
        set values [dict get $geometry $instance]
        set least [dict get [least_drain $rules [dict get $values w]] $kind]
        foreach {key quantity} {ad area pd perimeter} {
            set want [dict get $least $quantity]
            set have [dict get $values $key]
            if {![string is double -strict $have]
                    || abs($have - $want) > $geometry_tolerance} {
                error [format "%s of %s is %s, the least %s drain gives %.4f" \
                           [string toupper $key] $instance $have $kind $want]
            }
        }
    }
}

# =============================================================================
# Second source
# =============================================================================

# Evaluates a SPICE expression of numbers, parameters and + - * / ( ).
proc probe::evaluate {text parameters {depth 0}} {
    if {$depth > 20} {
        error "parameter expression nests too deep: $text"
    }
    set text [string trim $text "{} \t"]
    set pattern {[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?|[A-Za-z_]\w*|\S}
    set parts {}
    foreach token [regexp -all -inline $pattern $text] {
        if {[regexp {^[0-9.]} $token]} {
            lappend parts [scan $token %g]
        } elseif {[regexp {^[A-Za-z_]} $token]} {
            set key [string tolower $token]
            if {![dict exists $parameters $key]} {
                error "unknown parameter $token in \"$text\""
            }
            lappend parts ([evaluate [dict get $parameters $key] $parameters [expr {$depth + 1}]])
        } elseif {$token in {+ - * / ( )}} {
            lappend parts $token
        } else {
            error "cannot evaluate \"$text\""
        }
    }
    return [expr [join $parts " "]]
}

# Parameters set by a section of the model library and the fet parameter file
# it includes. Only the braced part of each value is kept, because the terms
# after it are Monte Carlo terms that the section switches off.
proc probe::section {library corner} {
    set inside 0
    set parameters [dict create]
    set fet ""
    set models ""
    foreach line [split [ngspice::read_text $library "model library"] \n] {
        if {[regexp "^\\.lib\\s+$corner\\s*\$" $line]} {
            set inside 1
        } elseif {!$inside} {
            continue
        } elseif {[regexp "^\\.endl\\s+$corner\\s*\$" $line]} {
            break
        } elseif {[regexp {^\.param\s+(\w+)\s*=\s*(\S+)} $line -> key value]} {
            dict set parameters [string tolower $key] $value
        } elseif {[regexp {^\.include\s+(\S*parameters_fet\S*)} $line -> path]} {
            set fet [file join [file dirname $library] $path]
        } elseif {[regexp {^\.include\s+(\S*models_fet\S*)} $line -> path]} {
            set models [file join [file dirname $library] $path]
        }
    }
    if {!$inside} {
        error "model library has no section $corner"
    }
    if {$fet eq "" || $models eq ""} {
        error "section $corner includes no fet parameter or fet model file"
    }
    foreach line [split [ngspice::read_text $fet "fet parameter file"] \n] {
        if {[regexp {^\.param\s+(\w+)\s*=\s*(\{[^\}]*\}|\S+)} $line -> key value]} {
            dict set parameters [string tolower $key] $value
        }
    }
    return [dict create parameters $parameters models $models fet $fet]
}

# The bin of the subcircuit's model that covers w and l (in um).
proc probe::model_card {models subckt w l} {
    set text [ngspice::read_text $models "fet model file"]
    if {![regexp -indices "\\.subckt\\s+$subckt\\s" $text range]} {
        error "no subcircuit $subckt in $models"
    }
    set start [lindex $range 0]
    set end [string first ".ends" $text $start]
    set body [string range $text $start $end]
    if {![regexp -line {^[mM]\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\w+)\s} $body -> base]} {
        error "no transistor in subcircuit $subckt"
    }

    # every bin of that model, with continuation lines joined
    set width [expr {$w * 1e-6}]
    set length [expr {$l * 1e-6}]
    set found {}
    set pattern "(?n)^\\.model\\s+($base\\.\\d+)\\s+\\w+\\s*\\n((?:\\+.*\\n)*)"
    set assignment {(\w+)\s*=\s*(\{[^\}]*\}|[^\s+]\S*)}
    foreach {-> name lines} [regexp -all -inline $pattern $text] {
        set card [dict create]
        foreach {-> key value} [regexp -all -inline $assignment [string map {\n+ " "} $lines]] {
            dict set card [string tolower $key] $value
        }
        set inside 1
        foreach {size low high} [list $length lmin lmax $width wmin wmax] {
            if {![dict exists $card $low] || ![dict exists $card $high]} {
                set inside 0
                break
            }
            set low [dict get $card $low]
            set high [dict get $card $high]
            if {$size < $low * (1 - 1e-6) || $size >= $high * (1 - 1e-6)} {
                set inside 0
            }
        }
        if {$inside} {
            lappend found $name $card
        }
    }
    if {[llength $found] != 2} {
        error "[expr {[llength $found] / 2}] bins of $base cover W $w um L $l um"
    }
    return $found
}

# Drain-to-body current of a pfet or nfet that is off (Vgs 0, Vds = Vdb =
# bias), from the model card. GIDL follows the BSIM4 GIDL term, the junction
# its saturation current scaled from tnom.
proc probe::drain_body_estimate {card parameters geometry celsius bias} {
    foreach key {toxe agidl bgidl cgidl egidl jss jsws tnom} {
        if {![dict exists $card $key]} {
            error "model card has no $key"
        }
    }
    foreach key {ll lw lwl wl ww wwl wlc wwc wwlc} {
        if {[dict exists $card $key] && [evaluate [dict get $card $key] $parameters] != 0} {
            error "model card sets $key, which the estimate does not cover"
        }
    }
    set value [dict create]
    foreach {key fallback} {
        toxe 0 agidl 0 bgidl 0 cgidl 0 egidl 0 jss 0 jsws 0 tnom 27
        lint 0 wint 0 xl 0 xw 0 binunit 1 permod 1
        lagidl 0 wagidl 0 pagidl 0 lbgidl 0 wbgidl 0 pbgidl 0
        lcgidl 0 wcgidl 0 pcgidl 0 legidl 0 wegidl 0 pegidl 0
        jswgs 0 njs 1 xtis 3
    } {
        if {[dict exists $card $key]} {
            dict set value $key [evaluate [dict get $card $key] $parameters]
        } else {
            dict set value $key $fallback
        }
    }
    dict with value {}

    # drain side falls back to the source side
    foreach {drain source} {jsd jss jswd jsws jswgd jswgs njd njs xtid xtis} {
        if {[dict exists $card $drain]} {
            set $drain [evaluate [dict get $card $drain] $parameters]
        } else {
            set $drain [set $source]
        }
    }
    if {[dict exists $card dwj]} {
        set dwj [evaluate [dict get $card dwj] $parameters]
    } elseif {[dict exists $card dwc]} {
        set dwj [evaluate [dict get $card dwc] $parameters]
    } else {
        set dwj $wint
    }

    # geometry in metres
    set w [expr {[dict get $geometry w] * 1e-6 + $xw}]
    set l [expr {[dict get $geometry l] * 1e-6 + $xl}]
    set ad [expr {[dict get $geometry ad] * 1e-12}]
    set pd [expr {[dict get $geometry pd] * 1e-6}]

    # binned GIDL parameters
    set leff [expr {$l - 2.0 * $lint}]
    set weff [expr {$w - 2.0 * $wint}]
    set unit [expr {$binunit == 1 ? 1e-6 : 1.0}]
    set inverseL [expr {$unit / $leff}]
    set inverseW [expr {$unit / $weff}]
    set inverseLW [expr {$unit * $unit / ($leff * $weff)}]
    foreach key {agidl bgidl cgidl egidl} {
        set $key [expr {[set $key] + [set l$key] * $inverseL + [set w$key] * $inverseW
                        + [set p$key] * $inverseLW}]
    }

    # GIDL
    set weffcj [expr {$w - 2.0 * $dwj}]
    set field [expr {($bias - $egidl) / (3.0 * $toxe)}]
    set gidl 0.0
    if {$agidl > 0 && $bgidl > 0 && $cgidl > 0 && $field > 0} {
        set cube [expr {$bias ** 3}]
        set gidl [expr {$agidl * $weffcj * $field * exp(-$bgidl / $field) * $cube / ($cgidl + $cube)}]
    }

    # drain junction
    set boltzmann 8.617087e-5
    set kelvin [expr {$celsius + 273.15}]
    set nominal [expr {$tnom + 273.15}]
    set gap [expr {1.16 - 7.02e-4 * $kelvin ** 2 / ($kelvin + 1108.0)}]
    set gapNominal [expr {1.16 - 7.02e-4 * $nominal ** 2 / ($nominal + 1108.0)}]
    set exponent [expr {$gapNominal / ($boltzmann * $nominal) - $gap / ($boltzmann * $kelvin)
                        + $xtid * log($kelvin / $nominal)}]
    set scale [expr {exp($exponent / $njd)}]
    set perimeter [expr {$permod == 0 ? $pd : max(0.0, $pd - $weffcj)}]
    set saturation [expr {($jsd * $ad + $jswd * $perimeter + $jswgd * $weffcj) * $scale}]
    set junction [expr {$saturation * (1.0 - exp(-$bias / ($njd * $boltzmann * $kelvin)))}]

    return [dict create gidl $gidl junction $junction total [expr {$gidl + $junction}]]
}

# Ratio of probe to estimate, or an error when it lies outside 1/factor..factor.
proc probe::compare {probe estimate factor} {
    foreach {name value} [list probe $probe estimate $estimate] {
        if {![string is double -strict $value] || !($value > 0)} {
            error "second source: $name current is \"$value\", not a positive number"
        }
    }
    set ratio [expr {double($probe) / $estimate}]
    if {$ratio > $factor || $ratio < 1.0 / $factor} {
        set message "second source: probe %.4g A and estimate %.4g A differ by a\
                     ratio of %.3f, outside a factor of %g"
        error [format $message $probe $estimate $ratio $factor]
    }
    return $ratio
}

proc probe::second_source {library results instances} {
    variable witness
    variable bias
    variable factor
    dict with witness {}

    set geometry [dict get $instances [lindex [describe $device] 1]]
    set section [section $library $corner]
    set card [model_card [dict get $section models] [dict get $geometry subckt] \
                  [dict get $geometry w] [dict get $geometry l]]
    lassign $card name card
    set estimate [drain_body_estimate $card [dict get $section parameters] $geometry $celsius $bias]

    set drain [dict get $results id $device $corner $celsius]
    set source [dict get $results is $device $corner $celsius]
    set probe [lindex [drain_body $results $device $corner $celsius] 0]
    set ratio [compare $probe [dict get $estimate total] $factor]

    set root [file dirname $library]
    return [dict create card $name \
                models [string range [dict get $section models] [string length $root/] end] \
                fet [string range [dict get $section fet] [string length $root/] end] \
                drain $drain source $source probe $probe ratio $ratio \
                gidl [dict get $estimate gidl] junction [dict get $estimate junction] \
                estimate [dict get $estimate total]]
}

# =============================================================================
# Documents
# =============================================================================

proc probe::csv {run results} {
    variable command
    variable devices
    variable columns

    complete $results

    set rows {}
    foreach {device label instance} $devices {
        foreach {corner celsius} $columns {
            lappend rows [list $device $corner $celsius \
                              [format %.4e [dict get $results id $device $corner $celsius]] \
                              [format %.4e [dict get $results is $device $corner $celsius]]]
        }
    }
    return [report::csv $command $run \
                {device corner temperature_c drain_current_a source_current_a} $rows]
}

proc probe::rst {run results check geometry} {
    variable command
    variable devices
    variable columns
    variable bias
    variable factor
    variable witness
    variable rules
    variable rule_text
    variable hot

    complete $results

    # geometry as written in the deck
    set contacted [dict get $geometry x1]
    set inner [dict get $geometry x3a]
    set wide [dict get $geometry [lindex [describe pfet_01v8_w0p70_l0p15] 1]]
    set width [dict get $contacted w]
    set endLength [format %.2f [expr {[dict get $contacted ad] / $width}]]
    set innerLength [format %.2f [expr {2.0 * [dict get $inner as] / $width}]]
    foreach kind {contacted shared uncontacted} {
        set least($kind) [dict get $geometry [lindex [describe pfet_01v8_hvt_l0p35_least_$kind] 1]]
    }
    set contactedLength [format %.3f [expr {[dict get $least(contacted) ad] / $width}]]
    set sharedLength [format %.2f [expr {2.0 * [dict get $least(shared) ad] / $width}]]

    set lines [report::title $command $run "Device off current"]
    lappend lines {*}[report::heading "1 Measurement"] {*}[report::wrap "
        Each device is biased off with the gate and body at the source and
        $bias V between drain and source. The nfet drain is at $bias V with gate, source and body
        at 0 V, and the pfet drain is at 0 V with gate, source and body at
        $bias V. Every device is $width um wide where no width is given.
        Unless a least drain is named, its contacted ends are $endLength um long, so
        AD = AS = [dict get $contacted ad] um² and PD = PS = [dict get $contacted pd] um
        at $width um, and AD = AS = [dict get $wide ad] um² and
        PD = PS = [dict get $wide pd] um at [dict get $wide w] um. The inner node of the series pair
        is an uncontacted diffusion $innerLength um long shared by both gates.
        Each device takes half of it, so AS of the upper and AD of the lower
        device are [dict get $inner as] um² with a perimeter of
        [dict get $inner ps] um, the gate edge included. The current given is
        the one delivered to the drain terminal and includes the drain junction
        and GIDL. It comes from an ngspice operating point on the sky130A
        combined model library with gmin set to 1e-18 S. Corners are named by
        their section in that library. [skew_note $results]"]

    lappend lines "" {*}[report::wrap "
        The kit's pfet_01v8 model changes parameter bin with width, so a
        current at $width um does not scale to [dict get $wide w] um."]

    lappend lines "" {*}[report::wrap "
        Devices named with a least drain have the smallest drain that the kit's
        rules in Table 1 allow. A least contacted drain holds a contact at its
        spacing from the gate with the least diffusion past it, so it is
        $contactedLength um long, AD = [dict get $least(contacted) ad] um² and
        PD = [dict get $least(contacted) pd] um, the gate edge and the far end
        included. A least shared contacted drain is half of a node
        $sharedLength um long with a contact between two gates, so
        AD = [dict get $least(shared) ad] um² and PD = [dict get $least(shared) pd] um.
        A least uncontacted drain is half of a node shared with a neighbouring
        gate at the poly spacing, sized as the inner node of the pair, so
        AD = [dict get $least(uncontacted) ad] um² and PD = [dict get $least(uncontacted) pd] um.
        Their source keeps the contacted size above, and in the pair only the
        drain of the upper device changes. The runner checks AD and PD of these
        devices against the rules."] ""
    set rows {}
    foreach {key name description} $rule_text {
        lappend rows [list $name $description "[dict get $rules $key] um"]
    }
    lappend lines {*}[report::table "Table 1. Layout rules for the least drain" \
                          {Rule Description Value} $rows]
    lappend lines "" {*}[report::wrap "
        Note that an uncontacted drain can only be a node inside a series
        stack, because a node that leaves the diffusion needs a contact. A node
        that drives a gate, such as a storage node, has at best a shared
        contacted drain. A pfet_01v8_hvt drain is shared at these lengths only
        with another pfet_01v8_hvt gate, because rule hvtp.4 keeps a pfet_01v8
        gate further away."]

    lappend lines {*}[report::heading "2 Off current"]
    lappend lines {*}[report::wrap "Table 2 gives the drain current of each device,
        from the run of $run."] ""
    set header Device
    foreach {corner celsius} $columns {
        lappend header "$corner $celsius C"
    }
    set rows {}
    foreach {device label instance} $devices {
        set row [list $label]
        foreach {corner celsius} $columns {
            lappend row [format_current [dict get $results id $device $corner $celsius]]
        }
        lappend rows $row
    }
    lappend lines {*}[report::table "Table 2. Off current with $bias V between drain and source" \
                          $header $rows]

    # drain to body, hot corners only
    set hotColumns [hot_columns]
    set header Device
    foreach {corner celsius} $hotColumns {
        lappend header "$corner $celsius C"
    }
    set currentRows {}
    set shareRows {}
    foreach {device label instance} $devices {
        set currentRow [list $label]
        set shareRow [list $label]
        foreach {corner celsius} $hotColumns {
            lassign [drain_body $results $device $corner $celsius] part share
            lappend currentRow [format_current $part]
            lappend shareRow [format_share $share]
        }
        lappend currentRows $currentRow
        lappend shareRows $shareRow
    }
    lappend lines {*}[report::heading "3 Drain-to-body current"]
    lappend lines {*}[report::wrap "
        The drain current of an off device splits into the channel part, which
        leaves by the source, and the drain-to-body part, which is the drain
        junction and GIDL. The drain-to-body part is taken as drain less source
        current. For the series pair it also holds the junction of the inner
        node. Table 3 gives it at every $hot C corner, from the run of
        $run."] ""
    lappend lines {*}[report::table "Table 3. Drain-to-body current" $header $currentRows]
    lappend lines "" "Table 4 gives the same part as a share of the drain current in Table 2." ""
    lappend lines {*}[report::table "Table 4. Drain-to-body share of the drain current" \
                          $header $shareRows]

    lappend lines {*}[report::heading "4 Second source"]
    lappend lines {*}[report::wrap "
        At [lindex [describe [dict get $witness device]] 0],
        [dict get $witness corner] [dict get $witness celsius] C, the drain
        current is split into the channel part, taken as the source current,
        and the drain-to-body part, taken as drain less source current. At this
        bias the drain-to-body part is almost all GIDL, so the estimate adds
        the BSIM4 GIDL term to the drain junction saturation current. Both are
        computed by the runner outside the simulator from model card
        [dict get $check card] in [dict get $check models], with the tt values
        of [dict get $check fet]. GIDL uses agidl, bgidl, cgidl and egidl with
        their length and width terms, and toxe. The junction uses jss, jsws,
        jswgs, njs, xtis and tnom with AD and PD as above. The run fails when
        probe and estimate differ by more than a factor of $factor."]
    lappend lines "" "Table 5 compares the two." ""
    set rows [list \
        [list "Drain current, probe"       [format_current [dict get $check drain]]] \
        [list "Source current, probe"      [format_current [dict get $check source]]] \
        [list "Drain to body, probe"       [format_current [dict get $check probe]]] \
        [list "GIDL, estimate"             [format_current [dict get $check gidl]]] \
        [list "Drain junction, estimate"   [format_current [dict get $check junction]]] \
        [list "Drain to body, estimate"    [format_current [dict get $check estimate]]] \
        [list "Ratio of probe to estimate" [format %.4f [dict get $check ratio]]]]
    lappend lines {*}[report::table "Table 5. Second source" {Quantity Value} $rows]
    return [join $lines \n]\n
}

# =============================================================================
# Run
# =============================================================================

proc probe::main {arguments} {
    variable root
    variable devices

    set size [bench::pool_size $arguments]
    set program [ngspice::program]
    set library [library]
    set run [bench::run_name $program]

    set template [bench::template [file join $root benches leakage_probe.sp]]
    set geometry [instances $template]
    foreach {device label instance} $devices {
        foreach name $instance {
            if {![dict exists $geometry $name]} {
                error "deck has no instance $name for $device"
            }
        }
    }
    check_drains $geometry

    # one run folder per model section
    set text [ngspice::read_text $library "model library"]
    set jobs {}
    dict for {corner temperatures} [corners] {
        if {![regexp -line "^\\.lib\\s+$corner\\s*\$" $text]} {
            error "model library has no section $corner"
        }
        lappend jobs [bench::job [file join $root build probe] $corner $template \
            [dict create PDK_ROOT $::env(PDK_ROOT) CORNER $corner TEMPERATURES $temperatures] \
            leakage_probe.sp]
    }

    puts "running [llength $jobs] ngspice decks, $size at a time"
    set logs [bench::run $jobs $size $program]

    set results [dict create]
    dict for {corner log} $logs {
        set results [collect $results $corner $log]
    }
    complete $results

    set check [second_source $library $results $geometry]
    puts [format "second source: probe %.4g A, estimate %.4g A, ratio %.3f" \
              [dict get $check probe] [dict get $check estimate] [dict get $check ratio]]

    report::write [file join $root doc leakage_probe.csv] [csv $run $results]
    report::write [file join $root doc leakage_probe.rst] [rst $run $results $check $geometry]
    puts "wrote doc/leakage_probe.csv and doc/leakage_probe.rst"
}

bench::command_line [info script] probe::main
