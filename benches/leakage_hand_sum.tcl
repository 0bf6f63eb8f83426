#!/usr/bin/env tclsh
# -----------------------------------------------------------------------------
# leakage_hand_sum.tcl   hand sum of the baseline's leakage power
# -----------------------------------------------------------------------------

namespace eval handsum {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable table [file join $root tests cases hand_sum off_devices.csv]
    variable probe [file join $root doc leakage_probe.csv]

    variable corner           tt
    variable celsius          27
    variable bias             1.8

    # width of probe devices without a w tag, and how closely widths must match
    variable probe_width      0.42
    variable width_tolerance  0.0005

    # Two pfets carry all but 0.04 % of the sum. One pfet too many or too few
    # moves it by a ratio of 1.5 or 2, and the factor sits below 1.5 to catch
    # either.
    variable factor           1.4

    variable columns {
        instance schematic type w_um l_um gate gate_level drain drain_level
        source source_level drain_area_um2 probe_device treatment scale
    }
    variable probe_columns {
        device corner temperature_c drain_current_a source_current_a
    }

    # treatment and whether its row carries current
    variable treatments {
        full   1
        bound  1
        pair   1
        inner  0
        level  0
    }

    # the scale column is written to four places
    variable scale_tolerance 0.00005
}

foreach part {bench report} {
    source [file join $handsum::root char $part.tcl]
}

# =============================================================================
# Fields
# =============================================================================

proc handsum::positive {value} {
    expr {[string is double -strict $value] && $value > 0}
}

# =============================================================================
# Probe results
# =============================================================================

# Drain current of every probe row, keyed by device, corner and temperature,
# with the run named in the file's header.
proc handsum::read_probe {path} {
    variable probe_columns

    set csv [report::read_csv $path "probe table" $probe_columns]
    set drain [dict create]
    foreach {number fields} [dict get $csv rows] {
        lassign $fields device corner celsius current source
        if {![regexp {^\w+$} $device] || ![regexp {^\w+$} $corner]
                || ![string is integer -strict $celsius]} {
            report::garbled $path $number $fields "device, corner or temperature"
        }
        if {![positive $current] || ![positive $source]} {
            report::garbled $path $number $fields "current"
        }
        if {[dict exists $drain $device $corner $celsius]} {
            error "probe table $path has two rows for $device at $corner $celsius C"
        }
        dict set drain $device $corner $celsius $current
    }
    return [dict create run [dict get $csv run] drain $drain]
}

# =============================================================================
# Off devices
# =============================================================================

# Width of a probe device in um, from a w tag in its name such as w0p70.
proc handsum::device_width {device} {
    variable probe_width
    if {[regexp {_w(\d+)p(\d+)(_|$)} $device -> whole fraction]} {
        return $whole.$fraction
    }
    return $probe_width
}

proc handsum::read_table {path} {
    variable columns
    variable treatments
    variable width_tolerance
    variable scale_tolerance

    set csv [report::read_csv $path "device table" $columns]
    set devices {}
    set seen {}
    foreach {number fields} [dict get $csv rows] {
        set row [dict create]
        foreach key $columns value $fields {
            dict set row $key [string trim $value]
        }
        dict with row {}

        if {![regexp {^X\d+$} $instance]} {
            report::garbled $path $number $fields "instance"
        }
        if {$instance in $seen} {
            error "device table $path lists $instance twice"
        }
        lappend seen $instance
        foreach key {w_um l_um drain_area_um2} {
            if {![positive [dict get $row $key]]} {
                report::garbled $path $number $fields $key
            }
        }
        if {![dict exists $treatments $treatment]} {
            report::garbled $path $number $fields "treatment"
        }
        if {![string is double -strict $scale]} {
            report::garbled $path $number $fields "scale"
        }

        # counted rows name a probe device of the same type, width and length
        if {[dict get $treatments $treatment]} {
            set length l[string map {. p} [format %.2f $l_um]]
            if {![string match ${type}_* $probe_device]
                    || ![regexp "_${length}(_|\$)" $probe_device]} {
                error "$instance is $type with L $l_um um but is matched to\
                       probe device \"$probe_device\""
            }
            if {($treatment eq "pair") != [string match *_stack2_* $probe_device]} {
                error "$instance is treated as $treatment but is matched to\
                       probe device $probe_device"
            }

            # The kit's models change bin with width, so a probe current is
            # never scaled to another width.
            set width [device_width $probe_device]
            if {abs($w_um - $width) > $width_tolerance} {
                error "$instance is $w_um um wide but is matched to probe device\
                       $probe_device, which is $width um wide"
            }
            set want 1.0
        } else {
            if {$probe_device ne "none"} {
                error "$instance is not counted ($treatment) but names probe\
                       device $probe_device"
            }
            set want 0.0
        }
        if {abs($scale - $want) > $scale_tolerance} {
            error [format "scale of %s is %s, treatment %s gives %.4f" \
                       $instance $scale $treatment $want]
        }
        dict set row scale $want
        lappend devices $row
    }
    if {[llength $devices] == 0} {
        error "device table $path lists no devices"
    }
    return $devices
}

# Current of each listed device in A, in table order.
proc handsum::currents {devices drain} {
    variable corner
    variable celsius
    variable treatments

    set result {}
    foreach row $devices {
        set instance [dict get $row instance]
        if {![dict get $treatments [dict get $row treatment]]} {
            lappend result $instance 0.0
            continue
        }
        set device [dict get $row probe_device]
        if {![dict exists $drain $device $corner $celsius]} {
            error "no probe row for $device at $corner $celsius C, which $instance needs"
        }
        set current [expr {[dict get $drain $device $corner $celsius] * [dict get $row scale]}]
        lappend result $instance $current
    }
    return $result
}

# Hand-sum leakage power in nW.
proc handsum::sum {{table {}} {probe {}}} {
    variable bias
    if {$table eq ""} {
        set table $handsum::table
    }
    if {$probe eq ""} {
        set probe $handsum::probe
    }
    set devices [read_table $table]
    set drain [dict get [read_probe $probe] drain]
    set total 0.0
    foreach {instance current} [currents $devices $drain] {
        set total [expr {$total + $current}]
    }
    return [expr {$bias * $total * 1e9}]
}

# =============================================================================
# Check
# =============================================================================

# Ratio of hand sum to simulated power, or an error outside 1/factor..factor.
proc handsum::compare {hand simulated factor} {
    foreach {name value} [list "hand sum" $hand "simulated leakage" $simulated factor $factor] {
        if {![positive $value]} {
            error "leakage check: $name is \"$value\", not a positive number"
        }
    }
    if {$factor <= 1} {
        error "leakage check: factor $factor must be above 1"
    }
    set ratio [expr {double($hand) / $simulated}]
    if {$ratio > $factor || $ratio < 1.0 / $factor} {
        error [format "leakage check: hand sum %.4g nW and simulated %.4g nW differ by\
                       a ratio of %.3f, outside a factor of %g" $hand $simulated $ratio $factor]
    }
    return $ratio
}

# =============================================================================
# Run
# =============================================================================

proc handsum::main {arguments} {
    variable table
    variable probe
    variable factor
    variable bias

    if {[llength $arguments] > 1} {
        error "usage: tclsh benches/leakage_hand_sum.tcl ?SIMULATED_NW?"
    }
    set devices [read_table $table]
    set results [read_probe $probe]
    set currents [currents $devices [dict get $results drain]]

    puts "probe run [dict get $results run]"
    foreach row $devices {
        set instance [dict get $row instance]
        puts [format "%-4s %-4s %-9s %-6s %-40s %.4e A" $instance [dict get $row schematic] \
                  [dict get $row type] [dict get $row treatment] [dict get $row probe_device] \
                  [dict get $currents $instance]]
    }
    set power [sum $table $probe]
    puts [format "hand sum %.4e A, %.5f nW at %g V" [expr {$power / $bias / 1e9}] $power $bias]

    if {[llength $arguments] == 1} {
        set ratio [compare $power [lindex $arguments 0] $factor]
        puts [format "hand sum / simulated %.3f, inside a factor of %g" $ratio $factor]
    }
}

bench::command_line [info script] handsum::main
